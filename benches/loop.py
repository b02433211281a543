# Whole-loop bench

import csv
import os
import resource
import sys
import time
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

SUPPLIES = ["bias", "vco", "div", "fb", "pump", "lane"]
LEVELS = "spice/coil.spice spice/vco.spice spice/lane.spice spice/pll_core.spice".split()

# Preset band of the 40-cycle run at typical: the band that holds 8.0 GHz near the preset well voltage
BAND = int(os.environ.get("LOOP_BAND", "32"))


def deck(title, stop, ref_delay, ref_period, cp_enable_at, saves):
    bits = [(BAND >> bit) & 1 for bit in range(6)]
    lines = [f"* {title}", spice.include_lines(*LEVELS), ""]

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
    lines += [
        "xpll vdd_bias vdd_vco vdd_div vdd_fb vdd_pump vdd_lane 0",
        "+ ref vco_en cp_en preset b0 b1 b2 b3 b4 b5 div_rstb",
        "+ fb pherr clk_ref2 clk_fb2 vctrl outp outn ip in qp qn oi oq oib oqb pll_core",
    ]

    # Logic inputs as loads
    for net in ("pherr", "clk_ref2", "clk_fb2"):
        lines.append(f"xload_{net} load_{net} {net} vdd_logic 0 sg13g2_inv_1")

    # Kick the tank so that it starts the same way in every run
    lines += [".ic v(outp)=0.2 v(outn)=-0.2", ""]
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


def rising(table, name, vdd, start=0.0):
    times = measure.edges(table["time"], table[name], vdd / 2)
    return times[times >= start]


def main():
    started = time.time()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    _, _, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner != "tt":
        print(f"loop: at {corner} the settling run and the 10-cycle transistor run are not built yet; "
              "no figure is printed")
        return 0

    # Pre-run: reference chain delay, VCO frequency and feedback edges, pump held
    print(f"loop: pre-run at {corner}, band {BAND}, pump held, preset on", flush=True)
    nominal = 4e-9
    saves = ["v(ref)", "v(fb)", "v(outp)", "v(outn)", "v(vctrl)"]
    pre_stop = SETTLE + 10e-9
    pre_dir = workdir / "pre"
    spice.run(deck("lisle-quad loop pre-run", pre_stop, 1e-9, nominal, 1.0, saves), pre_dir, "pre")
    pre = spice.read_table(pre_dir / "waves.txt", ["time"] + saves)
    diff = pre["v(outp)"] - pre["v(outn)"]
    f_vco = measure.frequency(pre["time"], diff, 0.0, start=SETTLE - 8e-9, stop=pre_stop)
    ref_pfd = rising(pre, "v(ref)", vdd)
    chain_delay = (ref_pfd[0] - (1e-9 + 20e-12))
    fb_edges = rising(pre, "v(fb)", vdd, start=SETTLE + 0.5e-9)
    if fb_edges.size == 0:
        raise SystemExit("loop: no feedback edge after the settling time in the pre-run")
    vctrl_preset = float(np.interp(SETTLE, pre["time"], pre["v(vctrl)"]))
    print(f"loop: VCO {f_vco / 1e9:.5f} GHz at VCTRL {vctrl_preset:.4f} V, "
          f"reference chain {chain_delay * 1e12:.1f} ps", flush=True)

    # Main run: reference at the VCO's own rate, leading the feedback by the starting error
    ref_period = N_DIVIDE / f_vco
    first = fb_edges[0] - PHASE_START - chain_delay - 20e-12
    ref_delay = first - np.floor(first / ref_period) * ref_period
    stop = fb_edges[0] + (CYCLES + 0.5) * ref_period
    saves = ["v(ref)", "v(fb)", "v(outp)", "v(outn)", "v(vctrl)", "v(oi)", "v(oq)", "v(oib)", "v(oqb)"]
    saves += [f"i(vdd_{name})" for name in SUPPLIES]
    print(f"loop: main run, reference {1 / ref_period / 1e6:.4f} MHz, {CYCLES} cycles, "
          f"stop {stop * 1e9:.1f} ns", flush=True)
    main_dir = workdir / "main"
    spice.run(deck("lisle-quad loop, 40 cycles", stop, ref_delay, ref_period, SETTLE, saves),
              main_dir, "main")
    wave = spice.read_table(main_dir / "waves.txt", ["time"] + saves)

    # Phase error per reference cycle
    window = fb_edges[0] - 0.5 * ref_period
    ref_edges = rising(wave, "v(ref)", vdd, start=window)
    fb_main = rising(wave, "v(fb)", vdd, start=window)
    errors = measure.phase_errors(ref_edges, fb_main)
    if errors.size < CYCLES:
        raise SystemExit(f"loop: only {errors.size} paired cycles of {CYCLES}")
    errors = errors[:CYCLES]
    end = window + CYCLES * ref_period
    count_error = measure.edge_count_error(ref_edges, fb_main, window, end)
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
    period_4g = 2 / f_vco
    lane_start = end - 20 * period_4g
    spacing = {}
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
    print(f"loop: phase error {errors[0] * 1e12:.1f} ps at the start, {errors[-1] * 1e12:.2f} ps "
          f"after {CYCLES} cycles")
    for name in SUPPLIES:
        print(f"loop: power {name} {power[name]:.3f} mW")
    for key, value in spacing.items():
        print(f"loop: lane spacing {key} {value:.2f} deg")
    print(f"err40_ratio = {ratio:.4f}")
    print(f"count40_err = {abs(count_error)}")
    print(f"power_mw = {total:.3f}")
    print(f"err_start_ps = {errors[0] * 1e12:.3f}")
    print(f"err_end_ps = {errors[-1] * 1e12:.3f}")
    print(f"f_vco_ghz = {f_vco / 1e9:.6f}")
    print(f"lane_spacing_error_deg = {max(abs(v - 90) for v in spacing.values()):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop: time wall {time.time() - started:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
