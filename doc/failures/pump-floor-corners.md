# Floor clamp against the spread of CSREF

## Seen
The pump bench (schematic, VCO well as the load, CSREF from vco_bias) gave these results with the floor
comparator tripping near CSREF − 0.16 V.

| corner | CSREF (V) | vctrl_min_v (V) | down current at 0.68 V (µA) |
|---|---|---|---|
| tt | 0.816 | 0.576 | 141.0 |
| ss_hot | 0.782 | 0.5475 | 119.3 |
| ff_cold | 0.851 | 0.590 | 0.0 |

At ss_hot the control_floor row of the specification (0.55 V) is missed by 2.5 mV. At ff_cold the floor
sits near 0.69 V, above the 0.68 V preset, so the down source is cut there and icp_mismatch_pct reads 200 %.

## Cause
The comparator and switch drive take about 0.35 ns to cut the down source, and VCTRL falls at up to
0.13 V/ns through R1, so VCTRL undershoots the trip point by 75 to 100 mV. CSREF moves by 70 mV between
ss_hot and ff_cold. A floor that follows CSREF cannot then clear 0.55 V at ss_hot and stay below the
preset at ff_cold. The in-phase run also shows a 45 mV dip of VCTRL at every reference edge at tt, which
would touch a floor set much closer to the operating point.

## Fix
None yet. A faster cut of the down source (a backstop device in the down path, or stronger switch drive)
or a CSREF held nearer 0.8 V at every corner would remove the conflict.

## Later
The floor comparator and its gating of the down switches are gone. The clamp levels now come from VREF through
a resistor string (floor 0.983 VREF, 0.59 V), so they no longer follow CSREF, and the down source is never cut
inside 0.60 to 0.90 V. At ff_cold both sources now give 165.2 to 165.5 µA from 0.60 to 0.90 V (bias_gen and
cp, operating point, schematic, design deck), so the down source works at the preset. The floor itself is still
missed, because the new clamp acts too late (see the note on the floor clamp's speed).
