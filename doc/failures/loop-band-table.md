# Band table with unsettled points

## Seen
The final loop bench run at tt (schematic, band 32) could not fit the behavioural oscillator or build the
model's table, because the band's frequency from the VCO bench's sweep deck did not rise with the well voltage:

| well (V) | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 |
|---|---|---|---|---|---|
| frequency (GHz) | 7.9610 | 7.9774 | 7.9269 | 7.9409 | 7.9543 |

The settling run and the model's agreement were therefore not computed in that run.

## Cause
At 0.55 and 0.60 V the VCO was still settling at the end of the 5.5 ns sweep deck. Its frequency rose by about
6 MHz every nanosecond there (7.937 to 7.955 GHz at 0.55 V over the last 3 ns), while from 0.65 V up it held
within 0.2 MHz.

## Fix
The loop bench takes the band's table from 0.65 to 0.9 V, which covers the loop's VCTRL at tt (0.70 to 0.74 V
in the 40-cycle run). The settling of the VCO at low well voltages belongs to the VCO and its bench, and is
still open there.
