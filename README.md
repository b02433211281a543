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

RESULTS_TABLE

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
