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

The quad bench (schematic) has since measured the divider with its VCO clock stopped at every corner. It
free-runs at 4.343 GHz at tt (FB 271.5 MHz) and at 4.53 GHz at ff_cold (FB 283.1 MHz), and it stands still at
ss_hot. At tt the divider counts 1.086 W against a 250 MHz reference, inside the bank's range at every
reference, so the range check alone never flags it there.

## Cause
A live VCO at the top of the bank (8.75 GHz) counts 1.116 W against a 245 MHz reference, while the
free-running divider counts 1.105 W against 255 MHz. No single bound on one count can separate the two over
the whole 245 to 255 MHz range. The high bound of 1.121 W (574 at W = 512) catches the divider up to about
251 MHz at ff_cold and never at tt.

## Attempt/Fix
The bounds W − W/8 and W + W/8 − W/256 keep a live VCO at the range's edges more than one count inside at
every W. With band 32 set to 8.75 GHz against 245 MHz the first count is 571 (bound 574), and with band 32 at
7.2 GHz against 255 MHz it is 452 (bound 448). The logic bench covers both (`search_fail_reach_fast`,
`search_fail_reach_slow`). The range check stays in place.

The fix is a check that does not depend on the reference. The search counts band 32 first and then band 48
or band 16. If the second count lies within W/64 of the first, the logic sets `vco_dead` and `search_fail`
and stops in FAIL, as it does for a window without an answer. Over any 16 bands a live bank moves the count
by at least 3.6 % (0.217 % a band, the flattest step in the logic bench's plants), which is 9 counts at the
shortest window (W = 256) against a threshold of 4. A free-running divider does not follow the band, so its
two counts differ by the quantisation of one count, or two when a synchroniser resolves late. The later
steps of 8 bands and less are not checked, because at W = 256 they move a live bank by only 4.5 counts. If
you write WINDOW between the two counts, the check is skipped for that search.

The logic bench was run at tt (`python3 -m lisle.hand logic --corner tt`, cocotb around the sampled model,
W = 512). The divider's cases now use the quad bench's figures, and the existing ff_cold cases moved from
4.51 to 4.53 GHz. The counts of band 32 and of the following band were read from the logic's held count (COUNT) in a
separate probe with the same plants.

| case | FB | reference | counts, band 32 and band 48 | vco_dead |
|---|---|---|---|---|
| `divider_free_run_tt_245` | 271.4 MHz | 245 MHz | 567, 567 | at 11.6 µs, band 48 |
| `divider_free_run_tt_250` | 271.4 MHz | 250 MHz | 556, 556 | at 11.4 µs, band 48 |
| `divider_free_run_tt_255` | 271.4 MHz | 255 MHz | 545, 545 | at 11.1 µs, band 48 |
| `divider_free_run_ff_cold_255` | 283.1 MHz | 255 MHz | 568, 569 | at 11.1 µs, band 48 |
| `divider_free_run_power_up` | 283.1 MHz | 250 MHz | 580 (range check) | at 6.7 µs, band 32 |

Every case ends in FAIL with `search_fail` set and the lanes off. The flag follows the second window, so its
time grows with W. At the tt figure against 255 MHz the probe gave 7.1 µs at W = 256 and 35.2 µs at
W = 2048.

The live cases take a flat bank, the tt plant with every band 0.217 % from its neighbours, at the range's
edges with W = 256. Both reach the end of the bank and fail the search with `vco_dead` low.

| case | band 32 | reference | counts, band 32 and next | result |
|---|---|---|---|---|
| `flat_bank_reach_fast` | 8.75 GHz | 245 MHz | 286, 276 (band 48) | `search_fail` at 18.1 µs in band 63 |
| `flat_bank_reach_slow` | 7.2 GHz | 255 MHz | 226, 234 (band 16) | `search_fail` at 20.0 µs in band 0 |

At W = 512 the probe gave 571 and 552 for the fast edge and 452 and 468 for the slow one. The remaining
18 cases of the bench passed unchanged, including `search_fail_reach_fast` (band 63 at 30.6 µs) and
`search_fail_reach_slow` (band 0 at 34.1 µs), the reset test gave no unknown output, and yosys (`read_slang`)
synthesised the logic without a latch.

## Status
Fixed for the search from power-up and for every restart through it. A separate probe stopped the VCO in
LOCKED at the tt figure with CTRL.auto set. Locked fell within 0.06 µs, the loss of lock restarted the
search, and `vco_dead` followed 11.2 to 11.6 µs after the stop at 245, 250 and 255 MHz. Note that a live
VCO whose bank ignores the band code now also sets `vco_dead`.

Still open:
- With CTRL.auto clear, the logic does not restart the search after a loss of lock. The same probe at 250 MHz
  ended in FAIL with `lol` set and `vco_dead` low.
- These results come from cocotb around the sampled model. No schematic run joins the logic to the divider,
  and the model bench, which runs the same cases on its measured plants, was not run.

Both misses are now cases of the logic bench, kept as listed misses: `vco_stopped_locked_manual` (CTRL.auto clear,
the VCO stops in LOCKED while the divider runs on its own at the tt figure; it ends in CENTRE with `lol` set and
`vco_dead` low) and `divider_free_run_tt_255_w2048` (W = 2048, `vco_dead` not set within 20 µs). The logic bench
counted 2 failures in the clean-clone CI run of 99fc562, and `logic_bench` stands in the open items. The model
bench does not run these two cases, since they test the logic's own answer, which no plant changes.
