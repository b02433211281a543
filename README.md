# lisle-quad

lisle-quad is an 8 GHz integer-N charge-pump PLL in IHP SG13G2, the shared clock of a four-lane serial
receiver. It delivers four 4 GHz quadrature phases (I, Q, Ib, Qb) to every lane from a 250 MHz reference
(245 to 255 MHz) with a fixed division of 32. The supply is 1.2 V ±5 % and the temperature range is −40 to
125 °C.

The oscillator is a PMOS-only cross-coupled LC VCO with no varactor. The loop filter drives the n-well of the
pair, so the control voltage tunes the pair's drain junctions and threshold. A replica-biased top tail holds
the common source near 0.8 V, which lets the well work from 0.55 to 0.9 V without forward-biasing a junction
by more than 0.3 V. A 6-bit binary cap_cmim bank sets the band.

```
 REF ─► pfd ─UP/DN─► cp ──VCTRL──┬── lpf (R1, C1, C2)
          ▲    └PHERR             └──► WELL: n-well of the PMOS pair
          │FB 250 MHz                  vco_core + vco_bias + cap_bank B[5:0] + coil (pi model)
   tspc_div16 ◄─ qconv (fb) ◄─ I ─ div2_cml ◄── OUTP/OUTN 8 GHz
                 qconv (dummy) ◄─ Q ─┘  I, Q over CML routes ─► lane: 4 × qconv ─► I Q Ib Qb
   tff(REF) → clk_ref2    tff(FB) → clk_fb2    (to the control logic)
```

## Results

Every figure below comes from transistor simulations of the schematics (*schematic*). The VCO, pump and
quadrature figures are those of the `vco`, `pump` and `quad` benches at each corner (tt / ss_hot / ff_cold),
run by `signoff run signoff/pll.toml` and by hand with `python3 -m lisle.hand BENCH --corner CORNER`. The loop
figures come from the 40-cycle whole-loop run at tt in the `loop` bench under `signoff run`.

| row | figure | limit | value (tt / ss_hot / ff_cold) | from | state |
|---|---|---|---|---|---|
| vco_low | vco.f_low_ghz | ≤ 7.84 GHz | 7.346 / 7.198 / 7.493 | schematic, vco bench | met |
| vco_high | vco.f_high_ghz | ≥ 8.16 GHz | 8.697 / 8.638 / 8.795 | schematic, vco bench | met |
| band_overlap | vco.overlap_min_pct | ≥ 30 % | 64.6 / 73.8 / 45.6 | schematic, vco bench | met |
| well_tuning | vco.tune_min_pct | ≥ 0.4 % | 1.36 / 1.84 / 0.95 | schematic, vco bench | met |
| junction_forward | vco.forward_max_v | ≤ 0.3 V | 0.129 / 0.055 / 0.259 | schematic, vco bench with bits 5 and 0 cleared while running | met |
| ref_spur | pump.spur_dbc | ≤ −40 dBc | −65.1 / −55.9 / −52.2 | schematic, pump bench, top band's KVCO | met |
| ref_spur_stretch | pump.spur_dbc | ≤ −45 dBc | −65.1 / −55.9 / −52.2 | schematic, pump bench | met (stretch) |
| control_floor | pump.vctrl_min_v | ≥ 0.55 V | 0.576 / 0.5475 / 0.590 | schematic, pump bench, reference stopped | not met at ss_hot |
| jitter | model.jitter_ps | ≤ 1.5 ps | | | not built |
| jitter_stretch | model.jitter_ps | ≤ 1.2 ps | | | not built |
| phase_margin | model.pm_min_deg | ≥ 50° | | | not built |
| bandwidth_low | model.bw_min_mhz | ≥ 1.5 MHz | | | not built |
| bandwidth_high | model.bw_max_mhz | ≤ 5 MHz | | | not built |
| cold_start | model.lock_us | ≤ 60 µs | | | not built |
| loop_tt | loop.err40_ratio | ≤ 0.5 | 0.451 (tt only) | schematic, whole loop on transistors, band 28 | met |
| loop_tt_count | loop.count40_err | 0 | 0 (tt only) | schematic, whole loop on transistors | met |
| model_agreement_tt | loop.agree40_pct | ≤ 20 % | | | not built |
| lock_hold | loop.hold_pp_ps | ≤ 2 ps | | | not built |
| lock_count | loop.count10_err | 0 | | | not built |
| lock_sign | loop.err10_ratio | ≤ 0.95 | | | not built |
| model_agreement | loop.agree_settle_pct | ≤ 20 % | | | not built |
| power | loop.power_mw | ≤ 48 mW | 44.79 (tt only) | schematic, whole loop plus three more lanes | met |
| quadrature | quad.error_deg, 20 samples | ≤ 2° | 2.4 to 16.3 at tt | schematic, quad bench with mismatch | not met |
| quadrature_corners | quad.error_deg | ≤ 2° | 0.033 / no count / 0.037 | schematic, quad bench | not met at ss_hot |
| lane_pulse | gate.min_pulse_pct | ≥ 40 % | | | not built |
| logic_bench | logic.failures | 0 | | | not built |
| logic_reset | logic.reset_unknowns | 0 | | | not built |
| setup_slack | flow.setup_slack_ns | ≥ 0 ns | | | not built |
| hold_slack | flow.hold_slack_ns | ≥ 0 ns | | | not built |
| route_violations | flow.violations | 0 | | | not built |

In the 40-cycle run the phase error falls from 100.0 ps to 45.1 ps. The loop settles toward a static offset
of the PFD and pump of about 45 ps rather than toward zero, so the row is met with little margin. Power per
block in that run is 9.60 mW (VCO), 12.80 mW (divider with lane routes), 2.48 mW (feedback path), 4.79 mW
(one lane), 0.65 mW (PFD, pump and half-rate flops) and 0.10 mW (bias). The four lane spacings are 90.00°,
90.00°, 90.00° and 89.99°. That run took 1674 s of wall time, and 2897 s inside a full `signoff run` that shares the machine with the
other benches, over the 20-minute budget.

![Lock transient](doc/plots/lock_transient.png)

![VCO tuning curves](doc/plots/vco_tuning.png)

### Closing the loop in steps

The loop was closed first with a behavioural oscillator and divider fitted to the VCO bench at tt, then on
transistors. Each step starts from a 100 ps phase error with the pump held and the preset on for 15 ns.

| step | run | error after 40 cycles | ratio |
|---|---|---|---|
| behavioural VCO and divider, transistor bias, PFD, pump and filter (band 32) | `loop --step clock_model --band 32` | 48.6 ps | 0.486 |
| every block on transistors (band 29) | `loop --step transistors --band 29` | 45.8 ps | 0.458 |
| every block on transistors, band chosen by the bench (band 28) | `loop` under `signoff run` | 45.1 ps | 0.451 |

The step with the behavioural VCO on the transistor dividers (`--step vco_model`) was not run. Both closed
runs settle toward the same offset, which places its cause in the PFD and pump rather than in the oscillator.

Figures marked *schematic* come from transistor simulations of the xschem schematics with junction areas and
estimated wire loads. Nothing is drawn or extracted yet, and the sampled model and the control logic are not
built, so their rows stand open in `signoff/pending` with a reason.

## Blocks

| cell | ports | what it is |
|---|---|---|
| bias_gen | VDD VSS EN IB0..IB5 | V/R current reference in rppd matched to R1, six 20 µA sinks |
| vco_core | VDD VSS OUTP OUTN WELL TAILG CS | PMOS cross-coupled pair in its own n-well (WELL), top tail, CS bypass |
| vco_bias | VDD VSS EN IB TAILG CSREF WELL | replica half-circuit on the same well, servo holds CS, CSREF to the pump clamp |
| cap_bank | VDD VSS OUTP OUTN B0..B5 | binary MIM-switch-MIM bank, bit 5 largest |
| coil | P N CT | pi model, 0.6 nH differential, Q 10 at 8 GHz (SPICE, outside every drawn block) |
| div2_cml | VDD VSS CKP CKN IP IN QP QN IB | CML master-slave divide-by-2, AC-coupled input, route drivers |
| qconv | VDD VSS INP INN O IB | CML to CMOS converter for one phase |
| tspc_div16 | VDD VSS CK RSTB OUT | four TSPC divide-by-2 stages, asynchronous reset |
| pfd | VDD VSS REF FB UP UPB DN DNB PHERR | tri-state PFD of kit flops with reset delay, PHERR flag |
| cp | VDD VSS UP UPB DN DNB EN PRESET IB CSREF VCTRL | current-steering pump with replica amplifier, clamp, hold and preset |
| lpf | VCTRL VSS | second-order passive filter in rppd and cap_cmim |
| tff | VDD VSS CK RSTB Q | kit flop as a toggle for the half-rate logic clocks |

Leaf cells are xschem schematics in `xschem/`. The levels above are hand-written SPICE in `spice/`:
`vco` (core, bias, bank and coil), `lane` (four converters and the sampler loads), `pll_core` (the whole
analog loop with one lane, the other three lanes as their routes and converter input capacitance) and
`behavioural.spice` (the fitted oscillator and divider used to close the loop in steps).

## Using the project

You need the tools of this machine: ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11
and `signoff`. `signoff` is the project's sign-off command. It judges the benches against the
specification's limits, and only a run whose last line reads `SIGNOFF PASS` is signed off. While rows stand
open it ends with `SIGNOFF OPEN`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make check` | netlists every schematic, runs the pytest suite, then `signoff run signoff/pll.toml` (the test command that CI calls) |
| `make loop` | runs the 40-cycle whole-loop transistor run at typical and writes `doc/plots/lock_transient.png` |

A single bench runs by hand at one corner with `python3 -m lisle.hand BENCH --corner tt` (benches `vco`,
`pump`, `quad`, `loop`). The loop bench also closes the loop in steps with `--step clock_model` (behavioural
oscillator and divider) or `--step vco_model` (behavioural oscillator, transistor dividers).
`make crossings` is not built yet and says so.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | hand-written levels above the leaves, the coil and the behavioural models |
| `benches/` | command benches run by signoff (`vco`, `pump`, `quad`, `loop`) and plot scripts |
| `lisle/` | ngspice runner, hand-run harness and waveform measurements |
| `tests/` | pytest tests of the measurements; `tests/cases/` holds inputs written here |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review table, failure notes and plots |
