# Lock sampler reads an error at zero phase

## Seen
PHERR sampled UP or DN on REF delayed by one sg13g2_dlygate4sd3_1 (378 ps at tt), and it read 1 at zero
phase error at tt, ss_hot and ff_cold (PFD alone, REF and FB in phase through kit inverters, schematic, design deck).
Two and then three delay cells (0.73 and 0.91 ns at tt) still read 1.

## Cause
With kit flip-flops the UP and DN pulses last 0.59 ns at tt and 0.84 ns at ss_hot at zero error, and they
start about 0.25 ns after REF. A sample of UP or DN taken 0.5 ns after REF always falls inside this reset
overlap. The scheme is also one-sided, because DN always ends with the reset that follows REF, so an early
FB is never flagged.

## Fix
The sampler flop takes UP xor DN as data and is clocked by UP or DN delayed by one
sg13g2_dlygate4sd3_1. It therefore flags an error larger than that delay with either sign, and it reads 0
inside the overlap. In the same run PHERR stays low at ±200 ps and goes high at ±300 ps at tt. The
threshold follows the delay cell, so it is larger at ss_hot and smaller at ff_cold.

## Later: margin inside the overlap
The sampler is unchanged, and the reset path keeps sg13g2_dlygate4sd2_1, now behind an a21oi that also takes EN.
The pump bench prints pherr_margin_ps, the smaller slack of the window from the sampling edge minus the flop's
setup time (112 ps tt, 188 ps ss, 73 ps ff, from the kit's liberty files) to the edge, inside the overlap of UP
and DN, least over its offset runs. The offset runs at ss_hot gave 297.6 ps (schematic).

