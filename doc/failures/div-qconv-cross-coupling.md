# Cross-coupling between the converter's two sides

## Seen
Weak cross-coupled inverters between the P and N sides were tried at several nodes in the converter
mismatch deck (schematic, 20 instances, seed 17, 4.08 GHz, 0.5 V p-p a side):

| where | latch inverter (n/p um) | corner | edge sigma | duty |
|---|---|---|---|---|
| self-biased 2/4 um inverter outputs, 2/4 and 5/10 um after | 0.5/1 | tt | 6.08 ps | 63 to 83 % |
| four AC-coupled stages, after stage 2 | 0.5/1 | tt | 1.68 ps | 54 % |
| four AC-coupled stages, after stage 3 | 0.5/1 | tt | 1.57 ps | 54 % |
| four AC-coupled stages, at the outputs | 1/2 | tt | 1.52 ps | 52 to 53 % |
| DC-coupled chain after a CML preamp, stage 2 | 1/2, 2/4 | ss_hot, nominal | outputs static | |
| four AC-coupled stages, at the outputs or stage 3 | 1/1.5 to 2/3 | ss_hot, nominal | one side latched | |

The same chain without cross-coupling gave 1.24 ps at tt.

## Cause
At 4 GHz the crossing moves by less than a stage delay per half cycle, so any latch strong enough to square
the edges also holds its state against the input and adds hysteresis. A latch weak enough to let go adds its
own mismatch and load without sharpening the edge.

## Attempt/Fix
The four-stage cell that came of these runs had no cross-coupling, and its two sides shared only the input
pair. That cell was not kept either (note on the converter's edge spread).

## Status
Not used. Cross-coupling remains open only together with a faster stage ahead of it.
