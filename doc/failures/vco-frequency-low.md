# VCO: first cut oscillated at 7.63 GHz in the middle band

## Seen
The first core used a pair of 144 um at L = 0.26 um (twice the minimum, for flicker). In a design deck
(schematic, tt, band 32, WELL 0.68 V) it ran at 7.633 GHz instead of 8.0 GHz. That is 1.45 pF a side
against the 1.32 pF of the tank budget.

## Cause
At CS = 0.8 V the pair needs about 9 mA for start-up, so a 2L pair has to be wide, and its gate
capacitance loads the opposite output. The extra 0.13 pF a side came almost all from the gates.

## Fix
The pair uses the minimum length (L = 0.13 um). The tail keeps 2L. With 224 um a device, the same
deck gives 7.90 GHz in band 32, and the tt bench puts 8.00 GHz in band 29 at WELL 0.72 V.
