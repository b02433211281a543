# Floor clamp too slow to catch VCTRL

## Seen
The floor clamp must catch VCTRL near 0.58 to 0.59 V, falling at 0.12 to 0.14 V/ns with DN held on, before it
reaches 0.56 V. Every version below was tried in a design deck (bias_gen, cp and lpf with a 0.6 pF stand-in
for the well, DN held on from 1 ns with VCTRL starting at 0.70 V, schematic) and in a DC sweep of the current
into a held VCTRL with both sources off.

| floor clamp | off current at 0.60 V, ss_hot | lowest VCTRL, tt | lowest VCTRL, ss_hot |
|---|---|---|---|
| amplifier with a mirror load driving a PMOS pull-up | 0.29 µA | not run | not run |
| resistively loaded amplifier driving an NMOS follower | 0.25 µA (3.7 µA at 0.56 V) | not run | not run |
| comparator with cross-coupled loads switching a 240 µA source | 0.005 µA | 0.451 V | 0.446 V |
| amplifier, PMOS gain stage and NMOS follower, 60 µA tail, trip 0.58 V | 0.003 µA | 0.493 V | 0.489 V |
| the same with a 120 µA tail and a trip at 0.59 V (landed) | 0.002 µA | 0.491 V | 0.491 V |
| the landed version with FX held near 0.6 V by a follower from VHI, so the output swings about 0.5 V | 0.003 µA | 0.499 V | 0.498 V |

Every version holds VCTRL near the trip level in DC and leaks far less than 0.2 µA inside 0.60 to 0.90 V,
but each lets VCTRL fall 80 to 100 mV past the trip before it acts. After the catch the version with the
60 µA tail overshot and ran a relaxation cycle of about 1.7 ns between 0.50 and 0.71 V at ff_cold.

## Cause
The amplifier's output must move 0.4 to 0.5 V before the clamp device conducts. Driven by a ramp, a stage of
transconductance gm into a node capacitance C needs a time of about sqrt(2·C·ΔV / (gm·slope)) for that swing,
which is 0.4 to 0.5 ns with gm near 0.6 mS and C near 15 fF. A catch within 0.2 ns needs about ten times the
gm/C of these stages, or a swing of no more than about 0.1 V. A clamp device that is biased near conduction
cannot meet the leakage limit at 0.60 V, because a subthreshold device needs about 180 mV to move from 0.2 µA
to 140 µA.

The follower version was run in a 12 ns deck of the same kind (bias_gen, cp and lpf with a 0.5 pF stand-in, VCTRL
from 0.70 V) and gave 0.503 V at ff_cold. It was not kept. The pump bench at ss_hot (schematic) gave
vctrl_min_v 0.4906 V, and its floor settle run held VCTRL at 0.5414 V after 860 ns with DN on, so at ss_hot the
clamp cannot hold the full 140 µA above 0.55 V even in steady state.

## Fix
Open. The pump bench figure vctrl_min_v gives the landed version at each corner. The ways still to try are
an output stage held just short of the clamp device's threshold (so that the amplifier needs to move it only
about 0.1 V), a sensing branch with a large standby current that does not flow into VCTRL, and a second
catch path that acts on the length of a DN pulse. The control_floor row of the specification stays pending.
