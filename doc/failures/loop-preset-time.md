# Shorter preset before release

## Seen
The 10-cycle and 40-cycle runs and their pre-run hold the pump's preset for 8 ns before release, and the
pre-run takes f_vco over the last 5 ns of it. The swing settles in about 3 ns, so a shorter preset would cut
3 to 5 ns from every transistor run of the loop bench.

## Check
The VCO frequency was taken over 1 ns windows of the transistor pre-runs of the hand runs
`python3 -m lisle.hand loop --corner CORNER` (schematic; tt and ff_cold after the change of the pre-run's first
setting, ss_hot before it, with the same deck):

| window (ns) | tt (GHz) | ss_hot (GHz) | ff_cold (GHz) |
|---|---|---|---|
| 1 to 2 | 7.98214 | 7.98274 | 7.97676 |
| 2 to 3 | 7.98249 | 7.98503 | 7.97655 |
| 3 to 4 | 7.98226 | 7.98497 | 7.97646 |
| 4 to 5 | 7.98208 | 7.98487 | 7.97630 |
| 5 to 6 | 7.98194 | 7.98481 | 7.97616 |
| 6 to 7 | 7.98184 | 7.98476 | 7.97620 |
| 7 to 8 | 7.98176 | 7.98474 | 7.97621 |
| 8 to 9 | 7.98169 | 7.98475 | 7.97618 |

Over 1 to 4 ns, the window that a 4 ns preset would use, f_vco differs from the 3 to 8 ns figure by +41 ppm
at tt, −66 ppm at ss_hot and +43 ppm at ff_cold.

## Cause
The VCO's slow bias still moves the frequency by 10 to 20 ppm/ns at tt after the swing has settled. An
error of 40 ppm in the reference period drifts the phase by up to about 6 ps over the 40 cycles, before the
loop takes it up, which is as large as the 5 ps at which the 40-cycle run ends at tt.

## Status
Not tried in a loop run. The preset stays at 8 ns.
