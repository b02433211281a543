# VCO: shorter settle of the bands without a frequency window

## Seen
About 70 bands a corner have no frequency window. Each runs 0.45 ns of settle and one period of 0.15 ns for
the junction, oxide and CS figures, and together they took 255 to 351 s of CPU a corner in hand runs of the
bench (schematic, commit 8a12b8f). Their figures were read again from the same waveforms over the period after
a settle of 0.15 ns and of 0.3 ns.

| settle | tt, largest change | ff_cold, largest change |
|---|---|---|
| 0.3 ns | oxide 2.3 mV, CS 0.6 mV, forward 0.2 mV | oxide 2.9 mV, CS 1.8 mV, forward 0.6 mV |
| 0.15 ns | oxide 2.8 mV, CS 2.7 mV, forward 0.8 mV | oxide 7.2 mV, CS 3.6 mV, forward 1.4 mV |

At ff_cold the figures read lower on average (oxide by 0.8 mV from 0.3 ns and by 2.3 mV from 0.15 ns), because
the swing has not yet reached its settled peak.

## Status
Not kept. The saving, 11 to 22 ns of the about 163 ns simulated at tt, would have bought figures that read
lower than the settled ones, and these bands must be judged at their settled swing as every other band is.
