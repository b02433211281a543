# VCO: several bands in one deck

## Seen
Each VCO band run spends about 1 s before its transient starts (netlist parsing and subcircuit expansion) and
about 2 s in a 0.6 ns transient (band 50, WELL 0.55 V, tt, schematic, hand runs, 284 time points). To share the first part, four
such bands (50 to 53) were placed as independent copies of the bench circuit in one deck, each in its own
subcircuit with its own start state.

The shared deck took 16.7 s of CPU against about 3.0 s for each band alone. Its subcircuit expansion took 4.5
s against 0.85 s, and its transient 10.4 s against 1.8 s, with the same 284 time points and 863 iterations
against 848.

## Cause
The setup time scales with the device instances, not with the decks, because the PSP models are expanded for
every instance. The solver then works on one matrix four times the size, which costs more than four small
ones.

## Fix
None. Every band keeps its own deck.
