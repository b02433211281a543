# Operating point of the whole loop at ff_cold

## Seen
At ff_cold (1.26 V, −40 °C) the whole transistor deck of the loop bench found no operating point. Both the
pre-run and a 20 ps cut of it stopped with "Transient op failed, timestep too small" at the HBT `xq1` of the
bandgap in `bias_gen` (`xpll.xfront.xbias.xq1`). Every loop deck carried `.options rshunt=1e12`. A `.nodeset` of the
bandgap nodes taken from the VCO bench (`qa`, `qb`, `pgb` at 0.7 V, `vh` at 0.3 V, `vref` at 0.6 V) did not help,
with or without the shunt.

The same 20 ps cut without the shunt reached its operating point by dynamic gmin stepping, with VCTRL at the
preset level (0.707 V) and `xbias.qa` at 0.765 V.

## Cause
The 1 TΩ shunt on every node stops ngspice's operating point for the bandgap at −40 °C. The divider's
AC-coupled gate nodes (`xrg2`) were where source stepping gave up, but they are held by the 2 kΩ `XRG*` to the
`GB` divider and are not floating. No fault of the divider was found.

## Fix
The loop bench runs each deck with the shunt first, because some band codes at tt need it, and runs it again
without the shunt when the operating point fails. The circuits are unchanged. In the hand run
`python3 -m lisle.hand loop --corner ff_cold --runs settle --band 38` the pre-run fell back to the deck without
the shunt, reached its operating point by dynamic gmin stepping and ran to the end (schematic):

| figure | ff_cold |
|---|---|
| VCO before release | 7.98242 GHz |
| VCTRL over the last reference period | 0.7078 V |
| reference chain | 35.1 ps |
| divider delay | 582 ps |

## Seen again: the whole pre-run at ff_cold
In the clean-clone CI run of revision 39127f8 the loop bench's pre-run of the transistor deck at ff_cold
(`pre_transistors`) failed with the shunt, without it and with a `.nodeset` of the bandgap: every attempt
stopped at "Transient op failed" at `xpll.xfront.xbias.xq1`. Cut to 20 ps and run by hand (schematic, ff_cold),
the deck converged by dynamic gmin stepping with `.nodeset v(vctrl)=0.7073`, the preset level that the pump
bench measured at ff_cold, both with and without the shunt. A guess of 0.70 V did not converge. A `.nodeset`
of every node failed under KLU ("needed element doesn't exist in the matrix") for nodes tied only to sources.

## Fix
The loop bench tries first a `.nodeset` of VCTRL at the preset level that the pump bench measured at the same
corner, then the shunt alone, then neither. The pre-run records the level it used and the main run starts from
the same list. The test `test_simulate_tries_the_preset_level_first` holds the order.

## Seen a third time
In the clean-clone CI run of 1a234bd, where R1 had grown from 9.0 to 9.75 kΩ, the pre-run at ff_cold failed
again with all three settings, at the same HBT. Cut to 20 ps by hand (schematic, ff_cold), the deck failed
with the nodeset without the shunt, with gmin steps of 200, and with the bandgap's node voltages from the
pump bench's preset deck as a nodeset. With no `.ic` at all, the first setting converged by source
stepping. The `.ic` held outp at +0.2 V and outn at −0.2 V, so the operating point had to drive 0.4 V
across the coil's 2.5 Ω at DC, and held the master latch's four nodes apart as well.

A copy of the transistor deck that starts the tank and the master latch with short current pulses at
1 ps (10 mA and 1 mA for 20 ps), after the operating point, converged when cut to 20 ps with the setting
the CI run had used at each corner (tt by source stepping, ss_hot by gmin stepping) and at ff_cold with the
first setting. The whole 13 ns pre-run at ff_cold ran to the end, with the VCO at 7.978 GHz over the last
5 ns and the divider dividing.

## The pulsed start at every corner
In the clean-clone CI run of 75f0b4e every transistor deck started by pulses. The VCO then left the preset
in another state of its slow bias: at release it drifted +0.073 MHz/ns at tt and +0.140 MHz/ns at ss_hot
(−0.053 at ff_cold), where the .ic start had drifted −0.056 MHz/ns at ss_hot. The 40-cycle run at tt ended
at −74.1 ps (err40_ratio 0.741, agree40_pct 43.8), and the 10-cycle runs fell to −0.09 ps at tt and
−2.30 ps at ss_hot, because the rising frequency added to the loop's own correction.

## Fix
Every transistor deck starts with the .ic and the three settings as before, and only when all three fail
is it run again with the pulsed start and the same three settings. tt and ss_hot keep the .ic start, and
ff_cold, where no setting finds the operating point under the .ic, starts by pulses. The drift of the
pulsed start at ff_cold is small and of the same sign as the .ic start's elsewhere. A pre-run long enough
for the VCO's bias to settle after either start has not been tried, because it adds to the loop bench's
time.
