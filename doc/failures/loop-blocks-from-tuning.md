# Loop bench: block figures from the tuning run, not kept

## Attempt
The loop bench takes its band choice from the VCO bench's sweeps (`band_ends`, `band_near`), the band's table
from a third sweep (`fit`, five wells) and the capacitance and leakage of VCTRL from the model bench's well
run. Together these cost about 430 s of CPU a corner. The model bench's tuning run gives all of them at
once in about 90 s: a table of every band over the wells from a 1/f² fit of the bank and the well, and the
capacitance and leakage of VCTRL at the preset level with the VCO running.

## Seen
Hand runs of `python3 -m lisle.hand loop --runs settle` and of the 40-cycle run at tt (schematic):

| figure | tt, sweeps and well run | tt, tuning run | ss_hot, sweeps and well run | ss_hot, tuning run |
|---|---|---|---|---|
| band (rule of the sweeps) | 32 | 32 | 26 | 25 |
| fitted slope at the preset | 279.2 MHz/V | 289.1 MHz/V | 351.4 MHz/V | 365.7 MHz/V |
| VCTRL leakage | 53.8 nA | 53.0 nA | 85.7 nA | 97.5 nA |
| agree40_pct | 3.59 | 5.58 | | |
| agree_settle_pct | 8.13 | 8.13 | 10.04 | 10.06 |
| hold_pp_ps | 0.109 | 0.084 | 0.103 | 0.109 |

With the band kept from the sweeps, the settling trajectory moved by up to 1.8 ps a cycle at tt and 2.1 ps
at ss_hot. At ff_cold the tuning run gave 62.1 nA of leakage against 45.6 nA from the well run.

The band rule itself is not the nearest band to 8 GHz. It searches the three bands around a straight line
between bands 0 and 63 at the preset level, so at tt it keeps band 32 (7.946 GHz) while the table puts
bands 28 to 31 nearer 8 GHz, because the top bit's step is uneven. At ss_hot the line lay at 26.52 from
the sweeps and just under 26.5 from the table, so the table moved the search down by one band.

## Cause
The fit is within 0.012 % of the bands that it is checked against, but its slope at the preset level
differs from the measured band's by 3.5 to 4 %, and the model's agreement with the 40-cycle run follows the
slope (the old table on the same run gives 3.52 %). The two leakage figures come from different bands
(the tuning run's band 31 and the well run's band 32, neither the loop's) and windows, and their
difference at ff_cold is not explained yet.

## Status
Not kept. The loop bench still measures its own band's table and the well run. Every row stayed met, but the
model's agreement and the settling trajectory moved by more than a change to the bench's cost may move them.
The band rule and the two leakage figures at ff_cold stay open findings.
