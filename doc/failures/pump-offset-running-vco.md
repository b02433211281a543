# Static offset with the VCO running

## Seen
The pump bench now takes the static offset with the VCO running over 12 reference cycles at each well
(hand runs `python3 -m lisle.hand pump --corner tt` and `--corner ff_cold`, schematic). You get these lags
of zero net charge:

| corner | 0.65 V | 0.72 V | 0.85 V |
|---|---|---|---|
| tt | −9.69 ps | −5.89 ps | +4.43 ps |
| ff_cold | −13.71 ps | no operating point | −0.81 ps |

The static_offset row (10 ps) is missed at ff_cold at 0.65 V and met only by 0.3 ps at tt. With the VCO's tail
off the same wells gave −7.27, −4.06 and +5.70 ps at tt and 9.81 ps in magnitude at 0.65 V at ff_cold, so the
running VCO moves the offset at 0.65 V by about 2.4 ps at tt and 3.9 ps at ff_cold.

At ff_cold the offset run at 0.72 V with the VCO running found no operating point with any of the seven settings
(the nodeset from a held sweep first, then the list), and the bench stopped there.

## Cause
Not found. The charge of each cycle is taken between the VCO's rising edges nearest its bounds, and the cycles
of one lag agree within about 0.4 fC, so the shift is not scatter of the measurement. The well's ripple trough
sits 18 mV below its mean at tt.

## Status
Open. The pull-up of 0.7 µm in the up dump driver (note on the static offset) would move the offset positive
by about 4 ps and was not run. The operating point at 0.72 V at ff_cold needs another start, for example a
nodeset taken from the held sweep at 0.70 V.
