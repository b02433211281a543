# Ceiling clamp set too high

## Seen
After the ceiling resistor was raised from 15 kΩ to 22.7 kΩ, VCTRL peaked at 1.16 V with FB stopped
(bias_gen, pfd, cp and lpf at tt, schematic, design deck). It had peaked at 1.09 V before the change.

## Cause
The ceiling comparator compares the VCTRL follower, shifted down by the resistor, with the CSREF
follower. A larger resistor raises the trip point, so the change went the wrong way. The follower on
VCTRL also gains only about 0.75 because of body effect, which had put the first trip point near 1.0 V.

## Fix
The resistor is 7.5 kΩ, which sets the static trip near 0.92 V. The comparator delay still lets VCTRL
overshoot by about 0.1 V while the up source stays on (the pump bench prints the peak as vctrl_max_v).
