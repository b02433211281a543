#!/usr/bin/env python3
# Control-window thresholds, hand run

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lisle.hand import corner_header  # noqa: E402
from lisle.measure import crossings  # noqa: E402
from lisle import spice  # noqa: E402
from lisle.spice import STDCELLS, SimulationError, read_table, run  # noqa: E402

OUTPUTS = ("out_lo", "in_lo", "in_hi", "out_hi")
NOMINAL = {"out_lo": 0.60, "in_lo": 0.64, "in_hi": 0.80, "out_hi": 0.90}
RAMP_LOW, RAMP_HIGH, RAMP_US = 0.55, 0.95, 16.0
RIPPLE_HZ, RIPPLE_PP = 16e9, 0.045


def deck(setup, body, analysis, columns, table, enable_at=100e-9, source_ohm=100, node_f=1.1e-12):
    header, netlist, vdd = setup
    enable = (f"VEN en_src 0 pwl(0 0 {enable_at * 1e9:g}n 0 {enable_at * 1e9 + 10:g}n {vdd})"
              if enable_at > 0 else f"VEN en_src 0 {vdd}")
    return "\n".join([
        "vctrl_win threshold bench",
        header,
        f".include {netlist}",
        f".include {STDCELLS}",
        f"VSUP vdd_src 0 {vdd}",
        "RSUP vdd_src vdd 2",
        "VREFS vref_src 0 0.6",
        "RREF vref_src vref 10k",
        enable,
        "REN en_src en 1k",
        body,
        f"RCT vctrl_src vctrl {source_ohm}",
        f"CCT vctrl 0 {node_f:g}" if node_f else "",
        "XWIN vdd 0 en vref vctrl in_hi in_lo out_hi out_lo vctrl_win",
        # next stage: one kit inverter on each output
        *[f"XL{name} load_{name} {name} vdd 0 sg13g2_inv_1" for name in OUTPUTS],
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata {table} {' '.join(columns)}",
        ".endc",
        ".end",
        "",
    ])


def threshold(t, vctrl, out, level, start, turn):
    """VCTRL at the output's one edge on the up ramp and its one edge on the down ramp, averaged.

    The input filter lags the ramp by the same amount both ways, so the mean cancels the lag.
    """
    edges = crossings(t, out, level, "both")
    up_ramp = edges[(edges > start) & (edges < turn)]
    down_ramp = edges[edges > turn]
    if up_ramp.size != 1 or down_ramp.size != 1:
        raise ValueError(f"{up_ramp.size} output edges on the up ramp and {down_ramp.size} on the down "
                         "ramp, expected one each")
    return float(np.interp(up_ramp[0], t, vctrl) + np.interp(down_ramp[0], t, vctrl)) / 2


def ramp_run(setup, workdir):
    half = RAMP_US / 2
    body = (f"VCT vctrl_src 0 pwl(0 {RAMP_LOW} 1u {RAMP_LOW} {1 + half}u {RAMP_HIGH} "
            f"{1 + RAMP_US}u {RAMP_LOW})")
    columns = ["v(vctrl)", "v(vref)", "v(xwin.t90)", "v(xwin.t80)", "v(xwin.t64)", "v(xwin.t60)",
               "i(vsup)"] + [f"v({name})" for name in OUTPUTS]
    analysis = f"tran 2n {1 + RAMP_US}u 0 5n"
    vdd = setup[2]
    run(deck(setup, body, analysis, columns, "ramp.txt"), workdir, "ramp")
    data = read_table(workdir / "ramp.txt", ["time"] + columns)
    t, vctrl = data["time"], data["v(vctrl)"]
    turn = 1e-6 + half * 1e-6
    result = {name: threshold(t, vctrl, data[f"v({name})"], vdd / 2, 1e-6, turn) for name in OUTPUTS}

    # Check each output's sense at both ends of the ramp
    for name in OUTPUTS:
        low_end = np.interp(0.9e-6, t, data[f"v({name})"]) > vdd / 2
        high_end = np.interp(turn, t, data[f"v({name})"]) > vdd / 2
        if (low_end, high_end) != ((True, False) if name.endswith("_lo") else (False, True)):
            raise SimulationError(f"{name} is {'high' if low_end else 'low'} at {RAMP_LOW} V and "
                                  f"{'high' if high_end else 'low'} at {RAMP_HIGH} V")
    settled = (t > 0.5e-6) & (t < 1e-6)
    taps = {node: float(np.mean(data[f"v(xwin.{node})"][settled])) for node in ("t90", "t80", "t64", "t60")}
    vref = float(np.mean(data["v(vref)"][settled]))
    supply_ua = -1e6 * float(np.mean(data["i(vsup)"][settled]))
    return result, taps, vref, supply_ua


def ripple_run(setup, workdir, levels, span=0.2e-6):
    """Output edges and filtered ripple with VCTRL held at each level under 2f ripple.

    Each level starts from its own operating point with EN high, so that no settling edge is counted.
    """
    columns = ["v(vctrl)", "v(xwin.vf)"] + [f"v({name})" for name in OUTPUTS]
    toggles, residual, ripple = 0, 0.0, 0.0
    for index, level in enumerate(levels):
        body = f"VCT vctrl_src 0 dc {level:.4f} sin({level:.4f} {RIPPLE_PP / 2} {RIPPLE_HZ:g})"
        analysis = f"tran 2p {span * 1e9:g}n 0 3p"
        name = f"ripple{index}"
        # a stiff source, so the node carries the whole ripple
        run(deck(setup, body, analysis, columns, f"{name}.txt", enable_at=0, source_ohm=5, node_f=0),
            workdir, name)
        data = read_table(workdir / f"{name}.txt", ["time"] + columns)
        t = data["time"]
        window = t > 20e-9
        vf = data["v(xwin.vf)"][window]
        residual = max(residual, float(vf.max() - vf.min()))
        ripple = max(ripple, float(np.ptp(data["v(vctrl)"][window])))
        for output in OUTPUTS:
            toggles += crossings(t[window], data[f"v({output})"][window], 0.6, "both").size
        print(f"window: level {level:.4f} V done", flush=True)
    return toggles, residual, ripple


def environment(corner):
    """Header, cell netlist and supply from signoff, or from the corner table for a hand run."""
    if os.environ.get("SIGNOFF_HEADER"):
        header, netlist, workdir = spice.environment()
        return ((f".include {header}", netlist, float(os.environ["SIGNOFF_VDD"])), workdir,
                os.environ.get("SIGNOFF_CORNER", "?"))
    header, values = corner_header(corner)
    netlist = ROOT / "build/netlist/vctrl_win.spice"
    if not netlist.is_file():
        raise SimulationError(f"missing {netlist}: run make netlists")
    workdir = ROOT / "build/hand" / f"window-{corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    return (header, netlist, float(values["vdd"])), workdir, corner


def mismatch_run(setup, workdir, samples):
    """Threshold errors over fixed-seed mismatch samples of the MOS devices."""
    header, count = re.subn(r"^(\.lib \S+cornerMOSlv\.lib mos_\w\w)$", r"\1_mismatch", setup[0], flags=re.M)
    if count != 1:
        raise SimulationError("no low-voltage MOS library line to switch to its mismatch section")
    errors = {name: [] for name in OUTPUTS}
    for seed in range(1, samples + 1):
        folder = workdir / f"mismatch{seed}"
        folder.mkdir(exist_ok=True)
        thresholds, _, vref, _ = ramp_run((f"{header}\n.option seed={seed}", setup[1], setup[2]), folder)
        for name in OUTPUTS:
            errors[name].append(1e3 * (thresholds[name] - NOMINAL[name] * vref / 0.6))
        print(f"window: seed {seed}: " + ", ".join(f"{name} {errors[name][-1]:+.1f} mV" for name in OUTPUTS),
              flush=True)
    for name in OUTPUTS:
        values = np.array(errors[name])
        print(f"{name}_mean_mv = {values.mean():.2f}")
        print(f"{name}_sigma_mv = {values.std(ddof=1):.2f}")
    print(f"mismatch_worst_mv = {max(abs(v) for values in errors.values() for v in values):.1f}")


def main():
    parser = argparse.ArgumentParser(description="vctrl_win thresholds and ripple at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--no-ripple", action="store_true", help="skip the 16 GHz ripple run")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--mismatch", type=int, metavar="N", help="N fixed-seed mismatch samples of the ramp only")
    args = parser.parse_args()

    setup, workdir, corner = environment(args.corner)
    if args.vdd is not None:
        setup = (setup[0], setup[1], args.vdd)
        workdir = workdir.with_name(f"{workdir.name}-{args.vdd:g}V")
        workdir.mkdir(parents=True, exist_ok=True)
    print(f"window: {corner}, VDD {setup[2]} V, ramp {RAMP_LOW}-{RAMP_HIGH} V over {RAMP_US} us, "
          f"work in {workdir}", flush=True)
    if args.mismatch:
        mismatch_run(setup, workdir, args.mismatch)
        return
    thresholds, taps, vref, supply_ua = ramp_run(setup, workdir)
    print(f"vref_v = {vref:.4f}")
    for node, value in taps.items():
        print(f"tap_{node}_v = {value:.4f}")
    for name in OUTPUTS:
        print(f"{name}_v = {thresholds[name]:.4f}")
        print(f"{name}_error_mv = {1e3 * (thresholds[name] - NOMINAL[name] * vref / 0.6):.1f}")
    print(f"supply_ua = {supply_ua:.1f}")

    if not args.no_ripple:
        levels = [thresholds[name] + sign * 0.005 for name in OUTPUTS for sign in (-1, 1)]
        print(f"window: {RIPPLE_PP * 1e3:.0f} mV p-p at {RIPPLE_HZ / 1e9:.0f} GHz, "
              f"{len(levels)} levels 5 mV either side of each threshold", flush=True)
        toggles, residual, ripple = ripple_run(setup, workdir, levels)
        print(f"vctrl_ripple_mv = {1e3 * ripple:.1f}")
        print(f"ripple_toggles = {toggles}")
        print(f"filtered_ripple_mv = {1e3 * residual:.3f}")


if __name__ == "__main__":
    try:
        spice.timed("window", main)
    except (SimulationError, ValueError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
