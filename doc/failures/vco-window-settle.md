# VCO: how early a frequency window may start

## Seen
The VCO bench spent about 55 % of its CPU time in the frequency windows (56 to 58 runs a corner, 1.05 ns of
settle and 0.7 ns of window at a 2.2 ps step). To see how early a window can start, the windows of every
windowed band in hand runs of the bench at tt, ss_hot and ff_cold (schematic, commit 8a12b8f) were read again
from the same waveforms, the same 0.7 ns window starting earlier. Since the step is held at its maximum, a
shorter run follows the same time points, so this reads what a shorter run gives.

| window starts at | tt, frequency | tt, halves | ss_hot, frequency | ss_hot, halves | ff_cold, frequency | ff_cold, halves |
|---|---|---|---|---|---|---|
| 0.25 ns | -35 to 0 ppm | 39 ppm | -78 to -4 ppm | 100 ppm | -141 to -6 ppm | 115 ppm |
| 0.45 ns | -19 to +2 ppm | 24 ppm | -36 to 0 ppm | 37 ppm | -77 to +2 ppm | 85 ppm |
| 0.6 ns | -13 to +6 ppm | 20 ppm | -20 to +1 ppm | 30 ppm | -30 to +2 ppm | 43 ppm |
| 0.75 ns | -9 to +8 ppm | 19 ppm | -12 to +2 ppm | 24 ppm | -18 to +8 ppm | 56 ppm |
| 0.9 ns | -9 to +4 ppm | 24 ppm | -7 to 0 ppm | 17 ppm | -26 to +8 ppm | 42 ppm |
| 1.05 ns (before) | | 23 ppm | | 15 ppm | | 38 ppm |

The frequency columns give each band's figure against the one read from 1.05 ns, and the halves columns the
largest difference of a window's halves. At ff_cold the worst halves were band 0 at WELL 0.55 V from 0.45 ns
and band 24 at WELL 0.55 V from 0.75 ns.

## Cause
After the settled start, the swing, CS, the mean WELL and the nodes of the cleared bank bits still creep for
more than a nanosecond at ff_cold, and the frequency follows them upward by about 70 ppm between 0.5 ns and 1
ns (band 0, WELL 0.55 V). At ff_cold the halves of a 0.7 ns window also scatter by up to about 55 ppm from one
start to the next, whatever the settle, so a later start is not always better. There the settled periods
of band 24 (WELL 0.55 V) scatter by about 50 ppm from one period to the next, against about 15 ppm for band
30 at tt.

## Fix
Windows start at 0.6 ns. The derived figures from the same waveforms moved by at most 17 ppm in the band
edges, 0.05 % in the overlap, 0.001 % in the tuning and 0.003 in the step ratio, and the oxide, junction and
CS figures by under 0.4 mV, at each of the three corners. Starts at 0.45 ns and at 0.75 ns were given up,
because their halves at ff_cold (85 ppm and 56 ppm) would have failed the 50 ppm check. The preset run keeps
1.05 ns. A hand run of the bench at ff_cold with the change gave exactly the figures read above (halves at most
42.8 ppm, f_low 7.5346 GHz, f_high 8.7505 GHz, step ratio 1.2639).

The start from EN at ss_hot stops at 90 % of the swing of band 63 at WELL 0.9 V, read in that band's window.
From 0.6 ns the swing reads 0.35 % higher (0.7556 V against 0.7530 V), because it still falls slowly after the
start, so the start runs to a slightly higher level. Together with the start's step of 7 ps instead of 5 ps,
the start time read 134.5 ns against 133.1 ns in the hand runs at ss_hot.
