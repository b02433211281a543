# Converter edge spread above 0.29 ps

## Seen
A converter of four AC-coupled inverters, each held at its own trip point by a feedback pair, from a 10 fF
coupling cap at each pin to the sampler load, one cell a differential pair, was tried in place of the present one. In the converter mismatch deck of the quad bench (schematic,
20 instances, seed 17, 4.08 GHz, 0.5 V p-p a side, `python3 -m lisle.hand quad --corner CORNER`) its rising
edges spread far more than the 0.29 ps that the quadrature rows need:

| corner | swing a side | edge sigma | delay | duty | power a converter |
|---|---|---|---|---|---|
| tt | 0.5 V | 1.43 ps | 165 ps | 51.8 to 52.9 % | 1.19 mW |
| tt | 0.3 V | 1.30 ps | 171 ps | 52.0 to 53.1 % | 0.95 mW |
| ss_hot | 0.5 V | 1.20 ps | 209 ps | 47.1 to 49.0 % | 0.61 mW |
| ss_hot | 0.3 V | 1.40 ps | 212 ps | 45.1 to 48.5 % | 0.50 mW |
| ff_cold | 0.5 V | 1.36 ps | 114 ps | 51.1 to 52.1 % | 1.67 mW |
| ff_cold | 0.3 V | 1.35 ps | 120 ps | 52.8 to 54.0 % | 1.60 mW |

The former converter (preamp, mirror stage, self-biased inverter and three inverters, two cells a pair) gave
1.61 ps at tt, 5.77 ps at ss_hot (duty 46 to 64 %) and 1.35 ps at ff_cold in the same deck.

Twenty mismatch samples of the whole quad bench at tt (seeds 1 to 20, 8.16 GHz) gave error_deg from 1.10 to
9.99 degrees, at most 2 degrees in four of them (seeds 3, 11, 13 and 20).

## Cause
Each stage delays the crossing by about a quarter of a period at 4 GHz, and the kit draws a length error of
2 nm a device, which no width removes. One 6/12 um inverter into the 42 fF sampler load, driven by an ideal
20 ps edge, already spreads its rising edge by 0.53 to 0.57 ps (23 ps delay, seed 5, 40 instances). A PMOS
of L = 0.2 um brings that to 0.31 ps (6/18 um) and 0.22 ps (12/36 um), at two to four times the gate area.

Turning off the mismatch of one part at a time in a variant with a 6/18 um output stage (tt, 1.24 ps in all)
gave 1.01 ps from the output stage alone, 0.61 ps from the first stage alone and 0.33 ps from the feedback
pairs and coupling caps alone. The output stage is a linear stage with slow edges, because the stage ahead
of it swings only about 0.5 V, and the first stage's phase moves with its gain. Scaling every device gave:

| widths | edge sigma at tt | power a converter at tt |
|---|---|---|
| 0.75 x | 1.55 ps | 0.83 mW |
| 1 x (the cell) | 1.43 ps | 1.19 mW |
| 1.5 x | 1.24 ps | 1.65 mW |
| 2 x | 1.14 ps | 2.06 mW |

The cell breaks two rules of the design review's fix (CR-7, LR-10): the crossing passes four stages, not a
decision point and two stages after it, and those stages are linear at L = 0.13 um. The coupling removes
their DC offsets, and an output stage with both devices at L = 0.2 um gave 1.27 ps against 1.24 ps with only its PMOS there.

## Attempt/Fix
The attempts that led to this cell are in the notes on AC-coupled gain, cross-coupling and DC-coupled
stages. None of the inverter chains came within a factor of 3 of 0.29 ps, and the trend above needs far more
power than a lane has.

## Status
Not kept, because it gives the loop no feedback clock at ss_hot (note on the ss_hot levels). The product keeps
the former converter, and the quad bench prints that cell's edge spread in the same deck (two cells a pair,
each rising edge from its own crossing). The quadrature row stays open.

The converter that decides at the route's mean has since replaced the former converter in the product (note on it).
