# Failed first attempt of the transistor pre-run

## Seen
In the hand run `python3 -m lisle.hand loop --corner tt --runs settle` (schematic) the transistor pre-run failed on its
first setting, the `.nodeset` of VCTRL at the preset level (0.6995 V) with the 1 TΩ shunt. Dynamic gmin
stepping, source stepping and true gmin stepping all failed, and the run stopped at "Transient op failed,
timestep too small" at the bandgap's HBT (`xpll.xfront.xbias.xq1`). The attempt took 60 s of CPU before
the shunt alone found the operating point by dynamic gmin stepping. The 40-cycle run cannot start before
the pre-run ends, so the minute was added to the longest chain of the whole check. In the hand run at
ss_hot the first setting converged. At ff_cold no setting converges under the `.ic` (see the note on the
operating point of the whole loop at ff_cold), so each pre-run there failed three times before the pulsed
start was tried. The ff_cold pre-run deck of the run below, put back on the `.ic` start, failed with each of
the three settings at the same HBT, in 47, 53 and 45 s of wall time.

## Fix
The pre-run on transistors now starts from the setting that converged at the corner: the shunt alone at
tt and the pulsed start with the `.nodeset` at ff_cold. ss_hot keeps the usual order. A corner whose first
setting fails walks on through the other settings as before, and the main runs still start from the
pre-run's setting. In the hand runs after the change the pre-run converged on its first attempt:

| corner | setting | VCO before release | VCTRL | divider delay |
|---|---|---|---|---|
| tt | shunt alone | 7.98200 GHz | 0.7001 V | 732 ps |
| ff_cold | pulsed, `.nodeset` | 7.97627 GHz | 0.7091 V | 582 ps |

At tt these are the figures of the run before the change, which reached the same setting on its second
attempt.
