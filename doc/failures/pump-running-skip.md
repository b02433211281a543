# Offset runs without a skipped cycle

## Seen
Each offset run with the VCO running skips one reference cycle before its 12 measured cycles, so it lasts
52.7 ns, and the three runs take about 900 s of CPU a corner at tt. In the bench's runs at tt the skipped
cycle (lag 0) carried +0.95, +0.51 and −0.69 fC at 0.65, 0.72 and 0.85 V, against +0.97, +0.53 and
−0.50 fC in the first measured cycle, so the skip looked removable, for a run of 48.7 ns.

The three runs were repeated at tt with no skipped cycle (the bench's `offset_run` with `RUNNING_SKIP` at 0,
schematic, hand run in build/hand/skip-tt):

| well | offset, one cycle skipped | offset, none skipped | effective Icp, skipped / none |
|---|---|---|---|
| 0.65 V | −9.60 ps | −9.73 ps | 120.2 / 119.3 µA |
| 0.72 V | −5.79 ps | −6.08 ps | 116.7 / 115.3 µA |
| 0.85 V | +4.55 ps | +4.52 ps | 106.3 / 106.4 µA |

The PHERR margins agreed within 0.01 ps and the ripple troughs within 0.1 mV.

## Cause
The first cycles at lag 30 ps carry less charge than the later ones (+4.01 and +4.00 fC at 0.72 V against
+4.07 to +4.39 fC), because the VCO's swing and the well are still settling from the tank's start. Without
the skip these cycles enter the fit, and the offset at 0.72 V moves by 0.29 ps, toward the static_offset
limit.

## Fix
Not kept. The runs still skip one cycle.
