# Benches: a merge dropped a name that another bench still read

## Seen
In the clean-clone rehearsal of e0f2a92 the model bench stopped at its first step at every corner
with an AttributeError on `vco.CHANGE_SETTLE`, so it printed no figure and the check ended SIGNOFF FAIL.
Every other bench ran.

## Cause
The model bench took its bank timing (`vco.CHANGE_SETTLE`) and its bit sources (`vco.bit_sources`)
from the VCO bench. The VCO bench's rework for settled starts removed both, and the two branches were
merged with only the pytest suite run, which imports the model bench but never reaches those lines.

## Fix
- The model bench has its own bank timing and takes its bit sources from `vco.stepped_bits`, which gives
  the same lines (cf757fc, 75001fc).
- `tests/test_bench_contracts.py` reads every bench's source and fails on any name it takes from
  another bench module that the module no longer has. On e0f2a92 it names both lines of the model bench.
