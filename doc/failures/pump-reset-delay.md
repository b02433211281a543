# PFD reset delay short at ff_cold

## Seen
With one sg13g2_dlygate4sd1_1 in the reset path, the delay from the NAND of UP and DN to RESET_B was
123 ps at ff_cold (PFD alone, REF and FB in phase through kit inverters, schematic, design deck). The plan asks for at
least 150 ps there.

## Cause
The delay cell is 30 % faster at ff_cold than at tt (171 ps).

## Fix
The reset path uses sg13g2_dlygate4sd2_1: 231 ps at tt, 325 ps at ss_hot and 168 ps at ff_cold in the
same run.
