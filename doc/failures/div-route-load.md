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
The latches now see only each other and a driver pair (300 ohm loads). Two CML drivers with 100 ohm loads and
a 3 mA tail each carry the routes. The divider then draws 12.6 mW in the quad bench at tt (schematic) against
the plan's 6.5 mW, and 16.6 mW at ff_cold.
