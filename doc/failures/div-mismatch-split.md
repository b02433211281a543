# Divider mismatch with the trunk drivers

## Seen
The design review (CR-8) asks for the divider and its route drivers to add well under 0.3 deg of spacing sigma.
`python3 benches/divider_mismatch.py --corner CORNER --group GROUP` runs 20 seeds of the kit's MOS and resistor
mismatch libraries on one group of div2_cml, or on all of it, at 8.16 GHz, and bias_gen carries its own
mismatch in every run. The converters are
replaced by capacitive pins, and the spacings come from the crossings of the lane-0 route differentials, either
at each signal's mean (as an AC-coupled converter sees them) or at zero (as the old DC-coupled converter
does). Results (schematic):

| corner | mismatch on | sigma, every spacing, at the mean | I-Q sigma at the mean | worst error at the mean | sigma at zero |
|---|---|---|---|---|---|
| tt | whole divider | 0.81 deg | 0.94 deg | 2.71 deg | 1.45 deg |
| tt | latches | 0.54 deg | 0.63 deg | 1.31 deg | 1.05 deg |
| tt | pre-drivers | 0.58 deg | 0.47 deg | 1.71 deg | 1.31 deg |
| tt | route drivers | 0.32 deg | 0.31 deg | 0.92 deg | 0.70 deg |
| ss_hot | whole divider | 0.84 deg | 1.03 deg | 2.97 deg | 3.20 deg |
| ss_hot | latches | 0.60 deg | 0.65 deg | 1.40 deg | 3.00 deg |
| ss_hot | pre-drivers | 0.54 deg | 0.44 deg | 1.63 deg | 2.65 deg |
| ss_hot | route drivers | 0.35 deg | 0.35 deg | 0.97 deg | 1.14 deg |

## Cause
- The latches (12u/0.13 um pairs, 500 ohm loads) were not changed. Their offset turns into duty and phase error
  of the 4 GHz outputs, which no later stage removes.
- The pre-drivers (16u/0.13 um) are DC-coupled to the driver gates, so their offset reaches the drivers. The
  drivers partly limit, so part of that offset becomes timing error even when the converter removes the DC.
- At zero threshold every DC offset of the chain shifts the crossings as well, which the old AC coupling at
  the driver gates had blocked.

## Attempts
- Pre-driver pairs of 20u/0.2 and 24u/0.2 um, for less offset, loaded the latches until they swung 0.27 V p-p
  and then stopped dividing (see the note on the trunk route drivers).
- Latch pairs at L 0.2 um, for less offset, stopped dividing at 8.16 GHz at ss_hot with 16u to 32u pairs and
  8 to 16 um clock switches. The one that divided (24u/0.2 um pairs, 12 um switches, 360 ohm loads) left 0.31 V
  of route swing at 13.0 mW (hand deck of the quad bench, schematic, ss_hot).
- Driver gates AC-coupled again, at 0.70 to 0.75 VDD, gave 0.47 to 0.50 V of route swing at ss_hot and 0.6 to
  1.8 deg of error in the quad bench before the coupling capacitors had settled.

## Status
Open. The route drivers alone stay near 0.3 deg. The latches and pre-drivers need larger devices, and so more
latch current, before the divider meets 0.3 deg. Until the AC-coupled converter lands, the quad bench's
mismatch samples read the divider at zero threshold, against 1.09 deg for the old divider in the design review
(CR-8).
