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

Turning off the mismatch of one group at a time in the cell before its first inverters were widened (20
instances, seed 17, tt, 4.08 GHz, 0.63 V p-p a side, schematic) gives:

| group | edge sigma alone |
|---|---|
| first self-biased inverters | 0.90 ps |
| DC-coupled inverters | 0.67 ps |
| output inverters | 0.64 ps |
| second self-biased inverters | 0.53 ps |
| bias and bleeds | 0.22 ps |
| pair | 0.16 ps |
| resistors and caps | 0.10 ps |

The first self-biased inverter is the largest because it sees the slowest edge. A stage into the sampler load
spreads its rising edge by 0.53 to 0.57 ps even when driven by an ideal 20 ps edge (note on the converter's edge
spread), because the kit draws a 2 nm length error a device that no width removes. Four inverters behind the
pair therefore put the floor near 1.2 ps, and the 20 mismatch samples of the quadrature row cannot stay within
2 degrees.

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
