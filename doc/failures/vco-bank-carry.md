# VCO: bank carry steps too large

## Seen
With the binary bank of the first cut (unit MIM of 2.5 × 2.5 µm, every device scaled by its weight)
and the new off-node bias, the bit weights measured at WELL 0.68 V relative to bit 0 were
1, 2.30, 4.97, 10.32, 20.92 and 42.04 (tt, schematic, one transient through codes 0, 1, 2, 4, 8,
16, 32 and 31, weights from 1/f²). The 31→32 step was 0.476 % against 0.214 % for an ordinary
step, 2.2 times.

## Cause
Each bit has parasitics that do not scale with its weight, above all the two 30 kΩ bias resistors
and the minimum-width devices on the small bits. They load the off-state nodes of bits 0 to 2 most,
so these bits switch less capacitance than their share.

## Fix
The MIM areas of bits 0 to 3 are trimmed by 1.21, 1.10, 1.045 and 1.015. The same transient gives
these weights:

| corner | bit 1 | bit 2 | bit 3 | bit 4 | bit 5 | 31→32 step | 0→1 step |
|---|---|---|---|---|---|---|---|
| tt | 1.993 | 4.000 | 7.986 | 15.87 | 31.92 | 0.256 % | 0.283 % |
| ss_hot | 1.995 | 3.996 | 8.009 | 15.93 | 32.21 | 0.267 % | 0.304 % |
| ff_cold | 2.012 | 4.055 | 8.101 | 16.06 | 32.21 | 0.229 % | 0.256 % |
