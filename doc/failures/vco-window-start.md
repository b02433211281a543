# VCO: frequency windows read while the start state still settled

## Seen
The vco bench failed its check of the two halves of a frequency window (at most 50 ppm apart), every
band started from the interpolated state of two reference runs (schematic):

| Corner | Commit | Run | Halves |
|---|---|---|---|
| ss_hot | 937ad26 | band 23, WELL 0.55 V | 51 ppm |
| ss_hot | 9b49993 | band 17, WELL 0.9 V | 52 ppm |
| ff_cold | a37d27b | band 0, WELL 0.55 V | 146 ppm |

## Cause
A run that starts from an operating point with `.ic` on the slow nodes does not land on the state it
was set to. At ss_hot, a 4 ns run of band 17 kept its mean WELL 3.3 mV under 0.9 V the whole time,
because the step of WELL taken from the reference's first period was too large. The frequency drift
in the window came from CS starting 16 mV high and CSD 10 mV high. At ff_cold the swing started 6 %
low and crept up for about 1 ns, and the frequency followed it.

## Fix
- Each reference run is repeated from its own state, and the repeat corrects the next start: WELL by
  the error of its mean, the coil current by the ratio of the settled to the first swing, CS by the
  change of its mean. The mean WELL error of every window is then under 0.6 mV.
- A frequency window waits 1.05 ns after the start (0.45 ns before), the preset run too. Runs without
  a window keep 0.45 ns.
