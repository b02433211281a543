# VCO bench

import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lisle import measure, spice  # noqa: E402

WELLS = (0.55, 0.6, 0.68, 0.85, 0.9)
BANDS = tuple(range(64))
TARGET_HZ = (7.84e9, 8.16e9)
CENTRE_HZ = 8.0e9
KVCO_WELLS = (0.6, 0.85)
PROCESSES = max(1, min(8, os.cpu_count() or 1))
CHUNKS = 3

# At least 50 steps a cycle up to 9 GHz
MAX_STEP = 2.2e-12
START = 6e-9
SETTLE = 0.6e-9
WINDOW = 0.6e-9

# A cleared bit's nodes finish charging through the 10k bias resistor, slowest
# for the big bits, so the settling time grows with the largest bit changed
CHANGE_SETTLE = (0.2e-9, 0.4e-9, 0.8e-9, 1.6e-9, 3.2e-9, 6.4e-9)

CLEAR_FROM = 33
CLEAR_TO = 0
CLEAR_AT = 9e-9
CLEAR_STOP = 20e-9

BANK_NODES = [f"xvco.xbank.{side}{bit}" for bit in range(6) for side in ("a", "n")]
SIGNALS = ["outp", "outn", "well", "xvco.cs"] + BANK_NODES

DECK = """\
vco bench, well {well} V, {count} bands from {first}
{includes}

* Supplies: the VCO alone on vdd
vvdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* Bias, unused outputs returned to the bench supply
xbias vaux 0 en vref ib0 vaux vaux vaux vaux vaux bias_gen

* Enable and bank bits through kit inverters
ven en_src 0 0
xen en en_src vaux 0 sg13g2_inv_1
{bits}

* Well from a source through the loop filter's shunt capacitor
vwell well_src 0 {well}
rwell well_src well 1k
xcwell well 0 cap_cmim w=17.2e-6 l=17.2e-6 m=1

xvco vdd 0 en ib0 vref well outp outn csref b0 b1 b2 b3 b4 b5 vco

* Divider input coupling caps as the load
xloadp outp 0 cap_cmim w=5.13e-6 l=5.13e-6 m=1
xloadn outn 0 cap_cmim w=5.13e-6 l=5.13e-6 m=1

.ic v(outp)=0.05 v(outn)=-0.05
.options method=trap
.tran {step} {stop} 0 {step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
.endc
.end
"""


def bit_sources(codes, times, vdd):
    """PWL sources for the bank bits, each through a kit inverter."""
    lines = []
    for bit in range(6):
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


def deck(name, well, codes, times, stop, vdd):
    vectors = " ".join([f"v({signal})" for signal in SIGNALS] + ["i(vvdd)"])
    return DECK.format(well=well, first=codes[0], count=len(codes),
                       includes=spice.include_lines("spice/coil.spice", "spice/vco.spice"),
                       vdd=vdd, bits=bit_sources(codes, times, vdd), step=MAX_STEP, stop=stop,
                       name=name, vectors=vectors)


def read(workdir, name):
    columns = ["time"] + [f"v({signal})" for signal in SIGNALS] + ["i(vvdd)"]
    return spice.read_table(Path(workdir) / f"{name}.txt", columns)


def forward_bias(data, start=None, stop=None):
    """Largest forward bias of the pair's p+ junctions and the bank's n+ nodes."""
    time_points = data["time"]
    mask = np.ones(time_points.size, bool)
    if start is not None:
        mask &= time_points >= start
    if stop is not None:
        mask &= time_points <= stop
    if not mask.any():
        raise ValueError(f"no samples in [{start}, {stop}]")
    well = data["v(well)"][mask]
    drains = np.maximum(data["v(outp)"][mask], data["v(outn)"][mask]) - well
    source = data["v(xvco.cs)"][mask] - well
    bank = -np.min([data[f"v({node})"][mask] for node in BANK_NODES], axis=0)
    return float(max(drains.max(), source.max(), bank.max()))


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


def run_chunk(well, codes, workdir, vdd):
    """One transient at a fixed well voltage, stepping through the given bands."""
    name = f"sweep_w{int(round(well * 1000))}_b{codes[0]:02d}"
    starts, ends = schedule(codes)
    stop = ends[-1] + 20e-12
    began = time.time()
    spice.run(deck(name, well, codes, [0.0] + starts[1:], stop, vdd), workdir, name)
    data = read(workdir, name)
    diff = data["v(outp)"] - data["v(outn)"]
    rows = []
    for index, code in enumerate(codes):
        window = (ends[index] - WINDOW, ends[index])
        frequency = measure.frequency(data["time"], diff, 0.0, *window)
        inside = (data["time"] >= window[0]) & (data["time"] <= window[1])
        power = -float(np.mean(data["i(vvdd)"][inside])) * vdd
        forward = forward_bias(data, None if index == 0 else starts[index], ends[index])
        rows.append({"band": code, "well": well, "frequency": frequency,
                     "forward": forward, "power": power})
    print(f"vco: well {well:.2f} V, {len(codes)} bands from {codes[0]} done in {time.time() - began:.0f} s",
          flush=True)
    return rows


def sweep(bands, wells, workdir, processes=PROCESSES, extra=None):
    """Frequency, forward bias and VCO power for every band at every well voltage.

    extra is an optional function of (workdir, vdd) run in the same pool, whose
    result is returned beside the rows.
    """
    spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Step in Gray order so that one bit changes at a time
    order = {code: index for index, code in enumerate(gray(64))}
    bands = sorted(bands, key=lambda code: order[code])
    chunks = [chunk.tolist() for chunk in np.array_split(bands, min(CHUNKS, len(bands))) if len(chunk)]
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
    spice.run(deck(name, well, [CLEAR_FROM, CLEAR_TO], [0.0, CLEAR_AT], CLEAR_STOP, vdd), workdir, name)
    data = read(workdir, name)
    diff = data["v(outp)"] - data["v(outn)"]

    # Check that the VCO runs before and after the change
    measure.frequency(data["time"], diff, 0.0, CLEAR_AT - 2e-9, CLEAR_AT)
    measure.frequency(data["time"], diff, 0.0, CLEAR_STOP - 2e-9, CLEAR_STOP)
    forward = forward_bias(data, CLEAR_AT, CLEAR_STOP)
    print(f"vco: bits 5 and 0 cleared while running, forward bias {forward:.3f} V", flush=True)
    return forward


def table(rows):
    """Frequency against well voltage for each band."""
    bands = sorted({row["band"] for row in rows})
    wells = sorted({row["well"] for row in rows})
    grid = np.full((len(bands), len(wells)), np.nan)
    for row in rows:
        grid[bands.index(row["band"]), wells.index(row["well"])] = row["frequency"]
    if np.isnan(grid).any():
        raise ValueError("the sweep left a band and well voltage without a frequency")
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


def figures(rows, forward_clear):
    bands, wells, grid = table(rows)
    if wells[0] != min(WELLS) or wells[-1] != max(WELLS):
        raise ValueError(f"the sweep must reach {min(WELLS)} and {max(WELLS)} V")
    used = serving(bands, wells, grid)
    if len(used) < 2:
        raise ValueError(f"{len(used)} bands serve {TARGET_HZ[0] / 1e9}-{TARGET_HZ[1] / 1e9} GHz, need 2")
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

    forward_sweep = max(row["forward"] for row in rows)
    result["forward_max_v"] = max(forward_sweep, forward_clear)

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
    inside = [index for index, well in enumerate(wells) if KVCO_WELLS[0] - 1e-9 <= well <= KVCO_WELLS[1] + 1e-9]
    slopes = [(grid[index, b] - grid[index, a]) / (wells[b] - wells[a]) / 1e6
              for index in used for a, b in zip(inside[:-1], inside[1:])]
    result["kvco_max_mhz_per_v"] = max(slopes)
    result["kvco_min_mhz_per_v"] = min(slopes)

    # Power in the preset band nearest the preset well voltage
    nearest = min((row for row in rows if row["band"] == bands[preset]),
                  key=lambda row: abs(row["well"] - result["preset_well_v"]))
    result["power_mw"] = nearest["power"] * 1e3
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

    # Clear bits with the VCO running alongside the sweep
    rows, forward_clear = sweep(BANDS, WELLS, workdir, PROCESSES, extra=clearing)

    write_table(rows, workdir / "vco_bands.csv")
    print(f"vco: table in {workdir / 'vco_bands.csv'}", flush=True)
    result = figures(rows, forward_clear)
    print(f"vco: preset band {result.pop('preset_band')}, sweep done in {time.time() - began:.0f} s", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        spice.timed("vco", main)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"vco: failed: {error}", file=sys.stderr)
        sys.exit(1)
