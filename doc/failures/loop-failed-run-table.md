# Loop decks: a failed operating point ended the bench

## Seen
A hand run of the loop bench at tt (`python3 -m lisle.hand loop --corner tt --runs settle`, schematic) stopped at
the transistor pre-run with `Error: no such vector v(ref)` and `Error: incomplete or empty netlist`. The log
showed that the first convergence setting (the `.nodeset` of VCTRL with the node shunt) had failed with
"Transient op failed, timestep too small" at `xpll.xfront.xbias.xq1`, which the bench should have retried with
the next setting.

## Cause
The deck's control block ran `wrdata` after a failed `run`, and ngspice in batch mode then reported that no
simulation had run. The runner counts any error line other than a convergence failure as a fault that no retry
can mend, so these two follow-on errors turned a convergence failure into a hard failure.

## Fix
Every loop deck writes its table only when the run produced a time vector (`if length(time) > 1`), and ends
its control block with `quit`. A failed operating point now leaves only the convergence lines in the log, and
the same hand run went on to the second setting, which converged. Benches whose decks write tables the same way
lose their retries in the same manner.
