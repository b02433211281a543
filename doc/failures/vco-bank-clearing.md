# VCO: bank nodes driven below ground when a bit clears

## Seen
The off nodes of a cleared bit are now held at VBK (0.55 VDD) through 30 kΩ instead of being
pulled to VDD. Clearing bits 5 and 0 with the VCO running (WELL 0.55 V, schematic, design deck) gave
these results on the way:

| precharge before the switch opens | after it opens | lowest bank node (tt) | VBK droop |
|---|---|---|---|
| none, switch to VBK for 0.15 ns | none | −0.50 V | none |
| switch to VBK, 0.5 ns, ending as the switch opens | none | +0.12 V | 0.17 V |
| NMOS follower from VDD, 0.3 ns | none | −0.22 V | none |
| follower from VDD | switch to VBK, 0.2 ns more | −0.04 V | 0.08 V |

With the last scheme the switch gate of bit 4 rose to 1.53 V at ff_cold, 0.27 V above VDD.

## Cause
Bit 5's nodes hold about 0.35 pF each, and a node at 0 V that starts to swing with the tank goes
0.5 V below ground within the first cycle. A follower from VDD charges them fast but stops near
VDD − Vth. When the 205 µm switch opens, its channel charge and gate overlap kick both nodes down by
about 0.3 V. The fast rise of the nodes during the precharge also bootstraps the switch gate, which
its sg13g2_buf_4 could not hold.

## Fix
Each bit clears in a fixed order from kit delay cells: the grounding devices release at once, a
follower from VDD precharges the nodes while the switch is still on, the switch opens a delay
later, and a switch to VBK stays on for two more delays to restore the level after the kick. The
follower is 0.35 µm a unit, and the switch gates are driven by sg13g2_buf_4 to sg13g2_buf_16.
The lowest bank node is then −0.04 V (tt), −0.04 V (ss_hot) and −0.06 V (ff_cold), and the switch
gate stays within 1.47 V.
