# Divider wire loads in the drawn layout

## Seen
The drawn divider (layout/div2_cml.py) passes the KLayout DRC deck and matches the schematic in the Magic and
netgen extraction, but its extracted wiring capacitance is about twice the schematic's `Cw` estimates on
every signal net. The figures are the total extracted capacitance of each net (to VSS and to every other
net), from `signoff extract` on the layout drawn to the sizes of the latest divider schematic. No corner
applies to the extraction, and no bench was run on the extracted netlist.

| net | schematic Cw (fF) | extracted (fF) |
|---|---|---|
| XP, XN | 8 | 16.6, 16.6 |
| YP, YN | 8 | 16.4, 16.4 |
| CKPI, CKNI | 6 | 14.2, 14.2 |
| PIP, PIN | 4 | 10.6, 11.6 |
| PQP, PQN | 4 | 10.6, 11.6 |
| IP, IN | 4 | 8.8, 9.0 |
| QP, QN | 4 | 8.8, 9.0 |

## Cause
The `Cw` values count 0.2 fF/um of planned route only. The extraction also holds the wiring inside the
devices (drain bars, gate straps, the stubs down to the channel), the coupling between neighbouring tracks,
and for CKPI and CKNI the parasitic of the MIM bottom plate and its Metal5 drop to the channel. Each latch net
runs about 48 um of Metal3 from the first latch pair past its load to the pre-driver gates, with the crossing
gate stubs through both channels. The driver tails set the cell width (246 um for 280 fingers of 4 um), so
the band of signal devices fills only the right half of the cell.

## Attempt/Fix
The first cut, drawn to the earlier sizes with 1320 um driver tails, placed the band at the left edge and the
clock track between XP and XN. It extracted 23 to 24 fF on the latch nets, 25 fF on the clock nets (6.7 fF of
it to XP or XN) and 17 to 18 fF on the outputs, which ran 140 um on Metal5 to the edge. With the band at the
output edge and the coupling capacitors over the tails, the clock nets fell to 13 fF and the outputs to
10 fF, but XP and XN on adjacent tracks coupled 5.3 fF to each other. They now lie two tracks apart with a
latch tail node on their other side, which brought that coupling to 3.0 fF. The I and Q channels are 2.2 um
apart at the axis, which halved the PIN to PQN coupling to 0.8 fF. That coupling is the main part of the
1.0 fF by which PIN exceeds PIP. The latch loads moved between the latch and the pre-driver, which took
0.5 fF off each latch net and 1.1 fF off each clock net.

## Status
Open. The divider sizes were set against the `Cw` estimates. The quad bench has not been run on the
extracted netlist, so the effect on the spacing, the duty and the route swing is unknown.
