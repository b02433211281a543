# Pump runs that start away from their control voltage

## Seen
In the clean-clone CI run the pump bench stopped at tt with "VCTRL starts at 0.591 V, not 0.650 V" in the
offset run at 0.65 V, and at ff_cold an operating point failed at the bandgap's `xq1`. The hand run
`python3 -m lisle.hand pump --corner tt` (schematic) repeated it. The runs at 0.65 and 0.85 V started with VCTRL
and the filter's C1 both at 0.5914 V, while the runs at 0.70 and 0.72 V started where they should.

## Cause
The bench sets VCTRL and C1 with `.ic`. In the failing runs Newton, gmin stepping and source stepping all
failed, and ngspice fell back on its transient operating point, which ignores `.ic`. VCTRL then floats in that
short transient and settles where the floor clamp holds it, 0.59 V. The clamp is correct here, because it holds
VCTRL only below 0.60 V. The operating point of the whole deck is fragile for any start level. Decks without the
VCO level (bias_gen and cp alone) converge by gmin stepping, so the VCO's bank makes the difference. Whether a
given deck converges changes with settings as small as `gmin` or `vntol`, and no single setting converged every
deck that was tried at tt and ff_cold.

## Fix
The bench makes the transient fallback 1 fs long and refuses any run that used it. Before each transient it
runs the same deck for four time steps with each setting of a list in turn (the default, `gminsteps=200`,
`gmin=1e-10`, `vntol=1e-5`, a `.nodeset` of the bandgap, `rshunt=1e12`), and runs the whole deck with the first
setting whose operating point converged. The preset deck takes the same list. The check that a run starts at
its control voltage stays. The offset run at 0.85 V, ff_cold, lag 0 (design deck through the bench's
`offset_run`, schematic) converged with the third setting and started at 0.850 V.

## Seen again: the preset at ff_cold
In the clean-clone CI run on the revision before the fix below, the pump bench stopped at ff_cold in its
preset run: "preset: failed with every setting (6) ... operating point only from the transient fallback". The
model bench takes the preset level from the same run, so its rows at ff_cold had no figure either. The preset
deck leaves VCTRL free, held only by the preset buffer's follower loop, and with the VCO's bank in the deck no
setting of the list found that operating point at ff_cold (7.6 minutes of failed attempts in a hand run).

## Fix
The preset run first finds the operating point of the same deck with VCTRL held by a source at 0.70 V, the
level of the cp's divider on VREF, and uses its node voltages as a `.nodeset` for the free deck; the list of
settings follows if that fails. In hand runs of `preset_level` (design deck, schematic) the free operating
point then converged at once: preset level 0.6995 V at tt, 0.6961 V at ss_hot and 0.7073 V at ff_cold, with
VREF 0.6036 V at ff_cold.
