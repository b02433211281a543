# VCO bench

import csv
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lisle import measure, spice  # noqa: E402

WELLS = (0.55, 0.9)
BANDS = tuple(range(64))
TARGET_HZ = (7.84e9, 8.16e9)
CENTRE_HZ = 8.0e9

# At least 50 steps a cycle up to 9 GHz
MAX_STEP = 2.2e-12

# Every band starts from the settled state of its well's reference run, so a short settle
# is enough for the junction, oxide and CS figures. The swing still creeps at ff_cold, so a
# frequency window waits longer. From 0.6 ns a window there reads at most 30 ppm under one
# from 1.05 ns. A window holds at least four whole periods at the lowest band, and its two
# halves must agree within HALVES_PPM.
REFERENCE_SETTLE = 2.5e-9
REFERENCE_SPAN = 8
REFERENCE_AGAIN = 1.2e-9
SETTLE = 0.45e-9
WINDOW_SETTLE = 0.6e-9
WINDOW = 0.7e-9
LOOK = 0.15e-9
HALVES_PPM = 50.0
WINDOW_PERIODS = 5.3
KICK_RELEASE = 10e-12

# First guess of the coil current at the settled zero crossing, for the reference runs
KICK_GUESS = -0.036

# Bands either side of the predicted serving bands that also get a frequency window
MARGIN = 2

# The well is fed through a resistor far above the loop filter's impedance at twice the VCO
# frequency, as the pump's output is, so the ripple on WELL is the loop's own
FEED = "1meg"

CLEAR_FROM = 33
CLEAR_TO = 0
CLEAR_AT = 1e-9
CLEAR_STOP = 5e-9

# The preset run gives the tail current, power, swing and VREF, so it keeps the longer settle
PRESET_SETTLE = 1.05e-9

# Start from EN with no kick: the load caps differ by 1 % so that the symmetric circuit has a
# differential mode to grow from, as mismatch gives it on silicon. The run stops once the
# swing reaches START_FRACTION of the settled swing of the same band and well.
START_CORNERS = ("ss_hot",)
START_BAND = 63
START_WELL = 0.9
START_EN_AT = 2e-9
START_STOP = 200e-9

# About 20 steps a cycle of the top band: the start read 133.6 ns against 133.1 ns at 5 ps (ss_hot)
START_STEP = 7e-12
START_MISMATCH = 0.01
START_FRACTION = 0.9

BITS = range(6)
BANK = "xvco.xbank"
FORWARD_N = [f"{BANK}.{kind}{bit}" for bit in BITS for kind in ("a", "n", "h")] + [f"{BANK}.vbk"]
GATES = [f"xvco.{kind}{bit}" for bit in BITS for kind in ("bs", "g", "r", "k", "bn")]
SIGNALS = ["outp", "outn", "well", "xvco.cs", "vref"] + FORWARD_N + GATES
STATE = ["xlpf.zero", "xvco.xbias.csd"]
TAIL_CURRENT = "@n.xvco.xcore.xm3.nsg13_lv_pmos[ids]"
COIL_CURRENT = "l.xvco.xcoil.lp#branch"

# The operating point with the bandgap fails now and then for no change that matters. A run that
# fails, or falls back on ngspice's transient operating point (which leaves the bandgap still
# starting), is repeated with the next of these settings.
CONVERGENCE = ("", ".options gminsteps=200",
               ".nodeset v(xbias.qa)=0.7 v(xbias.qb)=0.7 v(xbias.pgb)=0.7 v(xbias.vh)=0.3 v(vref)=0.6",
               ".options gmin=1e-10", ".options vntol=1e-5")
VREF_RANGE = (0.55, 0.65)
VREF_DRIFT = 1e-3

DECK = """\
vco bench, {title}
{includes}

* Supplies: the VCO alone on vdd
vvdd vdd 0 {vdd}
vaux vaux 0 {supply}

* Bias, unused outputs returned to the bench supply
xbias vaux 0 bias_en vref ib0 vaux vaux vaux vaux vaux bias_gen
vbias_en bias_en 0 {supply}

* Enable and bank bits through kit inverters
ven en_src 0 {enable}
xen en en_src vaux 0 sg13g2_inv_1
{bits}

* Well from a high-impedance source through the loop filter
vwell well_src 0 {well}
rwell well_src well {feed}
xlpf well 0 lpf

{vco}

* Divider input coupling caps as the load
xloadp outp 0 cap_cmim w={load_p}e-6 l=5.13e-6 m=1
xloadn outn 0 cap_cmim w={load_n}e-6 l=5.13e-6 m=1

{start}
{nodeset}
.options method=trap klu
{convergence}
.control
* Keep ngspice's transient operating point short: its default of 10 us on an oscillator stalls
optran 1 1 1 100p 4n 0
set wr_singlescale
set wr_vecnames
save {saved}
{runs}
.endc
.end
"""


def node(name):
    return None if name == "0" else f"v({name})"


def devices():
    """Every core, tail, replica and bank device as (name, drain, gate, source, bulk)."""
    core = [("pair M1", "outp", "outn", "xvco.cs", "well"),
            ("pair M2", "outn", "outp", "xvco.cs", "well"),
            ("tail M3", "xvco.cs", "xvco.tailg", "vdd", "vdd"),
            ("replica tail", "ib0", "ib0", "vdd", "vdd"),
            ("replica CS tail", "csref", "xvco.tailg", "vdd", "vdd"),
            ("replica pair", "0", "0", "csref", "csref"),
            ("tail enable", "xvco.tailg", "en", "vdd", "vdd")]
    bank = []
    for bit in BITS:
        def n(kind):
            return f"{BANK}.{kind}{bit}"

        def g(kind):
            return f"xvco.{kind}{bit}"
        bank += [(f"bit {bit} switch", n("a"), g("bs"), n("n"), "0"),
                 (f"bit {bit} ground A", n("a"), g("g"), "0", "0"),
                 (f"bit {bit} ground N", n("n"), g("g"), "0", "0"),
                 (f"bit {bit} precharge A", "vdd", g("r"), n("a"), "0"),
                 (f"bit {bit} precharge N", "vdd", g("r"), n("n"), "0"),
                 (f"bit {bit} top-up A", n("a"), g("k"), f"{BANK}.vbk", "0"),
                 (f"bit {bit} top-up N", n("n"), g("k"), f"{BANK}.vbk", "0"),
                 (f"bit {bit} bias", n("h"), g("bn"), f"{BANK}.vbk", "0"),
                 (f"bit {bit} bias ground", n("h"), g("g"), "0", "0")]
    return core + bank


def stress_nodes():
    """Nodes that the oxide figures read, so that the deck saves them."""
    names = {name for _, *terminals in devices() for name in terminals if name != "0"}
    return sorted(names)


def oxide_stress(data, start=None, stop=None):
    """Largest |Vgs|, |Vgd| or |Vgb| of any device in [start, stop], and the device and terminal pair."""
    mask = inside(data, start, stop)
    worst, label = -1.0, None
    for name, drain, gate, source, bulk in devices():
        for terminal, other in (("gs", source), ("gd", drain), ("gb", bulk)):
            if gate == "0" and other == "0":
                continue
            a = data[f"v({gate})"][mask] if gate != "0" else 0.0
            b = data[f"v({other})"][mask] if other != "0" else 0.0
            value = float(np.max(np.abs(a - b)))
            if value > worst:
                worst, label = value, f"{name} V{terminal}"
    return worst, label


def columns():
    nodes = SIGNALS + STATE + [name for name in stress_nodes() if name not in SIGNALS + STATE]
    return ["time"] + [f"v({name})" for name in nodes] + ["i(vvdd)", TAIL_CURRENT, COIL_CURRENT]


def level(code, bit, vdd):
    """Inverter input that sets or clears a bank bit: low sets it."""
    return 0.0 if (code >> bit) & 1 else vdd


def held_bits(code, supply_net="vaux"):
    """Kit tie cells that hold the bank bits b0 to b5 at a code, for vco_held."""
    return "\n".join(f"xb{bit} b{bit} {supply_net} 0 {'sg13g2_tiehi' if (code >> bit) & 1 else 'sg13g2_tielo'}"
                     for bit in BITS)


def vco_instance(nets, held=True):
    """The VCO level on the bench's nets and bits: vco_held on tied bits, or vco with its sequencer."""
    return f"xvco {nets} " + " ".join(f"b{bit}" for bit in BITS) + (" vco_held" if held else " vco")


def stepped_bits(codes, times, vdd):
    """PWL sources for the bank bits, each through a kit inverter."""
    lines = []
    for bit in BITS:
        points = [f"0 {level(codes[0], bit, vdd)}"]
        for previous, code, at in zip(codes[:-1], codes[1:], times[1:]):
            points.append(f"{at:.4e} {level(previous, bit, vdd)} {at + 30e-12:.4e} {level(code, bit, vdd)}")
        lines.append(f"vb{bit} bsrc{bit} 0 pwl({' '.join(points)})")
        lines.append(f"xb{bit} b{bit} bsrc{bit} vaux 0 sg13g2_inv_1")
    return "\n".join(lines)


def start_lines(state, well):
    """Coil current and slow nodes of a settled run, set at a zero crossing of the swing."""
    values = {"well": well + state["well_offset"], "xlpf.zero": well}
    values.update(state["nodes"])
    ic = " ".join(f"v({name})={value:.6f}" for name, value in values.items())
    return "\n".join(["* Coil current of the settled swing, released as the run starts",
                      f"ikick outp outn pwl(0 {-state['coil']:.6e} {KICK_RELEASE:.4e} 0)",
                      f".ic {ic}"])


def nodeset_lines(values):
    """An operating point of the same corner as the first guess, in short lines."""
    if not values:
        return ""
    items = [f"v({name})={value:.6g}" for name, value in sorted(values.items())]
    return "\n".join(".nodeset " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8))


def deck(title, well, vdd, code, start, runs, supply=None, enable="0", nodeset=None, mismatch=0.0, extra="",
         saved_extra=(), stepped=None):
    """A VCO deck on a held bank code, or with stepped (the bits' PWL lines) through the sequencer."""
    supply = vdd if supply is None else supply
    held = stepped is None
    saved = " ".join(columns()[1:] + list(saved_extra))
    includes = spice.include_lines("spice/coil.spice", "spice/vco.spice", *lpf_include())
    bits = held_bits(code) if held else stepped
    vco = vco_instance("vdd 0 en ib0 vref well outp outn csref", held)
    return DECK.format(title=title, includes=includes, vdd=vdd, supply=supply, enable=enable, bits=bits, vco=vco,
                       well=well, feed=FEED, load_p=f"{5.13 * (1 + mismatch):.4f}", load_n="5.13",
                       start=start + ("\n" + extra if extra else ""), nodeset=nodeset_lines(nodeset or {}),
                       saved=saved, runs=runs, convergence="{convergence}")


def lpf_include():
    """Nothing to add: the loop filter must come with the bench's cells, in its netlist or in a file that
    its header includes."""
    header, netlist, _ = spice.environment()
    texts = [netlist.read_text()]
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip('"'))
            if path.suffix == ".spice" and path.is_file():
                texts.append(path.read_text())
    if not any(re.search(r"^\.subckt\s+lpf\b", text, re.I | re.M) for text in texts):
        raise spice.SimulationError(f"neither {netlist} nor the files that {header} includes hold an lpf cell, "
                                    "which drives WELL")
    return ()


def transient(name, stop, step=MAX_STEP, before=""):
    """Control lines of one transient that writes its waveforms."""
    vectors = " ".join(columns()[1:])
    return "\n".join(line for line in [before, f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                                       f"wrdata {name}.txt {vectors}", "destroy all"] if line)


def run(workdir, name, text, priority=spice.SHORT):
    """Run a deck and return its log."""
    def clean(setting):
        return text.replace("{convergence}", setting)

    log, _, _ = spice.run_retried(clean, workdir, name, CONVERGENCE, "vco", refuse=spice.transient_fallback,
                                  priority=priority)
    return log


def read(workdir, name):
    return spice.read_table(Path(workdir) / f"{name}.txt", columns())


def inside(data, start=None, stop=None):
    time_points = data["time"]
    mask = np.ones(time_points.size, bool)
    if start is not None:
        mask &= time_points >= start
    if stop is not None:
        mask &= time_points <= stop
    if not mask.any():
        raise ValueError(f"no samples in [{start}, {stop}]")
    return mask


def forward_bias(data, vdd, start=None, stop=None):
    """Largest forward bias of a p+ node in WELL or a bank n+ node, at the instantaneous WELL.

    The pair's drains and sources are the p+ nodes in WELL. The bank's n+ nodes are the switch
    and bias nodes and VBK. The switch gates count too, because their drivers' p+ drains sit
    in the cell's n-well at VDD and the gate is pushed above VDD when a bit clears.
    """
    mask = inside(data, start, stop)
    well = data["v(well)"][mask]
    drains = np.maximum(data["v(outp)"][mask], data["v(outn)"][mask]) - well
    source = data["v(xvco.cs)"][mask] - well
    bank = -np.min([data[f"v({name})"][mask] for name in FORWARD_N], axis=0)
    gates_high = np.max([data[f"v({name})"][mask] for name in GATES], axis=0) - vdd
    gates_low = -np.min([data[f"v({name})"][mask] for name in GATES], axis=0)
    return float(max(drains.max(), source.max(), bank.max(), gates_high.max(), gates_low.max()))


def settled_frequency(data, start, stop, run_name):
    """Frequency of a window whose two halves agree within HALVES_PPM, or a failure naming the run."""
    diff = data["v(outp)"] - data["v(outn)"]
    whole, early, late = measure.frequency_halves(data["time"], diff, 0.0, start, stop)
    drift = abs(late - early) / whole * 1e6
    if drift > HALVES_PPM:
        raise spice.SimulationError(f"{run_name}: the halves of the window [{start * 1e9:.3f}, {stop * 1e9:.3f}] ns "
                                    f"differ by {drift:.0f} ppm ({early / 1e9:.6f} and {late / 1e9:.6f} GHz), "
                                    f"more than {HALVES_PPM:.0f} ppm: not settled")
    return whole, drift


def window_figures(data, start, stop, vdd, frequency=True, mismatch=False):
    """Figures of a window. The bias must have settled: VREF inside VREF_RANGE, or, in a run with the kit's
    mismatch, whose bandgap may sit outside it, the same within VREF_DRIFT over both halves of the window."""
    mask = inside(data, start, stop)
    diff = data["v(outp)"] - data["v(outn)"]
    single = np.maximum(np.abs(data["v(outp)"][mask]), np.abs(data["v(outn)"][mask]))
    vref = float(np.mean(data["v(vref)"][mask]))
    if mismatch:
        middle = 0.5 * (start + stop)
        halves = [float(np.mean(data["v(vref)"][inside(data, *span)])) for span in ((start, middle), (middle, stop))]
        if abs(halves[1] - halves[0]) > VREF_DRIFT:
            raise ValueError(f"VREF moves from {halves[0]:.4f} to {halves[1]:.4f} V over [{start:.3g}, {stop:.3g}] s: "
                             "the bias has not settled")
    elif not VREF_RANGE[0] <= vref <= VREF_RANGE[1]:
        raise ValueError(f"VREF {vref:.3f} V in [{start:.3g}, {stop:.3g}] s: the bias has not settled")
    figures = {"frequency": measure.frequency(data["time"], diff, 0.0, start, stop) if frequency else None,
               "power": -float(np.mean(data["i(vvdd)"][mask])) * vdd,
               "tail_ma": float(np.mean(np.abs(data[TAIL_CURRENT][mask]))) * 1e3,
               "cs_max": float(data["v(xvco.cs)"][mask].max()),
               "cs_min": float(data["v(xvco.cs)"][mask].min()),
               "swing_diff": float(np.max(np.abs(diff[mask]))),
               "swing_single": float(single.max()),
               "vref": vref}
    return figures


def band_row(data, band, well, vdd, settle, dwell, run_name, windowed=True, mismatch=False):
    """Figures of one band from its own transient: settled frequency, junctions, oxide, CS and power."""
    stop = data["time"][-1]
    row = {"band": band, "well": well}
    row.update(window_figures(data, settle, stop, vdd, frequency=False, mismatch=mismatch))
    if windowed:
        row["frequency"], row["halves_ppm"] = settled_frequency(data, stop - dwell, stop, f"{run_name} band {band}")
        diff = data["v(outp)"] - data["v(outn)"]
        row["swing_median"] = peak_swing(data["time"], diff, stop - dwell, stop)
        row["well_error"] = period_mean(data, "v(well)", stop - dwell, stop) - well
    row["forward"] = forward_bias(data, vdd, settle, stop)
    row["stress"], row["stress_device"] = oxide_stress(data, settle, stop)
    return row


def state_of(data, well, ratio=None):
    """Settled state at the last rising zero crossing of the swing, for the next runs of the well."""
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    crossing = measure.crossings(t, diff, 0.0, "rise")
    crossing = crossing[crossing <= t[-1] - MAX_STEP]
    if crossing.size < 8:
        raise ValueError(f"the reference run at well {well} V does not oscillate")
    at = crossing[-1]

    def value(name):
        return float(np.interp(at, t, data[name]))

    # CSD sits on a divider of CS behind a slow filter, so set it to the divider's share of the
    # settled mean of CS, the ratio taken from the operating point
    last = inside(data, crossing[-5], at)
    if ratio is None:
        ratio = data["v(xvco.xbias.csd)"][0] / data["v(xvco.cs)"][0]
    cs_mean = float(np.mean(data["v(xvco.cs)"][last]))

    offset = well_jump(t, data["v(well)"], crossing, data["v(well)"][0])
    return {"coil": value(COIL_CURRENT), "well_offset": -offset, "ratio": ratio,
            "nodes": {"xvco.cs": value("v(xvco.cs)"), "xvco.xbias.csd": ratio * cs_mean},
            "swing": peak_swing(t, diff, crossing[-9], at)}


def well_jump(t, well, crossings, start):
    """Step of the mean WELL over the first whole period, against its operating point.

    The junctions rectify the swing, so the mean WELL jumps as the swing starts and then decays
    through R1 towards the level held on C1. Starting the next runs this far below the target
    puts their mean WELL near it from the first period.
    """
    edges = crossings[crossings > 0][:2]
    if edges.size < 2:
        raise ValueError("no whole period to take the step of WELL from")
    mask = inside({"time": t}, edges[0], edges[1])
    return float(np.mean(well[mask]) - start)


def period_mean(data, name, start, stop):
    """Time average of a node over the whole periods of the swing in [start, stop]."""
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    mask = inside(data, start, stop)
    edges = measure.crossings(t[mask], diff[mask], 0.0, "rise")
    if edges.size < 3:
        raise ValueError(f"fewer than two whole periods in [{start}, {stop}] to average {name} over")
    grid = np.linspace(edges[0], edges[-1], 64 * (edges.size - 1) + 1)
    return float(np.mean(np.interp(grid, t, data[name])[:-1]))


def start_and_settled(data):
    """Swing and mean CS and WELL over the first three periods and over the last WINDOW of a run."""
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    edges = measure.crossings(t, diff, 0.0, "rise")
    if edges.size < 5:
        raise ValueError("fewer than four whole periods to take the start of the run from")
    spans = {"early": (0.0, edges[3] + MAX_STEP), "late": (t[-1] - WINDOW, t[-1])}
    result = []
    for start, stop in spans.values():
        figures = {name: period_mean(data, name, start, stop) for name in ("v(xvco.cs)", "v(well)")}
        figures["swing"] = peak_swing(t, diff, start, stop)
        result.append(figures)
    return result


def peak_swing(t, diff, start, stop):
    """Median peak of the differential swing over the half cycles in [start, stop]."""
    mask = inside({"time": t}, start, stop)
    times = measure.crossings(t[mask], diff[mask], 0.0, "both")
    index = np.searchsorted(t, times)
    peaks = [np.max(np.abs(diff[a:b])) for a, b in zip(index[:-1], index[1:]) if b > a]
    if len(peaks) < 4:
        raise ValueError("fewer than four half cycles to take the swing from")
    return float(np.median(peaks))


def guess_state(well):
    return {"coil": KICK_GUESS, "well_offset": 0.0, "nodes": {}}


def read_nodeset(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value and "#" not in name and "(" not in name:
            values[name.strip()] = float(value)
    if not values:
        raise spice.SimulationError(f"{path} holds no node voltages")
    return values


def operating_point(workdir, vdd, well, code):
    """Node voltages of one operating point, the first guess of every later run at the corner."""
    name = f"op_w{int(round(well * 1000))}"
    runs = "\n".join(["save all", "op", "set width=400", f"print line all > {name}.txt"])
    text = deck(f"well {well} V, band {code}, operating point", well, vdd, code,
                start_lines(guess_state(well), well), runs)
    run(workdir, name, text, spice.LONG)
    return read_nodeset(Path(workdir) / f"{name}.txt")


def reference(well, code, workdir, vdd, nodeset):
    """One band from a guessed start, then again from the state of the first run, so that the state
    carried over to the bands is the one they settle to."""
    name = f"reference_w{int(round(well * 1000))}_b{code:02d}"
    text = deck(f"well {well} V, band {code}, reference", well, vdd, code,
                start_lines(guess_state(well), well), transient(name, REFERENCE_SETTLE), nodeset=nodeset)
    began = time.time()
    run(workdir, name, text, spice.LONG)
    first = state_of(read(workdir, name), well)
    first["nodeset"] = nodeset

    # Repeat the band from that state, as every band run starts. A start from an operating point
    # does not land exactly on the state it was set to, so correct the next start by what this run
    # missed: the coil current by the ratio of the settled swing to the first swing, CS by the change
    # of its mean, and WELL by the error of its mean, which hardly moves within a run.
    again = f"{name}_again"
    text = deck(f"well {well} V, band {code}, reference from the first state", well, vdd, code,
                start_lines(first, well), transient(again, REFERENCE_AGAIN), nodeset=nodeset)
    run(workdir, again, text, spice.LONG)
    data = read(workdir, again)
    state = state_of(data, well, ratio=first["ratio"])
    early, late = start_and_settled(data)
    state["coil"] = first["coil"] * late["swing"] / early["swing"]
    state["nodes"]["xvco.cs"] = first["nodes"]["xvco.cs"] + late["v(xvco.cs)"] - early["v(xvco.cs)"]
    state["well_offset"] = first["well_offset"] - (late["v(well)"] - well)
    state["nodeset"] = nodeset

    # A first figure for choosing the bands that get a window, never reported
    diff = data["v(outp)"] - data["v(outn)"]
    frequency = measure.frequency(data["time"], diff, 0.0, REFERENCE_AGAIN - WINDOW, REFERENCE_AGAIN)
    print(f"vco: well {well:.2f} V, band {code} reference near {frequency / 1e9:.4f} GHz, "
          f"swing {state['swing']:.3f} V, WELL start {state['well_offset'] * 1e3:+.1f} mV, "
          f"done in {time.time() - began:.0f} s", flush=True)
    return frequency, state


def state_between(references, code):
    """The reference state interpolated to a band, linearly in the code."""
    codes = sorted(references)
    if len(codes) == 1:
        return references[codes[0]][1]
    low, high = references[codes[0]][1], references[codes[-1]][1]
    share = float(np.clip((code - codes[0]) / (codes[-1] - codes[0]), 0.0, 1.0))

    def mix(a, b):
        return a + share * (b - a)

    return {"coil": mix(low["coil"], high["coil"]), "well_offset": mix(low["well_offset"], high["well_offset"]),
            "nodes": {name: mix(value, high["nodes"][name]) for name, value in low["nodes"].items()},
            "swing": mix(low["swing"], high["swing"]), "nodeset": low["nodeset"]}


def run_band(well, code, window, state, workdir, vdd, mismatch=False):
    """One band at a fixed well voltage from the settled state, with a frequency window or a short look."""
    name = f"band_w{int(round(well * 1000))}_b{code:02d}"
    dwell, settle = (window, WINDOW_SETTLE) if window else (LOOK, SETTLE)
    text = deck(f"well {well} V, band {code}", well, vdd, code, start_lines(state, well),
                transient(name, settle + dwell), nodeset=state["nodeset"])
    run(workdir, name, text)
    return band_row(read(workdir, name), code, well, vdd, settle, dwell, name, bool(window), mismatch)


def sweep(bands, wells, workdir, processes=None, extra=None):
    """Frequency, forward bias, oxide stress, CS, tail current and power for every band and well.

    extra is an optional function of (workdir, vdd) run in the same pool, whose result is returned
    beside the rows. The slot pool sets how many runs go at once, so processes is unused.
    """
    rows, _, side_result = measured(bands, wells, workdir, extra=extra)
    return (rows, side_result) if extra else rows


def measured(bands, wells, workdir, extra=None, windowed=None, first=None):
    """Rows of every band and well, the reference runs' rows and states, and the result of extra.

    Each well has reference runs from a guessed state, and every band starts from their state
    interpolated to its code. windowed(references) maps the bands that get a frequency window to the
    window's length; the rest get junction, oxide and CS figures only. first lists the reference bands.
    """
    spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    bands = sorted(set(bands))
    if first is None:
        first = [bands[0], bands[-1]] if bands[-1] - bands[0] > REFERENCE_SPAN else [bands[len(bands) // 2]]
    with ThreadPoolExecutor(max_workers=16) as pool:
        side = pool.submit(extra, workdir, vdd) if extra else None
        nodeset = operating_point(workdir, vdd, wells[0], first[0])
        futures = {(well, code): pool.submit(reference, well, code, workdir, vdd, nodeset)
                   for well in wells for code in first}
        references = {well: {code: futures[(well, code)].result() for code in first} for well in wells}
        chosen = {code: WINDOW for code in bands} if windowed is None else windowed(references)
        print(f"vco: {len(bands)} bands x {len(wells)} well voltages, {len(set(chosen) & set(bands))} bands "
              f"with a frequency window", flush=True)
        jobs = [pool.submit(run_band, well, code, chosen.get(code), state_between(references[well], code),
                            workdir, vdd)
                for well in wells for code in bands]
        rows = []
        for well in wells:
            done = [job.result() for job in jobs[:len(bands)]]
            jobs = jobs[len(bands):]
            worst = max(done, key=lambda row: row["stress"])
            print(f"vco: well {well:.2f} V, {len(done)} bands done, oxide {worst['stress']:.3f} V "
                  f"({worst['stress_device']}), forward {max(row['forward'] for row in done):.3f} V", flush=True)
            rows += done
        side_result = side.result() if side else None
    rows.sort(key=lambda row: (row["band"], row["well"]))
    return rows, references, side_result


def predicted_serving(references):
    """Bands that may serve the target range, from 1/f^2 between the first and last band of each end well."""
    low_well, high_well = min(references), max(references)

    def law(well):
        rows = {code: frequency for code, (frequency, _) in references[well].items()}
        if set(rows) != {0, 63}:
            raise ValueError(f"the reference run at {well} V must measure bands 0 and 63")
        every = np.arange(64)
        return np.interp(every, [0, 63], [rows[0] ** -2, rows[63] ** -2]) ** -0.5

    low, high = law(low_well), law(high_well)
    found = [band for band in range(64) if high[band] >= TARGET_HZ[0] and low[band] <= TARGET_HZ[1]]
    if not found:
        raise ValueError("no band is predicted to serve the target range")

    # Size each window for whole periods at the band's lowest frequency
    chosen = set(range(max(0, found[0] - MARGIN), min(63, found[-1] + MARGIN) + 1)) | {0, 63}
    return {band: min(WINDOW, WINDOW_PERIODS / low[band]) for band in sorted(chosen)}


def table(rows):
    """Frequency against well voltage for each band with a window at every well."""
    wells = sorted({row["well"] for row in rows})
    measured = {}
    for row in rows:
        if row["frequency"] is not None:
            measured.setdefault(row["band"], {})[row["well"]] = row["frequency"]
    bands = sorted(band for band, values in measured.items() if len(values) == len(wells))
    grid = np.array([[measured[band][well] for well in wells] for band in bands])
    return bands, np.array(wells), grid


def serving(bands, wells, grid):
    """Bands whose well range reaches into the target range."""
    low = grid[:, 0]
    high = grid[:, -1]
    if np.any(high <= low):
        worst = bands[int(np.argmin(high - low))]
        raise ValueError(f"band {worst} does not rise with the well voltage")
    return [index for index in range(len(bands))
            if high[index] >= TARGET_HZ[0] and low[index] <= TARGET_HZ[1]]


def step_ratio(bands, grid, used):
    """Largest bank step over the median ordinary step, over the serving bands and every well."""
    codes = [bands[index] for index in used]
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"the serving bands {codes[0]}-{codes[-1]} are not consecutive")
    ratios = []
    for column in range(grid.shape[1]):
        values = grid[used, column]
        if not np.isnan(values).any():
            ratios.append(measure.bank_step_ratio(codes, values))
    if not ratios:
        raise ValueError("no well voltage has every serving band")
    return max(ratios)


def check_coverage(bands, grid, used):
    """The windowed bands must run past the serving bands on both sides and fall with the code."""
    if bands[0] != 0 or bands[-1] != 63:
        raise ValueError("bands 0 and 63 must be measured at every well")
    for column in range(grid.shape[1]):
        if np.any(np.diff(grid[:, column]) >= 0):
            raise ValueError(f"the measured bands do not fall in frequency with the code at column {column}")
    codes = [bands[index] for index in used]
    for edge, outside in ((codes[0], codes[0] - 1), (codes[-1], codes[-1] + 1)):
        if 0 <= outside <= 63 and outside not in bands:
            raise ValueError(f"serving band {edge} is next to band {outside}, which had no window: "
                             f"widen the predicted serving bands")


def figures(rows, side):
    """Figures of the sweep; side holds the clearing, start and preset results."""
    bands, wells, grid = table(rows)
    if wells[0] != min(WELLS) or wells[-1] != max(WELLS):
        raise ValueError(f"the sweep must reach {min(WELLS)} and {max(WELLS)} V")
    used = serving(bands, wells, grid)
    if len(used) < 2:
        raise ValueError(f"{len(used)} bands serve {TARGET_HZ[0] / 1e9}-{TARGET_HZ[1] / 1e9} GHz, need 2")
    check_coverage(bands, grid, used)
    result = {"f_low_ghz": grid[:, 0].min() / 1e9, "f_high_ghz": grid[:, -1].max() / 1e9}

    # Overlap of adjacent bands, as a share of the narrower one
    overlaps = []
    for index in used:
        if index + 1 in used and bands[index + 1] == bands[index] + 1:
            low = max(grid[index, 0], grid[index + 1, 0])
            high = min(grid[index, -1], grid[index + 1, -1])
            narrower = min(grid[index, -1] - grid[index, 0], grid[index + 1, -1] - grid[index + 1, 0])
            overlaps.append(100.0 * (high - low) / narrower)
    if not overlaps:
        raise ValueError("no two adjacent bands serve the target range")
    result["overlap_min_pct"] = min(overlaps)

    # Tuning of each band over the well range
    tuning = [100.0 * (grid[index, -1] - grid[index, 0]) / (0.5 * (grid[index, -1] + grid[index, 0]))
              for index in used]
    result["tune_min_pct"] = min(tuning)

    # Junctions and oxide over every band, the clearing bits and the start
    others = [run for run in (side.get("clear"), side.get("start"), side.get("preset")) if run]
    result["forward_max_v"] = max([row["forward"] for row in rows] + [run["forward"] for run in others])
    result["stress_max_v"] = max([row["stress"] for row in rows] + [run["stress"] for run in others])
    result["cs_max_v"] = max(row["cs_max"] for row in rows)
    result["cs_min_v"] = min(row["cs_min"] for row in rows)
    result["step_ratio_max"] = step_ratio(bands, grid, used)
    result["halves_max_ppm"] = max(row["halves_ppm"] for row in rows if row["frequency"] is not None)
    result["well_error_max_mv"] = 1e3 * max(abs(row["well_error"]) for row in rows if row["frequency"] is not None)

    # Preset: the band with 8 GHz nearest the middle of its range
    centres = [abs(CENTRE_HZ - 0.5 * (grid[index, 0] + grid[index, -1])) / (grid[index, -1] - grid[index, 0])
               for index in used]
    preset = used[int(np.argmin(centres))]
    if not grid[preset, 0] <= CENTRE_HZ <= grid[preset, -1]:
        raise ValueError(f"no band reaches {CENTRE_HZ / 1e9} GHz")
    result["preset_band"] = bands[preset]
    return result


def clearing(workdir, vdd, state):
    """Clear bits 5 and 0 with the VCO running at the lowest well voltage."""
    name = "clear"
    well = min(WELLS)
    bits = stepped_bits([CLEAR_FROM, CLEAR_TO], [0.0, CLEAR_AT], vdd)
    text = deck(f"well {well} V, bands {CLEAR_FROM} to {CLEAR_TO} while running", well, vdd, None,
                start_lines(state, well), transient(name, CLEAR_STOP), nodeset=state["nodeset"], stepped=bits)
    run(workdir, name, text)
    data = read(workdir, name)
    stress, device = oxide_stress(data, SETTLE)
    diff = data["v(outp)"] - data["v(outn)"]

    # Check that the VCO runs before and after the change
    measure.frequency(data["time"], diff, 0.0, SETTLE, CLEAR_AT)
    measure.frequency(data["time"], diff, 0.0, CLEAR_STOP - 1e-9, CLEAR_STOP)
    forward = forward_bias(data, vdd, CLEAR_AT, CLEAR_STOP)
    print(f"vco: bits 5 and 0 cleared while running, forward bias {forward:.3f} V, "
          f"oxide {stress:.3f} V ({device})", flush=True)
    return {"forward": forward, "stress": stress}


def preset_run(workdir, vdd, band, state):
    """The preset band at the middle of the well range."""
    name = "preset"
    well = round(0.5 * (min(WELLS) + max(WELLS)), 4)
    text = deck(f"well {well} V, band {band}", well, vdd, band, start_lines(state, well),
                transient(name, PRESET_SETTLE + WINDOW), nodeset=state["nodeset"])
    run(workdir, name, text)
    row = band_row(read(workdir, name), band, well, vdd, PRESET_SETTLE, WINDOW, name)
    print(f"vco: preset band {band} at well {well:.3f} V: {row['frequency'] / 1e9:.5f} GHz, "
          f"tail {row['tail_ma']:.3f} mA", flush=True)
    return row


def start(workdir, vdd, swing):
    """Start from EN with no initial condition, top band, highest well voltage."""
    name = "start"
    target = START_FRACTION * swing
    enable = f"pwl(0 {vdd} {START_EN_AT:.4e} {vdd} {START_EN_AT + 50e-12:.4e} 0)"
    extra = "* Swing for the stop condition\nbswing swing 0 v=v(outp)-v(outn)"
    runs = "\n".join([f"stop when v(swing) > {target:.4f}", f"stop when v(swing) < {-target:.4f}",
                      transient(name, START_STOP, step=START_STEP)])
    text = deck(f"well {START_WELL} V, band {START_BAND}, start from EN", START_WELL, vdd,
                START_BAND, ".ic v(xlpf.zero)={0} v(well)={0}".format(START_WELL), runs,
                enable=enable, mismatch=START_MISMATCH, extra=extra, saved_extra=["v(swing)"])
    run(workdir, name, text, spice.LONG)
    data = read(workdir, name)
    stress, device = oxide_stress(data, START_EN_AT)
    diff = data["v(outp)"] - data["v(outn)"]
    started = measure.reach_time(data["time"], diff, START_EN_AT, target)
    forward = forward_bias(data, vdd, START_EN_AT, data["time"][-1])
    print(f"vco: started from EN in {started * 1e9:.1f} ns to {target:.3f} V, forward bias {forward:.3f} V, "
          f"oxide {stress:.3f} V ({device})", flush=True)
    return {"start_ns": started * 1e9, "forward": forward, "stress": stress}


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "well_v", "frequency_hz"])
        for row in rows:
            if row["frequency"] is not None:
                writer.writerow([row["band"], f"{row['well']:.3f}", f"{row['frequency']:.6e}"])


def main():
    began = time.time()
    _, _, workdir = spice.environment()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    print(f"vco: corner {corner or '?'}, VDD {vdd} V, work in {workdir}", flush=True)

    # Every band at both ends of the well range, with a frequency window where a band may serve
    rows, references, _ = measured(BANDS, WELLS, workdir, windowed=predicted_serving, first=[0, 63])
    states = {well: {code: state for code, (_, state) in reference.items()} for well, reference in references.items()}
    write_table(rows, workdir / "vco_bands.csv")
    print(f"vco: table in {workdir / 'vco_bands.csv'}", flush=True)

    # Clearing bits, the preset band and the start beside each other
    side = {}
    result = figures(rows, {})
    with ThreadPoolExecutor(max_workers=3) as pool:
        clear = pool.submit(clearing, workdir, vdd, states[min(WELLS)][0])
        preset = pool.submit(preset_run, workdir, vdd, result["preset_band"],
                             state_between(references[max(WELLS)], result["preset_band"]))
        started = None
        if corner in START_CORNERS:
            swing = next(row["swing_median"] for row in rows if row["band"] == START_BAND and row["well"] == START_WELL)
            started = pool.submit(start, workdir, vdd, swing)
        side["clear"] = clear.result()
        nominal = preset.result()
        side["start"] = started.result() if started else None

    side["preset"] = nominal
    result = figures(rows, side)
    preset_band = result.pop("preset_band")
    result["power_mw"] = nominal["power"] * 1e3
    result["tail_ma"] = nominal["tail_ma"]
    result["swing_diff_peak_v"] = nominal["swing_diff"]
    result["swing_single_peak_v"] = nominal["swing_single"]
    result["vref_v"] = nominal["vref"]
    if side["start"]:
        result["start_ns"] = side["start"]["start_ns"]
    print(f"vco: preset band {preset_band}, done in {time.time() - began:.0f} s", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        spice.timed("vco", main)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"vco: failed: {error}", file=sys.stderr)
        sys.exit(1)
