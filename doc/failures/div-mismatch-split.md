# Divider mismatch with the trunk drivers

## Seen
The design review (CR-8) asks for the divider and its route drivers to add well under 0.3 deg of spacing sigma.
`python3 benches/divider_mismatch.py --corner CORNER --group GROUP` runs 20 seeds of the kit's MOS and resistor
mismatch libraries on one group of div2_cml, on one part of a group, or on all of it, at 8.16 GHz, and bias_gen
carries its own mismatch in every run. The converters are replaced by capacitive pins, and the spacings come
from the crossings of the lane-0 route differentials, either at each signal's mean (as an AC-coupled converter
sees them) or at zero (as the old DC-coupled converter does).

With the kept divider the whole divider gives 0.44 deg at tt and 0.53 deg at ss_hot at the mean, not 0.3 deg
(schematic). The rows of the groups were run with track pairs of 16 um, one step before the kept 20 um, which
gave 0.36 deg for the latches at ss_hot:

| corner | mismatch on | sigma, every spacing, at the mean | I-Q sigma at the mean | worst error at the mean | sigma at zero |
|---|---|---|---|---|---|
| tt | whole divider | 0.44 deg | 0.48 deg | 1.37 deg | 0.84 deg |
| tt | latches | 0.25 deg | 0.28 deg | 0.59 deg | 0.44 deg |
| tt | pre-drivers | 0.21 deg | 0.14 deg | 0.53 deg | 0.56 deg |
| tt | route drivers | 0.26 deg | 0.25 deg | 0.75 deg | 0.47 deg |
| ss_hot | whole divider | 0.53 deg | 0.62 deg | 1.91 deg | 1.85 deg |
| ss_hot | latches | 0.39 deg | 0.45 deg | 0.87 deg | 1.85 deg |
| ss_hot | pre-drivers | 0.24 deg | 0.17 deg | 0.66 deg | 1.39 deg |
| ss_hot | route drivers | 0.33 deg | 0.33 deg | 0.86 deg | 0.77 deg |

The same deck gave these figures for the first trunk drivers, before the changes below:

| corner | mismatch on | sigma at the mean | I-Q sigma at the mean | worst error at the mean | sigma at zero |
|---|---|---|---|---|---|
| tt | whole divider | 0.81 deg | 0.94 deg | 2.71 deg | 1.45 deg |
| tt | latches | 0.54 deg | 0.63 deg | 1.31 deg | 1.05 deg |
| tt | pre-drivers | 0.58 deg | 0.47 deg | 1.71 deg | 1.31 deg |
| tt | route drivers | 0.32 deg | 0.31 deg | 0.92 deg | 0.70 deg |
| ss_hot | whole divider | 0.84 deg | 1.03 deg | 2.97 deg | 3.20 deg |
| ss_hot | latches | 0.60 deg | 0.65 deg | 1.40 deg | 3.00 deg |
| ss_hot | pre-drivers | 0.54 deg | 0.44 deg | 1.63 deg | 2.65 deg |
| ss_hot | route drivers | 0.35 deg | 0.35 deg | 0.97 deg | 1.14 deg |

A sigma from 20 seeds carries about 16 % of sampling spread, so you should read differences below about
0.03 deg between two runs of one part as noise. Runs of one part share their seeds.

## Cause
Each part's share of the spacing sigma at the mean (`--group PART`, schematic). The middle column is the
divider after the fourth kept step below, the last one the divider with track pairs of 16 um:

| part | first trunk drivers, tt | fourth step, ss_hot | kept divider, tt |
|---|---|---|---|
| clock switches | 0.27 deg | 0.23 deg | 0.17 deg |
| latch pairs | 0.25 deg | 0.29 deg | 0.14 deg |
| latch loads | 0.29 deg | 0.10 deg | 0.08 deg |
| pre-driver pairs | 0.34 deg | 0.29 deg | 0.18 deg |
| pre-driver loads | 0.53 deg | not run | 0.10 deg |
| pre-driver tails | 0.17 deg | not run | 0.06 deg |
| driver pairs | 0.27 deg | 0.30 deg | 0.24 deg |
| driver loads | 0.12 deg | not run | 0.05 deg |
| driver tails | not run | not run | 0.04 deg |
| clock bias resistors and replica | 0.02 deg | not run | not run |

The kit's mismatch of a device is a threshold spread of 3.9 mV over the root of its area in um2, a mobility
spread, and a length spread of 2 nm drawn once a device whatever its width. The threshold spread becomes
timing error as an offset over the slope of the signal at the moment the next stage decides. A 5 mV source
in series with one gate of the nominal deck at tt moves the spacings by these amounts:

| gate | shift |
|---|---|
| pre-driver pair (latch output slope) | 0.06 deg/mV |
| driver pair (pre-driver output slope) | 0.05 deg/mV |
| latch track pair | 0.05 deg/mV |
| latch hold pair | 0.04 deg/mV |
| clock switch | 0.036 deg/mV |

The length spread acts differently. With the kit's threshold spread set to zero in a copy of its model
library, the driver pairs alone still give 0.30 deg at tt, and 0.13 deg with the length spread set to zero
instead. Their share is the same at zero threshold as at the mean, so it is a delay and not an offset. A 2 nm
spread changes the driver gate capacitance by about 1 %, and so the delay of the pre-driver's 400 ohm output
node. A longer driver pair does not help, because the capacitance and the delay grow as fast as the relative
spread falls. The clock switches' share is also the same at zero and at the mean. The pre-driver pairs are
mostly threshold (0.23 deg without the length spread, 0.12 deg without the threshold spread).

The small rppd loads carried most of the first drivers' spread, which the kit sets by area. Tails at
L 0.26 um carried the length spread into the I and Q currents (0.8 %), which the I-Q spacing sees.

## Attempts
Kept, one after the other (schematic; sigma from the split at tt; swing and power from
`python3 -m lisle.hand quad --corner CORNER` at 8.16 GHz):

| change | sigma at tt | route swing ss_hot / tt / ff_cold | div2 power tt / ss_hot |
|---|---|---|---|
| first trunk drivers | 0.81 deg | 0.525 / 0.707 / 0.811 V | 16.0 / 12.3 mW |
| loads at the same resistance on 18 to 45 um2 of rppd | 0.66 deg | 0.519 / 0.704 / 0.806 V | 15.9 / 12.1 mW |
| tails and tail diode at L 0.5 um, 880 and 1320 um | not run | 0.528 / 0.707 / 0.796 V | 15.9 / 12.3 mW |
| clock switches 16 um, replica 1 um, driver tails 1200 um | not run | 0.543 / 0.685 / 0.767 V | 15.85 / 12.1 mW |
| replica current 50 uA, latch loads 400 ohm, tails 800 and 1120 um | 0.52 deg | 0.531 / 0.661 / 0.741 V | 15.8 / 12.05 mW |
| hold pairs 8 um (12 um before), driver tails 1160 um | 0.47 deg | 0.520 / 0.677 / 0.758 V | 15.8 / 12.0 mW |
| track pairs 16 um (12 um before), driver tails 1120 um | 0.45 deg | 0.527 / 0.665 / 0.744 V | 15.8 / 12.0 mW |
| track pairs 20 um | 0.44 deg | 0.531 / 0.663 / 0.742 V | 15.9 / 12.1 mW |

Every kept step divides at 7.84 and 8.16 GHz at every corner and at 7.2 and 8.75 GHz at ss_hot (route
crossings against VCO crossings in a hand deck of the quad bench). The quad bench's error_deg stays between
0.016 and 0.031 deg. At ss_hot the whole divider gave 0.62 deg after the fourth step, 0.59 deg after the
fifth, 0.55 deg after the sixth and 0.53 deg after the last.

Tried and not kept (schematic, tt split and ss_hot quad bench unless stated):

| change | part sigma at tt | route swing ss_hot | div2 power | note |
|---|---|---|---|---|
| pre-driver pairs 20u/0.2 and 24u/0.2 um (first drivers) | not run | 0.37 V, then no division | 12.1 mW ss_hot | loaded the latches |
| latch pairs at L 0.2 um, 16u to 32u, switches 8 to 16 um (first drivers) | not run | no division, or 0.31 V | 13.0 mW ss_hot | |
| driver gates AC-coupled at 0.70 to 0.75 VDD (first drivers) | not run | 0.47 to 0.50 V | 11.7 to 13.0 mW ss_hot | error_deg 0.6 to 1.8 while the coupling settles |
| pre-driver pairs 20u/0.16 um, after the load change | pre-driver pairs 0.35 deg (0.34 before) | 0.446 V | 12.1 mW ss_hot | a slower latch edge ate the area gain |
| replica 60 uA, latch loads 330 ohm, after the load change | latch pairs 0.22, pre-driver pairs 0.31, clock switches 0.28 deg | 0.511 V | 12.8 mW ss_hot | over 16 mW at tt |
| driver tails split in two with 200 ohm of rppd between the sources | pre-driver pairs 0.27, driver pairs 0.26 deg | 0.383 V | 11.9 mW ss_hot | degeneration cost the swing |
| tails at L 0.5 um with 960 and 1440 um | tails 0.04 and 0.03 deg | 0.555 V | 16.7 mW tt | over the power |
| driver pairs 40u/0.26 um | driver pairs 0.27 deg (0.28 before) | 0.493 V | 12.1 mW ss_hot | see the cause above |
| replica 60 uA, latch loads 330 ohm, tails 800 and 1120 um | latch pairs 0.16, pre-driver pairs 0.22 deg | 0.532 V | 16.5 mW tt | over the power |
| driver pairs 32u/0.2 um | driver pairs 0.24 deg (0.26 before) | 0.533 V | 11.9 mW ss_hot | within the seeds' noise, and half the gate area that CR-8 asks for |
| pre-driver pairs 24u/0.13 um | pre-driver pairs 0.23 deg (0.22 before), latch pairs 0.22 deg (0.17 before) | 0.520 V | 12.1 mW ss_hot | more latch load |
| clock coupling capacitors 18 um square (13 um kept) | clock switches 0.21 deg at ss_hot (0.23 before), latch pairs unchanged | 0.533 V | 12.1 mW ss_hot | within the noise, error_deg 0.048 deg at ss_hot |
| pre-driver loads 300 ohm | driver pairs 0.27 deg (0.26 before) | 0.483 V | 12.3 mW ss_hot | the driver gates' common mode rose |
| pre-driver tails 960 um with 330 ohm loads, driver tails 1000 um | driver pairs 0.23 deg (0.26 before), pre-driver pairs 0.21 deg (0.22 before) | 0.501 V | 16.0 mW tt | no margin left on swing or power |

## Status
Open. The kept divider gives 0.44 deg at tt and 0.53 deg at ss_hot, against about 0.3 deg. It divides at
every corner and band edge checked, swings at least 0.531 V at lane 0 at every corner, and draws 15.9 mW at
tt. The parts left at tt are the driver pairs (a delay spread through the pre-driver's output), the
pre-driver pairs and latch pairs (offsets against the latch edge), and the clock switches, each 0.14 to
0.24 deg. The latches carry most of the rest at ss_hot (0.36 deg). Each of these parts needs a faster node
ahead of it, which costs current that the 16 mW at tt does not leave. Until the AC-coupled converter lands,
the quad bench's mismatch samples read the divider at zero threshold.
