# No divider count at ss_hot

## Seen
In the quad bench at ss_hot (hand run, schematic, bias from bias_gen), the divider output rose once in 10 ns
and the bench stopped with "divider output has 1 rising edges, need 2". The I and Q routes swung only
0.93 to 1.11 V a side (0.185 V differential peak). The lane converters' outputs ran from 0.09 to 1.15 V with
their means at 0.80 to 0.89 V, and the feedback converter's output had so short a low phase that the first
TSPC stage missed clocks. The same cells count correctly and meet the bench's rows at tt and ff_cold.

## Cause
Two margins run out together at ss_hot. The tailless latch core slows down and swings about 0.3 V a side,
so it does not fully steer the route drivers. The converter then sees a small, triangular input, and its
mirror stage has too little gain at 4 GHz to give the self-biased inverter a symmetric signal.

## Attempts
Each was run in the quad bench at ss_hot:
- 150 ohm route loads in place of 100 ohm: the routes still swung 0.11 V a side, limited by the core
- driver tails raised from 2 mA to 3 mA: the route swing stayed at 0.12 V a side
- clock replica halved to 0.5 um, about 0.6 mA more in the core: the routes reached 0.185 V differential,
  which was still not enough for the converters
- two more inverters in each converter: the outputs reach the rails, but their duty runs to about 70 %

The bench source now swings 0.35 V a side at the slow process or a supply below 1.2 V, the smallest tank
swing expected there. Each of the following was run at ss_hot with that source and 8.16 GHz, on the
schematic, either on div2_cml alone with four 60 fF routes on every output or on the converter alone with a
4 GHz sine on each input around 1.02 V:
- div2_cml as drawn: core 0.67 to 1.03 V, routes 0.94 to 1.11 V (0.17 V peak to peak a side). With the route
  capacitance removed the routes still swing only 0.23 V, so the drivers steer about 2.3 mA of their 3 mA.
  The bias_gen output that feeds IB is 17.1 uA at ss_hot against 20.2 uA at tt.
- driver tails doubled to 150 um with the tail diode doubled to keep the ratio: no change, and the tail node
  stays at 0.20 to 0.23 V, so the tail is not the limit
- 150 ohm route loads with the clock replica at 0.35 um: routes 0.87 to 1.07 V at ss_hot, and the divider
  draws 13.2 mW at tt, above its present 12.6 mW
- converter inverters widened to 2/4, 4/8 and 8/16 um: rail to rail at ss_hot with a 0.125 V input a side
  (duty 47.6 %, 51.2 % at tt, 50.4 % at ff_cold) but 1.49 mW a converter at tt. With 0.1 V a side the
  duty at ss_hot falls to 31.5 %, and with 0.085 V to 17.4 %.
- converter without the mirror stage, the preamplifier AC-coupled straight to the inverter: the preamplifier
  swings 0.3 V peak to peak and the output stays below 0.35 V at ss_hot
- the 150 ohm divider and the widened converters together in the quad bench (6 ns): the converter's mirror
  output swings 0.36 to 0.82 V and its self-biased inverter 0.33 to 0.81 V, the I output runs at 24 % duty,
  the Ib output never crosses half supply and the first TSPC stage peaks at 0.57 V

None of these changes was kept, and the cells are as they were.

## Status
Open. At ss_hot a CMOS inverter held at its own threshold at 0.57 V has little overdrive, and in the runs
above its gain at 4 GHz was about 1 (0.46 V peak to peak in, 0.48 V out), so the converter's inverters can
only restore edges. They must be fed close to rail to rail by a
CML stage whose current is set from IB (a resistor-loaded second stage swinging at least 0.8 V peak to
peak), and the route drivers must be fully steered, which needs a faster latch core at ss_hot.
