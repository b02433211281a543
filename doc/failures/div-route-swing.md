# Route swing below 0.5 V p-p at ss_hot

## Seen
The route drivers are sized by the slew bound I = 4·C·V·f for 0.5 V p-p a side at 4.08 GHz. With the
measured 422 fF a wire this gives 3.44 mA, and each driver tail carries 3.56 mA at ss_hot (4.27 mA at tt).
In the quad bench (schematic, `python3 -m lisle.hand quad --corner CORNER`) the far end of the lane-0 routes
swings 0.274 V p-p at ss_hot and 0.394 V at tt, not 0.5 V.

An AC run of the quad bench deck at its ss_hot operating point gives 454 fF into IP at 4 GHz. It holds four
300 um routes (240 fF), nine converter pins and the driver's own drain. A converter pin is 21 fF small-signal
and 17.4 fF in a 4 GHz transient with 0.5 V p-p at tt, which brings the wire to 422 fF. The tail currents
are from an operating point of bias_gen and div2_cml, with IB at 20.2 uA (tt) and 18.0 uA (ss_hot).

## Cause
The slew bound assumes a square current into a bare capacitance. At 4 GHz the node is a capacitance with the
load resistor beside it, and the impedance is about 80 ohm, close to 1/(2 pi f C). A 0.5 V p-p fundamental
needs 3.1 mA of fundamental current, which is 4.9 mA from a driver whose current switches fully and 6.3 mA
from one that steers it sinusoidally. At ss_hot an lv NMOS pair at this current needs about 0.5 V of
differential drive to steer fully, and no stage ahead of it gives a sharper edge than a sine at 4 GHz.

## Attempts
Each was run at ss_hot, 8.16 GHz, with the clock at 0.47 V a side, on hand decks of the quad bench with a
changed div2_cml netlist:

| change | route p-p | div2 power at ss_hot |
|---|---|---|
| first cut: 100 ohm loads, 75:1 tail mirror | 0.19 V | 9.4 mW |
| 200 ohm loads, 4 mA tail of 200 um | 0.26 V (tail node 0.15 V) | 10.6 mW |
| driver gates AC-coupled to VDD | 0.25 V (tail node 0.33 V) | 12.2 mW |
| 60 um driver pairs on the latches | no division | 14.8 mW |
| pre-drivers, 30 um driver pairs, 5 mA tails | 0.39 V | 17.0 mW |
| pre-drivers, 30 um pairs, 6.3 mA tails | 0.42 V | 19.2 mW |
| 2 mA pre-drivers, 60 um pairs, 6 mA tails, 113 ohm loads | 0.445 V | 22.4 mW |
| PMOS pull-up pair on the routes, 3 mA, Thevenin loads | 0.33 V (common mode 0.5 V) | 14.7 mW |
| kept: 0.8 mA pre-drivers, 3.56 mA tails, 150 ohm loads | 0.274 V | 12.8 mW |
| same drivers, one trunk a wire and 10 fF pins for lanes 1 to 3 | 0.419 V | 12.7 mW |
| trunk, DC-coupled pre-drivers, 40/0.2 um pairs, 310 ohm loads | 0.525 V | 12.2 mW |

Loads above about 150 ohm made the swing smaller, because the low side of the route reached the driver tail
node and the on device fell into deep triode.

## Status
Open at ss_hot. With one trunk a wire and the new route drivers the swing was 0.525 V at ss_hot, 0.707 V at tt
and 0.811 V at ff_cold, and 0.531, 0.663 and 0.742 V after the matching changes in the note on the divider
mismatch (schematic, `python3 -m lisle.hand quad --corner CORNER`). Those runs loaded lanes 1 to 3 with one
10 fF pin a wire, the pin of the AC-coupled converter, which was not kept (note on the converter's edge
spread). With the present converter every lane puts two pins of about 17.5 fF on each wire, and the same
divider swings 0.413 V at ss_hot, 0.547 V at tt and 0.639 V at ff_cold.

With the star routes the converters switched with the kept 0.274 V at every corner after their inverter change,
and the quad bench met its corner row (0.31 degrees at ss_hot).

The converter that decides at the route's mean puts one pin of 18.3 to 19.2 fF (extracted) on each wire a lane,
and the routes swing 0.619 / 0.519 / 0.691 V at tt / ss_hot / ff_cold (clean-clone CI run of 3922af6,
extracted), so the row is met.

The lane stand-ins were lossless caps, but the converter's pin also has about 150 uS of conductance at
4 GHz beside its 18.3 fF (ss_hot, extracted). With lanes 1 to 3 loaded as the series rppd and cap_cmim that
have the pin's measured admittance (644 ohm and 20.2 fF at ss_hot), the routes swing 0.4963 V at ss_hot
against 0.5 V, and the converter outputs reach only 11.2 % and 88.5 % of the supply in the 8.75 GHz search run
(hand run of the quad bench at ss_hot, extracted). The divider's bias sink in bias_gen (IB2, its sink and
cascode 16 to 17.6 um) was raised 10 % to 22 uA, which touches no drawn device and scales every tail of the
divider. The routes then swing 0.544 V at ss_hot and the converter outputs reach 8.0 % and 91.5 % (hand run of
the quad bench at ss_hot, extracted, with the feedback converter and dummy of their own), for about 1.1 mW more
in the divider at tt.
