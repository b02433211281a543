# Converter edge spread above 0.29 ps

## Seen
A converter of four AC-coupled inverters, each held at its own trip point by a feedback pair, from a 10 fF
coupling cap at each pin to the sampler load, one cell a differential pair, was tried in place of the present one. In the converter mismatch deck of the quad bench (schematic,
20 instances, seed 17, 4.08 GHz, 0.5 V p-p a side, `python3 -m lisle.hand quad --corner CORNER`) its rising
edges spread far more than the 0.29 ps that the quadrature rows need:

| corner | swing a side | edge sigma | delay | duty | power a converter |
|---|---|---|---|---|---|
| tt | 0.5 V | 1.43 ps | 165 ps | 51.8 to 52.9 % | 1.19 mW |
| tt | 0.3 V | 1.30 ps | 171 ps | 52.0 to 53.1 % | 0.95 mW |
| ss_hot | 0.5 V | 1.20 ps | 209 ps | 47.1 to 49.0 % | 0.61 mW |
| ss_hot | 0.3 V | 1.40 ps | 212 ps | 45.1 to 48.5 % | 0.50 mW |
| ff_cold | 0.5 V | 1.36 ps | 114 ps | 51.1 to 52.1 % | 1.67 mW |
| ff_cold | 0.3 V | 1.35 ps | 120 ps | 52.8 to 54.0 % | 1.60 mW |

The former converter (preamp, mirror stage, self-biased inverter and three inverters, two cells a pair) gave
1.61 ps at tt, 5.77 ps at ss_hot (duty 46 to 64 %) and 1.35 ps at ff_cold in the same deck.

Twenty mismatch samples of the whole quad bench at tt (seeds 1 to 20, 8.16 GHz) gave error_deg from 1.10 to
9.99 degrees, at most 2 degrees in four of them (seeds 3, 11, 13 and 20).

In the same cell (converter 2 of the quadrature row's record), turning off the mismatch of one part at a time in a
variant with a 6/18 um output stage (tt, 1.24 ps in all) gave 1.01 ps from the output stage alone, 0.61 ps
from the first stage alone and 0.33 ps from the feedback pairs and coupling caps alone. The output stage is a
linear stage with slow edges, because the stage ahead of it swings only about 0.5 V. Scaling every device gave:

| widths | edge sigma at tt | power a converter at tt |
|---|---|---|
| 0.75 x | 1.55 ps | 0.83 mW |
| 1 x (the cell) | 1.43 ps | 1.19 mW |
| 1.5 x | 1.24 ps | 1.65 mW |
| 2 x | 1.14 ps | 2.06 mW |

Both converters of this section are no longer in the tree, so none of its figures can be run again as
the tree stands.

## Cause
The lv MOS mismatch sections of the kit's model cards (mos_tt_mismatch and the files it includes) draw four
terms for every instance. The length error (2 nm sigma) and the width error (4 nm sigma) are absolute, and
the threshold (3.9 mV um for NMOS, 2.2 mV um for PMOS) and mobility terms (0.5 % and 0.33 % um) scale as
1/sqrt(m W L). Together they move an edge by a share of its stage's delay, about 2 % at L 0.13 um and under
1 % with the PMOS at L 0.2 um, mostly through the PMOS on a rising edge. A wider stage is faster into the same
load, so its spread falls with width at the cost of power. The earlier reading of this note, a length error
that no width removes, was wrong.

`make inverter-spread` at tt (build/hand/inverter_spread-tt, kit devices in a hand deck without layout, seed
17, 100 instances a case) drives every instance from one shared ideal 20 ps edge at 4 GHz, which stands in
for the stage ahead, into 30 fF of cap_cmim and 12 fF for the sampler's wire and pin:

| inverter | rising sigma | rising delay | sigma / delay | falling sigma | power at 4 GHz | input |
|---|---|---|---|---|---|---|
| 6/12 um, L 0.13 um | 0.474 ps | 22.8 ps | 2.08 % | 0.242 ps | 0.347 mW | 29.9 fF |
| 12/24 um, L 0.13 um | 0.324 ps | 16.9 ps | 1.93 % | 0.126 ps | 0.431 mW | 58.6 fF |
| 24/48 um, L 0.13 um | 0.247 ps | 13.8 ps | 1.79 % | 0.076 ps | 0.586 mW | 116.0 fF |
| 12/36 um, PMOS L 0.2 um | 0.205 ps | 22.0 ps | 0.93 % | 0.160 ps | 0.530 mW | 102.2 fF |
| 6/18 um, PMOS L 0.2 um | 0.278 ps | 28.8 ps | 0.96 % | 0.292 ps | 0.403 mW | 51.8 fF |

The power is the supply's alone. The input column is the charge that the gate takes on a rising edge over
the supply, which a stage ahead has to deliver.

Inside a chain every stage after the first sees the slow edge of the stage ahead, so the falling-edge stages
spread nearly as much as the rising-edge ones, and the small front stages spread more than their share. The
same run gives for four DC-coupled stages into the sampler load, driven by the same ideal edge:

| chain | mismatch on | rising sigma | rising delay | power at 4 GHz |
|---|---|---|---|---|
| 3/6, 3/6, 4/8, 6/12 um (the inverters of qconv) | every stage | 1.120 ps | 97.3 ps | 0.892 mW |
| 4/8, 4/8, 4/8, 6/12 um | every stage | 1.022 ps | 91.6 ps | 0.947 mW |
| 3/6, 3/9, 4/8, 6/18 um, PMOS L 0.2 um in stages 2 and 4 | every stage | 1.001 ps | 128.9 ps | 1.135 mW |
| 3/6, 3/6, 4/8, 6/12 um | stage 1 | 0.353 ps | | |
| 3/6, 3/6, 4/8, 6/12 um | stage 2 | 0.761 ps | | |
| 3/6, 3/6, 4/8, 6/12 um | stage 3 | 0.474 ps | | |
| 3/6, 3/6, 4/8, 6/12 um | stage 4 | 0.619 ps | | |

The floor within 1.2 mW an output follows from these figures. The pair's 0.5 mA tail takes 0.3 mW of each
output's 1.2 mW, which leaves about 0.9 mW for the four inverting stages that the pair's 0.45 to 0.55 V p-p
needs at ss_hot (note on the converter deciding at the route's mean). At about 0.9 mW the chains above spend
92 to 97 ps in four stages, about 24 ps a stage. At 2 % of that delay every stage spreads 0.48 ps, and the
root sum of squares of four is 0.96 ps, against 1.02 and 1.12 ps in the chains. The floor of a four-inverter
output is therefore about 1.0 ps at L 0.13 um, before the pair and its bias add their own spread.

Taking the single inverters' ideal-edge figures instead (0.47 ps on the two rising-edge stages, 0.24 ps on the
two falling-edge ones) would give 0.75 ps, which no chain in the bench reaches. The design review (Review
after the converter that decides at the route's mean, SR-2) puts the floor at 0.45 to 0.55 ps an output, and
the chains do not come near that either.

The cell also breaks two rules of the design review's fix (CR-7, LR-10): the crossing passes four stages, not
a decision point and two stages after it, and those stages are linear at L = 0.13 um. The coupling removes
their DC offsets, and an output stage with both devices at L = 0.2 um gave 1.27 ps against 1.24 ps with only
its PMOS there (converter 2).

## Attempt/Fix
The attempts that led to this cell are in the notes on AC-coupled gain, cross-coupling and DC-coupled
stages. None of the inverter chains came within a factor of 3 of 0.29 ps. Four inverting stages within the
power row's 1.2 mW an output stay near 1.0 ps, so the row's 0.29 ps is out of reach for such a chain.

Setting the PMOS of the rising-edge stages at L 0.2 um is the next step for the best figure, and it is not
done in any cell here. In the bench's chain it gives 1.00 ps at 1.14 mW against 1.12 ps at 0.89 mW at tt.
At ss_hot (`make inverter-spread CORNER=ss_hot`) the three chains give 1.45, 1.31 and 1.58 ps, so the longer
PMOS needs its stages resized before it helps at every corner.

## Status
Not kept, because it gives the loop no feedback clock at ss_hot (note on the ss_hot levels). The product keeps
the former converter, and the quad bench prints that cell's edge spread in the same deck (two cells a pair,
each rising edge from its own crossing). The quadrature row stays open.

The converter that decides at the route's mean has since replaced the former converter in the product (note on it).
