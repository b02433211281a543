# Pump currents from a chained operating point

## Seen
In a hand run of the pump bench at ff_cold (schematic), the current deck read +15.35 µA into VCTRL at 0.70 V
and −16.24 µA at 0.65 V with both sources off, and 182 µA instead of 166 µA for one source at some levels,
while the same deck gave −75 pA off at the preset level, 0.707 V. The offset run at 0.65 V then failed with
every setting of the bench's list ("operating point only from the transient fallback"), and so did its
nodeset from an operating point with VCTRL held at 0.65 V.

## Cause
The current deck ran a fresh `op` for each level and mode (it had first chained `alter` and `op`). At most
levels at ff_cold Newton, gmin stepping and source stepping all failed and ngspice fell back on its
transient operating point, which the bench cuts to 1 fs, so the solution was whatever a femtosecond from
zero gave. The deck accepted that fallback because VCTRL was held by a source, but the rest of the circuit
was not at its operating point, so the currents were wrong. The held deck that primes the offset runs took
the same fallback and handed on the same wrong state. At the preset level the fresh `op` converged.

## Fix
The current deck holds VCTRL with a source and walks it with one `dc` sweep for each mode, from the preset
level up to 0.90 V and down to 0.60 V in steps of at most 5 mV; only the first point needs an operating
point from scratch and every other point starts from its neighbour. A sweep whose first point used the
transient fallback is repeated with the next convergence setting. The VCO's tail is off in this deck: with it
on, the first point fell back at ff_cold with every setting of the list in some runs, and each failed sweep
cost minutes; with it off a sweep takes about 2.5 minutes. The well's junctions then sit at the tail-off bias.
In the hand run of `pump_currents` at ff_cold (schematic) the up sweep converged with the fourth setting and
the others with the first: up 165.41 to 165.82 µA and down 165.42 to 165.76 µA over 0.60–0.90 V, off
−0.02 to −0.17 nA.

The nodeset for a transient run is taken the same way, from a `dc` sweep of the held VCTRL from 0.70 V to
the run's start level with the list of settings. At ff_cold the held sweep to 0.65 V converged with the
fourth setting, but the offset run's operating point with that nodeset still fell back on the transient
operating point, and so did every other setting; the pump bench stopped there at ff_cold.

## The offset run's operating point
The offset runs have the VCO's tail off, yet their deck kept the start of a running VCO,
`.ic v(outp)=0.05 v(outn)=-0.05`. With the tail off the coil joins outp to outn through 2.5 Ω at DC, so
the initial condition asked the operating point for 40 mA around the tank. The decks
with the tail off now leave that start out. In a hand run of the offset run at 0.65 V at ff_cold
(schematic) the operating point then converged with the fifth setting of the list. The whole pump bench at
ff_cold by hand (`python3 -m lisle.hand pump --corner ff_cold`, schematic, R1 at 9.75 kΩ) then ran to the
end in 1869 s: offset_ps 9.81, 6.81 and 1.17 at 0.65, 0.72 and 0.85 V, icp_min_pct 99.86, pherr_margin_ps
157.8, leak_na 0.07, spur_dbc −75.6 and vctrl_min_v 0.4934. The offset runs at 0.72 V still found their
operating point only with the last setting, `.options rshunt=1e12`, after five failures each.
