# Logic: free-running divider inside the bank's range near 255 MHz

## Seen
The control logic flags `vco_dead` when a window count lies outside the bank's range, so that the CML
divider oscillating without a VCO clock is caught (design review, CR-9). The ff_cold plant of the logic
bench was run with the VCO off from power-up and FB at 4.51 GHz / 16 (281.9 MHz), W = 512, in cocotb around
the sampled model (no schematic run). The reference was stepped over its range:

| reference | first count | vco_dead | search_fail |
|---|---|---|---|
| 245 MHz | 589 | at 6.8 µs | at 6.8 µs, band 32 |
| 250 MHz | 578 | at 6.7 µs | at 6.7 µs, band 32 |
| 251 MHz | 575 | at 6.7 µs | at 6.7 µs, band 32 |
| 252 MHz | 573 | never | at 29.8 µs, band 63 |
| 255 MHz | 566 | never | at 29.4 µs, band 63 |

The lanes stayed off in every run. Above about 251 MHz the part only reports a failed search.

## Cause
A live VCO at the top of the bank (8.75 GHz) counts 1.116 W against a 245 MHz reference, while the
free-running divider counts 1.105 W against 255 MHz. No single bound on one count can separate the two over
the whole 245 to 255 MHz range. The high bound of 1.121 W (574 at W = 512) catches the divider up to about
251 MHz.

For the same reason, a divider that free-runs at 3.50 to 4.48 GHz would count inside the bank's range even
at 250 MHz. Its free-running frequency at tt and ss_hot has not been measured here.

## Attempt/Fix
The bounds W − W/8 and W + W/8 − W/256 keep a live VCO at the range's edges more than one count inside at
every W. With band 32 set to 8.75 GHz against 245 MHz the first count is 571 (bound 574), and with band 32 at
7.2 GHz against 255 MHz it is 452 (bound 448). The logic bench covers both (`search_fail_reach_fast`,
`search_fail_reach_slow`).

A check that does not depend on the reference would look at the band instead. When the search steps 16
codes from band 32, a live bank moves the count by about 4 % (about 20 counts at W = 512), but a
free-running divider leaves it within a count. That check depends on the bank's step at every corner and
has not been built.

## Status
Open. The bench's free-running cases at a 250 MHz reference pass. The gap from 251 to 255 MHz remains.
