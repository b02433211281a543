# VCO: common source forward-biased at ff_cold

## Seen
With a pair of 160 um a device, a design deck at ff_cold (band 0, WELL 0.55 V, schematic) drew 13.9 mA
and CS peaked at 0.872 V, a forward bias of 0.322 V on the pair's source junctions. The limit is 0.3 V.

## Cause
CSREF is two thirds of VDD, so it is highest at ff_cold, where the PMOS is also strongest. The tail
current there is 1.7 times that at tt. The swing then becomes voltage-limited, the pair runs into triode
on each peak, and CS rises above its DC level to push the tail current through.

## Fix
The pair was widened to 224 um a device, which lowers its triode resistance, and the CS bypass was raised
from 4 pF to 5.8 pF. The same deck gives a CS peak of 0.807 V and an OUTP peak of 0.785 V. The vco
bench at ff_cold reports forward_max_v = 0.259 V.
