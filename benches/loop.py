# Whole-loop bench

import argparse
import csv
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lisle import measure, pins, spice  # noqa: E402
from lisle.pins import bias_instance, echoed  # noqa: E402

N_DIVIDE = 32
LANES = 4
CENTRE_HZ = 8.0e9

# Runs: reference cycles, starting phase error and how far it may miss
LONG_CYCLES = 40
LONG_START = 100e-12
SHORT_CYCLES = 10
SHORT_START = 20e-12
SETTLE_CYCLES = (200, 600)
SETTLED_WITHIN = 0.25e-12
SETTLE_START = 100e-12
START_TOLERANCE = 2e-12
HOLD_CYCLES = 50
TAIL_CYCLES = 5

# Pool priority of the settling run's chain, between the 40-cycle run's and the other long runs'
SETTLE_PRIORITY = (spice.CRITICAL + spice.LONG) // 2

# Preset time before release: the VCO swing settles in about 3 ns, and f_vco is taken over
# the last 5 ns of it
PRESET_TIME = 8e-9
FREQUENCY_WINDOW = 5e-9

# 50 steps a cycle of the VCO; the behavioural runs have nothing faster than the PFD edges
TRANSISTOR_STEP = 2.5e-12
BEHAVIOURAL_STEP = 10e-12

OPTIONS = ".options method=trap reltol=1e-4 abstol=1e-10 vntol=1e-5 klu"

# A 1 Tohm shunt on every node lets the operating point converge in some band codes, where gmin
# and source stepping alone fail, and draws about 1 pA. A .nodeset of VCTRL at the preset level
# that the pump bench's deck measured at the corner is only the first guess, so it goes first where
# the level is known; a deck that still fails is run again with the shunt alone and then bare.
SETTINGS = (" rshunt=1e12\n.nodeset v(vctrl)={level:.4f}", " rshunt=1e12", "")

# The transistor pre-run starts from the setting that found its operating point at the corner in the
# last runs, because each failed attempt costs about a minute on the path to the 40-cycle run. At tt
# every stepping method fails under the .nodeset, and at ff_cold no setting converges under the .ic.
FIRST_SETTING = {"tt": ("own", SETTINGS[1]), "ff_cold": ("pulsed", SETTINGS[0])}

SUPPLIES = ["bias", "vco", "div", "fb", "pump", "lane", "logic", "ref"]
LEVELS = ["spice/coil.spice", "spice/vco.spice", "spice/lane.spice", "spice/pll_core.spice"]
MODELS = ["spice/behavioural.spice"]
# The VCO bench's short sweep has not settled below 0.65 V in the present VCO, so the band's
# table starts there
FIT_WELLS = (0.65, 0.7, 0.75, 0.8, 0.85)
FIT_SPAN = 0.1
CLAMPS = (0.58, 0.93)

# Start the tank and the divider's master latch off balance, because the symmetric schematic never
# starts or divides on its own
START_IC = (".ic v(xpll.xclock.xdiv2.xp)=1.0 v(xpll.xclock.xdiv2.xn)=0.98 v(xpll.xclock.xdiv2.yp)=0.99 "
            "v(xpll.xclock.xdiv2.yn)=0.99 v(outp)=0.2 v(outn)=-0.2")

# Kick with current pulses after the operating point where no setting finds it under the .ic, which
# holds 0.4 V across the coil's 2.5 ohm (ff_cold with R1 at 9.75 kohm). The VCO then leaves the preset
# in another state of its slow bias (at tt it drifted +0.07 MHz/ns at release and the 40-cycle run
# missed loop_tt), so these settings come last.
KICKS = ("ikick_tank outn outp pulse(0 10m 1p 5p 5p 20p 1)",
         "ikick_latch xpll.xclock.xdiv2.xn xpll.xclock.xdiv2.xp pulse(0 1m 1p 5p 5p 20p 1)")

WINDOW_OUTPUTS = ["win_in_hi", "win_in_lo", "win_out_hi", "win_out_lo"]
PINS = ("ref vco_en cp_en preset b0 b1 b2 b3 b4 b5 div_rstb fb pherr clk_ref2 clk_fb2 vctrl "
        + " ".join(WINDOW_OUTPUTS) + " outp outn ip in qp qn oi oq oib oqb")
# The settling run's front: bias, phase detector, pump, filter and half-rate flops, with the measured input
# loads of the blocks that it leaves out (the control window and the VCO's bias)
SETTLE_FRONT = ("xfront vdd_bias vdd_pump 0 ref fb vco_en cp_en preset div_rstb vref vctrl pherr clk_ref2 clk_fb2 "
                "pll_settle_front")

# Where each left-out block's pin sat in the settling deck: (net there, sense source and pin of the loads deck)
FRONT_LOADS = {
    "window_vctrl": ("vctrl", "vs_win_vctrl", "w_vctrl"),
    "window_vref": ("vref", "vs_win_vref", "w_vref"),
    "window_en": ("vco_en", "vs_win_en", "w_en"),
    "vco_vref": ("vref", "vs_vco_vref", "v_vref"),
    "vco_en": ("vco_en", "vs_vco_en", "v_en"),
}
LOAD_HZ = 10e6

# Divider stages from the VCO to FB, for the delay walk-back
STAGES = {"v(fb4g)": "v(xpll.xclock.fb4g)", **{f"v(xdiv16.q{n})": f"v(xpll.xclock.xdiv16.q{n})"
                                                for n in range(1, 5)}}


class LoopError(RuntimeError):
    pass


def simulate(text, workdir, name, priority=spice.SHORT, level=None, first=None):
    """Run one deck and print its wall and CPU time; level is VCTRL's preset level, where known.

    Returns the log and the (start, options) pair that ran. first is a pair to try before the others,
    such as the one that ran in the pre-run of the same corner.
    """
    options = [setting.format(level=level) for setting in SETTINGS if level is not None or "{level" not in setting]
    # Each attempt is a pair (start, options): the deck's own start first with every option, then the
    # current pulses in place of its .ic
    starts = ("own", "pulsed") if START_IC in text else ("own",)
    settings = [(start, option) for start in starts for option in options]
    if first in settings:
        settings.remove(first)
        settings.insert(0, first)
    tried = []

    def shunted(setting):
        tried.append(setting)
        start, option = setting
        deck = text.replace(START_IC, "\n".join(KICKS)) if start == "pulsed" else text
        return deck.replace(OPTIONS, OPTIONS + option)

    print(f"loop: {name} started", flush=True)
    log, wall, cpu = spice.run_retried(shunted, workdir, name, tuple(settings), "loop", priority=priority)
    print(f"loop: {name} done, wall {wall:.0f} s, cpu {cpu:.0f} s", flush=True)
    return log, tried[-1]


# Priority of the block runs that other benches' decks make

def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "")


def supply():
    return float(os.environ["SIGNOFF_VDD"])


# Netlist helpers

def band_ties(band, supply_net):
    from benches import vco
    return vco.held_bits(band, supply_net).splitlines()


# Block measurements at the corner

def preset_level(workdir):
    from benches import pump
    return pump.preset_level(workdir, supply())


def pump_currents(workdir, level):
    """Up and down current at the preset level."""
    from benches import model
    up, down = model.pump_currents(workdir, supply(), level)
    print(f"loop: pump up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA (model bench deck)", flush=True)
    return up, down


def pump_offset(workdir, level):
    """The pump's own zero-charge lag at the preset level and its effective current, VCO tail off."""
    from benches import pump
    try:
        setup = pump.setup_time()
    except ValueError as error:
        raise LoopError(str(error)) from None
    workdir.mkdir(parents=True, exist_ok=True)
    offset, slope, _, _ = pump.offset_run(pump.Primers(workdir), supply(), level, setup, False,
                                          "offset_preset")
    print(f"loop: pump offset {offset * 1e12:+.2f} ps at {level:.4f} V, effective Icp {slope * 1e6:.1f} uA "
          "(pump bench deck)", flush=True)
    return offset, slope


def well_load(workdir, level):
    """Capacitance of VCTRL without the filter and its leakage, with the VCO running."""
    from benches import model

    # Take the leakage with the VCO running, as the model bench does, because the swing adds current
    capacitance, leak = model.well_run(workdir, supply(), level)
    print(f"loop: VCTRL node {capacitance * 1e15:.0f} fF without the filter, leak {leak * 1e9:.2f} nA "
          "(model bench deck)", flush=True)
    return capacitance, leak


def filter_values(workdir):
    from benches import model
    r1, c1, c2 = model.filter_values(workdir)
    return {"r1": r1, "c1": c1, "c2": c2}


def front_loads(workdir, level, priority=spice.SHORT):
    """Input load of each block that the settling run leaves out, as a series resistance and capacitance.

    One AC run at the corner and at the preset level: every pin sits at its level in the loop behind a
    sense source that carries the test signal.
    """
    vdd = supply()
    lines = ["* loop bench, input loads of the blocks that the settling run leaves out",
             spice.include_lines("spice/coil.spice", "spice/vco.spice"), f"Vdd vdd 0 {vdd}",
             bias_instance("vdd", {0: "ib_vco"}),
             "Vs_win_en w_en vdd dc 0 ac 1", "Vs_win_vref w_vref vref dc 0 ac 1",
             f"Vs_win_vctrl w_vctrl 0 dc {level:.6f} ac 1",
             "xwin vdd 0 w_en w_vref w_vctrl w_ih w_il w_oh w_ol vctrl_win",
             "Vs_vco_en v_en vdd dc 0 ac 1", "Vs_vco_vref v_vref vref dc 0 ac 1",
             f"Vwell v_well 0 {level:.6f}",
             "xvco vdd 0 v_en ib_vco v_vref v_well outp outn csref lo lo lo lo lo lo vco_held",
             "xlo lo vdd 0 sg13g2_tielo",
             ".control", f"ac lin 1 {LOAD_HZ:.4e} {LOAD_HZ:.4e}"]
    for _, source, pin in FRONT_LOADS.values():
        lines += [f"let z = v({pin}) / (-i({source}))", "let zr = real(z)", "let zi = imag(z)",
                  f"echo load {source} $&zr $&zi"]
    lines += [".endc", ".end"]
    log, _ = simulate("\n".join(lines) + "\n", workdir, "front_loads", priority=priority)
    impedance = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "load":
            impedance[words[1]] = complex(float(words[2]), float(words[3]))
    missing = {source for _, source, _ in FRONT_LOADS.values()} - set(impedance)
    if missing:
        raise LoopError(f"the loads deck did not echo {', '.join(sorted(missing))}")

    loads = {}
    omega = 2 * math.pi * LOAD_HZ
    for name, (net, source, _) in FRONT_LOADS.items():
        z = impedance[source]
        capacitance = -1 / (omega * z.imag)
        resistance = z.real
        if not 0 < capacitance < 100e-12:
            raise LoopError(f"{name}: input load {capacitance * 1e15:.1f} fF is not plausible")
        # An input with gain behind it (a comparator's reference, an enable gate) shows a negative real
        # part, which no passive load gives: it keeps its capacitance alone
        note = ""
        if resistance < 0:
            note = f", real part {resistance:.0f} ohm left out"
            resistance = 0.0
        loads[name] = (net, resistance, capacitance)
        print(f"loop: settling run load {name} on {net}: {capacitance * 1e15:.2f} fF behind "
              f"{resistance:.0f} ohm{note} (loads deck at {LOAD_HZ / 1e6:.0f} MHz)", flush=True)
    return loads


def load_lines(loads):
    """Series resistance and capacitance of each measured load, on its net."""
    lines = []
    for name, (net, resistance, capacitance) in loads.items():
        if resistance > 0:
            lines += [f"Rload_{name} {net} nload_{name} {resistance:.6g}", f"Cload_{name} nload_{name} 0 {capacitance:.6g}"]
        else:
            lines.append(f"Cload_{name} {net} 0 {capacitance:.6g}")
    return lines


def sequencer_power(workdir, band, priority=spice.SHORT):
    """Static power of the bank's bit-change sequencer at the band, which the loop's decks leave out."""
    from benches import vco
    outputs = " ".join(f"{kind}{bit}" for kind in ("bo", "be", "bj") for bit in range(6))
    lines = ["* loop bench, bank sequencer at rest", spice.include_lines(), f"Vdd vdd 0 {supply()}",
             vco.held_bits(band, "vdd"), f"xseq vdd 0 b0 b1 b2 b3 b4 b5 {outputs} bank_seq",
             ".control", "op", "let draw = -i(vdd)", "echo sequencer_current $&draw", ".endc", ".end"]
    log, _ = simulate("\n".join(lines) + "\n", workdir, "sequencer", priority=priority)
    current = echoed(log, "sequencer_current")
    if not 0 <= current < 1e-3:
        raise LoopError(f"the sequencer draws {current * 1e6:.3f} uA at rest, which is not plausible")
    print(f"loop: bank sequencer at band {band} draws {current * 1e9:.1f} nA at rest (own run)", flush=True)
    return current * supply() * 1e3


def choose_band(workdir, preset):
    """Of the three bands around a straight line between the end bands at the preset level, the one nearest
    8 GHz, from the VCO bench's sweep. An uneven bank step can leave a band outside those three nearer."""
    from benches import vco

    # Both ends, then the three bands around the interpolated choice
    ends = vco.sweep([0, 63], [preset], workdir / "band_ends")
    high = next(row["frequency"] for row in ends if row["band"] == 0)
    low = next(row["frequency"] for row in ends if row["band"] == 63)
    if not low < CENTRE_HZ < high:
        raise LoopError(f"bands 63 and 0 run at {low / 1e9:.4f} and {high / 1e9:.4f} GHz at {preset:.3f} V, "
                        f"{CENTRE_HZ / 1e9} GHz lies outside")
    guess = int(round(63 * (high - CENTRE_HZ) / (high - low)))
    near = sorted({min(63, max(0, guess + offset)) for offset in (-1, 0, 1)})
    rows = vco.sweep(near, [preset], workdir / "band_near")
    best = min(rows, key=lambda row: abs(row["frequency"] - CENTRE_HZ))
    print(f"loop: band {best['band']} runs at {best['frequency'] / 1e9:.4f} GHz at {preset:.3f} V "
          "(VCO bench deck)", flush=True)
    return best["band"]


def vco_table(workdir, band):
    """Frequency of the band over the well range, from the VCO bench's sweep."""
    from benches import vco
    rows = vco.sweep([band], FIT_WELLS, workdir / "fit")
    wells = np.array([row["well"] for row in rows])
    freqs = np.array([row["frequency"] for row in rows])
    order = np.argsort(wells)
    wells, freqs = wells[order], freqs[order]
    if np.any(np.diff(freqs) <= 0):
        raise LoopError(f"band {band} does not rise with the well voltage: {freqs}")
    return wells, freqs


def fit_oscillator(wells, freqs, centre):
    """Quadratic law of the band around the preset level, for the behavioural oscillator."""
    inside = np.abs(wells - centre) <= FIT_SPAN + 1e-9
    if np.count_nonzero(inside) < 3:
        raise LoopError(f"fewer than three well points within {FIT_SPAN} V of {centre:.3f} V")
    curve, slope, level = np.polyfit(wells[inside] - centre, freqs[inside], 2)
    residual = np.max(np.abs(np.polyval([curve, slope, level], wells[inside] - centre) - freqs[inside]))
    print(f"loop: oscillator fit {level / 1e9:.5f} GHz at {centre:.3f} V, {slope / 1e6:.1f} MHz/V, "
          f"{curve / 1e6:.1f} MHz/V^2, residual {residual / 1e3:.0f} kHz", flush=True)
    return {"fnom": level, "fwell": level, "vwell": centre, "kvco": slope, "kcurve": curve}


# Loop decks

def deck(title, kind, band, stop, ref_delay, ref_period, release, saves, oscillator=None, load=None, loads=None):
    """A whole-loop deck: all transistors, or the behavioural clock on the transistor front end.

    loads, from front_loads, stand in for the blocks that the behavioural deck leaves out.
    """
    lines = [f"* {title}", spice.include_lines(*LEVELS, *MODELS), ""]

    # Supplies, one a block
    for name in SUPPLIES:
        lines.append(f"Vdd_{name} vdd_{name} 0 {{vdd}}")

    # Reference through a 50 ohm source and two kit inverters
    high = f"{ref_period / 2 - 40e-12:.6e}"
    lines += [
        f"Vref ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 40p 40p {high} {ref_period:.9e})",
        "Rref ref_src ref_pad 50",
        "xrefa ref_mid ref_pad vdd_ref 0 sg13g2_inv_2",
        "xrefb ref ref_mid vdd_ref 0 sg13g2_inv_2",
    ]

    # Logic outputs through kit buffers: enables, preset and divider reset
    if release is None:
        enable, preset = "0", "{vdd}"
    else:
        enable = f"pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {{vdd}})"
        preset = f"pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)"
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

    # Loop, with the band tied off where the VCO is on transistors. The behavioural clock takes no
    # band bits, and unconnected tie cells cost about a tenth of the settling run's time.
    if kind == "transistors":
        lines += band_ties(band, "vdd_logic")
        lines += [f"xpll vdd_bias vdd_vco vdd_div vdd_fb vdd_pump vdd_lane 0 {PINS} pll_core "
                  f"load_side={load.side:.4e} load_length={load.length:.4e}", START_IC]
    elif kind == "clock_model":
        if loads is None:
            raise ValueError("the behavioural deck needs the measured loads of the blocks it leaves out")
        values = " ".join(f"{key}={value:.9g}" for key, value in oscillator.items())
        lines += [SETTLE_FRONT, f"xclk vdd_vco 0 vctrl fb clock_model {values}"] + load_lines(loads)
    else:
        raise ValueError(f"unknown loop kind {kind}")

    # Logic inputs as loads; the behavioural deck has no control window to load
    logic_inputs = ["pherr", "clk_ref2", "clk_fb2"] + (WINDOW_OUTPUTS if kind == "transistors" else [])
    for net in logic_inputs:
        lines.append(f"xload_{net} load_{net} {net} vdd_logic 0 sg13g2_inv_1")

    step = TRANSISTOR_STEP if kind == "transistors" else BEHAVIOURAL_STEP
    lines += [
        ".save " + " ".join(saves),
        f".tran 1p {stop:.6e} 0 {step:.3e}",
        OPTIONS,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "if length(time) > 1",
        "wrdata waves.txt " + " ".join(saves),
        "end",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rising(table, name, start=0.0):
    times = measure.edges(table["time"], table[name], supply() / 2)
    return times[times >= start]


def period_average(time_points, values, start, stop):
    """Mean of a waveform over [start, stop], by the trapezoid rule on the simulator's points."""
    time_points = np.asarray(time_points, float)
    values = np.asarray(values, float)
    if time_points.shape != values.shape or not np.all(np.isfinite(values)):
        raise ValueError("the waveform has a gap or does not match its time points")
    if not time_points[0] <= start < stop <= time_points[-1]:
        raise ValueError(f"window [{start}, {stop}] lies outside the record")
    inside = (time_points > start) & (time_points < stop)
    grid = np.concatenate([[start], time_points[inside], [stop]])
    levels = np.interp(grid, time_points, values)
    return float(np.trapezoid(levels, grid) / (stop - start))


def overlap_width(time_points, up, down, threshold):
    """Median width of the intervals in which UP and DN are both high."""
    both = np.minimum(np.asarray(up, float), np.asarray(down, float))
    starts = measure.crossings(time_points, both, threshold, "rise")
    ends = measure.crossings(time_points, both, threshold, "fall")
    widths = [ends[ends > begin][0] - begin for begin in starts if np.any(ends > begin)]
    if len(widths) < 2:
        raise ValueError(f"UP and DN overlap {len(widths)} times, need 2")
    return float(np.median(widths))


def pre_run(workdir, kind, band, level, oscillator=None, load=None, priority=spice.LONG, loads=None):
    """Pump held and preset on: reference chain delay, FB phase and VCO frequency before release.

    level is the preset level from the pump bench's deck, the operating point's first guess of VCTRL.
    """
    nominal = 4e-9
    saves = ["v(ref)", "v(fb)", "v(vctrl)"]
    if kind == "transistors":
        saves += ["v(outp)", "v(outn)", "v(ip)", "v(in)"] + list(STAGES.values())
    stop = PRESET_TIME + nominal + 1e-9
    name = f"pre_{kind}"
    text = deck(f"lisle-quad loop pre-run, {kind}", kind, band, stop, 1e-9, nominal, None, saves,
                oscillator, load, loads)
    first = FIRST_SETTING.get(corner_name()) if kind == "transistors" else None
    if first is not None and level is not None:
        first = (first[0], first[1].format(level=level))
    _, setting = simulate(text, workdir / name, name, priority=priority, level=level, first=first)
    table = spice.read_table(workdir / name / "waves.txt", ["time"] + saves)
    vdd = supply()

    fb_edges = rising(table, "v(fb)", start=PRESET_TIME + 0.5e-9)
    if fb_edges.size == 0:
        raise LoopError(f"{name}: no feedback edge after the preset time")
    window = (PRESET_TIME - FREQUENCY_WINDOW, PRESET_TIME)
    drift = None
    if kind == "transistors":
        diff = table["v(outp)"] - table["v(outn)"]
        f_vco = measure.frequency(table["time"], diff, 0.0, *window)

        # Compare the two halves of the window, since the VCO's bias may still be settling
        middle = 0.5 * (window[0] + window[1])
        halves = [measure.frequency(table["time"], diff, 0.0, *span) for span in ((window[0], middle),
                                                                                  (middle, window[1]))]
        drift = (halves[1] - halves[0]) / (0.5 * FREQUENCY_WINDOW)
        from benches import quad
        stages = {"v(fb)": table["v(fb)"], "v(outp)": table["v(outp)"], "v(outn)": table["v(outn)"],
                  "v(ip)": table["v(ip)"], "v(in)": table["v(in)"], "time": table["time"]}
        stages.update({key: table[vector] for key, vector in STAGES.items()})
        delay = quad.divider_delay(stages, vdd)
    else:

        # The behavioural clock starts settled, so every FB edge of the pre-run serves
        settled = rising(table, "v(fb)", start=0.5e-9)
        if settled.size < 3:
            raise LoopError(f"{name}: too few feedback edges to measure the oscillator")
        f_vco = N_DIVIDE * (settled.size - 1) / (settled[-1] - settled[0])
        delay = None
    ref_edges = rising(table, "v(ref)")
    result = {
        "fb_first": float(fb_edges[0]),
        "f_vco": f_vco,
        "chain": float(ref_edges[0] - (1e-9 + 20e-12)),
        "vctrl": period_average(table["time"], table["v(vctrl)"], PRESET_TIME - nominal, PRESET_TIME),
        "delay": delay,
        "drift": drift,
        "level": level,
        "setting": setting,
    }
    print(f"loop: {name}: VCO {f_vco / 1e9:.5f} GHz, VCTRL {result['vctrl']:.4f} V averaged over the last "
          f"reference period, reference chain {result['chain'] * 1e12:.1f} ps"
          + (f", divider delay {delay * 1e12:.0f} ps" if delay else "")
          + (f", VCO drifting {drift / 1e6 * 1e-9:+.3f} MHz/ns before release" if drift is not None else ""),
          flush=True)
    return result


def main_run(workdir, label, kind, band, pre, cycles, start_error, oscillator=None, load=None,
             priority=spice.LONG, power=False, loads=None):
    """Release the loop with the reference leading FB by start_error, and measure each cycle."""
    ref_period = N_DIVIDE / pre["f_vco"]
    first = pre["fb_first"] - start_error - pre["chain"] - 20e-12
    ref_delay = first - math.floor(first / ref_period) * ref_period
    stop = pre["fb_first"] + (cycles + 0.5) * ref_period
    pump = "xpll.xfront" if kind == "transistors" else "xfront"
    saves = ["v(ref)", "v(fb)", "v(vctrl)", f"v({pump}.up)", f"v({pump}.dn)"]
    if kind == "transistors":
        saves += ["v(oi)", "v(oq)", "v(oib)", "v(oqb)"]
    if power:
        saves += [f"i(vdd_{name})" for name in SUPPLIES]
    print(f"loop: {label}: reference {1 / ref_period / 1e6:.4f} MHz, {cycles} cycles, "
          f"stop {stop * 1e9:.1f} ns", flush=True)
    text = deck(f"lisle-quad loop, {label}", kind, band, stop, ref_delay, ref_period, PRESET_TIME, saves,
                oscillator, load, loads)
    simulate(text, workdir / label, label, priority=priority, level=pre["level"], first=pre["setting"])
    wave = spice.read_table(workdir / label / "waves.txt", ["time"] + saves)

    # Phase error per reference cycle
    window = pre["fb_first"] - 0.5 * ref_period
    end = window + cycles * ref_period
    ref_edges = rising(wave, "v(ref)", start=window)
    ref_edges = ref_edges[ref_edges < end]
    fb_edges = rising(wave, "v(fb)", start=window)
    count_error = measure.edge_count_error(ref_edges, fb_edges, window, end)
    errors = measure.phase_errors(ref_edges, fb_edges)
    if errors.size != ref_edges.size or errors.size != cycles:
        raise LoopError(f"{label}: {errors.size} paired cycles of {ref_edges.size} reference edges, "
                        f"{cycles} expected")
    if abs(errors[0] - start_error) > START_TOLERANCE:
        raise LoopError(f"{label}: starting error {errors[0] * 1e12:.2f} ps, not {start_error * 1e12:.0f} "
                        f"+- {START_TOLERANCE * 1e12:.0f} ps")
    vctrl = [period_average(wave["time"], wave["v(vctrl)"], edge - 0.5 * ref_period, edge + 0.5 * ref_period)
             for edge in ref_edges]
    result = {"ref_period": ref_period, "ref_edges": ref_edges, "errors": errors, "vctrl": np.array(vctrl),
              "count_error": count_error,
              "overlap": overlap_width(wave["time"], wave[f"v({pump}.up)"], wave[f"v({pump}.dn)"], supply() / 2)}

    # Supply power after release
    if power:
        mask = wave["time"] >= PRESET_TIME
        span = wave["time"][mask][-1] - wave["time"][mask][0]
        result["power"] = {name: -np.trapezoid(wave[f"i(vdd_{name})"][mask], wave["time"][mask]) / span
                           * supply() * 1e3 for name in SUPPLIES}

    # Lane phases over the last 20 cycles at 4 GHz
    if kind == "transistors":
        period = 2 / pre["f_vco"]
        lane_start = end - 20 * period
        names = ["oi", "oq", "oib", "oqb"]
        result["spacing"] = {
            f"{name}_{names[(index + 1) % 4]}": measure.spacing_deg(
                rising(wave, f"v({name})", lane_start), rising(wave, f"v({names[(index + 1) % 4]})", lane_start),
                period)
            for index, name in enumerate(names)}
    print(f"loop: {label}: error {errors[0] * 1e12:.2f} ps at the start, {errors[-1] * 1e12:.2f} ps "
          f"after {cycles} cycles, edge count error {count_error}, UP/DN overlap "
          f"{result['overlap'] * 1e12:.0f} ps", flush=True)
    return result


# Model

def model_parameters(blocks, passives, delay, pre, wells, freqs, overlap=None):
    """Loop parameters of the run: the model bench's block figures and this band's table.

    The table is scaled to the loop's own VCO frequency before release, which the divider load and the
    time step move by a few MHz from the VCO bench, so that the model starts with the run's frequency.
    """
    from model.sampled import LoopParameters
    scale = pre["f_vco"] / float(np.interp(pre["vctrl"], wells, freqs))

    # The pump's own charge beyond its pulses, so that the model's zero-charge lag is the measured one:
    # its pulses alone give Iup * lag + (Iup - Idn) * reset each period
    reset = overlap if overlap is not None else LoopParameters.reset_delay_s
    lag, slope = blocks["offset"]
    extra = -(slope * lag + (blocks["up"] - blocks["down"]) * reset) * pre["f_vco"] / N_DIVIDE

    # One band in the table, the band of the run
    return LoopParameters(
        f_ref_hz=pre["f_vco"] / N_DIVIDE, n_divide=N_DIVIDE, icp_up_a=blocks["up"], icp_down_a=blocks["down"],
        leak_a=blocks["leak"], r1_ohm=passives["r1"], c1_f=passives["c1"], c2_f=passives["c2"] + blocks["well"],
        delay_s=delay, wells_v=[float(value) for value in wells], freq_hz=[[float(value) * scale for value in freqs]],
        preset_v=blocks["preset"], corner=f"{corner_name()}, loop bench", pump_extra_a=extra,
        **({"reset_delay_s": overlap} if overlap is not None else {}))


def model_agreement(parameters, run, vctrl_start):
    """Model trajectory from the run's start, and its agreement figure."""
    from model.sampled import SampledLoop
    loop = SampledLoop(parameters, 0, vctrl_start, phase_error_s=float(run["errors"][0]))
    return compare_trajectory(run, loop.trajectory(run["errors"].size))


def settle_length(parameters, vctrl_start, start_error):
    """Cycles for the settling run: the hold window and half again past the cycle at which the model has settled."""
    from model.sampled import SampledLoop
    loop = SampledLoop(parameters, 0, vctrl_start, phase_error_s=start_error)
    errors = loop.trajectory(2 * SETTLE_CYCLES[1])
    final = float(np.median(errors[-HOLD_CYCLES:]))
    outside = np.nonzero(np.abs(errors - final) > SETTLED_WITHIN)[0]
    settled = int(outside[-1]) + 1 if outside.size else 0
    extra = HOLD_CYCLES + HOLD_CYCLES // 2
    if settled > SETTLE_CYCLES[1] - extra:
        print(f"loop: the model settles only after {settled} cycles", flush=True)
    cycles = int(min(SETTLE_CYCLES[1], max(SETTLE_CYCLES[0], settled + extra)))
    print(f"loop: the model settles within {SETTLED_WITHIN * 1e12:.2f} ps of {final * 1e12:.2f} ps after "
          f"{settled} cycles, so the settling run takes {cycles}", flush=True)
    return cycles


def compare_trajectory(run, modelled):
    """Rms difference of the model's phase errors from the run's, over the run's first error, in percent."""
    errors = run["errors"]
    modelled = np.asarray(modelled, float)
    if modelled.shape != errors.shape or not np.all(np.isfinite(modelled)):
        raise LoopError(f"the model gave {modelled.size} usable cycles, the run {errors.size}")
    run["model"] = modelled
    return float(100.0 * np.sqrt(np.mean((modelled - errors) ** 2)) / abs(errors[0]))


def write_trajectory(run, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_ns", "error_ps", "vctrl_v", "model_error_ps"])
        model = run.get("model")
        for cycle, (edge, error, level) in enumerate(zip(run["ref_edges"], run["errors"], run["vctrl"])):
            modelled = f"{model[cycle] * 1e12:.3f}" if model is not None else ""
            writer.writerow([cycle, f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}", f"{level:.5f}", modelled])
    print(f"loop: trajectory in {path}", flush=True)


# Bench

def bench(workdir, runs, band_choice):
    corner = corner_name()
    figures = {}
    failures = []
    print(f"loop: corner {corner}, VDD {supply()} V, runs {', '.join(runs)}, "
          f"work in {workdir}", flush=True)

    # Put the chain up to the 40-cycle run first in the pool, since it sets the whole check's time. The
    # settling run's chain comes next at every corner, because it is the next longest and ended the check
    # when it waited behind the other benches' long runs.
    settling = SETTLE_PRIORITY if "settle" in runs else spice.LONG
    chain = spice.CRITICAL if "forty" in runs else settling
    spice.prioritise(workdir / "blocks", chain, ("preset_hold", "preset"))
    spice.prioritise(workdir / "blocks" / "band_ends", chain)
    spice.prioritise(workdir / "blocks" / "band_near", chain)
    spice.prioritise(workdir / "blocks", settling, ("icp", "well"))
    spice.prioritise(workdir / "blocks" / "fit", settling)

    with ThreadPoolExecutor(max_workers=12) as pool:
        preset = pool.submit(preset_level, workdir / "blocks")
        currents = pool.submit(lambda: pump_currents(workdir / "blocks", preset.result()))
        passives = pool.submit(filter_values, workdir / "blocks")
        lane_load = pool.submit(pins.measure, workdir / "blocks", "qconv", chain)

        def band_job():
            low, high = CLAMPS
            if not low < preset.result() < high:
                print(f"loop: warning: the preset level {preset.result():.3f} V lies outside the clamps "
                      f"{low}-{high} V of the plan, which the model holds VCTRL inside", flush=True)
            if band_choice is not None:
                return band_choice
            return choose_band(workdir / "blocks", preset.result())

        offset = pool.submit(lambda: pump_offset(workdir / "blocks" / "offset", preset.result()))

        def blocks():
            up, down = currents.result()
            capacitance, leak = well.result()
            return {"preset": preset.result(), "up": up, "down": down, "well": capacitance, "leak": leak,
                    "offset": offset.result()}

        band = pool.submit(band_job)

        # Start the long well run once the band is chosen, to keep it off the path to the pre-run
        def well_job():
            band.result()
            return well_load(workdir / "blocks", preset.result())

        well = pool.submit(well_job)
        table = pool.submit(lambda: vco_table(workdir / "blocks", band.result()))
        pre = pool.submit(lambda: pre_run(workdir, "transistors", band.result(), preset.result(),
                                          load=lane_load.result(), priority=chain))

        def model_for(pre_result, overlap=None):
            wells, freqs = table.result()
            return model_parameters(blocks(), passives.result(), pre.result()["delay"], pre_result,
                                    wells, freqs, overlap)

        # Transistor runs
        jobs = {}
        if "forty" in runs:
            sequencer = pool.submit(lambda: sequencer_power(workdir / "blocks", band.result()))
            jobs["forty"] = pool.submit(lambda: main_run(workdir, "forty", "transistors", band.result(),
                                                         pre.result(), LONG_CYCLES, LONG_START,
                                                         load=lane_load.result(), priority=chain, power=True))
        if "ten" in runs:
            jobs["ten"] = pool.submit(lambda: main_run(workdir, "ten", "transistors", band.result(),
                                                       pre.result(), SHORT_CYCLES, SHORT_START,
                                                       load=lane_load.result(), priority=spice.LONG))

        # Settling run with the fitted behavioural clock
        def oscillator_job():
            wells, freqs = table.result()
            fit = fit_oscillator(wells, freqs, preset.result())
            capacitance, leak = well.result()
            fit.update({"cwell": capacitance, "ileak": leak, "tdiv": pre.result()["delay"]})
            return fit

        if "settle" in runs:
            oscillator = pool.submit(oscillator_job)
            loads = pool.submit(lambda: front_loads(workdir / "blocks", preset.result(), settling))
            settle_pre = pool.submit(lambda: pre_run(workdir, "clock_model", band.result(), preset.result(),
                                                     oscillator.result(), priority=settling, loads=loads.result()))

            def settle_job():
                try:
                    cycles = settle_length(model_for(settle_pre.result()), settle_pre.result()["vctrl"],
                                           SETTLE_START)
                except (ImportError, LoopError, ValueError, KeyError) as error:
                    cycles = SETTLE_CYCLES[1]
                    print(f"loop: the model could not size the settling run ({error}), so it takes "
                          f"{cycles} cycles", flush=True)
                return main_run(workdir, "settle", "clock_model", band.result(), settle_pre.result(), cycles,
                                SETTLE_START, oscillator.result(), priority=settling, loads=loads.result())

            jobs["settle"] = pool.submit(settle_job)

        # Gather each run's figures as it ends
        results = {}
        for label, job in jobs.items():
            try:
                results[label] = job.result()
            except (spice.SimulationError, LoopError, ValueError, KeyError) as error:
                failures.append(f"{label}: {error}")
                print(f"loop: {label} failed: {error}", flush=True)

        # Figures of each run, the model's agreement with it
        for label, cycles_key in (("forty", "40"), ("ten", "10"), ("settle", None)):
            if label not in results:
                continue
            run = results[label]
            errors = run["errors"]
            pre_result = settle_pre.result() if label == "settle" else pre.result()
            if label in ("forty", "settle"):
                try:
                    parameters = model_for(pre_result, run["overlap"])
                    parameters.save(workdir / f"{label}_plant.json", header={"generated_by": "benches/loop.py"})
                    agreement = model_agreement(parameters, run, pre_result["vctrl"])
                    figures["agree40_pct" if label == "forty" else "agree_settle_pct"] = agreement
                except (ImportError, spice.SimulationError, LoopError, ValueError, KeyError) as error:
                    failures.append(f"{label} model: {error}")
                    print(f"loop: model for {label} failed: {error}", flush=True)
            write_trajectory(run, workdir / f"{label}_trajectory.csv")
            if label == "forty":
                figures["err40_ratio"] = measure.tail_error_ratio(errors, TAIL_CYCLES)
            elif label == "ten":
                figures["err10_ratio"] = measure.signed_error_ratio(errors)
            if cycles_key:
                figures[f"count{cycles_key}_err"] = abs(run["count_error"])
            else:
                figures["hold_pp_ps"] = float(np.ptp(errors[-HOLD_CYCLES:]) * 1e12)
                figures["settle_end_ps"] = float(errors[-1] * 1e12)
            for cycle in range(0, errors.size, max(1, errors.size // 10)):
                model = run.get("model")
                extra = f", model {model[cycle] * 1e12:8.2f} ps" if model is not None else ""
                print(f"loop: {label} cycle {cycle:3d} error {errors[cycle] * 1e12:8.2f} ps, "
                      f"VCTRL {run['vctrl'][cycle]:.4f} V{extra}", flush=True)
            if "power" in run:
                for name, value in run["power"].items():
                    print(f"loop: power {name} {value:.3f} mW", flush=True)
                lanes = (LANES - 1) * run["power"]["lane"]
                print(f"loop: power of three more lanes {lanes:.3f} mW (lane 0's converters times three); "
                      "left out: lane gates (not built) and the control logic itself (not simulated)",
                      flush=True)
                held = sequencer.result()
                print(f"loop: power of the bank sequencer {held * 1e3:.4f} uW (its own run at rest)", flush=True)
                figures["power_mw"] = sum(run["power"].values()) + lanes + held
            for key, value in run.get("spacing", {}).items():
                print(f"loop: {label} lane spacing {key} {value:.2f} deg", flush=True)

    return figures, failures


def main():
    parser = argparse.ArgumentParser(description="whole-loop bench")
    parser.add_argument("--runs", default="", help="comma-separated subset of forty, ten, settle")
    parser.add_argument("--band", type=int, help="preset band (default: nearest 8 GHz at the preset level)")
    args = parser.parse_args()
    _, _, workdir = spice.environment()
    workdir.mkdir(parents=True, exist_ok=True)

    # The 40-cycle run and power belong to typical alone
    runs = ["forty", "ten", "settle"] if corner_name() == "tt" else ["ten", "settle"]
    if args.runs:
        runs = [run for run in args.runs.split(",") if run]
        unknown = set(runs) - {"forty", "ten", "settle"}
        if unknown:
            raise SystemExit(f"loop: unknown runs {', '.join(sorted(unknown))}")

    figures, failures = bench(workdir, runs, args.band)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if failures:
        print("loop: failed: " + "; ".join(failures), file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(spice.timed("loop", main))
    except (spice.SimulationError, LoopError, ValueError, KeyError) as error:
        print(f"loop: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
