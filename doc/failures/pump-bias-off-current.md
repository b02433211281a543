# Bias generator draws current when disabled

## Seen
With EN low, bias_gen drew 2.4 µA from VDD at tt (bias_gen alone, operating point, schematic, design deck).

## Cause
The wells of the amplifier's PMOS input pair were tied to its tail. When the block is off, PG is pulled to
VDD and the drain of the inverting input forward-biases into the well at the tail, which then feeds the
load mirror.

## Fix
Both input wells go to VDD. The off current fell to 1 nA at tt.
