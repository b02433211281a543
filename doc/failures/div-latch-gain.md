# Latch hold pair too narrow

## Seen
A cross-coupled pair of 12 um, L 0.13 um, with 130 ohm rppd loads and 2.8 mA held no state at tt: both
outputs settled at 1.019 V from a 0.1 V start.

## Cause
At 1.4 mA a side the devices ran at a high overdrive, so gm times the load was below one.

## Fix
The latch core now runs at a lower current into higher loads (300 ohm in the first cut, 500 ohm with 8 um
clock switches since the latches drive only the pre-drivers), which gives the pair a loop gain above one with
12 um devices. A hold pair at 130 ohm would need 24 um or more, as a sweep of the same test showed.
