# Bias generator: no operating point at 125 °C

## Seen
With the bandgap in bias_gen, the VCO design deck at ss_hot (band 33, WELL 0.55 V, schematic) stopped
before its first time point. ngspice reported that the temperature limiting function of the HBT
received NaN, then gmin stepping, source stepping and the transient operating point all failed on
Q1. The bias generator alone converged at the same corner.

## Cause
The kit's npn13G2 has self-heating on by default, with a thermal node per device. During the
operating point iterations of the larger deck that node diverged. Each HBT dissipates only a few
microwatts, so the self-heating itself is negligible.

## Fix
Q1 and Q2 are netlisted with `selft=0`. The operating point of the larger decks is still fragile:
a run at tt (band 0, WELL 0.68 V) failed or passed with changes as small as `gmin` from 1e-12 to
1e-10. When gmin and source stepping both fail, ngspice falls back on a transient operating point.
With its default length of 10 µs one run stalled for 11 minutes, and with a 4 ns length one vco
bench chunk at tt (WELL 0.85 V) started with VREF at 0.12 V and the tail at 3.3 mA, and read
frequencies 100 MHz too high without any error.

The vco bench now treats a run that needed the transient fallback as failed, and repeats a failed
or stalled run, at most four times, with `gminsteps=200`, a `.nodeset` of the bandgap nodes,
`gmin=1e-10` and `vntol=1e-5` in turn. The tt chunk at WELL 0.85 V needed the fourth setting. The bench also
fails a measuring window whose VREF lies outside 0.55 to 0.65 V.
