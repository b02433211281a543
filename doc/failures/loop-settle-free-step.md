# Settling run without its 10 ps step limit

## Seen
The settling run of the loop bench at tt took 920 s of the bench's 1598 s of CPU in the hand run
`python3 -m lisle.hand loop --corner tt --runs settle` (280 reference cycles). A profile of that run showed
about 80 % of its time in the PSP model's evaluation and its `pow`, `log` and `exp` calls, and the log of a
short cut of the same deck gave 92 % of the analysis time to loading the matrix. The time is set by the
number of Newton iterations, about 2.9 a time point, times the PSP devices of the front end.

## Attempt
The settling deck of that run was cut to 60 ns (the 8 ns preset and 13 reference cycles) and run twice,
once as it is and once with the step limit raised from 10 ps to 200 ps, so that the truncation error alone
set the step:

| figure | 10 ps limit | 200 ps limit |
|---|---|---|
| time points | 6217 | 2891 (746 rejected) |
| Newton iterations | 17 914 | 11 177 |
| CPU (s) | 54 | 31 |
| REF edge against the 10 ps run | | −0.03 to −0.23 ps |
| FB edge against the 10 ps run | | +0.22 to +1.29 ps |
| phase error against the 10 ps run | | +0.28 to +1.32 ps a cycle |

With the limit raised, the last 40 % of each reference cycle, after the falling edges, ran in a few large
steps, and the rest still took 5 to 20 ps steps.

## Cause
The behavioural FB edge is a B source that the truncation error does not see, so its inverters' edge is
crossed by whatever step the front end allows, and the REF edge is sampled on another grid. ngspice has a
single step limit for the whole run, so the quiet part of each cycle cannot take larger steps while the
edges keep the 10 ps grid.

## Status
Not kept, because the phase error moved by up to 1.3 ps a cycle, against 0.1 ps allowed for a change of the
settling run. The settling run keeps its 10 ps limit. Its deck no longer holds the six band tie cells,
which drive nothing beside the behavioural clock. The same cut deck without them gave the same REF and FB
edges to 0.001 ps with the same 6217 points and 17 914 iterations, in 48 s of CPU against 54 s.

## Step limits between 10 and 20 ps
The same 60 ns cut of the tt settling deck (from the hand run's `settle.sp`, 13 reference cycles) was run
again at step limits of 10, 12.5, 15 and 20 ps, four runs side by side through the slot pool. The phase
error of each cycle was compared with that of the 10 ps run:

| step limit | time points | CPU (s) | phase error against the 10 ps run |
|---|---|---|---|
| 10 ps | 6202 | 35 | |
| 12.5 ps | 5072 | 31 | +0.16 to +0.73 ps a cycle |
| 15 ps | 4333 | 28 | +0.12 to +0.56 ps a cycle |
| 20 ps | 3560 | 27 | +0.23 to +1.23 ps a cycle |

Even the first cycle after release moved by 0.2 to 1.0 ps, and the difference does not fall steadily with
the limit (15 ps came closer than 12.5 ps), which is the grid jitter of the FB and REF edges described above
rather than a truncation error that shrinks with the step. No limit between 10 and 20 ps keeps the phase
error within 0.1 ps a cycle of the 10 ps run, so the settling run keeps its 10 ps limit and the whole tt
settling run was not repeated at a larger one.
