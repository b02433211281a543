# Settling run: FB edge paced by breakpoints

## Seen
The settling run of the loop bench holds a fixed 10 ps step, so that the `tanh(6·sin)` edge of the behavioural
clock's FB is resolved. In a hand run at tt (`python3 -m lisle.hand loop --corner tt --runs settle --band 32`,
schematic front end) it took 760 s of the bench's 1402 s of CPU, over 280 reference cycles and 117 908 time
points, 110 369 of them at exactly 10 ps.

## Attempt
A second oscillator of the same law was added to `clock_model`: an XSPICE `d_osc` with 1 ps delays, driven by
the same frequency as the excess phase and started so that its edges fall 100 ps ahead of FB's, into a
`dac_bridge` with 200 ps ramps. The ramps set breakpoints 100 ps before and after each FB edge, after which
ngspice restarts with a small step, and the step limit of the settling run was raised to 100 ps.

In a 100 ns deck of `clock_model` alone at tt (well ramped from 0.70 to 0.74 V, fit of the tt run), the FB
edges against those of a run at a 1 ps step were:

| run | time points | FB edge against the 1 ps run |
|---|---|---|
| fixed 10 ps step | 10 017 | +0.08 to +0.25 ps |
| paced, 100 ps limit | 2 225 | within 0.064 ps |
| paced, 10 ps limit | 10 337 | within 0.059 ps |

In the whole bench at tt (`python3 -m lisle.hand loop --corner tt`, schematic) the paced settling run was
compared with the fixed-step run above, cycle by cycle:

| figure | fixed 10 ps step | paced, 100 ps limit |
|---|---|---|
| time points | 117 908 | 86 969 |
| CPU (s) | 760 | 900 |
| agree_settle_pct | 8.01 | 7.90 |
| hold_pp_ps | 0.115 | 0.151 |
| error after 280 cycles | −5.70 ps | −5.50 ps |
| largest difference of a cycle | | 0.70 ps (cycle 22) |

Both runs shared the machine with other benches, so their CPU per point is only roughly comparable.

## Cause
Away from the FB edge the step is still set by the local truncation error of the transistor front end at 5 to
15 ps (the PFD's edges, the pump's 670 ps UP/DN overlap and its settling after them). Only about 1 ns of each
4 ns cycle ran at the 100 ps limit, and the larger steps needed more Newton iterations each.

## Status
Not kept. The settling run keeps its fixed 10 ps step and the edge as it was, because the paced run cost no
less CPU and differed from the fixed-step run by more than 0.1 ps a cycle.
