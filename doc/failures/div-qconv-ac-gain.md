# AC-coupled converter with two inverters after the self-biased one

## Seen
The first cell of the new form was a 10 fF cap_cmim from each pin into a 1/2 um inverter held at its trip point
by a 100 um rppd (about 50 kohm) from its output, weak 0.3/0.6 um cross-coupled inverters between the two
sides, then 2/4 and 5/10 um inverters into the sampler load. Driven alone at tt (schematic, 4.08 GHz, 0.5 V
p-p a side through 200 ohm) the outputs stayed between 0.97 and 1.2 V. An AC run gave a gain of 0.8 (-1.9 dB)
from the coupled input to the self-biased inverter's output at 4.08 GHz, and 0.9 without the cross-coupling.
Wider first inverters (2/4 and 3/6 um with 18 to 24 fF coupling) and long MOS feedback devices in place of the
rppd swung the self-biased output 0.35 to 0.94 V, but the second inverter's output then sat between 0.05 and
0.6 V and the outputs did not switch.

## Cause
An inverter of this kit drives a fanout of 4 in 59 to 62 ps at tt (1/2 um into 4/8 um, 20 ps input edge), so
at 4 GHz an inverter gains about 2 into an equal load and less than 1 into a load three times its size. The
coupling cap loses half the 0.5 V swing to the gate, and three stages cannot take the remaining 0.25 V p-p to
rail to rail into 40 fF. A long rppd adds its own capacitance at the input (300 um gave -4.2 dB), and the
feedback resistor lowers the input impedance by the inverter's gain.

The second inverter is DC-coupled to a node whose mean is the first inverter's trip point only for a
symmetric waveform. Its own trip point moves with the device ratio and the corner (1/2 um gave a low output,
1/2.6 and 1/3 um a high one), so a DC-coupled stage after the self-biased one switches off centre or not at all.

## Attempt/Fix
The cell now has four AC-coupled self-biased stages (see the note on the converter's edge spread).

## Status
Led to the four-stage cell, which was not kept; its misses are in the notes on the edge spread and on the ss_hot levels.
