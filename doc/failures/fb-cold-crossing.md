# Feedback converter at slow transistors, −40 °C and 1.14 V

## Seen
At ss transistors, −40 °C and 1.14 V with the passives as at ss_hot, the feedback path miscounted at the top of
the band search. The feedback bench (`python3 -m lisle.hand feedback --corner ss_hot --temp -40`, divider and
lane converters extracted, feedback converter, dummy and divide-by-16 as schematics) drove the divider at the
VCO cells' own frequency and swing there and gave:

| run | VCO cycles in each feedback period | feedback converter output, % of the supply |
|---|---|---|
| band 63 at the well's low end, 7.266 GHz | 32, 32, 32, 32 | −4.6 to 105.1 |
| 7.84 GHz | 32 in each of ten periods | −0.8 to 100 |
| 8.16 GHz | 32 in each of ten periods | 4.6 to 94.4 |
| band 0 at the well's high end, 8.679 GHz | 82, then no edge to the end of the run | 19.4 to 82.7 |

Every stage of the converter's inverter chain swung about 0.5 V p-p at 4.34 GHz (quad deck at 8.68 GHz: D2 0.53
to 1.05 V, A2 0.36 to 0.80 V, B2 0.31 to 0.86 V, the output 0.23 to 0.95 V), so each inverter gained about 1.1
and the chain never reached the rails. Lane 0's converters stopped at 30.4 to 75.6 % of the supply at 8.16 GHz
after 50 ns. `make crossings` found no other crossing of supply and temperature that miscounts.

## Cause
At that crossing the self-biased inverters sit at their trip point below threshold: the 3/6 µm inverter drew
10.9 µA there against 66 µA at tt (operating points of the cell), and the input pair's resistor tail fell from
0.277 to 0.216 mA. The drain node that feeds the first inverter is held back by its capacitance at 4.3 GHz, mostly the
first inverter's gate behind the 60 fF coupling, so its swing grows with the tail's current (1.22 times for 1.5
times the tail), and a 0.5 V swing into inverters with so little overdrive stays near 0.5 V down the chain. The divide-by-16 is not the
cause: clocked from kit inverters rail to rail it counts 16 up to 5.5 GHz at that crossing.

## Fix
The input stage drives its drains with a PMOS mirror (10/0.13 µm, D1 the diode) in place of the two load
resistors and their bleed sources, so D2 takes both halves of the tail's swing, and a 3.5 kΩ rppd from D2 to D1
holds D2's mean. The tail resistor is 1.5 times as wide (about 0.4 mA at tt). The dummy takes the same stage,
since the pin's admittance follows its drains, with its stand-in for the first inverter on D2 alone. To pay for
the dummy's share of the tail, the divide-by-16's first stage is 0.8 of its former widths (it counts to 5.2 GHz at
ss_hot from kit inverters), the output stage into its clock pin is 3.2/6.4 µm and the second self-biased stage
2.4/4.8 µm.

The trials, in hand runs of the quad bench's deck with the cells swapped (extracted divider and lane converter),
counted at 8.68 GHz at the failing crossing, with the three supplies of the feedback path at 8.16 GHz at tt and
the dummy's worse pin against the feedback converter's at tt, ss_hot and ff_cold:

| change | count at 8.68 GHz | power at tt | dummy pin |
|---|---|---|---|
| tail 1.5 times, bleed 1.5 times, feedback converter alone | 32 | 2.11 mW at 8.70 GHz, dummy not yet changed | not run |
| no bleed | stops (50 extra cycles) | | |
| no bleed, tail 1.5 times, 10 µm loads, both cells | 32 | 2.16 mW | not run |
| as above, the second coupling and its self-biased stage taken out | stops | | |
| mirror load with a 10 kΩ hold, tail as before | 32 after a 14 ns start | | |
| mirror, 10 kΩ hold, tail 1.25 times | 32 | 1.94 mW | 3.2 %; 58 stand-ins of cap_cmim, rppd, rhigh, MOS gates or a small self-biased inverter tried, none within 2 % |
| mirror, a real 2/4 µm first inverter in the dummy, tail 1.15 times | 32 after a slow start | 1.98 mW | 6.2 % |
| two stages: the pin stage at 0.4 of its tail, a mirror stage from bias_gen's spare feedback sink | 32 | 1.92 mW | 12 %: the second stage's Miller current on D2 has no passive stand-in |
| mirror, 4 kΩ hold, tail 1.45 times | 32 | 2.02 mW | 1.93 % |
| as above, divide-by-16's first stage 0.8, output stage 3.2/6.4 µm | 32 | 1.91 mW | 1.98 % |
| kept: 3.5 kΩ hold, tail 1.5 times, second self-biased stage 2.4/4.8 µm | 32 | 1.90 mW | 1.83 % |

After the fix the feedback bench at the failing crossing counts 32 in every period at all four frequencies, the
converter's output spans 5.8 to 95.8 % of the supply, and `make crossings` counts 32 at every crossing that runs
(doc/crossings.md). The quad bench by hand gives the feedback path 1.893 mW at tt and the dummy's pins −0.34 /
−1.67 / +1.60 % (capacitance) and −0.79 / −1.81 / −0.66 % (conductance) at tt / ss_hot / ff_cold; the five
mismatched feedback paths at ss_hot count 32 with outputs from −1.5 to 101.4 %.

## Status
The feedback path counts at every crossing that runs, as every bench simulates it: without wire estimates.
With 3 fF on each node it still miscounts at ss_hot and stops at this crossing (open item
`feedback_wire_estimates`, failure note: feedback converter with wire estimates). Lane 0's converters still stop at 30.7 to 75.2 % of the supply at that crossing
after 50 ns (rows lane_low_cold and lane_high_cold, open): the drawn lane converter has the same self-biased
chain, and mending it means a new drawn cell. At fast transistors, 1.26 V and 125 °C the bench stops before
its divider runs, because the VCO cells' band window there does not settle within 50 ppm (72 ppm). The same
deck driven by hand at that crossing with the swings of the VCO's reference runs (0.468 V a side at the band
edges, band 63 at 7.481 GHz and band 0 at 8.700 GHz at their own) counts 32 in every period, the converter's
output spanning −3.2 to 104.6 % of the supply.
