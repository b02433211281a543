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

WELLS = (0.55, 0.6, 0.68, 0.85, 0.9)
EDGE_WELLS = (0.55, 0.9)
BANDS = tuple(range(64))
TARGET_HZ = (7.84e9, 8.16e9)
CENTRE_HZ = 8.0e9
KVCO_WELLS = (0.6, 0.85)
PROCESSES = int(os.environ.get("LISLE_PROCESSES", max(1, min(8, os.cpu_count() or 1))))
BANDS_A_CHUNK = 22

# At least 50 steps a cycle up to 9 GHz
MAX_STEP = 2.2e-12
START = 5e-9
SETTLE = 0.4e-9
WINDOW = 0.45e-9

# A bit's switch opens three delay cells after its bit clears, so each change waits for the
# slower chain of the large bits
CHANGE_SETTLE = (0.5e-9, 0.5e-9, 0.5e-9, 0.9e-9, 0.9e-9, 0.9e-9)

CLEAR_FROM = 33
CLEAR_TO = 0
CLEAR_AT = 9e-9
CLEAR_STOP = 20e-9

# Supply pushing: two supplies this far either side of the corner's
PUSH_STEP = 0.03
PUSH_STOP = 8e-9

# Start from EN with no kick: the load caps differ by 1 % so that the symmetric circuit has a
# differential mode to grow from, as mismatch gives it on silicon
START_CORNERS = ("ss_hot",)
START_BAND = 63
START_WELL = 0.9
START_EN_AT = 2e-9
START_STOP = 200e-9
START_STEP = 5e-12
START_MISMATCH = 0.01

# The initial kick jolts the tank for its first cycles, so junction and oxide figures skip them
SKIP = 2e-9

BITS = range(6)
BANK = "xvco.xbank"
FORWARD_N = [f"{BANK}.{kind}{bit}" for bit in BITS for kind in ("a", "n", "h")] + [f"{BANK}.vbk"]
GATES = [f"{BANK}.{kind}{bit}" for bit in BITS for kind in ("bs", "g", "r", "k", "bn")]
SIGNALS = ["outp", "outn", "well", "xvco.cs", "vref"] + FORWARD_N + GATES
TAIL_CURRENT = "@n.xvco.xcore.xm3.nsg13_lv_pmos[ids]"

# The operating point with the bandgap fails now and then for no change that matters. A run that
# fails, stalls or falls back on ngspice's transient operating point (which leaves the bandgap
# still starting) is repeated with the next of these settings.
CONVERGENCE = ("", ".options gminsteps=200",
               ".nodeset v(xbias.qa)=0.7 v(xbias.qb)=0.7 v(xbias.pgb)=0.7 v(xbias.vh)=0.3 v(vref)=0.6",
               ".options gmin=1e-10", ".options vntol=1e-5")
VREF_RANGE = (0.55, 0.65)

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

* Well from a source through the loop filter's shunt capacitor
vwell well_src 0 {well}
rwell well_src well 1k
xcwell well 0 cap_cmim w=17.2e-6 l=17.2e-6 m=1

xvco vdd 0 en ib0 vref well outp outn csref b0 b1 b2 b3 b4 b5 vco

* Divider input coupling caps as the load
xloadp outp 0 cap_cmim w={load_p}e-6 l=5.13e-6 m=1
xloadn outn 0 cap_cmim w={load_n}e-6 l=5.13e-6 m=1

{ic}
.options method=trap
{convergence}
.save all {tail}
.tran {step} {stop} 0 {step}
.control
* Keep ngspice's transient operating point short: its default of 10 us on an oscillator stalls
optran 1 1 1 100p 4n 0
run
{stress}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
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
        bank += [(f"bit {bit} switch", n("a"), n("bs"), n("n"), "0"),
                 (f"bit {bit} ground A", n("a"), n("g"), "0", "0"),
                 (f"bit {bit} ground N", n("n"), n("g"), "0", "0"),
                 (f"bit {bit} precharge A", "vdd", n("r"), n("a"), "0"),
                 (f"bit {bit} precharge N", "vdd", n("r"), n("n"), "0"),
                 (f"bit {bit} top-up A", n("a"), n("k"), f"{BANK}.vbk", "0"),
                 (f"bit {bit} top-up N", n("n"), n("k"), f"{BANK}.vbk", "0"),
                 (f"bit {bit} bias", n("h"), n("bn"), f"{BANK}.vbk", "0"),
                 (f"bit {bit} bias ground", n("h"), n("g"), "0", "0")]
    return core + bank


def stress_lines():
    """ngspice lines that print the largest |Vgs|, |Vgd| and |Vgb| of every device."""
    lines = [f"let keep = time ge {SKIP:.3e}"]
    names = {}
    for index, (name, drain, gate, source, bulk) in enumerate(devices()):
        for terminal, other in (("gs", source), ("gd", drain), ("gb", bulk)):
            a, b = node(gate), node(other)
            if a is None and b is None:
                continue
            expression = a if b is None else (f"-{b}" if a is None else f"{a}-{b}")
            key = f"stress{index}{terminal}"
            names[key] = f"{name} V{terminal}"
            lines.append(f"let {key} = vecmax(abs({expression}) * keep)")
            lines.append(f"echo {key} $&{key}")
    return "\n".join(lines), names


def read_stress(text, names):
    """The largest oxide voltage of a run and the device it is on."""
    found = dict(re.findall(r"^(stress\d+\w\w) (\S+)$", text, re.M))
    missing = sorted(set(names) - set(found))
    if missing:
        raise spice.SimulationError(f"no stress figure for {', '.join(names[key] for key in missing[:3])}")
    worst = max(found, key=lambda key: float(found[key]))
    return float(found[worst]), names[worst]


def bit_sources(codes, times, vdd):
    """PWL sources for the bank bits, each through a kit inverter."""
    lines = []
    for bit in BITS:
        points = []
        for index, (code, at) in enumerate(zip(codes, times)):

            # Drive the inverter input low to set the bit
            level = 0.0 if (code >> bit) & 1 else vdd
            if index == 0:
                points.append(f"0 {level}")
            else:
                previous = 0.0 if (codes[index - 1] >> bit) & 1 else vdd
                points.append(f"{at:.4e} {previous} {at + 30e-12:.4e} {level}")
        lines.append(f"vb{bit} bsrc{bit} 0 pwl({' '.join(points)})")
        lines.append(f"xb{bit} b{bit} bsrc{bit} vaux 0 sg13g2_inv_1")
    return "\n".join(lines)


def deck(name, well, codes, times, stop, vdd, supply=None, enable_at=None, step=MAX_STEP, mismatch=0.0):
    """A transient of the VCO stepping through codes at the given times."""
    supply = vdd if supply is None else supply
    stress, _ = stress_lines()
    vectors = " ".join([f"v({signal})" for signal in SIGNALS] + ["i(vvdd)", TAIL_CURRENT])
    if enable_at is None:
        enable, ic = "0", ".ic v(outp)=0.05 v(outn)=-0.05"
    else:
        enable, ic = f"pwl(0 {supply} {enable_at:.4e} {supply} {enable_at + 50e-12:.4e} 0)", ""
    title = f"well {well} V, {len(codes)} bands from {codes[0]}"
    return DECK.format(title=title, includes=spice.include_lines("spice/coil.spice", "spice/vco.spice"),
                       vdd=vdd, supply=supply, enable=enable, bits=bit_sources(codes, times, supply),
                       well=well, load_p=f"{5.13 * (1 + mismatch):.4f}", load_n="5.13", ic=ic,
                       tail=TAIL_CURRENT, step=step, stop=stop, stress=stress, name=name, vectors=vectors,
                       convergence="{convergence}")


def run(workdir, name, text):
    """Run a deck and return its waveforms and its largest oxide voltage."""
    def clean(setting):
        return text.replace("{convergence}", setting)

    log, _, _ = spice.run_retried(clean, workdir, name, CONVERGENCE, "vco", refuse=spice.transient_fallback)
    columns = ["time"] + [f"v({signal})" for signal in SIGNALS] + ["i(vvdd)", TAIL_CURRENT]
    data = spice.read_table(Path(workdir) / f"{name}.txt", columns)
    return data, read_stress(log, stress_lines()[1])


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


def gray(count):
    return [index ^ (index >> 1) for index in range(count)]


def schedule(codes):
    """Start time of each band and the end of its measuring window."""
    starts, ends = [], []
    at = START - SETTLE
    for index, code in enumerate(codes):
        settle = SETTLE
        if index:
            changed = codes[index - 1] ^ code
            if changed:
                settle += CHANGE_SETTLE[changed.bit_length() - 1]
        starts.append(at)
        at += settle + WINDOW
        ends.append(at)
    return starts, ends


def window_figures(data, start, stop, vdd):
    mask = inside(data, start, stop)
    diff = data["v(outp)"] - data["v(outn)"]
    single = np.maximum(np.abs(data["v(outp)"][mask]), np.abs(data["v(outn)"][mask]))
    vref = float(np.mean(data["v(vref)"][mask]))
    if not VREF_RANGE[0] <= vref <= VREF_RANGE[1]:
        raise ValueError(f"VREF {vref:.3f} V in [{start:.3g}, {stop:.3g}] s: the bias has not settled")
    return {"frequency": measure.frequency(data["time"], diff, 0.0, start, stop),
            "power": -float(np.mean(data["i(vvdd)"][mask])) * vdd,
            "tail_ma": float(np.mean(np.abs(data[TAIL_CURRENT][mask]))) * 1e3,
            "cs_max": float(data["v(xvco.cs)"][mask].max()),
            "cs_min": float(data["v(xvco.cs)"][mask].min()),
            "swing_diff": float(np.max(np.abs(diff[mask]))),
            "swing_single": float(single.max()),
            "vref": vref}


def run_chunk(well, codes, workdir, vdd):
    """One transient at a fixed well voltage, stepping through the given bands."""
    name = f"sweep_w{int(round(well * 1000))}_b{codes[0]:02d}"
    starts, ends = schedule(codes)
    stop = ends[-1] + 20e-12
    began = time.time()
    data, (stress, device) = run(workdir, name, deck(name, well, codes, [0.0] + starts[1:], stop, vdd))
    rows = []
    for index, code in enumerate(codes):
        row = {"band": code, "well": well}
        row.update(window_figures(data, ends[index] - WINDOW, ends[index], vdd))
        row["forward"] = forward_bias(data, vdd, SKIP if index == 0 else starts[index], ends[index])
        row["stress"] = stress
        row["stress_device"] = device
        rows.append(row)
    print(f"vco: well {well:.2f} V, {len(codes)} bands from {codes[0]} done in {time.time() - began:.0f} s, "
          f"oxide {stress:.3f} V ({device})", flush=True)
    return rows


def sweep(bands, wells, workdir, processes=PROCESSES, extra=None):
    """Frequency, forward bias, oxide stress, CS, tail current and power for every band and well.

    extra is an optional function of (workdir, vdd) run in the same pool, whose
    result is returned beside the rows.
    """
    spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Step in Gray order so that one bit changes at a time
    order = {code: index for index, code in enumerate(gray(64))}
    bands = sorted(bands, key=lambda code: order[code])
    count = max(1, round(len(bands) / BANDS_A_CHUNK))
    chunks = [chunk.tolist() for chunk in np.array_split(bands, count) if len(chunk)]
    jobs = [(well, chunk) for well in wells for chunk in chunks]
    print(f"vco: {len(jobs)} transients, {len(bands)} bands x {len(wells)} well voltages, "
          f"{processes} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=processes) as pool:
        side = pool.submit(extra, workdir, vdd) if extra else None
        futures = [pool.submit(run_chunk, well, chunk, workdir, vdd) for well, chunk in jobs]
        rows = [row for future in futures for row in future.result()]
        side_result = side.result() if side else None
    rows.sort(key=lambda row: (row["band"], row["well"]))
    return (rows, side_result) if extra else rows


def clearing(workdir, vdd):
    """Clear bits 5 and 0 with the VCO running at the lowest well voltage."""
    name = "clear"
    well = min(WELLS)
    data, (stress, device) = run(workdir, name, deck(name, well, [CLEAR_FROM, CLEAR_TO], [0.0, CLEAR_AT],
                                                     CLEAR_STOP, vdd))
    diff = data["v(outp)"] - data["v(outn)"]

    # Check that the VCO runs before and after the change
    measure.frequency(data["time"], diff, 0.0, CLEAR_AT - 2e-9, CLEAR_AT)
    measure.frequency(data["time"], diff, 0.0, CLEAR_STOP - 2e-9, CLEAR_STOP)
    forward = forward_bias(data, vdd, CLEAR_AT, CLEAR_STOP)
    print(f"vco: bits 5 and 0 cleared while running, forward bias {forward:.3f} V, "
          f"oxide {stress:.3f} V ({device})", flush=True)
    return {"forward": forward, "stress": stress}


def pushing(workdir, vdd, band, well):
    """Frequency change with the VCO supply, in the given band and well voltage."""
    frequencies = []
    for supply in (vdd - PUSH_STEP, vdd + PUSH_STEP):
        name = f"push_{int(round(supply * 1000))}"
        text = deck(name, well, [band], [0.0], PUSH_STOP, supply, supply=vdd)
        data, _ = run(workdir, name, text)
        diff = data["v(outp)"] - data["v(outn)"]
        frequencies.append(measure.frequency(data["time"], diff, 0.0, PUSH_STOP - 2e-9, PUSH_STOP))
    slope = (frequencies[1] - frequencies[0]) / (2 * PUSH_STEP) / 1e6
    print(f"vco: band {band}, well {well:.3f} V: {frequencies[0] / 1e9:.5f} GHz at {vdd - PUSH_STEP:.2f} V, "
          f"{frequencies[1] / 1e9:.5f} GHz at {vdd + PUSH_STEP:.2f} V", flush=True)
    return slope


def start(workdir, vdd):
    """Start from EN with no initial condition, top band, highest well voltage."""
    name = "start"
    text = deck(name, START_WELL, [START_BAND], [0.0], START_STOP, vdd, enable_at=START_EN_AT,
                step=START_STEP, mismatch=START_MISMATCH)
    data, (stress, device) = run(workdir, name, text)
    diff = data["v(outp)"] - data["v(outn)"]
    started = measure.start_time(data["time"], diff, START_EN_AT, START_STOP - 5e-9)
    forward = forward_bias(data, vdd, START_EN_AT, START_STOP)
    print(f"vco: started from EN in {started * 1e9:.1f} ns, forward bias {forward:.3f} V, "
          f"oxide {stress:.3f} V ({device})", flush=True)
    return {"start_ns": started * 1e9, "forward": forward, "stress": stress}


def side_runs(workdir, vdd):
    """Runs beside the sweep: clearing bits, and the start at the corners that need it."""
    corner = os.environ.get("SIGNOFF_CORNER", "")
    clear = clearing(workdir, vdd)
    return clear, start(workdir, vdd) if corner in START_CORNERS else None


def table(rows):
    """Frequency against well voltage for each band, NaN where a band was not run at a well."""
    bands = sorted({row["band"] for row in rows})
    wells = sorted({row["well"] for row in rows})
    grid = np.full((len(bands), len(wells)), np.nan)
    for row in rows:
        grid[bands.index(row["band"]), wells.index(row["well"])] = row["frequency"]
    if np.isnan(grid[:, 0]).any() or np.isnan(grid[:, -1]).any():
        raise ValueError("the sweep left a band without a frequency at an end of the well range")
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


def figures(rows, side):
    """Figures of the sweep; side holds the clearing, start and pushing results."""
    bands, wells, grid = table(rows)
    if wells[0] != min(WELLS) or wells[-1] != max(WELLS):
        raise ValueError(f"the sweep must reach {min(WELLS)} and {max(WELLS)} V")
    used = serving(bands, wells, grid)
    if len(used) < 2:
        raise ValueError(f"{len(used)} bands serve {TARGET_HZ[0] / 1e9}-{TARGET_HZ[1] / 1e9} GHz, need 2")
    if np.isnan(grid[used]).any():
        raise ValueError("a serving band lacks a well voltage")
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

    # Junctions and oxide over the sweep, the clearing bits and the start
    others = [run for run in (side.get("clear"), side.get("start")) if run]
    result["forward_max_v"] = max([row["forward"] for row in rows] + [run["forward"] for run in others])
    result["stress_max_v"] = max([row["stress"] for row in rows] + [run["stress"] for run in others])
    result["cs_max_v"] = max(row["cs_max"] for row in rows)
    result["cs_min_v"] = min(row["cs_min"] for row in rows)

    # Preset: mid-frequency well voltage of the band with 8 GHz nearest its middle
    centres = [abs(CENTRE_HZ - 0.5 * (grid[index, 0] + grid[index, -1])) / (grid[index, -1] - grid[index, 0])
               for index in used]
    preset = used[int(np.argmin(centres))]
    if not grid[preset, 0] <= CENTRE_HZ <= grid[preset, -1]:
        raise ValueError(f"no band reaches {CENTRE_HZ / 1e9} GHz")
    curve = grid[preset]
    if np.any(np.diff(curve) <= 0):
        raise ValueError(f"band {bands[preset]} is not monotonic in the well voltage")
    result["preset_well_v"] = float(np.interp(0.5 * (curve[0] + curve[-1]), curve, wells))
    result["preset_band"] = bands[preset]

    # Gain over the lock window of the well voltage
    within = [index for index, well in enumerate(wells) if KVCO_WELLS[0] - 1e-9 <= well <= KVCO_WELLS[1] + 1e-9]
    slopes = [(grid[index, b] - grid[index, a]) / (wells[b] - wells[a]) / 1e6
              for index in used for a, b in zip(within[:-1], within[1:])]
    result["kvco_max_mhz_per_v"] = max(slopes)
    result["kvco_min_mhz_per_v"] = min(slopes)
    result["step_ratio_max"] = step_ratio(bands, grid, used)

    # Power, tail current and swing in the preset band nearest the preset well voltage
    nearest = min((row for row in rows if row["band"] == bands[preset]),
                  key=lambda row: abs(row["well"] - result["preset_well_v"]))
    result["power_mw"] = nearest["power"] * 1e3
    result["tail_ma"] = nearest["tail_ma"]
    result["swing_diff_peak_v"] = nearest["swing_diff"]
    result["swing_single_peak_v"] = nearest["swing_single"]
    result["vref_v"] = nearest["vref"]
    return result


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "well_v", "frequency_hz"])
        for row in rows:
            writer.writerow([row["band"], f"{row['well']:.3f}", f"{row['frequency']:.6e}"])


def main():
    began = time.time()
    _, _, workdir = spice.environment()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"vco: corner {os.environ.get('SIGNOFF_CORNER', '?')}, VDD {vdd} V, work in {workdir}", flush=True)

    # Every band at the ends of the well range, beside the clearing and start runs
    rows, (clear, started) = sweep(BANDS, EDGE_WELLS, workdir, PROCESSES, extra=side_runs)

    # The inner well voltages only in the bands that can serve the target range
    bands, wells, grid = table(rows)
    used = [bands[index] for index in serving(bands, wells, grid)]
    if not used:
        raise ValueError("no band serves the target range")
    used = list(range(max(0, used[0] - 1), min(63, used[-1] + 1) + 1))
    inner = [well for well in WELLS if well not in EDGE_WELLS]
    print(f"vco: bands {used[0]}-{used[-1]} serve {TARGET_HZ[0] / 1e9}-{TARGET_HZ[1] / 1e9} GHz", flush=True)
    rows += sweep(used, inner, workdir, PROCESSES)
    rows.sort(key=lambda row: (row["band"], row["well"]))

    write_table(rows, workdir / "vco_bands.csv")
    print(f"vco: table in {workdir / 'vco_bands.csv'}", flush=True)
    side = {"clear": clear, "start": started}
    result = figures(rows, side)
    preset_band = result.pop("preset_band")
    result["pushing_mhz_per_v"] = pushing(workdir, vdd, preset_band, result["preset_well_v"])
    if started:
        result["start_ns"] = started["start_ns"]
    print(f"vco: preset band {preset_band}, sweep done in {time.time() - began:.0f} s", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        spice.timed("vco", main)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"vco: failed: {error}", file=sys.stderr)
        sys.exit(1)
