# No divider count at ss_hot

## Seen
In the quad bench at ss_hot (hand run, schematic, bias from bias_gen), the divider output rose once in 10 ns
and the bench stopped with "divider output has 1 rising edges, need 2". The I and Q routes swung only
0.93 to 1.11 V a side (0.185 V differential peak). The lane converters' outputs ran from 0.09 to 1.15 V with
their means at 0.80 to 0.89 V, and the feedback converter's output had so short a low phase that the first
TSPC stage missed clocks. The same cells counted correctly and met the bench's rows at tt and ff_cold.

The bench then drove the clock at 0.35 V a side, below the 0.47 to 0.52 V that the VCO gives at ss_hot. At
0.47 V the first cut still failed the same way: routes 0.915 to 1.107 V, driver tail node 0.18 to 0.23 V.

## Cause
Three margins ran out together at ss_hot:
- The route drivers' 75:1 tail mirror sat at a Vds of about 0.2 V, because the driver gates were the latch
  outputs (common mode near 0.85 V), so the tail gave about 2.2 mA into 100 ohm loads.
- The latches could not steer a driver pair hard enough at 4 GHz to make its current square.
- The converter's inverter chain had too little gain at ss_hot. Driven alone by an ideal 0.6 V p-p sine at a
  0.75 V common mode, its output settled at 0.30 to 1.15 V after 5 ns (see the converter note).

## Attempts
The attempts before the fix (driver loads, tail size, clock replica, wider converter inverters, converter
without the mirror stage) changed none of these margins and were not kept. The note on the route swing lists
the runs made on the drivers themselves.

## Fix
The latches now drive small pre-drivers with their own tail, and the pre-drivers drive the route drivers
through 340 fF coupling capacitors, so the driver gates sit at 0.9 VDD and the driver tail at 0.24 to 0.29 V
at ss_hot. Each driver tail is a 216 um mirror of 3.56 mA at ss_hot, sized by the slew bound for the measured
422 fF a wire. The first two converter inverters are 3/6 um. The bench drives the clock at the VCO's measured
swing for each corner.

Results of `python3 -m lisle.hand quad --corner CORNER` (schematic):

| corner | clock a side | error_deg | route_swing_v | delay_ps | div2_power_mw |
|---|---|---|---|---|---|
| tt | 0.58 V | 0.020 | 0.394 | 744 | 16.7 |
| ss_hot | 0.47 V | 0.311 | 0.274 | 722 | 12.8 |
| ff_cold | 0.72 V | 0.013 | 0.482 | 589 | 21.6 |

The divider counts 32 clock cycles a feedback period at every corner and both band edges.

## Status
Fixed. The route swing stays below the 0.5 V p-p that the plan asks for (see the note on the route swing).
