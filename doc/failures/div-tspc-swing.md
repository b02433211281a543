# TSPC output stage too weak at ss_hot

## Seen
With the reset PMOS in series with the pull-up of each stage's output, the first stage reached only 0.79 V at
ss_hot (4 GHz clock from a kit inverter, tspc_div16 alone) and the second stage never toggled.

## Cause
Two stacked PMOS devices had to charge the next stage's clock gates within a quarter of a nanosecond.

## Fix
Reset now holds the middle node of each stage high and opens its pull-down, so the output stage keeps a single
PMOS. The divider toggles at every corner, and reset stays asynchronous.
