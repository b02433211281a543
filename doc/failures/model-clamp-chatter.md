# Sampled model stops at a clamp held by leakage

## Seen
The first hand run of the model bench at ss_hot that ran the logic's cases on its own measured plant
(schematic, leakage with the VCO running 102 nA) lost the case `beyond_reach` with "more than 10000 events
in one reference period". The last event was a release of the low clamp at 0.66 V with UP and DN low.
On the first-cut plants (2 nA of leakage) the case had always passed.

## Cause
With the pump off, the leakage pulls VCTRL onto the low clamp while C1 still holds slightly more charge
than the leakage draws through R1. The clamp was released at once, the free path then started exactly at
the clamp level, and a rounding error of 1e-17 V below the level made the clamp catch it again at the same
instant. The model repeated the pair until it ran out of events.

## Fix
A path that leaves the clamp level inward is caught only after its extremum, where it can come back. A clamp
whose free path would move less than 1 nV away stays held, so the releases cannot shrink without end. The
case passes on the ss_hot plant (hand run of that case alone), and `test_clamp_against_leakage_ends` holds
the states that looped before.
