# Bias generator: bandgap latched with VREF near VDD

## Seen
The first bandgap in bias_gen took its amplifier's tail current from a copy of its own PMOS
mirror. In a DC sweep of VDD from 1.14 to 1.26 V (bias_gen alone, IB outputs at 0.6 V, schematic)
it settled at VREF = 1.12 to 1.24 V at every corner, with QB near VDD, PGB at 0.16 V and the
amplifier's input device on the output side in triode. With 4 × 4 µm mirror devices it had
settled instead at VREF 0.64 to 0.72 V with 18 mV between the amplifier inputs, because the
mirror needed 0.8 V of gate drive and pinned the amplifier output at its tail.

## Cause
A tail copied from the mirror gate is positive feedback: a lower PGB gives the amplifier more
tail current, which pulls PGB lower still. Below the amplifier's tail voltage the output device
stops acting as an amplifier and the loop holds this state.

## Fix
The amplifier tail is set by a 300 kΩ rhigh from VDD into an NMOS diode, switched off with EN, and
the mirror devices are 16 µm / 2 µm. The start-up releases only when the bandgap's QA node and
the current loop's NB node are both up. The same sweep now gives VREF 0.6001 to 0.6011 V at tt,
0.6022 to 0.6046 V at ss_hot and 0.6035 to 0.6039 V at ff_cold, and a start from EN settles in
130 to 190 ns.
