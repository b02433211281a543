# Current sweeps at ff_cold

## Seen
In the hand run of the pump bench at ff_cold on the revision with the spur run's tail off
(`python3 -m lisle.hand pump --corner ff_cold`, schematic), the DC sweeps took about half of the bench's
2745 s of CPU. The up current sweep ran four times (36, 40 and 46 s refused, 283 s kept), the down sweep
three times (156 and 134 s refused, 304 s kept), and the held sweep to the floor's guess three times. At tt
each current sweep took 13 s.

## Cause
The refused sweeps found no operating point at their first level, and ngspice's transient fallback of 1 fs
then let them run through every other level before the bench refused the log. In the kept sweeps every one of
the 100 points (5 mV apart) needed dynamic gmin stepping, because Newton from the neighbouring point did not
converge at ff_cold, at about 3 s a point.

## Tried
The kept down sweep was run again with `.options itl2=200`. Every point still needed gmin stepping, and the
sweep took 460 s of CPU against 305 s, so the limit was not raised. A limit of 1000 was started and stopped
unfinished.

## Fix
The sweeps turn the transient fallback off, so that a failed first point ends the run as a convergence
failure in about 15 s (the up sweep's first setting at ff_cold), and the next setting is tried. The current
sweep stops on every well and on the preset, at most 50 mV apart (12 points instead of 100), and the held
sweeps that prime the transients take the same largest step.
