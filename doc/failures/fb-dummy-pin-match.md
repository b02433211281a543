# Dummy converter's pins against the feedback converter's

## Seen
The dummy on Q keeps the feedback converter's input stage and its first coupling caps, and puts one passive
stand-in (11 fF of cap_cmim and 2.6 kohm of rppd to VSS) behind each coupling cap. The stand-in was set for
the best match of INP at every corner, where the feedback converter itself has the same stand-in on D1. In
the quad bench at ss_hot its pins differed from the feedback converter's by -1.76 % in capacitance and
-2.05 % in conductance (hand run, schematic leaves, extracted divider), against 2 %.

## Cause
INN drives the drain that carries the feedback converter's real first inverter, a self-biased 3/6 um stage.
Its input capacitance and conductance move with the MOS corner, while the stand-in moves with the MIM and
rppd corners, in the other direction at ff_cold. The same stand-in on both drains therefore matched INP
within 0.3 % and INN only within about 2 %.

## Fix
The dummy's stand-in on D2 is set apart from the one on D1 (11 fF and 2.7 kohm, 2.65 um and 5.2 um), for the
INN match at all three corners. In the pin deck of the quad bench the worse pin then differs by -0.41 / -1.82 /
+1.79 % in capacitance and -0.31 / -1.53 / -0.22 % in conductance at tt / ss_hot / ff_cold (hand sweep of the
stand-in's two sizes, schematic leaves, extracted divider). The spread over the corners stays about 3.6 % in
capacitance, which no pair of passive values removes. A real first inverter in the dummy would track it, at
about 0.12 mW that the feedback path's 2.0 mW budget does not hold.
