# Quadrature spacing near 0 degrees

## Seen
In `tests/test_measure.py` (no simulator), two edge trains whose offsets alternate between +1 ps and −1 ps at a
250 ps period gave a spacing of 1.44° instead of 0°.

## Cause
The first version of `spacing_deg` paired each edge of a with the next edge of b and dropped pairs more than one
period apart. Every edge of b that came 1 ps early was then paired with the following edge at 251 ps and
dropped, so only the late half of the offsets was averaged.

## Fix
Each edge of a is now paired with the nearest edge of b, the offset is folded into one period, and the mean is
taken around the circular mean. The test stays in as a case for any spacing near 0° or 360°.
