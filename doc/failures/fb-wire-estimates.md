# Feedback converter with wire estimates

## Seen
The feedback converter `qconv_fb` was sized without wire estimates. With one plain capacitor a node, each as
large as the drawn lane converter's extraction gives for the same node (2 to 8 fF, 15 nodes), it no longer
switches at ss_hot. On the divider's I output of the 8.75 GHz search run (0.52 V p-p a side, 4.375 GHz) its
output swings 0.40 to 0.72 V with no mismatch, and the quad bench at ss_hot stops at the lower band edge (61 VCO
cycles in one feedback period at 7.84 GHz). Hand runs of the project's mismatch deck of five feedback paths
(benches/feedback_seeds.py, ss_hot, schematic leaves, extracted divider) gave:

| change | paths that count 32 in every period | worst output levels |
|---|---|---|
| sizes as kept, no wire estimates | 5 of 5 | 1.5 / 97.1 % |
| sizes as kept, full estimates | 0 of 5 | 42 / 61 % |
| full estimates, first self-biased stage 4/8 um | 0 of 5 | 40 / 62 % |
| full estimates, third stage 4/8 um | 0 of 5 | 38 / 63 % |
| full estimates, both self-biased stages 4/8 um | 0 of 5 | 37 / 64 % |
| full estimates, tail rppd 12 um (about 0.37 mA) | 0 of 5 | 39 / 62 % |
| full estimates, first coupling 75 fF | 0 of 5 | 41 / 64 % |
| full estimates, loads 12 um | 0 of 5 | 42 / 60 % |
| full estimates, the lane converter's front (8/0.2 um pair, 0.5 mA) | 0 of 5 | 38 / 61 % |
| full estimates, the lane converter's front and chain | 0 of 5 | 27 / 69 % |
| as above with a 6/12 um output stage | 0 of 5 | 28 / 73 % |
| 3 fF a node, sizes as kept | 0 of 5 | 25 / 72 % |
| 3 fF a node, both self-biased stages 4/8 um | 0 of 5 | 20 / 77 % |
| 2 fF a node, sizes as kept | 0 of 5 | 18 / 80 % |

With 6 fF on one group of nodes alone and no mismatch, the self-biased stages cost most: the output swings
0.16 to 0.99 V with A2 and B2 loaded, 0.19 to 0.97 V with F2 and G2, and at least 0.05 to 1.07 V with any other
group.

## Cause
At ss_hot an inverter of this kit sits at its trip point with little overdrive, and at 4.4 GHz each stage of
the chain gains about 1 into its next stage and a few femtofarads of wire (0.34 V p-p on the drains, 0.27 to
0.36 V p-p at each inverter node, no mismatch). The kept sizes switch only because the schematic carries no
wiring, and the lane converter's own front and chain show the same loss with mismatch (the drawn lane converter
left 6 of 40 outputs stuck at ss_hot, 4.375 GHz, in the design review after the converter that decides at the
route's mean).

## Status
Open (`feedback_wire_estimates`). The figures above are of the resistor-loaded converter that the cold crossing
replaced (failure note: feedback converter at slow transistors, −40 °C and 1.14 V). The present mirror-loaded
converter with 3 fF on each node counts 48 VCO cycles a period at 8.70 GHz at ss_hot and stops at ss, −40 °C and
1.14 V (hand runs of the quad bench's deck), so it too meets the search rows only without wiring. Every bench
simulates the feedback converter and its dummy without wire estimates. A fix needs gain at 4.4 GHz ahead of the
inverters whose load on the pair the dummy can copy, within the feedback path's 2.0 mW.
