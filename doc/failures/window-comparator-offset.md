# Window comparators offset at the upper thresholds

## Seen
The first cut of vctrl_win used a single NMOS-input amplifier per threshold, straight into a kit inverter.
On the slow ramp of `python3 benches/window.py --corner tt` (schematic) the thresholds came out at 0.6095,
0.6501, 0.7956 and 0.8727 V against taps of 0.6038, 0.6441, 0.8049 and 0.9054 V, so the comparator offset
reached −33 mV at the 0.90 V threshold.

## Cause
The inverter trips at about 0.6 V, so the amplifier output had to sit there at the decision point. With the
inputs near 0.9 V the common source of the pair is near 0.45 V, and the output transistor is left with about
0.15 V across it, close to triode. The gain fell, and the difference between the output level and the load
diode's level came back to the input as offset.

## Fix
Each comparator now has a second stage: a PMOS of twice the load's size with a sink matched to the tail.
That stage trips when the first stage output equals the load diode voltage, so there is no systematic offset
and the pair keeps its headroom. The same ramp gives every threshold within 1.5 mV of its tap at tt, ss_hot
and ff_cold, and within 2.2 mV of its nominal ratio to VREF. The ladder tap offset left in the first cut
(3.8 mV) was removed by running the driver PMOS at the load diodes' current density.
