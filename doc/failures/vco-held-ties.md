# VCO: bank gates held by tie cells in the runs whose bits never change

## Seen
The bank's bit-change sequencer (delay chain, gates and drivers, about 396 MOS) was split into its own leaf, and
the runs whose bits never change held the bank's switch, ground, bias, precharge and top-up gates from kit tie
cells at the sequencer's settled levels. Hand runs of one band at tt from the same reference state (schematic,
0.6 ns settle and a 0.7 ns window):

| band, well | gates on tie cells | gates from the sequencer | gates from its drivers alone |
|---|---|---|---|
| 40, 0.55 V | 7.758293 GHz (+95 ppm) | 7.757556 GHz | |
| 0, 0.9 V | 8.703403 GHz (+540 ppm), 1.7 s of CPU | 8.698700 GHz, 5.8 s | 8.698700 GHz, 2.6 s |

The first tie version also held the top-up gates at the bit's complement; the sequencer leaves them low
between changes, and that version ran band 40 another 100 ppm off and with 1.1 % less swing.

## Cause
A tie cell holds its output through a device of about 1 µm, so at 8 and 16 GHz the bank's gates float with the
common mode of their switch nodes instead of sitting on the drivers' low output impedance (up to sg13g2_buf_16).
The gates' overlap then loads the tank differently, most in band 0, where every bit's switch is off.

## Fix
The sequencer is split in two leaves: `bank_seq` (the kit delay cells and the OR that order a change) and
`bank_drv` (the gate drivers). `vco_held` keeps the drivers and feeds their delayed inputs with the bit itself,
which is where the delay chain settles, so only the idle delay chain is left out. Band 0 then runs at the
sequencer's frequency to the last printed digit, and the VCO bench at tt gave every figure of the clean-clone CI
run of dfbdedf within its fourth digit (hand run, 452 s of CPU).
