# Loop bench run time

## Seen
The 40-cycle transistor run at tt took about 28 minutes of wall time on its own and 2897 s inside a full
signoff run, against the plan's 20 minutes for the whole loop bench at tt. A time step of 2.5 ps (50 steps a
VCO cycle) over about 600 PSP devices cost about 13 ms a step with the Sparse 1.3 solver, and every main run
repeated the 25 ns of its own pre-run.

## Cause
The cost is set by the number of time points, which the VCO sets, and by the device count, which the
specification sets (one lane's converters and the other three lanes as loads). Neither the saved vectors nor
the tolerances move it much.

## Fix
These changes were measured on short decks at tt (schematic) and kept:

| change | effect |
|---|---|
| `.options klu` in every transient | 6 ns of the whole loop: 40 s to 32 s, FB edge within 0.03 ps |
| preset time 15 ns to 8 ns, pre-run 25 ns to 13 ns | the swing settles in about 3 ns, f_vco comes from the last 5 ns |
| one transistor pre-run for the 10-cycle and 40-cycle runs | one pre-run a corner |
| settling run with a 10 ps step | a 5 ps step moves no cycle of a 40-cycle run by more than 0.14 ps |
| settling run sized by the model | 75 cycles past the cycle at which the model settles within 0.25 ps |
| transistor step kept at 2.5 ps | the 10-cycle run at 1.6 ps differs by at most 0.015 ps a cycle, though its VCO runs 0.08 % faster (trapezoidal phase error) |

These were tried and not kept:

| change | result |
|---|---|
| transistor step 4 ps | 4517 points for 14 ns against 5815, but 72 s against 66 s of wall time |
| reltol 1e-3 | about 10 % faster, FB edge 0.27 ps and f_vco 0.01 % away from reltol 1e-4 |
| settling run step 20 ps or 40 ps | 10 % and 35 % faster, but 1 to 2 ps of numerical jitter a cycle |

The runs of the loop bench at tt (schematic, two ngspice processes on a machine loaded by other work) took:

| run | earlier blocks, wall / CPU (s) | final blocks, wall / CPU (s) |
|---|---|---|
| transistor pre-run, 13 ns | 87 / 71 | 154 / 145 |
| 40 cycles on transistors, 172 ns | 856 / 816 | 1443 / 1426 |
| 10 cycles on transistors, 52 ns | 266 / 233 | 446 / 436 |
| settling run, 359 cycles with the behavioural clock | 988 / 982 | not run (see the note on the band table) |
| whole bench | 1462 / 2277 | 1768 / 2568 |

The later blocks cost about 1.8 times the CPU a nanosecond of the earlier ones. The 40-cycle run is still the
longest single run, at about 24 minutes, which is over the plan's 20 minutes for the whole bench at tt.
