# Pump current mismatch over the control range

## Seen
The first pump delivered 135 µA up and 148 µA down into VCTRL held at 0.9 V, a mismatch of 9.3 %, and
5.4 % at 0.68 V (bias_gen and cp at tt, operating point, schematic, design deck).

## Cause
The 4 µm up switches dropped 0.1 V, which left the up source 0.2 V. The copy that feeds the NMOS reference
diode worked at a drain-source voltage 0.37 V larger than the IB diode, so the down side ran 5 % high, and
its short sources changed their current with VCTRL.

## Fix
The up switches are 16 µm and the down switches 6 µm wide. The PMOS mirror uses L = 1 µm. An 18 kΩ rppd
lifts the copy's drain to the IB level, and the node it makes biases an NMOS cascode that holds the down
source's drain at the reference diode's voltage. The mismatch became 1.0 % at 0.68 V and 1.5 % at 0.9 V
in the same run.

## Later: headroom at 0.9 V and 1.14 V
With the sources above, the up current still fell with VCTRL, because the up source works at only 0.2 to 0.3 V
near 0.9 V. At ss_hot it gave 127.1 µA at 0.60 V and 123.4 µA at 0.88 V, against a flat 125 µA down (bias_gen
and cp, operating point, schematic, design deck). The mismatch moved the static offset with VCTRL, because UP and
DN overlap for about 0.6 ns in every cycle.

The up source's gate is now driven by an amplifier that holds the middle of a 1/7 replica (up source, on
switches, down cascode and source) at VCTRL, so the up current follows the cascoded down source at every VCTRL.
In the same deck the two currents then agree within 0.8 µA (0.6 %) from 0.60 to 0.90 V at tt, ss_hot and ff_cold. The
pump bench prints icp_min_pct and icp_mismatch_pct over 0.60 to 0.90 V.

