# Divider latches loaded by the lane routes

## Seen
With the two latches driving the lane routes themselves (four 300 um routes of 60 fF and 30 ohm on every
output, 150 ohm rppd loads, 6.5 mA in total), the divider did not divide an 8 GHz input. A transient run of
div2_cml alone at tt, started off balance, decayed to a differential output of 2e-8 V. The same cell divided
2 GHz (0.56 V differential) and, with the routes removed, 8 GHz (0.48 V differential).

## Cause
Each latch node carried about 300 fF of route and converter input plus its own pair gates. With a load small
enough for that time constant, the hold pair could not regenerate within a 62 ps half cycle of the clock.

## Fix
The latches now see only each other and a pre-driver pair (500 ohm loads). The pre-drivers drive the route
drivers through coupling capacitors, and the route drivers (150 ohm loads, 3.56 mA tails at ss_hot) carry the
routes. The divider draws 16.7 mW in the quad bench at tt (schematic, `python3 -m lisle.hand quad --corner
tt`) against the plan's 3 mW of latches and the route drivers' slew bound, and 12.8 mW at ss_hot. The first
cut with two 3 mA drivers drew 12.6 mW at tt and did not count at ss_hot.
