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
