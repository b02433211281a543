# Saving only the written vectors in the pump's offset runs

## Seen
The offset runs with the VCO running cost about 300 s of CPU each at tt, three a corner. Every node of the
deck is kept in memory for the run, although the bench writes only ten voltages and one current. The offset
run at 0.72 V at tt (schematic, the bench's own deck from a hand run) was run to its full 52.7 ns three
times side by side in the bench's slot pool:

| deck | CPU (s) |
|---|---|
| default solver | 309 |
| `.options klu` | 301 |
| `.options klu` and a `.save` of the written vectors | 297 |

Every deck took 24 176 time points. With KLU the time grid and VCTRL agreed with the default solver's to
1 nV.

## Cause
An accounting run of the first 3 ns (`rusage all`) spent 15.8 s of its 17.5 s of analysis in loading the
matrix, that is in the device models, at about three Newton iterations a time point. Neither the solver nor
the saved vectors change that share.

## Fix
KLU is kept in the transients, since it gives the same figures and a few percent less CPU. The `.save` was
not kept, because its 1 % is inside the spread of side-by-side runs. The cost of these runs is set by their
length, their 2.2 ps step and the device count.
