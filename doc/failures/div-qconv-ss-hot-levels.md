# Converter levels too small at ss_hot to clock the divide-by-16

## Seen
At ss_hot the quad bench fails with "divider output has 1 rising edges, need 2" (schematic, `python3 -m
lisle.hand quad --corner ss_hot`). The routes swing 0.30 V p-p a side there, the lane outputs swing 0.43 to
0.67 V and the feedback converter's output 0.38 to 0.73 V. Run to 24 ns, the divide-by-16 toggles but
counts 104 VCO cycles an output period instead of 32.

A hand deck of one converter and tspc_div16 at ss_hot, driven through one route copy by 0.5 V p-p a side at
4.08 GHz, swings the converter's output 0.26 to 0.88 V, and the divider's output period is 7.85 ns where
3.92 ns is right: it misses every other clock. At 0.3 V p-p it does not divide. With a kit buffer
(sg13g2_buf_2, sg13g2_buf_4) or inverter (sg13g2_inv_2) between the converter and the divider it stops
altogether (inverter output 0.02 to 0.53 V).

The converter mismatch deck at ss_hot also needs about 40 cycles (10 ns) to settle, against 20 at tt.

## Cause
Every stage is AC-coupled and self-biased, so it swings around its own trip point, and at ss_hot an
inverter of this kit gains about 1 at 4 GHz. The chain settles at about 0.5 V p-p whatever its input, and
the last stage cannot drive 40 fF (or the divider's 20 fF clock pin) to the rails. A DC-coupled stage that
would restore the levels switches off centre under mismatch (see the note on DC-coupled stages), and a kit
buffer trips away from the self-biased output's mean.

## Attempt/Fix
Wider stages raise the ss_hot swing only a little (0.44 to 0.90 V for a 10/15 um output stage at 0.3 V p-p,
nominal). Hybrids of three or four self-biased stages and one or two DC-coupled inverters did not clock the
divider at ss_hot either.

## Status
Not kept. With this converter the loop would have no feedback clock at ss_hot, while the former converter
clocks the divider there in the quad bench, so the former converter stays in the product.

The converter that decides at the route's mean has since replaced the former converter in the product (note on it).
