# Ceiling clamp set too high

## Seen
After the ceiling resistor was raised from 15 kΩ to 22.7 kΩ, VCTRL peaked at 1.16 V with FB stopped
(bias_gen, pfd, cp and lpf at tt, schematic, design deck). It had peaked at 1.09 V before the change.

## Cause
The ceiling comparator compares the VCTRL follower, shifted down by the resistor, with the CSREF
follower. A larger resistor raises the trip point, so the change went the wrong way. The follower on
VCTRL also gains only about 0.75 because of body effect, which had put the first trip point near 1.0 V.

## Fix
The resistor is 7.5 kΩ, which sets the static trip near CSREF + 0.11 V. The comparator delay still lets
VCTRL overshoot by about 0.1 V while the up source stays on. The pump bench (schematic) gives vctrl_max_v of
1.029 V at tt, 0.992 V at ss_hot and 1.109 V at ff_cold, above the plan's 0.95 V. No row of the
specification limits the peak, and a high well only deepens the reverse bias of the pair's junctions.

## Later
The ceiling no longer gates the up switch. An amplifier on VCTRL (level-shifted through matched followers) steers
a 240 µA sink onto VCTRL above VHI = 1.55 VREF (0.93 V). In a run with FB stopped and the VCO running (pump bench
deck at tt, schematic) VCTRL peaked at 0.979 V and then cycled between 0.825 and 0.971 V, because the sink is
switched on and off rather than regulated. No row of the specification limits the peak.

## Later: trip inside the range at ss_hot
With VHI at 1.55 VREF the ceiling sink drew 253 µA at 0.90 V at ss_hot and 15.7 µA at tt, because the
comparator trips 26 to 40 mV below VHI (bias_gen and cp, DC sweep of a held VCTRL, schematic, design deck).
The string's top resistor is now 26.3 units, so VHI is 1.605 VREF (0.965 V). The sink then passes 1 µA at
0.928 V (tt), 0.916 V (ss_hot) and 0.938 V (ff_cold), and draws under 0.5 nA at 0.90 V. The pump bench at ss_hot
(schematic) gave icp_min_pct 99.89. The spread between corners is the comparator's and was not reduced.
