# Converter deciding at the route's mean

## Seen
The converter that the second review proposed (an AC-coupled 16/0.3 um pair with rppd loads and 0.6 mA of tail,
150 fF of cap_cmim a pin into gates biased through 20 kohm, then one self-biased inverter behind 55 fF and one
output inverter into the sampler load) does not switch at ss_hot. In a hand deck of one cell at 4.08 GHz,
0.43 V p-p a side (schematic, no mismatch), its outputs swing 0.39 to 0.78 V at ss_hot and 0.14 to 1.05 V at tt.
The pair's drains swing 0.45 V p-p at ss_hot and the self-biased inverter adds a gain of only 1.2 at 4 GHz.

Its pins are also heavier than the review estimated. An AC run at 4 GHz gives 38 fF a pin, not 21 fF, because
the pair's gate side holds about 45 fF. In the quad bench at ss_hot the route then swings 0.394 V p-p a side,
below the 0.431 V of the converter it replaces.

## Cause
At ss_hot an inverter of this kit sits at its trip point with little overdrive, so at 4 GHz it gains 1.2 to 1.5
into a load of its own size. From the pair's 0.45 to 0.55 V p-p, four inverting stages are needed to reach the
rails. A chain of self-biased stages loses that gain again in the coupling caps, and a chain of DC-coupled
inverters after one self-biased stage amplifies the inverters' trip mismatch at DC. With three DC-coupled
inverters after the self-biased one, 32 of 40 outputs stuck at ss_hot in the 20-instance deck at 0.43 V p-p.

The pin load is the series of the coupling cap and the gate side of the pair. At 150 fF the coupling hardly
divides the swing, but every lane then puts 38 fF on each trunk wire.

## Attempt/Fix
The cell that is kept has these stages:
- 60 fF a pin into an 8/0.2 um pair. The pin is 15.6 fF at 4 GHz on the schematic and 18.3 to 19.2 fF
  extracted, and the gate sees about 75 % of the route.
- A 0.5 mA resistor tail, rppd loads of 2 kohm and PMOS bleeds that carry most of each side's current, so the
  loads can be large without losing headroom.
- Per side, a 75 fF coupling into a self-biased 3/6 um inverter, a DC-coupled 3/6 um inverter, a second
  coupling of 120 fF into a self-biased 4/8 um inverter, and a 6/12 um output inverter. Each DC-coupled stage
  follows a self-biased one, so only one inverter's trip mismatch is amplified at a time.

Tried on the way, in the same hand deck (schematic):

| change | ss_hot outputs, 4.08 GHz | edge sigma at tt | power a cell at tt |
|---|---|---|---|
| review's cell, as above | 0.39 to 0.78 V | | |
| 16/0.3 um pair, 150 fF pins, self-biased and three DC inverters | rail to rail, nominal; 32 of 40 stuck with mismatch | 0.91 ps | |
| same, second coupling and self-biased stage, 8/16 um output | rail to rail with mismatch | 1.03 to 1.37 ps | 3.66 mW |
| 8/0.2 um pair, 60 fF pins, 0.8 mA tail | rail to rail with mismatch | 1.40 ps | 3.42 mW |
| smaller inverters, 0.5 mA tail, 2 kohm loads | rail to rail with mismatch at 0.48 V p-p, 4.08 and 4.375 GHz | 1.42 ps | 2.42 mW |
| same, extracted from the layout script | 0.23 to 0.97 V at 4.375 GHz, nominal | 1.53 ps | 2.35 mW |
| kept: first self-biased inverters 3/6 um, extracted | 0.08 to 1.06 V at 4.375 GHz, nominal; 6 of 40 stuck there with mismatch | 1.35 ps | 2.44 mW |

The extraction adds 5 to 8 fF of wiring to every internal node, mostly the legs of the 30 um feedback
resistors, and at ss_hot the schematic had only about 40 mV of margin at 4.375 GHz. Removing the wiring of B
or F alone from the extracted netlist made it switch again, and the wider first inverter does the same at
about 0.06 mW a cell.

A tail twice as large or inverters twice as wide lower the spread by less than 10 %, at 0.3 to 1.2 mW more a
cell. The power row leaves about 2.4 mW a cell for the ten cells of the loop.

Every row of the table of attempts but the last is a cell that is no longer in the tree, and the hand deck
that gave those rows was not kept. `make converter-harness` runs 20 lane converters (seed 17) on a sine around a
common mode of 0.9 V, which the AC coupling at the pins leaves out of the result (0.95 V gave the same
1.231 ps). On the kept cell at tt and 4.08 GHz it gives:

| netlist | swing a side | edge sigma | delay | power a converter |
|---|---|---|---|---|
| schematic | 0.63 V p-p | 1.231 ps | 153.9 ps | 2.46 mW |
| extracted | 0.63 V p-p | 1.428 ps | 165.0 ps | 2.45 mW |
| schematic | 0.48 V p-p | 1.253 ps | 158.1 ps | 2.41 mW |
| extracted | 0.48 V p-p | 1.476 ps | 170.3 ps | 2.40 mW |

The extracted figure at 0.63 V p-p agrees with the 1.433 ps of the clean-clone CI run below, and the last row
of the table of attempts (1.35 ps) is not reproduced.

With the mismatch of every group but one switched off (`make converter-harness ARGS="--corner tt --group
GROUP"`, schematic, 0.63 V p-p a side), the kept cell splits as below. The last column came from the cell
before its first self-biased inverters were widened to 3/6 um, which is no longer in the tree:

| group | devices | edge sigma alone | former cell |
|---|---|---|---|
| first self-biased inverters | XMN3, XMP3, XMN4, XMP4 | 0.871 ps | 0.90 ps |
| output inverters | XMN5, XMP5, XMN6, XMP6 | 0.599 ps | 0.64 ps |
| DC-coupled inverters | XMN7, XMP7, XMN8, XMP8 | 0.562 ps | 0.67 ps |
| second self-biased inverters | XMN9, XMP9, XMN10, XMP10 | 0.530 ps | 0.53 ps |
| bias and bleeds | XMR, XMPD, XMB1, XMB2 | 0.269 ps | 0.22 ps |
| pair | XM1, XM2 | 0.193 ps | 0.16 ps |
| resistors and caps | every rppd and cap_cmim | 0.069 ps | 0.10 ps |

The first self-biased inverter is the largest because it sees the slowest edge. The kit's mismatch moves
every edge by about 2 % of its stage's delay at L 0.13 um, and a wider or faster stage spreads less (note on
the converter's edge spread, Cause, which gives the single-inverter table of `make inverter-spread`). The
earlier cause given here, a length error that no width removes, was wrong. The same note puts the floor of
four inverting stages within 1.2 mW an output at about 1.0 ps: about 0.9 mW is left after the pair's tail,
four stages of about 24 ps each spread 2 % of that, 0.48 ps, and the root sum of squares is 0.96 ps, while
DC-coupled chains driven by an ideal edge give 1.02 to 1.12 ps. The kept cell's 1.23 ps (schematic) is about
a fifth above that floor, and no four-inverter chain at this power comes near the 0.29 ps that the
quadrature row needs.

Setting the PMOS of the rising-edge stages at L 0.2 um is the next step for the best figure, and it is not
done here.

The cell also turns common mode on the route into skew between its two outputs, because each chain after the
pair is single-ended. One millivolt of common mode at 4 GHz, in phase with the crossings, moves OB against O by
0.12 ps (hand deck at tt). The extracted divider's I route carries about 0.9 mV of it, in phase with the
crossings, because its P and N sides are not exact images. That gives 0.14 to 0.15 degrees of systematic
quadrature at every corner with the schematic converter and 0.21 to 0.25 degrees with the extracted one (hand
runs of the quad bench with the extracted divider), where the former converter, deciding at the differential
zero crossing, gave 0.04 to 0.05 degrees on the same divider. Two changes were tried in the hand deck at tt, with 1 mV of common mode at 4 GHz:

| change | OB against O | delay |
|---|---|---|
| the cell as kept | 0.115 ps | 154 ps |
| NMOS current-source tail in place of the tail resistor | 0.079 ps | 162 ps |
| 10 fF from each first inverter's output to the other chain's input | 0.073 ps | 170 ps |
| 20 fF there | 0.071 ps | 180 ps |
| 50 fF there | outputs stop | |

The current source helps little because the pair's gate capacitance and its common source pass the common
mode at 4 GHz as well. The cross caps cancel part of it, but they slow the chain, so neither is kept. Drawing
the divider's P and N sides as exact images, which would remove the common mode at its source, is not tried
yet.

## Status
Kept. In the clean-clone CI run of 3922af6 (extracted divider and converters) every output switches at every
corner and search extreme, the worst at ss_hot with the 8.75 GHz search clock (9.5 % and 90.1 % of the
supply), the routes swing 0.619 / 0.519 / 0.691 V p-p at tt / ss_hot / ff_cold, and the rising edges spread
1.433 ps at tt and 1.656 ps at ss_hot against the 0.29 ps that the quadrature row needs. The quadrature rows
with mismatch stay open (0.83 to 6.08 degrees over the 20 samples at tt), and so does the systematic target of
0.1 degrees (0.252 / 0.213 / 0.235 degrees).
