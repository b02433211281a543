# TSPC miscount at the top of the band search at ss_hot

## Seen
The quad bench's run at 8.75 GHz at ss_hot (schematic, `python3 -m lisle.hand quad --corner ss_hot`, VCO
stand-in at 0.47 V a side) counted 48 VCO cycles in each feedback period instead of 32: the first TSPC stage
divided the feedback converter's 4.375 GHz output by 3. At 7.2 GHz it counted 32 in every period. A kit
buffer (sg13g2_buf_4) between the converter and the TSPC still counted 48. Driven alone from a kit inverter
chain it divided correctly up to 4.6 GHz at ss_hot with an inv_4 or inv_8 last, and not at all with an inv_2.

## Cause
B1, the middle node of the first stage, precharges through one 3 µm PMOS while the clock is low, and it drives
the 9 µm pull-up and 3 µm pull-down of the stage's output. With the converter's edges at ss_hot the low half
of the clock ended with B1 at about 0.85 V, so the output's pull-down was too weak to finish within the high
half and the stage missed every third edge.

## Fix
The precharge PMOS is 8 µm (four fingers) and the two PMOS of the first node are 4 µm each. Other sizes tried
in the same deck, counted over the run at 8.75 GHz:

| change | VCO cycles a period |
|---|---|
| output pull-down stack 6 µm | 49 |
| output pull-down and middle stack 6 µm | 64 |
| output pull-down 6 µm, second stage's clocked devices smaller | 54 |
| both of the above | 64 |
| precharge 6 µm | 56 |
| precharge 6 µm, output pull-down 4.5 µm | 48 |
| precharge 6 µm, output pull-up 6 µm | 56 |
| precharge 8 µm, first node 4 µm (kept) | 32 |

With the kept sizes the quad bench counts 32 in every period at 7.2 and 8.75 GHz at ss_hot, and the
divider's delay moves from 747 to 760 ps at tt and from 591 to 600 ps at ff_cold. At 9.0 GHz it counted 64, so
the margin over the top band at ss_hot is under 3 %.

## Status
Met at the search's extremes at ss_hot (own row on the count). The small margin above 8.75 GHz stands, and
the new feedback converter changes the clock's edges, so the count is rerun with it.
