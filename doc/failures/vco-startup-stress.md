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

## Later attempt: tail reference from the bandgap branch
The bandgap's own branch current is VREF over its rhigh load, and rhigh falls by about 20 % from 27 to
125 °C, which works against the tank's lower Rp at ss_hot. IB0 alone was taken from a copy of that branch
(PMOS mirror on PGB into its own cascoded NMOS diode), the other five sinks kept on the rppd loop. The
start-up gain was computed as above (design deck, schematic, band 63, WELL 0.9 V, operating point):

| IB0 copy | IB0 at tt / ss_hot / ff_cold (µA) | tail at ss_hot / ff_cold (mA) | gm·Rp/2 at ss_hot | at ff_cold |
|---|---|---|---|---|
| rppd loop, as landed | 19.6 / 17.3 / 22.3 | 4.11 / 5.78 | 2.27 | 4.08 |
| bandgap branch, 49.2 µm | 19.9 / 20.2 / 22.9 | 4.54 / 5.70 | 2.41 | 4.04 |
| bandgap branch, 52.8 µm | 21.3 / 21.6 / 24.4 | 4.79 / 6.06 | 2.49 | 4.18 |

The tail mirror compresses at ss_hot (224 times IB0 against 239 at tt), so the gain still misses 2.5, and
the last row would put the oscillating tail at ff_cold near 6.3 mA, at the edge of the tail row's 6.37 mA.
The change was not landed.
