# Static offset with the VCO running

## Seen
The pump bench takes the static offset with the VCO running over 12 reference cycles at each well. These
lags of zero net charge come from hand runs of the pump bench on the schematic (`python3 -m lisle.hand pump`
at each corner):

| corner | 0.65 V | 0.72 V | 0.85 V |
|---|---|---|---|
| tt | −9.69 ps | −5.89 ps | +4.43 ps |
| ss_hot | −8.56 ps | −5.14 ps | +6.26 ps |
| ff_cold | −13.60 ps | −9.69 ps | −0.71 ps |

The static_offset row (10 ps) is missed at ff_cold at 0.65 V, and it is met only by 0.31 ps at tt at 0.65 V and
at ff_cold at 0.72 V. With the VCO's tail off, the same wells gave −7.27, −4.06 and +5.70 ps at tt and 9.81 ps
in magnitude at 0.65 V at ff_cold. The running VCO therefore moves the offset at 0.65 V by about 2.4 ps at tt
and 3.8 ps at ff_cold.

The ff_cold figures are from the run that holds VCTRL by a released switch for the operating point. An
earlier run, which held VCTRL with an .ic, gave −13.71 and −0.81 ps at 0.65 and 0.85 V and found no operating
point at 0.72 V.

## Cause
Not found. Each cycle's charge is taken between the VCO's rising edges nearest the cycle's bounds. The cycles
of one lag agree within about 0.5 fC at ff_cold, so the shift is not scatter of the measurement. The well's
ripple trough sits 18 mV below its mean at tt, and the deepest of the three at ff_cold sits 20.6 mV below it.

## Status
Open. The pull-up of 0.7 µm in the up dump driver (note on the static offset) would move the offset positive
by about 4 ps. That change has not been run.

## The lock point (review after the benches' rework)
The row now takes the lock point's offset: the pump's zero-charge lag plus I_well·T_ref/Icp, the well's current
read through a sense source in series with the VCO's well in the same offset run, over the same whole cycles.
In the clean-clone CI run of 99fc562 the well drew 36 to 138 nA and moved the lag by +1.2 to +5.1 ps, towards
zero where the pump's lag is negative: 11.13 ps at 0.65 V at ff_cold (13.60 ps for the pump alone) and 9.91 ps at
0.85 V at ss_hot (6.26 ps alone). The row stays open; the replica amplifier and the up source that the review
proposes are not built yet. The loop bench now measures the pump's own offset at its preset (VCO tail off) and
the model carries it, so the model settles at −2.0 / −1.1 / −5.1 ps against −5.8 / −6.0 / −9.0 ps in the
settling runs at tt / ss_hot / ff_cold, and agree_settle_pct went from 8.2 to 10.6 % to 4.7 to 5.5 %.
