# lisle-quad

lisle-quad is an 8 GHz integer-N charge-pump PLL in IHP SG13G2, the shared clock of a four-lane serial
receiver. It delivers four 4 GHz quadrature phases (I, Q, Ib, Qb) to every lane from a 250 MHz reference
(245 to 255 MHz) with a fixed division of 32. The supply is 1.2 V ±5 % and the temperature range is −40 to
125 °C.

The oscillator is a PMOS-only cross-coupled LC VCO with no varactor. The loop filter drives the n-well of the
pair, so the control voltage tunes the pair's drain junctions and threshold. The core's top tail is a copy of
a reference current set by a bandgap in bias_gen, and a limiter can only lower it when the core's common
source rises. A 6-bit binary cap_cmim bank sets the band, with its off nodes biased at 0.55·VDD.

```
 REF ─► pfd ─UP/DN─► cp ──VCTRL──┬── lpf (R1, C1, C2)          vctrl_win ─► pll_ctrl
          ▲    └PHERR ─► pll_ctrl  └──► WELL: n-well of the PMOS pair
          │FB 250 MHz                   vco_core + vco_bias + cap_bank B[5:0] + coil (pi model)
   tspc_div16 ◄─ qconv_fb ◄─ I ─ div2_cml ◄── OUTP/OUTN 8 GHz
                 qconv_dummy ◄─ Q ─┘  I, Q on one CML trunk a wire ─► lane: 2 × qconv ─► I Q Ib Qb
   tff(REF) → clk_ref2    tff(FB) → clk_fb2    ──► pll_ctrl (SystemVerilog)
   bias_gen: bandgap VREF 0.60 V, five 20 µA sinks and a 22 µA sink for the divider
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` on revision 39382cd (8 cores, empty HOME, the
system's `python3` 3.13 and no PATH beyond the system's folders). It ended with `signoff run signoff/pll.toml`
and `signoff run signoff/divider.toml` both SIGNOFF OPEN, every failing row and the one fault that cannot be
judged on the open list. Every bench of that run simulates the transistor schematics of the leaf cells with the
drawn divider and lane converter (`div2_cml`, `qconv`) replaced by their extracted netlists (see Drawn cells):
*extracted* marks the rows whose benches hold those two cells, *schematic* the rows whose benches do not, and
*model* the sampled model with block parameters measured at the same corner. The feedback converter and its
dummy (`qconv_fb`, `qconv_dummy`) are schematic leaves in every bench.

The quad bench drives the divider at the swing that it measures from the VCO cells at its own corner (0.472 /
0.425 / 0.516 V a side at tt / ss_hot / ff_cold; 0.373 V for the 7.2 GHz search run). It loads lanes 1 to 3
with one converter pin a wire, a series rppd and cap_cmim that have the admittance of the lane converter's pin
that it measures at the same corner (19.03 fF and 151.3 µS at 4 GHz at tt, 601 Ω and 20.9 fF in series; 644 Ω
and 20.2 fF at ss_hot, extracted). Its converter deck replays lane 0's route as that bench measures it (common
mode 0.720 / 0.694 / 0.737 V, 0.647 / 0.545 / 0.720 V p-p a side). The last column says how far each figure
moved from the run of 5e8c583: in this run the feedback converter has a mirror-loaded input pair, its dummy the
same stage, and the divide-by-16 a smaller first stage (failure note: feedback converter at slow transistors,
−40 °C and 1.14 V), and the rows that end in `_cold` are new: they hold ss transistors at −40 °C and 1.14 V
with the passives as at ss_hot. `vco`, `pump`, `quad`, `feedback`, `model`, `loop`, `window` and `logic` are
the benches of `signoff/pll.toml`. Where a value is a range, it spans the three corners. The verdict of
`signoff run` is the one that counts.

| row | figure | limit | value | from | state | from 5e8c583 |
|---|---|---|---|---|---|---|
| vco_low | vco.f_low_ghz | ≤ 7.84 GHz | 7.213 to 7.535 | schematic | met | same |
| vco_high | vco.f_high_ghz | ≥ 8.16 GHz | 8.625 to 8.751 | schematic | met | same |
| band_overlap | vco.overlap_min_pct | ≥ 30 % | 74.6 to 79.9 | schematic | met | same |
| well_tuning | vco.tune_min_pct | ≥ 0.4 % | 1.00 to 1.47 | schematic | met | same |
| junction_forward | vco.forward_max_v | ≤ 0.3 V | 0.095 to 0.114 | schematic, WELL through the lpf cell | met | same |
| ref_spur | pump.spur_dbc | ≤ −40 dBc | −75.9 to −72.5 | schematic, VCO tail off in the spur run | met | same |
| control_floor | pump.vctrl_min_v | ≥ 0.55 V | 0.489 to 0.493 | schematic | not met | same |
| jitter | model.jitter_ps | ≤ 1.5 ps | | | not built | |
| phase_margin | model.pm_min_deg | ≥ 50° | 59.7 / 63.2 / 55.0 (tt / ss_hot / ff_cold) | model, divider delay extracted | met | same |
| bandwidth_low | model.bw_min_mhz | ≥ 1.5 MHz | 2.44 / 2.86 / 2.27 | model, divider delay extracted | met | same |
| bandwidth_high | model.bw_max_mhz | ≤ 5 MHz | 3.34 / 4.24 / 3.03 | model, divider delay extracted | met | same |
| cold_start | model.lock_us | ≤ 60 µs | 38.8 at each corner | model with the logic in Icarus | met | same |
| loop_tt | loop.err40_ratio | ≤ 0.5 | 0.044 (tt only, largest of the last five cycles) | extracted | met | same |
| loop_tt_count | loop.count40_err | 0 | 0 (tt only) | extracted | met | same |
| model_agreement_tt | loop.agree40_pct | ≤ 20 % | 5.55 (tt only) | model against the 40-cycle run | met | same |
| lock_hold | loop.hold_pp_ps | ≤ 2 ps | 0.098 / 0.100 / 0.263 | schematic front with a fitted behavioural VCO and dividers, delay extracted | met | 0.094 / 0.100 / 0.260 before |
| lock_count | loop.count10_err | 0 | 0 at each corner | extracted | met | same |
| lock_sign | loop.err10_ratio | 0 to 0.95 (signed) | 0.742 / 0.553 / 0.305 | extracted | met | 0.738 / 0.562 / 0.366 before |
| model_agreement | loop.agree_settle_pct | ≤ 20 % | 4.81 / 5.35 / 4.68 | model against the settling run | met | 4.69 / 5.34 / 4.67 before |
| power | loop.power_mw | ≤ 48 mW | 45.22 (tt only; the lane gates and the logic are left out, open item `power_incomplete`) | extracted | met | same |
| quadrature | quad.error_deg, 20 samples | ≤ 2° | 1.05 to 7.13 at tt, 16 of 20 over 2° | extracted | not met, out of reach by analysis | 1.36 to 6.60, 19 over 2°, before |
| quadrature_corners | quad.error_deg | ≤ 2° | 0.131 / 0.125 / 0.093 | extracted | met | 0.250 / 0.230 / 0.225 before |
| lane_pulse | gate.min_pulse_pct | ≥ 40 % | | | not built | |
| logic_bench | logic.failures | 0 | 2: the listed misses `vco_stopped_locked_manual` and `divider_free_run_tt_255_w2048` | logic bench | not met | same |
| logic_reset | logic.reset_unknowns | 0 | 0 | logic bench | met | same |
| setup_slack, hold_slack, route_violations | flow.* | | | | not built | |

The project's own rows hold the design targets of the plan and the checks of the benches:

| row | figure | limit | value | state | from 5e8c583 |
|---|---|---|---|---|---|
| oxide_stress | vco.stress_max_v | ≤ 1.6 V | 1.410 to 1.525 | met | same |
| bank_carry | vco.step_ratio_max | ≤ 1.5 | 1.120 to 1.263 | met | same |
| core_cs | vco.cs_max_v | ≤ 0.85 V | 0.550 to 0.572 | met | same |
| reference | vco.vref_v | 0.59 to 0.61 V | 0.6007 to 0.6035 | met | same |
| tail_current | vco.tail_ma | 4.25 to 6.37 mA | 4.52 to 6.17 | met | same |
| vco_start | vco.start_ns | ≤ 500 ns (ss_hot) | 134 | met | same |
| static_offset | pump.offset_ps, the lock point at 0.65, 0.72, 0.85 V, VCO running, well current included | ≤ 10 ps | 0.31 to 11.13, the worst at 0.65 V at ff_cold | not met | same |
| pump_current | pump.icp_min_pct | ≥ 97 % | 99.86 to 99.91 | met | same |
| pherr_margin | pump.pherr_margin_ps | ≥ 0 ps | 157.7 to 297.4 | met | same |
| pump_leakage | pump.leak_na, tail on, at the ripple's trough | ≤ 200 nA | 105.5 to 120.6 | met | same |
| margin_phase, margin_bandwidth_low, _high | model.pm_min_deg, bw_min_mhz, bw_max_mhz | ≥ 52°, 1.65 to 4.5 MHz | as above | met | same |
| model_fit_error | model.fit_error_pct | ≤ 0.05 % | 0.0118 / 0.0124 / 0.0077 | met | same |
| model_case_failures | model.case_failures | 0 | 0 at each corner | met | same |
| lock_sign_direction | loop.err10_ratio | ≥ 0 | 0.305 to 0.742 | met | 0.366 to 0.738 before |
| route_swing | quad.route_swing_v | ≥ 0.5 V | 0.642 / 0.540 / 0.715, lossy lane pins (extracted) | met | 0.646 / 0.544 / 0.719 before |
| converter_edge_sigma | quad.conv_edge_sigma_ps | ≤ 0.29 ps (tt, ss_hot) | 1.432 / 1.648, every output switching (extracted) | not met | 1.428 / 1.649 before |
| converter_low | quad.conv_low_pct, every converter output at both band edges and both search extremes | ≤ 10 % | −2.6 / 8.1 / −2.7, the worst at ss_hot at 8.75 GHz (extracted) | met | −2.6 / 8.0 / −2.7 before |
| converter_high | quad.conv_high_pct, as above | ≥ 90 % | 103.5 / 91.4 / 103.5, the worst at ss_hot at 8.75 GHz (extracted) | met | 103.5 / 91.5 / 103.5 before |
| search_extremes | quad.search_count_err | 0 (ss_hot) | 0 (extracted divider) | met | same |
| search_mismatch | quad.fbseed_count_err, five feedback paths with the kit's mismatch on the 8.75 GHz search run's I output | 0 (ss_hot) | 0 (schematic feedback converter without wire estimates) | met | same |
| search_mismatch_low, _high | quad.fbseed_low_pct, fbseed_high_pct, the same five paths | ≤ 10 %, ≥ 90 % (ss_hot) | 0.2 and 100.1 | met | 1.4 and 97.2 before |
| dummy_pin_capacitance | quad.dummy_pin_capacitance_pct, the worse pin at 4 GHz against the feedback converter's | ±2 % | −0.34 / −1.67 / +1.60 | met | −0.41 / −1.82 / +1.79 before |
| dummy_pin_conductance | quad.dummy_pin_conductance_pct, as above | ±2 % | −0.79 / −1.81 / −0.66 | met | −0.31 / −1.53 / −0.22 before |
| feedback_power | quad.fb_power_mw, feedback converter, dummy and divide-by-16, schematic without wire estimates | ≤ 2.0 mW (tt) | 1.893 | met | 1.896 before |
| feedback_count_cold | feedback.count_err at ss, −40 °C, 1.14 V: both band edges, band 63 at the well's low end and band 0 at its high end | 0 | 0 | met | new; 50 before the rework in a hand run |
| feedback_low_cold, _high_cold | feedback.fb_low_pct, fb_high_pct, the feedback converter's output in the same runs | ≤ 10 %, ≥ 90 % | 5.8 and 95.8 | met | new; 19.4 and 82.7 before the rework in a hand run |
| lane_low_cold, _high_cold | feedback.lane_low_pct, lane_high_pct, lane 0's outputs after 50 ns at both band edges | ≤ 10 %, ≥ 90 % | 30.7 and 75.2 (extracted) | not met | new; 30.4 and 75.6 before the rework in a hand run |
| window_* | window.*_error_mv | ±5 mV | at most 2.2 mV | met | same |

The drawn divider's configuration (`signoff/divider.toml`) in the same run: DRC without error and LVS matched on
both cells, `quadrature_drawn_corners` met at 0.131 / 0.125 / 0.093° and `quadrature_drawn` not met at 1.05 to
7.13° over the 20 samples at tt, both on the extracted cells.

The locked rows `quadrature` and `quadrature_drawn` carry the records of the three converters tried as out of
reach. `signoff` reads each of those records as the path of a file and reports an error on both rows, so it
does not confirm that state (open item `out_of_reach_records`). The converter's rising edges spread 1.43 ps at
tt at 2.45 mW a cell. Every inverter stage spreads its edge by about 2 % of its delay at L 0.13 µm under the
kit's length and width draw, and in `make inverter-spread` at tt four inverting stages within 1.2 mW an output
spread 1.0 to 1.1 ps, so a converter of this kind stays near 1.0 ps (failure note: converter edge spread above
0.29 ps). The quadrature error with no mismatch, 0.09 to 0.13°, is above the 0.1° aimed at for the drawn cells
at tt and ss_hot (open item `quadrature_systematic`).

Every row that is not met, and every part not built, stands in `signoff/pending` with its reason, and
`doc/failures/` holds a note on each design failure with its cause and fix. The planted faults
`lor_without_ack` (logic), `pump_mirror_half` (the pump's mirror at half its fingers) and `q_outputs_left` (the
divider's Q outputs taken out at its left edge) are in `tests/faults/`. In the same run `pump_mirror_half` and
`q_outputs_left` were caught: on signoff's patched copies the model bench gave bw_min_mhz of 1.35 / 1.49 /
1.32 MHz, under bandwidth_low's 1.5 MHz, and the quad bench gave 5.94 / 6.87 / 5.27° for `q_outputs_left`
(over quadrature_drawn_corners' 2°, extracted). `lor_without_ack` cannot be judged while its row, logic_bench,
fails without it on the two listed misses, and stands in the open items for that reason.

The run's CPU sum was 13 550 s over 70 bench runs, faults and the drawn divider's configuration included, and
its wall time 2160 s, against 10 000 s and 30 minutes aimed at (failure note: CI run time over the 30 minutes
aimed at). In the 40-cycle run at tt the supplies drew 45.22 mW in all. In the quad bench at tt the divider and its routes draw
16.97 mW, one lane's two converters 4.91 mW, and the feedback converter, its dummy and the divide-by-16 1.89 mW
(4.53 mW with two whole converters in the 40-cycle run of 3922af6). The bank sequencer adds about 0.007 µW at
rest from its own run. The lane gates (not built) and the control logic (not simulated) are not in that figure.

The plots below come from the same run: the 40-cycle run at tt against the sampled model (extracted divider
and lane converter, drawn by `benches/plot_loop.py` from the run's trajectory). The VCO's bands at the well's
ends at each corner (schematic, drawn by `benches/plot_tuning.py` from the VCO bench's band tables) come from
the run of 3922af6, and the VCO bench gave the same figures in this run.

![Lock transient](doc/plots/lock_transient.png)

*40-cycle run at tt, clean-clone CI run of 39382cd, extracted divider and lane converter, schematic feedback converter, against the sampled model.*

![VCO tuning curves](doc/plots/vco_tuning.png)

*VCO bench band tables at tt, ss_hot and ff_cold, clean-clone CI run of 3922af6, schematic.*

## Blocks

| cell | ports | what it is |
|---|---|---|
| bias_gen | VDD VSS EN VREF IB0..IB5 | npn13G2 bandgap (VREF 0.60 V) and six sinks set by VREF/2 over rppd matched to R1: 20 µA, and 22 µA on IB2 for the divider |
| vco_core | VDD VSS OUTP OUTN WELL TAILG CS | PMOS cross-coupled pair in its own n-well (WELL), top tail, CS bypass |
| vco_bias | VDD VSS EN IB VREF TAILG CS CSREF | replica tail fed from IB, CS limiter against VREF, replica body off WELL |
| cap_bank | VDD VSS OUTP OUTN BS0..5 G0..5 BN0..5 K0..5 R0..5 | binary MIM-switch-MIM bank, off nodes at 0.55·VDD, with its ground, precharge, top-up and bias switches |
| bank_drv | VDD VSS B0..5 BO0..5 BE0..5 BJ0..5 → BS, G, BN, K, R | kit-cell drivers of the bank's gates from each bit and its delayed copies |
| bank_seq | VDD VSS B0..5 → BO0..5 BE0..5 BJ0..5 | bit-change sequencer: kit delay cells that order the recharge when a bit clears |
| coil | P N CT | pi model, 0.6 nH differential, Q 10 at 8 GHz (SPICE, outside every drawn block) |
| div2_cml | VDD VSS CKP CKN IP IN QP QN IB | CML master-slave divide-by-2, DC-coupled pre-drivers and route drivers with real tail sources for the lane trunks |
| qconv | VDD VSS INP INN O OB | CML to CMOS converter for one pair: AC-coupled decision pair, two inverter chains, O rising as INP rises and OB as INN rises |
| qconv_fb | VDD VSS INP INN O | feedback converter: an AC-coupled pair with a PMOS mirror load, so one drain takes the whole tail's swing, into one self-biased inverter chain sized for the divide-by-16's clock pin |
| qconv_dummy | VDD VSS INP INN | the feedback converter's input stage with its first coupling cap and a passive stand-in for its first inverter, so that Q sees the load that the feedback converter puts on I |
| tspc_div16 | VDD VSS CK RSTB OUT | four TSPC divide-by-2 stages, asynchronous reset; the first stage sized to count at 5.2 GHz at ss_hot |
| pfd | VDD VSS REF FB EN UP DN PHERR | tri-state PFD of kit flops, EN on the reset, PHERR sampler inside the reset overlap |
| cp | VDD VSS UP DN PRESET IB VREF VCTRL | current-steering pump, matched true and complement switch drive, up source slaved to the down source, clamps and preset from VREF |
| lpf | VCTRL VSS | R1 9.75 kΩ rppd, C1 three 7.98 pF cap_cmim, 0.2 pF of MIM in C2 |
| vctrl_win | VDD VSS EN VREF VCTRL IN_HI IN_LO OUT_HI OUT_LO | four comparators at 0.60, 0.64, 0.80 and 0.90 V from VREF, VCTRL sensed through an RC |
| tff | VDD VSS CK RSTB Q | kit flop as a toggle for the half-rate logic clocks |

Leaf cells are xschem schematics in `xschem/`. The levels above are hand-written SPICE in `spice/`:
`vco` (core, bias, bank, its drivers and sequencer, and coil), `vco_held` (the same without the sequencer's idle
delay chain, for every run whose bits never change: the drivers take the bit itself where the delayed copies
would have settled to it), `lane` (two converters and the sampler loads, the trunk section and the stand-in
of an unsimulated lane's converter pin), `pll_core` (the whole analog loop with lane 0 at the far end of one
300 µm trunk a wire, the other three lanes as converter pins at their taps) and
`behavioural.spice` (the fitted oscillator and divider of the settling runs).

## Control logic

`rtl/pll_ctrl.sv` runs on clk_ref2 (reference/2) and clk_fb2 (feedback/2). After reset it presets VCTRL, starts
the VCO, searches the band by successive approximation with the loop open, closes the loop, centres VCTRL in
the inner window and declares lock after 256 clean reference cycles. Loss of lock comes from PHERR or a slip,
loss of reference from a clk_fb2 counter, and lor stays set until the sequencer acknowledges it from HOLD.

The band that the search finds is kept until lock is lost. A lock holds over a limited temperature change after the
search: the logic bench's case `warm_up_ff_cold` (model, plant of ff_cold) lowers the VCO by 66 ppm a kelvin over
40 K of warming after lock, and VCTRL moves from 0.777 to 0.876 V in band 31 with lock held (clean-clone CI run of
bbc0ad1). A change across the whole −40 to 125 °C range can move the VCO further than the well follows between the
pump's clamps: with band and well held, the VCO cells at the search's two extremes (band 63 at 0.55 V, band 0 at
0.9 V) fall 0.54 to 0.76 % from −40 to 125 °C (33 to 46 ppm a kelvin; the supply's 1.14 to 1.26 V moves them under
0.1 %), while one band tunes 1.00 to 1.47 % over the well's whole 0.55 to 0.9 V (schematic; the first from `make
crossings` of 39382cd in doc/crossings.md, the second the VCO bench's well_tuning in the CI run of bbc0ad1). Lock
is then lost and, with CTRL.auto set, the band is searched again while the lane clocks are closed (lane_en is low
in every state but LOCKED). No bench here carries a lock across the whole range.

DIV_RSTB, `pll_core`'s reset of the divide-by-16 and of both half-rate flops, comes from the chip's reset, never
from `pll_ctrl`, because it also resets the half-rate flop that makes clk_ref2. Driven from the logic, for
example from vco_en, it would stop the logic's own clock, and the PLL would never start; `pll_ctrl` has no output
for it.

A dead VCO sets vco_dead in three ways: a window that gets no answer, a count outside what the bank can give
against a 245 to 255 MHz reference, and a count that stays within W/64 when the search's first step moves
16 bands. The last two catch a CML divider that free-runs without its clock and so gives a feedback clock
inside the bank's range, as the earlier divider did at tt and ff_cold (4.34 and 4.53 GHz in the quad bench,
schematic). The present divider stands still without its clock at every corner. The feedback converter then
rests near mid-rail, and at ff_cold the divide-by-16 runs on its own at about 190 MHz (`stopped_fb_mhz` 188.5 in
the quad bench by hand, 190.1 with the former converter in the same deck), a count below the bank's range.

| address | register | fields |
|---|---|---|
| 0 | CTRL | [0] enable (reset 1), [1] automatic re-search (reset 1), [2] restart |
| 1 | BAND | current band, read only |
| 2 | LANE_EN | [3:0] lane enables (reset 0xF) |
| 3 | WINDOW | search window W/16, 16 to 128 (reset 32, W = 512) |
| 4 | STATUS | [0] locked; sticky, cleared by writing 1: [1] lol, [2] lor, [3] search_fail, [4] vco_dead, [5] window |
| 5 | STATE | [3:0] sequencer state, [7:4] synchronised window comparator bits |
| 6, 7 | COUNT | last window count, 12 bits |

## Sampled model

`model/sampled.py` is the z-domain model of the loop. It advances one reference period at a time, with the
tri-state PFD as events inside the period and the R1-C1-C2 filter integrated exactly over each pump pulse. It
takes its parameters (VCO frequency of every band against VCTRL, Icp up and down, leakage, divider delay, well
capacitance) from the `model` bench's transistor runs at each corner, and gives the phase margin and
closed-loop −3 dB bandwidth of every band that can hold lock. The logic bench closes `pll_ctrl` around it in
cocotb.

## Using the project

You need Python 3.11 or later (the system's `python3` will do) and these tools on PATH: ngspice 45, xschem,
KLayout, Magic, Netgen, OpenROAD, Icarus Verilog and `signoff`, with the IHP SG13G2 PDK under `$PDK_ROOT` (default
`/opt/pdk`). The project's packages (those of `requirements.txt`, cocotb 2 among them) go into a virtual
environment in `build/venv`, which `make setup` creates and which `make check`, `make test`, `make signoff` and
`make loop` create first when it is missing. Where rsync or python3-venv is missing, `make setup` installs it with
apt, and `.ci/run` installs make as well, so the first run needs root.

`signoff` is the project's sign-off command. It judges the benches against the specification's limits, and
only a run whose last line reads `SIGNOFF PASS` is signed off. While rows stand open it ends with
`SIGNOFF OPEN`.

Either of two commands runs the whole check from a fresh clone:

```
.ci/run
make check
```

`.ci/run` is the check as CI runs it. It installs what is missing, makes the virtual environment, stops if a
tool is missing, runs `make check` and then prints the bench times and the open items. It also runs with an
empty HOME. `make check` netlists every schematic, draws and extracts the two drawn cells, runs the pytest
suite and then both sign-off configurations. For a hand run of a bench or of the logic bench, put `build/venv/bin` first on PATH.

| command | what it does |
|---|---|
| `make loop` | builds the netlists and the extracted divider, runs the whole-loop bench at typical and writes `doc/plots/lock_transient.png` |
| `python3 -m lisle.hand BENCH --corner CORNER` | runs one bench at one corner in `build/hand/BENCH-CORNER` |
| `make inverter-spread CORNER=tt` | one inverter of each size into the sampler load, 100 mismatch instances a size, and four-stage chains: rising-edge spread, delay and power (a hand bench outside CI) |
| `make converter-harness ARGS="--corner tt --group output"` | 20 lane converters on a sine with the kit's mismatch, all devices or one group alone: edge spread, delay, duty and power (a hand bench outside CI) |
| `python3 benches/logic.py` | runs the reset test and the cocotb cases of the control logic |

The loop bench takes `--runs forty,ten,settle` and `--band`.

`make crossings` runs the feedback bench (`benches/feedback.py`: the divider, the feedback path and lane 0 at
both band edges and at both ends of the band search, each at the VCO cells' own frequency and swing) at the
twelve crossings of 1.14 and 1.26 V with −40 and 125 °C for typical, slow and fast transistors, the passives
moved with them, and writes the table `doc/crossings.md`. The other blocks' shortest benches are not run at
the crossings yet (open item `crossings`).

### Simulation slots

Every ngspice run of a check takes one slot of a single pool, so the benches, their corners and the faults'
copies of the project never run more simulators at once than the machine has cores. A slot is a lock file
(`slot.N`) held with `flock` for the length of one run, so a run that dies frees its slot. A waiting run holds
a ticket named by its priority, and the highest priority goes first: the loop bench's chain at typical up to
its 40-cycle run, which sets the length of the whole check, then long runs, then short ones. The pool only
schedules and no bench reads another's results. `make check` starts every bench run at once
(`signoff run -j 48`) and lets the pool hold the simulators to the cores.

| variable | default | what it sets |
|---|---|---|
| `LISLE_SLOT_DIR` | `build/slots` (the Makefile exports it for the faults' copies) | folder of the pool's lock files and tickets |
| `LISLE_SLOT_COUNT` | the cores this process may use | slots in the pool, never more than the cores |

No bench limits a run's wall-clock time. A run ends at the end of its simulated time, and only a run whose log
shows a convergence failure (time step too small, no operating point) is repeated with the next convergence
setting. Any other end of a run fails the bench and names the run's log. Every bench prints
`BENCH: time wall W s, cpu C s, ngspice runs N`, and `.ci/run` prints the CPU sum over every bench run of the
check, the faults included, beside its wall time.

## Drawn cells

Both cells of the divider are drawn by short KLayout scripts with the kit's SG13_dev PCells. In `div2_cml` I
and Q are mirror images about the channel's axis, the bias block sits on the axis with its tracks in both
halves, and VSS shields run between the signal tracks. In `qconv` the two inverter chains are mirror images about
the decision pair, with the tail and the bias replicas on the axis. `make layout` writes `build/gds/CELL.gds` and
redraws each picture. The feedback converter and its dummy (`qconv_fb`, `qconv_dummy`) are leaves of their own and
are not drawn: every bench simulates their schematics (open item `feedback_leaves_drawn`), while the lane
converter, which sets the quadrature rows, stays the drawn and extracted `qconv`. Their schematics carry no wire
estimates. With 3 fF on each node of the present feedback converter it counts 48 VCO cycles a period at 8.70 GHz
at ss_hot and stops at ss, −40 °C and 1.14 V (hand runs of the quad bench's deck), so the search and lock rows
hold only for a layout with almost no wiring on its inverter nodes (open item `feedback_wire_estimates`, failure
notes: feedback converter with wire estimates; feedback converter at slow transistors, −40 °C and 1.14 V).

| cell | script | size | area |
|---|---|---|---|
| qconv | `layout/qconv.py` | 67.80 × 24.51 µm | 1 662 µm² |
| div2_cml | `layout/div2_cml.py` | 249.70 × 61.46 µm | 15 347 µm² |

`make extracted` extracts each cell with `signoff extract` (Magic and netgen) and joins the fingers that Magic
writes as separate transistors back into one device a PCell (`lisle/extracted.py`), so that the kit's model
sees each drawn device as the schematic does. `signoff/divider.toml` (kind analog) checks both cells against
the kit's DRC deck and LVS and runs the quad bench's lane phases on the joined netlists at every corner and
over 20 mismatch samples. In the clean-clone CI run of 39382cd DRC found no error, LVS matched both cells,
`quadrature_drawn_corners` was met and `quadrature_drawn` was not (1.05 to 7.13° over the 20 samples at tt,
extracted, at the VCO cells' own swing).
That configuration's quad bench takes the VCO's cells as schematics for the short VCO runs that set its drive.
The schematics carry no wire estimates, and every bench of `signoff/pll.toml` simulates the extracted netlists
of both cells. The first drawn divider gave 0.60° of systematic quadrature at tt. Its bias tracks were not the
cause (they coupled I and Q within 0.011 fF); the latch and pre-driver tracks had unequal neighbours on their P
and N sides and across the axis. With the shields, the balanced tracks and the crossing gate stubs taken from
image fingers, the redrawn divider gives 0.04 / 0.05 / 0.05° at tt / ss_hot / ff_cold with the former converter
(hand runs of the quad bench, extracted), and 0.13 / 0.13 / 0.09° with the new one (clean-clone CI run of
39382cd), whose single-ended chains
turn the route's remaining common mode into skew (failure note: converter deciding at the route's mean). The
extracted converter carries 5 to 8 fF of wiring on each internal node, and its first self-biased inverters are
3/6 µm so that it still switches at ss_hot.

The planted fault `q_outputs_left` takes the divider's Q outputs out at the cell's left edge. DRC and LVS pass
on it, and `quadrature_drawn_corners` catches it (5.94 / 6.87 / 5.27° at tt / ss_hot / ff_cold in the CI run of
39382cd, extracted).

![qconv layout](doc/plots/qconv_layout.png)

![div2_cml layout](doc/plots/div2_cml_layout.png)

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | hand-written levels above the leaves, the coil and the behavioural models |
| `layout/` | KLayout scripts that draw the cells from the kit's PCells (`make layout`) |
| `rtl/` | control logic |
| `model/` | sampled model of the loop |
| `benches/` | command benches run by signoff and plot scripts |
| `lisle/` | ngspice runner, hand-run harness and waveform measurements |
| `tests/` | pytest tests, the logic testbenches (`tests/logic/`), planted faults (`tests/faults/`) and inputs written here (`tests/cases/`) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review table, failure notes and plots |
