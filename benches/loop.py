# Whole-loop bench

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lisle import measure, spice  # noqa: E402

N_DIVIDE = 32
CYCLES = 40
PHASE_START = 100e-12
SETTLE = 15e-9
STEP_MAX = 2.5e-12
LANES = 4
STEPS = ("transistors", "vco_model", "clock_model")

# Divider chain delay at typical from the quad bench, until the loop measures its own
TDIV = 717e-12

SUPPLIES = ["bias", "vco", "div", "fb", "pump", "lane"]
LEVELS = "spice/coil.spice spice/vco.spice spice/lane.spice spice/pll_core.spice".split()
MODELS = ["spice/behavioural.spice"]
FIT_WELLS = (0.6, 0.65, 0.7, 0.75, 0.8)
FIT_CENTRE = 0.7
BAND_WELL = 0.68

# The master latch must start off balance, or the symmetric schematic never divides
LATCH_KICK = "v({path}xdiv2.xp)=1.1 v({path}xdiv2.xn)=0.9"

PINS = ("ref vco_en cp_en preset b0 b1 b2 b3 b4 b5 div_rstb fb pherr clk_ref2 clk_fb2 vctrl "
        "outp outn ip in qp qn oi oq oib oqb")
FRONT = ("xfront vdd_bias vdd_pump 0 ref fb vco_en cp_en preset div_rstb csref vref vctrl pherr clk_ref2 "
         "clk_fb2 ib_vco ib_div ib_fb ib_dummy ib_lane pll_front")
CLOCK = ("xclock vdd_div vdd_fb vdd_lane 0 outp outn div_rstb ib_div ib_fb ib_dummy ib_lane "
         "fb ip in qp qn oi oq oib oqb clock_tree")


def core(step, fit):
    """The loop's instances: all transistors, or a behavioural oscillator or clock."""
    if step == "transistors":
        return [f"xpll vdd_bias vdd_vco vdd_div vdd_fb vdd_pump vdd_lane 0 {PINS} pll_core",
                ".ic " + LATCH_KICK.format(path="xpll.xclock.") + " v(outp)=0.2 v(outn)=-0.2"]
    values = " ".join(f"{key}={value:.6g}" for key, value in fit.items() if key != "tdiv")
    if step == "vco_model":
        return [FRONT, f"xvco vdd_vco 0 vco_en ib_vco vref vctrl outp outn csref vco_model {values}", CLOCK,
                ".ic " + LATCH_KICK.format(path="xclock.")]
    if step == "clock_model":
        return [FRONT, f"xclk vdd_vco 0 vco_en ib_vco vref vctrl fb csref clock_model {values} "
                f"tdiv={fit['tdiv']:.6g}"]
    raise ValueError(f"unknown step {step}")


def deck(title, step, band, fit, stop, ref_delay, ref_period, cp_enable_at, saves):
    bits = [(band >> bit) & 1 for bit in range(6)]
    lines = [f"* {title}", spice.include_lines(*LEVELS, *MODELS), ""]

    # Supplies, one a block
    for name in SUPPLIES:
        lines.append(f"Vdd_{name} vdd_{name} 0 {{vdd}}")
    lines.append("Vdd_logic vdd_logic 0 {vdd}")

    # Reference through a 50 ohm source and two kit inverters
    high = f"{ref_period / 2 - 40e-12:.6e}"
    lines += [
        f"Vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {high} {ref_period:.9e})",
        "Rref ref_src ref_pad 50",
        "xrefa ref_mid ref_pad vdd_logic 0 sg13g2_inv_2",
        "xrefb ref ref_mid vdd_logic 0 sg13g2_inv_2",
    ]

    # Logic outputs through kit buffers: enables, preset, band and divider reset
    enable = f"pwl(0 0 {cp_enable_at:.6e} 0 {cp_enable_at + 50e-12:.6e} {{vdd}})"
    preset = f"pwl(0 {{vdd}} {cp_enable_at:.6e} {{vdd}} {cp_enable_at + 50e-12:.6e} 0)"
    lines += [
        "Vvco_en_src vco_en_src 0 {vdd}",
        f"Vcp_en_src cp_en_src 0 {enable}",
        f"Vpreset_src preset_src 0 {preset}",
        "Vrstb_src rstb_src 0 {vdd}",
        "xbvco vco_en vco_en_src vdd_logic 0 sg13g2_buf_1",
        "xbcp cp_en cp_en_src vdd_logic 0 sg13g2_buf_1",
        "xbpre preset preset_src vdd_logic 0 sg13g2_buf_1",
        "xbrst div_rstb rstb_src vdd_logic 0 sg13g2_buf_1",
    ]
    for bit, value in enumerate(bits):
        tie = "sg13g2_tiehi" if value else "sg13g2_tielo"
        lines.append(f"xb{bit} b{bit} vdd_logic 0 {tie}")

    # Loop
    lines += core(step, fit)

    # Logic inputs as loads
    for net in ("pherr", "clk_ref2", "clk_fb2"):
        lines.append(f"xload_{net} load_{net} {net} vdd_logic 0 sg13g2_inv_1")

    lines.append(".save " + " ".join(saves))
    lines += [
        f".tran 1p {stop:.6e} 0 {STEP_MAX:.3e}",
        ".options method=trap reltol=1e-4 abstol=1e-10 vntol=1e-5",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def choose_band(workdir):
    """The band nearest the middle of the range at the preset well voltage, from the VCO bench."""
    from benches import vco
    rows = vco.sweep(range(64), [BAND_WELL], workdir / "bands")
    best = min(rows, key=lambda row: abs(row["frequency"] - vco.CENTRE_HZ))
    print(f"loop: band {best['band']} runs at {best['frequency'] / 1e9:.4f} GHz with the well at "
          f"{BAND_WELL} V (VCO bench)", flush=True)
    return best["band"]


def well_capacitance(workdir, band):
    """Small-signal capacitance of the VCO's well at the fit centre."""
    bits = "\n".join(f"xb{bit} b{bit} vdd 0 {'sg13g2_tiehi' if (band >> bit) & 1 else 'sg13g2_tielo'}"
                     for bit in range(6))
    text = "\n".join([
        "* well capacitance",
        spice.include_lines("spice/coil.spice", "spice/vco.spice"),
        "Vdd vdd 0 {vdd}",
        "Vib vdd ibr 0",
        "Rib ibr ib 20k",
        bits,
        f"Vwell well 0 dc {FIT_CENTRE} ac 1",
        "xvco vdd 0 vdd ib well outp outn csref b0 b1 b2 b3 b4 b5 vco",
        ".control",
        "ac lin 1 1e6 1e6",
        "let cwell = -imag(i(vwell)) / (2 * pi * 1e6)",
        "print cwell",
        ".endc",
        ".end",
    ])
    log = spice.run(text, workdir / "cwell", "cwell")
    for line in log.splitlines():
        if line.strip().startswith("cwell"):
            value = float(line.split("=")[1])
            if not 1e-14 < value < 1e-11:
                raise SystemExit(f"loop: well capacitance {value} F is not plausible")
            return value
    raise SystemExit("loop: the well capacitance was not printed")


def fit_model(workdir, band):
    """Behavioural oscillator fitted to the VCO bench at this corner."""
    from benches import vco
    rows = vco.sweep([band], FIT_WELLS, workdir / "fit")
    wells = np.array([row["well"] for row in rows])
    freqs = np.array([row["frequency"] for row in rows])
    curve, slope, level = np.polyfit(wells - FIT_CENTRE, freqs, 2)
    fit = {"fnom": level, "fwell": level, "vwell": FIT_CENTRE, "kvco": slope, "kcurve": curve,
           "cwell": well_capacitance(workdir, band), "tdiv": TDIV}
    residual = np.max(np.abs(np.polyval([curve, slope, level], wells - FIT_CENTRE) - freqs))
    print(f"loop: model fit {level / 1e9:.4f} GHz at {FIT_CENTRE} V, {slope / 1e6:.1f} MHz/V, "
          f"{curve / 1e6:.1f} MHz/V^2, residual {residual / 1e3:.0f} kHz, "
          f"well {fit['cwell'] * 1e15:.0f} fF", flush=True)
    return fit


def rising(table, name, vdd, start=0.0):
    times = measure.edges(table["time"], table[name], vdd / 2)
    return times[times >= start]


def main():
    parser = argparse.ArgumentParser(description="whole-loop bench")
    parser.add_argument("--step", default="transistors", choices=STEPS,
                        help="what stands for the oscillator and dividers")
    parser.add_argument("--band", type=int, help="preset band (default: chosen from the VCO bench)")
    args = parser.parse_args()
    step = args.step
    corner = os.environ.get("SIGNOFF_CORNER", "")
    _, _, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner != "tt":
        print(f"loop: at {corner} the settling run and the 10-cycle transistor run are not built yet; "
              "no figure is printed")
        return 0
    workdir = workdir / step

    # Preset band and, for the behavioural steps, the fitted oscillator
    band = args.band if args.band is not None else choose_band(workdir)
    fit = fit_model(workdir, band) if step != "transistors" else {}
    behavioural_clock = step == "clock_model"

    # Pre-run: reference chain delay, VCO frequency and feedback edges, pump held
    print(f"loop: pre-run at {corner}, step {step}, band {band}, pump held, preset on", flush=True)
    nominal = 4e-9
    saves = ["v(ref)", "v(fb)", "v(vctrl)"]
    if not behavioural_clock:
        saves += ["v(outp)", "v(outn)"]
    pre_stop = SETTLE + 10e-9
    pre_dir = workdir / "pre"
    spice.run(deck("lisle-quad loop pre-run", step, band, fit, pre_stop, 1e-9, nominal, 1.0, saves),
              pre_dir, "pre")
    pre = spice.read_table(pre_dir / "waves.txt", ["time"] + saves)
    fb_edges = rising(pre, "v(fb)", vdd, start=SETTLE + 0.5e-9)
    if fb_edges.size == 0:
        raise SystemExit("loop: no feedback edge after the settling time in the pre-run")
    if behavioural_clock:
        settled = rising(pre, "v(fb)", vdd, start=SETTLE - 8e-9)
        if settled.size < 3:
            raise SystemExit("loop: too few feedback edges to measure the oscillator in the pre-run")
        f_vco = N_DIVIDE * (settled.size - 1) / (settled[-1] - settled[0])
    else:
        diff = pre["v(outp)"] - pre["v(outn)"]
        f_vco = measure.frequency(pre["time"], diff, 0.0, start=SETTLE - 8e-9, stop=pre_stop)
    ref_pfd = rising(pre, "v(ref)", vdd)
    chain_delay = ref_pfd[0] - (1e-9 + 20e-12)
    vctrl_preset = float(np.interp(SETTLE, pre["time"], pre["v(vctrl)"]))
    print(f"loop: VCO {f_vco / 1e9:.5f} GHz at VCTRL {vctrl_preset:.4f} V, "
          f"reference chain {chain_delay * 1e12:.1f} ps", flush=True)

    # Main run: reference at the VCO's own rate, leading the feedback by the starting error
    ref_period = N_DIVIDE / f_vco
    first = fb_edges[0] - PHASE_START - chain_delay - 20e-12
    ref_delay = first - np.floor(first / ref_period) * ref_period
    stop = fb_edges[0] + (CYCLES + 0.5) * ref_period
    saves = ["v(ref)", "v(fb)", "v(vctrl)"]
    if not behavioural_clock:
        saves += ["v(oi)", "v(oq)", "v(oib)", "v(oqb)"]
    saves += [f"i(vdd_{name})" for name in SUPPLIES]
    print(f"loop: main run, reference {1 / ref_period / 1e6:.4f} MHz, {CYCLES} cycles, "
          f"stop {stop * 1e9:.1f} ns", flush=True)
    main_dir = workdir / "main"
    spice.run(deck(f"lisle-quad loop, {CYCLES} cycles, {step}", step, band, fit, stop, ref_delay,
                   ref_period, SETTLE, saves), main_dir, "main")
    wave = spice.read_table(main_dir / "waves.txt", ["time"] + saves)

    # Phase error per reference cycle
    window = fb_edges[0] - 0.5 * ref_period
    end = window + CYCLES * ref_period
    ref_edges = rising(wave, "v(ref)", vdd, start=window)
    ref_edges = ref_edges[ref_edges < end]
    fb_main = rising(wave, "v(fb)", vdd, start=window)
    count_error = measure.edge_count_error(ref_edges, fb_main, window, end)
    errors = measure.phase_errors(ref_edges, fb_main)
    if errors.size != ref_edges.size or errors.size != CYCLES:
        raise SystemExit(f"loop: {errors.size} paired cycles of {ref_edges.size} reference edges, "
                         f"{CYCLES} expected")
    ratio = abs(errors[-1]) / abs(errors[0])

    # Power per block
    mask = wave["time"] >= SETTLE
    span = wave["time"][mask][-1] - wave["time"][mask][0]
    power = {}
    for name in SUPPLIES:
        current = -np.trapezoid(wave[f"i(vdd_{name})"][mask], wave["time"][mask]) / span
        power[name] = current * vdd * 1e3
    total = sum(power.values()) + (LANES - 1) * power["lane"]

    # Lane phases
    spacing = {}
    if not behavioural_clock:
        period_4g = 2 / f_vco
        lane_start = end - 20 * period_4g
        names = ["oi", "oq", "oib", "oqb"]
        for index, name in enumerate(names):
            after = names[(index + 1) % 4]
            spacing[f"{name}_{after}"] = measure.spacing_deg(
                rising(wave, f"v({name})", vdd, lane_start), rising(wave, f"v({after})", vdd, lane_start),
                period_4g)

    # Trajectory for the plot and the model comparison
    with open(workdir / "loop_trajectory.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_ns", "error_ps", "vctrl_v"])
        for cycle, (edge, error) in enumerate(zip(ref_edges, errors)):
            level = np.interp(edge, wave["time"], wave["v(vctrl)"])
            writer.writerow([cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}", f"{level:.5f}"])

    # Figures
    print(f"loop: step {step}, phase error {errors[0] * 1e12:.1f} ps at the start, "
          f"{errors[-1] * 1e12:.2f} ps after {CYCLES} cycles")
    for cycle in range(0, CYCLES, 5):
        print(f"loop: cycle {cycle:2d} error {errors[cycle] * 1e12:8.2f} ps")
    for name in SUPPLIES:
        print(f"loop: power {name} {power[name]:.3f} mW")
    for key, value in spacing.items():
        print(f"loop: lane spacing {key} {value:.2f} deg")
    if step != "transistors":
        print(f"loop: step {step} prints no figure of the specification, because its oscillator or "
              "dividers are behavioural")
        return 0
    print(f"err40_ratio = {ratio:.4f}")
    print(f"count40_err = {abs(count_error)}")
    print(f"power_mw = {total:.3f}")
    print(f"err_start_ps = {errors[0] * 1e12:.3f}")
    print(f"err_end_ps = {errors[-1] * 1e12:.3f}")
    print(f"f_vco_ghz = {f_vco / 1e9:.6f}")
    print(f"lane_spacing_error_deg = {max(abs(v - 90) for v in spacing.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.timed("loop", main))
