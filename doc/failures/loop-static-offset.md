# Loop settles toward a static phase offset

## Seen
The first closed loops at tt corrected a 100 ps starting error slowly and flattened well above zero. With the
behavioural oscillator and divider (loop bench, `--step clock_model --band 32`, schematic front end) the error
was 48.6 ps after 40 reference cycles. With every block on transistors (`--step transistors --band 29`) it was
45.8 ps, a ratio of 0.458 against the specification's 0.5. A linear model with the design values (Icp 140 µA,
R1 14 kΩ, C1 18 pF, C2 plus well 1.34 pF, KVCO 314 MHz/V) predicts a ratio of about −0.17 for the same run.

## Cause
The pump's gain is right but it is not balanced at zero phase error. With the PFD and pump alone at tt (VCTRL
held at 0.7 V, REF and FB at 250 MHz through kit inverters) the average current into VCTRL was −2.23 µA at zero
lag and +1.15 µA at 100 ps, a slope of 132 µA of effective pump current. The loop therefore locks with FB about
68 ps late. The UP and DN overlap at zero error is 588 ps at tt, long enough for a small dynamic mismatch of the
two sources to carry that much charge.

## Fix
Open. The cause lies in the gate timing of the pump's four switches, which the note on the static phase
offset of the PFD and pump traces. A fix tried there brought the net current at zero lag to −0.17 µA at tt
but has not landed, so the loop still settles toward the offset. The 40-cycle row is met with little margin.
