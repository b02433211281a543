# Divider chain delay above 300 ps

## Seen
The quad bench (schematic) measures 744 ps at tt, 722 ps at ss_hot and 589 ps at ff_cold from the VCO
crossing to the rising edge of the divider output at 8.16 GHz (`delay_ps`), against the plan's 300 ps. The
first cut gave 717 ps at tt.

## Cause
The path holds the divide-by-2, its pre-driver and route driver, the feedback converter (about 180 ps at
tt with its preamplifier, mirror stage and four inverters) and four ripple TSPC stages of about 90 ps each,
then two output inverters.

## Status
Open. At 4 MHz crossover, 744 ps is a phase lag of 1.1 degrees, inside the plan's 3 degrees, so the model must
take the measured delay from this bench rather than 300 ps. Retiming the last stage on the 4 GHz clock would
remove the ripple delay, but the ripple delay spans more than half a 4 GHz period over the corners, so a
single retiming flop would sample it at a corner-dependent edge.
