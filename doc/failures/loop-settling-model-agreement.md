# Settling run against the model: the behavioural FB edge

## Seen
In the clean-clone CI run of 1020700 (loop bench, settling run with the behavioural oscillator and
divider, schematic elsewhere) agree_settle_pct was 16.4 at tt, 21.8 at ss_hot and 15.9 at ff_cold,
against 20. The run settled at −14.4, −17.6 and −14.5 ps of phase error, where the model settled at
+1.5, +3.6 and +1.0 ps; the difference lasts through the whole trajectory and is most of the rms figure.

## Cause
Edges read from that run's saved waves (last 20 reference cycles) show that the PFD's FB path was
slower than its REF path: REF to UP 344.6 ps and FB to DN 365.7 ps at ss_hot (21 ps), 249.4 and 265.4 ps
at tt (16 ps). In the 10-cycle run of the same CI run, where the transistor divider drives FB, the
difference is 8.9 ps at ss_hot and 7.4 ps at tt. The behavioural clock drove FB through a sg13g2_buf_1,
whose edge is slower than the divider's own output stage (sg13g2_inv_1 into sg13g2_inv_2), and the PFD
flop's clock-to-output delay grows with the slower edge. The loop settles where the flops' outputs align,
so the FB edge measured at its pin led REF by the extra delay, and the model, which has no such offset,
could not follow. The model was not at fault.

## Fix
The behavioural clock ends in the divider's own output stage, sg13g2_inv_1 into sg13g2_inv_2. The loop
bench at ss_hot (`python3 -m lisle.hand loop --corner ss_hot --runs settle`, schematic, with R1 at
9.75 kΩ) then gives agree_settle_pct 10.0, a settled error of −6.0 ps and hold_pp_ps 0.10. tt and
ff_cold were not rerun by hand. In the clean-clone CI run of 417910a agree_settle_pct is 8.0, 10.0 and 10.6
at tt, ss_hot and ff_cold, with settled errors of −5.7, −6.0 and −9.0 ps.
