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
   tspc_div16 ◄─ qconv (fb) ◄─ I ─ div2_cml ◄── OUTP/OUTN 8 GHz
                 qconv (dummy) ◄─ Q ─┘  I, Q over CML routes ─► lane: 4 × qconv ─► I Q Ib Qb
   tff(REF) → clk_ref2    tff(FB) → clk_fb2    ──► pll_ctrl (SystemVerilog)
   bias_gen: bandgap VREF 0.60 V and six 20 µA sinks, for the VCO, pump clamps and preset, window, divider
```

## Results

Figures come from transistor simulations of the xschem schematics (*schematic*) or from the sampled model
with block parameters measured on the schematic at the same corner (*model*). Nothing is drawn or extracted
yet. `vco`, `pump`, `quad`, `model`, `loop`, `window` and `logic` are the benches of `signoff/pll.toml`.
Every figure below comes from one clean-clone CI run of `signoff run signoff/pll.toml` on revision 417910a
(corners tt / ss_hot / ff_cold), whose verdict was SIGNOFF OPEN; the revision after it changes only this
README, the failure notes, the plot and the open-items list. The transistor runs of the loop bench start the
VCO and the divider latch from an `.ic` at tt and ss_hot and from current pulses at ff_cold, where no
operating point is found under the `.ic` (failure note: operating point of the whole loop at ff_cold). The
verdict of `signoff run` is the one that counts.

| row | figure | limit | value (tt / ss_hot / ff_cold) | from | state |
|---|---|---|---|---|---|
| vco_low | vco.f_low_ghz | ≤ 7.84 GHz | 7.382 / 7.211 / 7.535 | schematic, vco bench | met |
| vco_high | vco.f_high_ghz | ≥ 8.16 GHz | 8.696 / 8.620 / 8.752 | schematic, vco bench | met |
| band_overlap | vco.overlap_min_pct | ≥ 30 % | 75.8 / 78.7 / 72.9 | schematic, vco bench | met |
| well_tuning | vco.tune_min_pct | ≥ 0.4 % | 1.16 / 1.46 / 0.99 | schematic, vco bench | met |
| junction_forward | vco.forward_max_v | ≤ 0.3 V | 0.168 / 0.147 / 0.192 | schematic, vco bench, every p+ node in WELL and bank n+ node at the ripple's trough | met |
| ref_spur | pump.spur_dbc | ≤ −40 dBc | −73.4 / −71.6 / −75.6 | schematic, pump bench | met |
| control_floor | pump.vctrl_min_v | ≥ 0.55 V | 0.489 / 0.490 / 0.493 | schematic, pump bench | not met |
| jitter | model.jitter_ps | ≤ 1.5 ps | | | not built |
| phase_margin | model.pm_min_deg | ≥ 50° | 58.7 / 62.8 / 54.4 | model, model bench | met |
| bandwidth_low | model.bw_min_mhz | ≥ 1.5 MHz | 2.24 / 2.55 / 2.20 | model, model bench | met |
| bandwidth_high | model.bw_max_mhz | ≤ 5 MHz | 3.20 / 4.21 / 2.89 | model, model bench | met |
| cold_start | model.lock_us | ≤ 60 µs | 38.8 / 38.8 / 38.8 | model with the logic in Icarus, model bench | met |
| loop_tt | loop.err40_ratio | ≤ 0.5 | 0.0092 (tt only) | schematic, whole loop on transistors | met |
| loop_tt_count | loop.count40_err | 0 | 0 (tt only) | schematic, whole loop on transistors | met |
| model_agreement_tt | loop.agree40_pct | ≤ 20 % | 2.86 (tt only) | model against the 40-cycle transistor run | met |
| lock_hold | loop.hold_pp_ps | ≤ 2 ps | 0.12 / 0.10 / 0.30 | schematic with a fitted behavioural VCO and dividers | met |
| lock_count | loop.count10_err | 0 | 0 / 0 / 0 | schematic, 10 cycles on transistors | met |
| lock_sign | loop.err10_ratio | ≤ 0.95 | 0.746 / 0.565 / 0.352 | schematic, 10 cycles on transistors | met |
| model_agreement | loop.agree_settle_pct | ≤ 20 % | 8.0 / 10.0 / 10.6 | model against the settling run | met |
| power | loop.power_mw | ≤ 48 mW | 45.99 (tt only) | schematic, whole loop plus three more lanes | met |
| quadrature | quad.error_deg, 20 samples | ≤ 2° | 1.38 to 11.27 at tt | schematic, quad bench with mismatch | not met |
| quadrature_corners | quad.error_deg | ≤ 2° | 0.020 / 0.311 / 0.013 | schematic, quad bench | met |
| lane_pulse | gate.min_pulse_pct | ≥ 40 % | | | not built |
| logic_bench | logic.failures | 0 | 0 | logic bench, cocotb around the model | met |
| logic_reset | logic.reset_unknowns | 0 | 0 | logic bench, Icarus | met |
| setup_slack, hold_slack, route_violations | flow.* | | | | not built |

The project's own rows hold the design targets of the plan:

| row | figure | limit | value (tt / ss_hot / ff_cold) | state |
|---|---|---|---|---|
| oxide_stress | vco.stress_max_v | ≤ 1.6 V | 1.485 / 1.426 / 1.538 | met |
| bank_carry | vco.step_ratio_max | ≤ 1.5 | 1.22 / 1.19 / 1.35 | met |
| core_cs | vco.cs_max_v | ≤ 0.85 V | 0.568 / 0.558 / 0.576 | met |
| reference | vco.vref_v | 0.59 to 0.61 V | 0.6007 / 0.6022 / 0.6036 | met |
| tail_current | vco.tail_ma | 4.25 to 6.37 mA | 5.31 / 4.55 / 6.04 | met |
| vco_start | vco.start_ns | ≤ 500 ns (ss_hot) | 128 | met |
| static_offset | pump.offset_ps at 0.65, 0.72, 0.85 V | ≤ 10 ps | 7.27, 4.06, 5.70 / 8.01, 5.44, 5.52 / 9.81, 6.81, 1.17 | met |
| pump_current | pump.icp_min_pct | ≥ 97 % | 99.91 / 99.87 / 99.86 | met |
| pherr_margin | pump.pherr_margin_ps | ≥ 0 ps | 215.5 / 297.2 / 157.8 | met |
| pump_leakage | pump.leak_na | ≤ 200 nA | 0.06 / 58.6 / 0.07 | met |
| margin_phase | model.pm_min_deg | ≥ 52° | 58.7 / 62.8 / 54.4 | met |
| margin_bandwidth_low, _high | model.bw_min_mhz, bw_max_mhz | 1.65 to 4.5 MHz | 2.24 to 3.20 / 2.55 to 4.21 / 2.20 to 2.89 | met |
| route_swing | quad.route_swing_v | ≥ 0.5 V | 0.394 / 0.274 / 0.482 | not met |
| window_* | window.*_error_mv | ±5 mV | at most 2.2 mV | met |

Every row that is not met, and every part not built, stands in `signoff/pending` with its reason, and
`doc/failures/` holds a note on each design failure with its cause and fix. The planted faults
`lor_without_ack` (logic) and `pump_mirror_half` (the pump's mirror at half its fingers, which gave
bw_min_mhz 1.26 at tt in the faults check of the clean-clone CI run of 75f0b4e) are in `tests/faults/`.

In the 40-cycle run at tt (the CI run of 417910a) the phase error ends at 0.0092 of its 100 ps start, where
the first cut settled on a static offset of about 45 ps. Power per block in that run is 6.15 mW (VCO), 16.53 mW
(divider with lane routes), 2.55 mW (feedback path), 0.87 mW (PFD, pump and control window), 4.94 mW (one lane,
counted four times), 0.11 mW (bias) and under 0.01 mW each for the logic buffers and the reference input. The
figure leaves out the lane gates, which are not built, and the control logic, which is not simulated on
transistors. The loop bench took 1493 s of wall time at tt in that run, and the whole clean-clone CI run
about 78 minutes on 8 cores (4671 s). The clean-clone CI run of a812b20, whose only change to the benches is
the loop bench's retry message, also ended SIGNOFF OPEN. Its loop and model figures at each corner, and the
worst value and range of every other row, equal those in the tables above to their rounding. It took 5208 s
(spec check 4060 s, faults 1140 s); the loop bench took 1849 s at tt and the pump bench 4060 s at ff_cold
(failure note: CI run time over the 30 minutes aimed at).

The plot below shows that 40-cycle run at tt (schematic, CI run of 417910a) against the sampled model, drawn
by `benches/plot_loop.py` from the run's trajectory.

![Lock transient](doc/plots/lock_transient.png)

![VCO tuning curves](doc/plots/vco_tuning.png)

## Blocks

| cell | ports | what it is |
|---|---|---|
| bias_gen | VDD VSS EN VREF IB0..IB5 | npn13G2 bandgap (VREF 0.60 V) and six 20 µA sinks set by VREF/2 over rppd matched to R1 |
| vco_core | VDD VSS OUTP OUTN WELL TAILG CS | PMOS cross-coupled pair in its own n-well (WELL), top tail, CS bypass |
| vco_bias | VDD VSS EN IB VREF TAILG CS CSREF | replica tail fed from IB, CS limiter against VREF, replica body off WELL |
| cap_bank | VDD VSS OUTP OUTN B0..B5 | binary MIM-switch-MIM bank, off nodes at 0.55·VDD, sequenced recharge when a bit clears |
| coil | P N CT | pi model, 0.6 nH differential, Q 10 at 8 GHz (SPICE, outside every drawn block) |
| div2_cml | VDD VSS CKP CKN IP IN QP QN IB | CML master-slave divide-by-2, pre-drivers and route drivers with real tail sources |
| qconv | VDD VSS INP INN O IB | CML to CMOS converter for one phase |
| tspc_div16 | VDD VSS CK RSTB OUT | four TSPC divide-by-2 stages, asynchronous reset |
| pfd | VDD VSS REF FB EN UP DN PHERR | tri-state PFD of kit flops, EN on the reset, PHERR sampler inside the reset overlap |
| cp | VDD VSS UP DN PRESET IB VREF VCTRL | current-steering pump, matched true and complement switch drive, up source slaved to the down source, clamps and preset from VREF |
| lpf | VCTRL VSS | R1 9.75 kΩ rppd, C1 three 7.98 pF cap_cmim, 0.2 pF of MIM in C2 |
| vctrl_win | VDD VSS EN VREF VCTRL IN_HI IN_LO OUT_HI OUT_LO | four comparators at 0.60, 0.64, 0.80 and 0.90 V from VREF, VCTRL sensed through an RC |
| tff | VDD VSS CK RSTB Q | kit flop as a toggle for the half-rate logic clocks |

Leaf cells are xschem schematics in `xschem/`. The levels above are hand-written SPICE in `spice/`:
`vco` (core, bias, bank and coil), `lane` (four converters and the sampler loads), `pll_core` (the whole
analog loop with one lane, the other three lanes as their routes and converter input capacitance) and
`behavioural.spice` (the fitted oscillator and divider of the settling runs).

## Control logic

`rtl/pll_ctrl.sv` runs on clk_ref2 (reference/2) and clk_fb2 (feedback/2). After reset it presets VCTRL, starts
the VCO, searches the band by successive approximation with the loop open, closes the loop, centres VCTRL in
the inner window and declares lock after 256 clean reference cycles. Loss of lock comes from PHERR or a slip,
loss of reference from a clk_fb2 counter, and lor stays set until the sequencer acknowledges it from HOLD.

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

You need the tools of this machine: ngspice 45, xschem, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 with the packages of `requirements.txt` (cocotb among them) and `signoff`. `signoff` is the
project's sign-off command. It judges the benches against the specification's limits, and only a run whose
last line reads `SIGNOFF PASS` is signed off. While rows stand open it ends with `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make check` | netlists every schematic, runs the pytest suite, then `signoff run signoff/pll.toml` (the test command that CI calls) |
| `make loop` | runs the whole-loop bench at typical and writes `doc/plots/lock_transient.png` |
| `python3 -m lisle.hand BENCH --corner CORNER` | runs one bench at one corner in `build/hand/BENCH-CORNER` |
| `python3 benches/logic.py` | runs the reset test and the cocotb cases of the control logic |

The loop bench takes `--runs forty,ten,settle`, `--band` and `--processes`. The VCO bench reads
`LISLE_PROCESSES` for the number of ngspice runs it starts at once. `make crossings` is not built yet and says
so.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | hand-written levels above the leaves, the coil and the behavioural models |
| `rtl/` | control logic |
| `model/` | sampled model of the loop |
| `benches/` | command benches run by signoff and plot scripts |
| `lisle/` | ngspice runner, hand-run harness and waveform measurements |
| `tests/` | pytest tests, the logic testbenches (`tests/logic/`), planted faults (`tests/faults/`) and inputs written here (`tests/cases/`) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review table, failure notes and plots |
