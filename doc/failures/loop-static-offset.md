# Loop settles toward a static phase offset

## Seen
The first closed loops at tt corrected a 100 ps starting error slowly and flattened well above zero. With the
behavioural oscillator and divider (loop bench, `--step clock_model --band 32`, schematic front end) the error
was 48.6 ps after 40 reference cycles. With every block on transistors (`--step transistors --band 29`) it was
45.8 ps, a ratio of 0.458 against the specification's 0.5. A linear model with the design values (Icp 140 µA,
R1 14 kΩ, C1 18 pF, C2 plus well 1.34 pF, KVCO 314 MHz/V) predicts a ratio of about −0.17 for the same run.

The loop bench was run again at tt after the filter moved to R1 8.95 kΩ and C1 23.95 pF
(`python3 benches/loop.py --processes 2`, schematic, band 31, Icp 142.0 µA up and 140.5 µA down):

| run | start (ps) | end (ps) | model end (ps) | figure |
|---|---|---|---|---|
| 40 cycles on transistors | 100.04 | 74.23 after 40 cycles | about −12 | err40_ratio 0.742, agree40_pct 62.3 |
| 10 cycles on transistors, started in lock | 20.06 | 40.42 after 10 cycles | | err10_ratio 2.01 |
| settling run, behavioural VCO and dividers | 99.99 | 53.86 after 359 cycles | −5.35 | hold_pp_ps 0.08, agree_settle_pct 60.4 |

The settling run holds its error within 0.08 ps p-p, so the loop locks, but it locks with FB 53.9 ps late.
In the 10-cycle run the error grows from 20 ps toward that offset, which reads as a correction of the wrong
sign. The model has no dynamic mismatch of the pump and settles at −5.35 ps, which comes from the measured
1.5 µA of static mismatch over the 568 ps UP/DN overlap.

## Cause
The pump's gain is right but it is not balanced at zero phase error. With the PFD and pump alone at tt (VCTRL
held at 0.7 V, REF and FB at 250 MHz through kit inverters) the average current into VCTRL was −2.23 µA at zero
lag and +1.15 µA at 100 ps, a slope of 132 µA of effective pump current. The loop therefore locks with FB about
68 ps late. The UP and DN overlap at zero error is 568 to 588 ps at tt, long enough for a small dynamic mismatch
of the two sources to carry that much charge.

In the 40-cycle transistor run the VCO was also still drifting at release. Over the 8 ns of preset its
frequency fell from 7.9403 GHz (1 to 2 ns) to 7.9318 GHz (7 to 8 ns) while the period mean of VCTRL fell from
0.7059 to 0.6965 V, so the loop starts against a falling frequency that the model does not see. The error
rises to 102.7 ps over the first 4 cycles although VCTRL rises by 4.4 mV.

## Fix
The pump's switch drive was reworked in the pump block (its own note traces the change), and the PFD is now
held by CP_EN until release. The final loop bench run at tt (`python3 benches/loop.py --processes 2`, schematic,
band 32, Icp 143.0 µA up and 142.9 µA down, UP/DN overlap 658 ps) gives:

| run | start (ps) | end (ps) | figure |
|---|---|---|---|
| 40 cycles on transistors | 100.00 | 4.64 after 40 cycles | err40_ratio 0.046, count40_err 0 |
| 10 cycles on transistors, started in lock | 20.00 | 15.07 after 10 cycles | err10_ratio 0.754, count10_err 0 |

The sampled model, given the same run's block figures and the band's table from 0.65 V up, follows the
40-cycle run within 5.96 % of the starting error. VCTRL (period mean) rings with a period of about 20 reference
cycles in that run, which the model does not show.
