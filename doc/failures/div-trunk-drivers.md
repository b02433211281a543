# Route drivers for the lane trunk

## Seen
Each phase wire is now one trunk of four 75 um sections that runs past lanes 3, 2 and 1 to lane 0, with a 10 fF
pin for each of lanes 1 to 3. On this trunk the old route drivers swing 0.419 V p-p at lane 0 at ss_hot and
8.16 GHz, at 12.7 mW. The design review (CR-8) asks for driver pairs at L of at least 0.2 um with about four
times the old gate area (30u/0.13 um), at least 0.5 V p-p at ss_hot, and a divider well below its 16.7 mW at
tt, with 9 mW as the aim.

The kept drivers meet the swing at every corner but not the power (schematic,
`python3 -m lisle.hand quad --corner CORNER`):

| corner | route swing at 7.84 / 8.16 GHz | div2 power | div_delay | error_deg |
|---|---|---|---|---|
| ss_hot | 0.556 / 0.525 V | 12.3 mW | 711 / 717 ps | 0.025 / 0.021 |
| tt | 0.724 / 0.707 V | 16.0 mW | 744 / 742 ps | 0.023 / 0.018 |
| ff_cold | 0.825 / 0.811 V | 20.8 mW | 587 / 586 ps | 0.011 / 0.016 |

Their pairs (40u/0.2 um) have twice the old gate area, not four times.

## Cause
An AC run at the ss_hot operating point puts 165 fF on each wire without the driver: 60 fF of trunk, 32 fF of
lane pins, and about 70 fF of today's converter pins (two at lane 0, and the feedback converter or its dummy),
load resistor and wire to the block edge. A 40/0.2 um pair adds 21 fF, an 80/0.2 um pair 41 fF. At 4.08 GHz
this is about 4.8 mS of susceptance beside about 4 mS of load and driver conductance, so 0.5 V p-p needs about
1.6 mA of fundamental current a wire.

At 1.14 V and 125 C the wire, the pair and the tail share little headroom. A tail of 5 uA/um needs about
0.17 V to saturate, and the trunk's low side must stay about 0.3 V above the tail node, so the trunk swings
between about 0.45 and 1.0 V. The kept tails sit at 0.16 to 0.20 V at ss_hot, which is the edge of
saturation.

A larger driver gate needs more pre-driver current for the same gate swing, and the pre-drivers are the
latches' only load, so their pairs cannot grow: 20u/0.2 um pairs cut the latch swing to 0.27 V p-p and
24u/0.2 um pairs stopped the division.

Every tail follows IB (20.2 uA at tt, 18.0 uA at ss_hot) and the tails are squeezed at ss_hot, so tt draws
1.3 times the ss_hot power. The 2.5 mA a driver that ss_hot needs becomes 2.9 mA at tt.

## Attempts
Hand decks of the quad bench with a changed div2_cml netlist (schematic, ss_hot, 8.16 GHz, clock 0.47 V a
side):

| change | route p-p | div2 power |
|---|---|---|
| old drivers on the trunk | 0.419 V | 12.7 mW |
| 64/0.24 um pairs, gates AC-coupled at 0.6 VDD, 2.4 mA tails | 0.25 V, feedback count lost | not read |
| 64/0.24 and 80/0.2 um pairs DC-coupled to the pre-drivers, 2.4 mA tails | 0.34 to 0.38 V | 9.8 to 10.6 mW |
| 80/0.2 um pairs, 3.2 to 3.6 mA tails, 1.9 to 2.4 mA pre-drivers | 0.46 to 0.49 V | 12.3 to 13.6 mW |
| 80/0.2 um pairs, 5 uA/um tails, 2.4 to 2.9 mA pre-drivers | 0.48 to 0.52 V | 12.0 to 13.1 mW |
| 64/0.2 um pairs, 5 uA/um tails | 0.51 V | 12.1 mW |
| 40/0.2 um pairs, other tails, loads and pre-drivers | 0.46 to 0.50 V | 10.3 to 12.4 mW |
| latches driving 16 to 30 um pairs with no pre-drivers | 0.21 to 0.31 V, or no division | 8.3 to 9.3 mW |
| pre-driver pairs of 20u/0.2 and 24u/0.2 um | 0.37 V, then no division | 12.1 mW |
| kept drivers, latch clock switches of 6 um (8 um kept), then 4 and 5 um | 0.43 V, then no division | 11.8 mW |
| 40/0.2 um gates AC-coupled at 0.70 to 0.75 VDD | 0.47 to 0.50 V, error_deg 0.6 to 1.8 while the coupling settles | 11.7 to 13.0 mW |
| kept: 40/0.2 um pairs, 720 um tails, 1.9 mA pre-drivers, 310 and 400 ohm loads | 0.525 V | 12.2 mW |

With the pins of the AC-coupled converter (about 5 fF, lane 0 and the feedback converter included), the
pin-model deck of the mismatch split (seed 0, 8.16 GHz) gives 0.617 V at ss_hot with the kept drivers. Tails
of 560 um, pre-driver tails of 288 um and loads of 360 and 580 ohm then give 0.548 V at ss_hot with 9.9 mW, and
12.9 mW at tt.

## Status
Open. The route swing is met at every corner. The divider draws 16.0 mW at tt against the 9 mW aim, and the
driver pairs carry twice the old gate area. Once the AC-coupled converter lands, you can trade the extra swing
for about 3 mW at tt as shown above. Below that, the latches and pre-drivers (about 7 mW at tt) must change.

The matching changes in the note on the divider mismatch moved the latch current up and the tails down. The
divider now draws 15.9 mW at tt and 12.1 mW at ss_hot, and the route swings 0.531 V at ss_hot, 0.663 V at tt
and 0.742 V at ff_cold (schematic, quad bench). The trade above was measured before these changes.

Every figure above loads lanes 1 to 3 with one 10 fF pin a wire, the pin of the AC-coupled converter, which
was not kept. With the present converter's two pins of about 17.5 fF a wire in every lane the route swings
0.413 V at ss_hot, 0.547 V at tt and 0.639 V at ff_cold, for 12.2, 16.0 and 20.9 mW (quad bench, schematic).
