# Tuning run of the model bench finds no operating point at ff_cold

## Seen
The first hand runs of the model bench at ff_cold with the single tuning run (VCO, idle pump and the well
driven through 100 ohm) found no operating point. Gmin and source stepping failed, and ngspice's own
transient fallback then ran for about 30 minutes. After the fallback was cut short and refused, the next
two convergence settings of the pump bench (none, then `gminsteps=200`) fell back the same way, and the
operating point that the fallback left drew 39 A from VDD. The same happened at tt with the halved pump
mirror of the `pump_mirror_half` fault.

## Cause
The tuning deck holds the same bias, preset buffer and bank as the pump bench's preset deck, whose free
operating point is not found at ff_cold by any setting either.

## Fix
The tuning run starts from a `.nodeset` of every node of an operating point with VCTRL held by a source at
the preset level (the `tuning_hold` deck), as the pump bench does for its preset run. A fallback is accepted
for the held point only, because the source keeps VCTRL where the run starts. The tuning run itself still
refuses the fallback and goes on to the next convergence setting.
