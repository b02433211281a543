# VCO: gain above the loop's window at ss_hot

## Seen
The vco bench (schematic) gives these gains over WELL 0.6 to 0.85 V, in the bands that serve
7.84 to 8.16 GHz:

| corner | KVCO min (MHz/V) | KVCO max (MHz/V) | tuning min (%) |
|---|---|---|---|
| ss_hot | 397 | 487 | 1.84 |
| tt | 297 | 335 | 1.36 |
| ff_cold | 215 | 245 | 0.95 |

The loop is sized for 91 to 340 MHz/V at Icp = 140 uA, so ss_hot would exceed the 5 MHz bandwidth limit.

## Cause
Besides the drain junctions, WELL moves the pair's threshold and so its gate capacitance, and this part
is largest at ss_hot, where the swing is smallest. About 15 % comes from the replica pair, whose body is
on WELL. A design deck at ss_hot in band 32 gives 407 MHz/V, and 348 MHz/V with the replica's body tied
to its source.

## Fix
Not fixed. The drain area cannot simply be cut, because ff_cold has only 0.95 % of tuning against the
0.8 % that the search residual needs. The spread of 215 to 487 MHz/V (a ratio of 2.3) fits inside the
window's ratio of 3.7 if the window is moved. One option is to lower Icp to about 100 uA, which moves
the window to about 127 to 476 MHz/V. The other is to cut the drain area by about 30 %, which keeps
Icp but leaves about 0.65 % of tuning at ff_cold.
