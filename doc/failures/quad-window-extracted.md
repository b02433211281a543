# Quad bench window too short for the extracted divider

## Seen
With `div2_cml` and `qconv` simulated from their extracted netlists, the quad bench failed at ss_hot with
"31 VCO cycles in one divider output period, expected 32" (`signoff sim signoff/pll.toml quad --corner ss_hot
--samples 0`, extracted cells, VCO stand-in at 0.47 V a side). Each stage counted cleanly: no gap in the I
crossings, the feedback converter's edges or the first TSPC stage's edges over the whole run.

## Cause
The first feedback period after the reset's release is short, because the divide-by-16 starts from its reset
state. At 8.16 GHz at ss_hot the extracted cells put the feedback edges at 3.81 and 7.72 ns, and the third
at about 11.6 ns, after the run's end at 11.5 ns. The divider delay check then read the short first period as
the last one. On the schematic the third edge fell inside the run.

## Fix
The runs end at 12.5 ns, which holds three feedback edges at every corner, and the lane phases are measured
over the 3 ns before the end as before. The same run then gave 32 cycles in the last period and
`quadrature_corners` 1.005° at ss_hot.
