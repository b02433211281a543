# VCO: start-up gain against oxide stress with a set tail

## Seen
The tail current is now a copy of IB0 (VREF over rppd), 240 fingers of the replica tail. A
design deck (schematic, bias_gen and the VCO with the divider load) gave the start-up loop gain at
ss_hot, band 63, WELL 0.9 V, as gm·Rp/2 from the pair's gm at the operating point and Rp from an AC
run with the tail off. The CS figures are from the oscillating VCO at the same point.

| pair | tail fingers | CS in oscillation | gm (mS) | Rp (Ω) | gm·Rp/2 | with the pair's gds |
|---|---|---|---|---|---|---|
| 80 µm | 288 of 4 µm | 0.685 V | 11.7 | 272 | 1.58 | 1.43 |
| 120 µm | 288 of 6 µm | 0.637 V | 15.2 | 264 | 2.00 | 1.76 |
| 160 µm | 288 of 6 µm | 0.602 V | 17.6 | 256 | 2.26 | 1.96 |
| 192 µm | 288 of 6 µm | 0.581 V | 19.3 | 250 | 2.41 | 2.08 |
| 224 µm | 288 of 6 µm | 0.564 V | 20.7 | 244 | 2.53 | 2.17 |
| 224 µm | 240 of 6 µm | 0.56 V | 18.7 | 244 | 2.29 | 1.99 |

With 288 fingers the negative peak at ff_cold (band 0, WELL 0.9 V) reached −0.705 V, so the pair's
|Vgb| came to 1.63 V at the well's ripple crest. With 240 fingers it is −0.655 V at 248 and
−0.634 V at 240.

## Cause
The tail copies a current that follows the rppd corner, so it runs about 12 % low at ss_hot and
12 % high at ff_cold, and the tank's Rp is about 20 % higher at ff_cold than at ss_hot. The
swing therefore spreads by about 1.5 between these corners. A narrower pair raises CS but loses gm
at the same current, so no pair width gives CS near 0.8 V with a gain of 2.5.

## Fix
The 224 µm pair is kept, at CS 0.51 to 0.58 V, with 240 tail fingers, so that the oxide limit
holds at ff_cold (the vco bench gives stress_max_v = 1.538 V there). The start-up gain at ss_hot
is 2.29 (1.99 with gds), short of 2.5. The VCO still starts from EN with no kick at ss_hot: the
vco bench gives start_ns = 128 ns, most of it the tail gate slewing on the 20 µA of IB0.
Meeting both needs a tail current that does not spread with the corners, for example an
amplitude loop, which the bench's short band windows cannot settle. This item is open.
