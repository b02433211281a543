# Model bench

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import pump, quad, vco  # noqa: E402
from lisle import measure, spice  # noqa: E402
from model.figures import HOLD_V, TARGET_HZ, lock_points, loop_figures  # noqa: E402
from model.sampled import LoopParameters  # noqa: E402

PROCESSES = 2
F_REF = 250e6
N_DIVIDE = 32
# Every eighth band at the ends of the hold range finds the serving bands; those are then swept
# at every well voltage. Sweeping all 64 bands would cost about 9 s of CPU a point.
COARSE_BANDS = tuple(range(0, 64, 8)) + (63,)
COARSE_WELLS = HOLD_V
FINE_WELLS = (0.6, 0.7, 0.8, 0.9)
DELAY_HZ = 8.16e9
WELL_BAND = 32

# Well deck: hold VCTRL while the VCO starts, then let it float on the well alone, then charge it.
# The pump's internal nodes relax for several ns after the release, so the drift is fitted over
# the last half of the floating time only.
WELL_HOLD = 6e-9
WELL_FLOAT = 24e-9
WELL_SETTLE = 12e-9
WELL_CHARGE = 4e-9
WELL_CURRENT = 10e-6
WELL_SKIP = 0.5e-9
WELL_CYCLES = 8

# Filter impedance points
FILTER_HZ = (1e3, 3e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9)

WELL_DECK = """\
model bench, well capacitance and leakage in band {band}
{front}
{pump}
* Hold VCTRL through a bench switch, then float it and charge it from a bench current source
vhold hold 0 {vctrl}
shold hold vctrl grab 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e15
vgrab grab 0 pwl(0 1 {release} 1 {release_end} 0)
icharge 0 vctrl pwl(0 0 {charge} 0 {charge_end} {current})
.ic v(vctrl)={vctrl} v(outp)=0.05 v(outn)=-0.05
.options method=trap
.tran {step} {stop} 0 {step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vctrl) v(outp) v(outn)
.endc
.end
"""

FILTER_DECK = """\
model bench, loop filter impedance
{includes}
xlpf vctrl 0 lpf
iin 0 vctrl dc 0 ac 1
vbias bias 0 0.7
rbias bias vctrl 1e12
.control
{points}
.endc
.end
"""

FILTER_POINT = """\
ac lin 1 {frequency} {frequency}
let z = v(vctrl)
let zr = real(z)
let zi = imag(z)
echo impedance {frequency} $&zr $&zi
"""


def fit_filter(frequencies, impedances):
    """R1, C1 and C2 of R1-C1 in parallel with C2 from impedance samples."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedances = np.asarray(impedances, dtype=complex)
    if frequencies.size < 3 or frequencies.size != impedances.size:
        raise ValueError(f"need three or more impedance samples, got {frequencies.size}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(impedances))):
        raise ValueError("impedance samples must be finite")
    omega = 2 * np.pi * frequencies
    admittance = 1.0 / impedances

    # Start from the low-frequency total and the high-frequency conductance
    total = float(np.imag(admittance[0]) / omega[0])
    r1_start = 1.0 / float(np.real(admittance[-1])) if np.real(admittance[-1]) > 0 else 1e4
    if total <= 0:
        raise ValueError("the filter shows no capacitance at the lowest frequency")

    def model(values):
        r1, c1, c2 = np.exp(values)
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1)

    def residual(values):
        error = (model(values) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([r1_start, 0.95 * total, 0.05 * total])
    result = least_squares(residual, start, xtol=1e-14, ftol=1e-14)
    if not result.success or np.max(np.abs(residual(result.x))) > 0.01:
        raise ValueError(f"the filter impedance does not fit R1-C1 across C2 (residual "
                         f"{np.max(np.abs(residual(result.x))):.3g})")
    r1, c1, c2 = np.exp(result.x)
    return float(r1), float(c1), float(c2)


def filter_values(workdir):
    points = "".join(FILTER_POINT.format(frequency=f"{f:.6g}") for f in FILTER_HZ)
    deck = FILTER_DECK.format(includes=spice.include_lines(), points=points)
    log = spice.run(deck, workdir, "filter")
    samples = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "impedance":
            samples[float(words[1])] = complex(float(words[2]), float(words[3]))
    if len(samples) != len(FILTER_HZ):
        raise ValueError(f"filter.log holds {len(samples)} of {len(FILTER_HZ)} impedance points")
    frequencies = sorted(samples)
    r1, c1, c2 = fit_filter(frequencies, [samples[f] for f in frequencies])
    print(f"model: filter R1 {r1 / 1e3:.3f} kohm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF", flush=True)
    return r1, c1, c2


def cycle_averages(t, v, edges):
    """Mean of v over each run of WELL_CYCLES whole VCO periods, and the run's centre time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < WELL_CYCLES + 1:
        raise ValueError(f"{edges.size} VCO edges, need at least {WELL_CYCLES + 1}")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    area = np.interp(edges, t, cumulative)
    starts = edges[:-WELL_CYCLES:WELL_CYCLES]
    ends = edges[WELL_CYCLES::WELL_CYCLES]
    count = min(starts.size, ends.size)
    starts, ends = starts[:count], ends[:count]
    first = np.searchsorted(edges, starts)
    last = np.searchsorted(edges, ends)
    means = (area[last] - area[first]) / (ends - starts)
    return 0.5 * (starts + ends), means


def well_figures(t, vctrl, vco_diff, float_window, charge_window, current):
    """Well capacitance and leakage from the floating drift and the charging slope.

    Leakage is the current out of VCTRL (positive discharges it).
    """
    t = np.asarray(t, dtype=float)
    edges = measure.crossings(t, vco_diff, 0.0, "rise")
    slopes = []
    for start, stop in (float_window, charge_window):
        if start < t[0] or stop > t[-1]:
            raise ValueError(f"window {start:.3g}-{stop:.3g} s lies outside the record")
        inside = edges[(edges >= start) & (edges <= stop)]
        centres, means = cycle_averages(t, vctrl, inside)
        if centres.size < 3:
            raise ValueError(f"only {centres.size} whole-cycle averages in {start:.3g}-{stop:.3g} s")
        slopes.append(np.polyfit(centres, means, 1)[0])
    drift, charging = slopes
    if charging - drift <= 0:
        raise ValueError("VCTRL did not rise while it was charged")
    capacitance = current / (charging - drift)
    return float(capacitance), float(-drift * capacitance)


def idle_pump(vdd):
    """The pump bench's static pump inputs and cp instance, with both sources off, on VCTRL."""
    return pump.STATIC_PUMP.format(up=vdd, dn=vdd)


def well_run(workdir, vdd, vctrl):
    name = "well"
    release = WELL_HOLD
    charge = release + WELL_FLOAT
    stop = charge + WELL_CHARGE
    deck = WELL_DECK.format(band=WELL_BAND, front=pump.front(vdd, WELL_BAND), pump=idle_pump(vdd), vctrl=vctrl,
                            release=f"{release:.4e}", release_end=f"{release + 20e-12:.4e}",
                            charge=f"{charge:.4e}", charge_end=f"{charge + 20e-12:.4e}",
                            current=WELL_CURRENT, step=vco.MAX_STEP, stop=f"{stop:.4e}", name=name)
    began = time.time()
    spice.run(deck, workdir, name)
    data = spice.read_table(Path(workdir) / f"{name}.txt", ["time", "v(vctrl)", "v(outp)", "v(outn)"])
    capacitance, leak = well_figures(data["time"], data["v(vctrl)"], data["v(outp)"] - data["v(outn)"],
                                     (release + WELL_SETTLE, charge), (charge + WELL_SKIP, data["time"][-1]),
                                     WELL_CURRENT)
    print(f"model: well at {vctrl:.3f} V: {capacitance * 1e12:.3f} pF, leakage with the VCO running "
          f"{leak * 1e9:.2f} nA, done in {time.time() - began:.0f} s", flush=True)
    return capacitance, leak


def pump_currents(workdir, vdd, level):
    """Up and down current at the preset level."""
    currents = pump.pump_currents(workdir, vdd, (level,))
    up = currents[("up", level)]
    down = -currents[("dn", level)]
    print(f"model: DC leakage at the operating point {pump.leakage(currents, level) * 1e9:.2f} nA",
          flush=True)

    # A source cut by its clamp at the preset leaves a loop that the linear figures cannot describe
    if min(up, down) < 0.5 * max(up, down):
        raise ValueError(f"pump sources at {level:.3f} V differ by more than 2x "
                         f"(up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA)")
    return up, down


def divider_delay(workdir, vdd):
    data = quad.simulate(DELAY_HZ, workdir)
    delay = quad.divider_delay(data, vdd)
    print(f"model: divider chain delay {delay * 1e12:.1f} ps at {DELAY_HZ / 1e9:.2f} GHz", flush=True)
    return float(delay)


def serving_bands(rows, margin=1):
    """Bands that reach the targets over the hold range, found from a sparse sweep, with neighbours."""
    measured = sorted({row["band"] for row in rows})
    if len(measured) < 2:
        raise ValueError("the coarse sweep needs two bands or more")
    wells, grid = frequency_table(rows, measured)
    if wells[0] > HOLD_V[0] or wells[-1] < HOLD_V[1]:
        raise ValueError(f"the coarse sweep must reach {HOLD_V[0]} and {HOLD_V[1]} V")
    ends = [[np.interp(v, wells, row) for v in HOLD_V] for row in grid]
    low, high = np.array(ends).T

    # The bank's capacitance is close to linear in the code, so interpolate 1/f^2 between the swept bands
    every = np.arange(measured[0], measured[-1] + 1)
    low = np.interp(every, measured, low ** -2) ** -0.5
    high = np.interp(every, measured, high ** -2) ** -0.5
    found = [band for band, a, b in zip(every, low, high) if b >= TARGET_HZ[0] and a <= TARGET_HZ[1]]
    if not found:
        raise ValueError("no band reaches the targets over the hold range")
    return sorted({int(band) + step for band in found for step in range(-margin, margin + 1)} & set(every.tolist()))


def frequency_table(rows, bands):
    """Frequency table over every well voltage, NaN where the sweep did not go."""
    wells = sorted({row["well"] for row in rows})
    grid = np.full((len(bands), len(wells)), np.nan)
    for row in rows:
        if row["band"] in bands:
            grid[bands.index(row["band"]), wells.index(row["well"])] = row["frequency"]
    return wells, grid


def fill_table(wells, grid):
    """Fill the points that the sweep skipped.

    A band swept only at the ends of the range takes the shape over VCTRL of the nearest fully
    swept band. A band not swept at all takes 1/f^2 interpolated between its swept neighbours.
    """
    filled = np.array(grid, dtype=float)
    full = [index for index, row in enumerate(filled) if not np.isnan(row).any()]
    if not full:
        raise ValueError("no band was swept at every well voltage")
    for index, row in enumerate(filled):
        known = ~np.isnan(row)
        if known.all() or not known.any():
            continue
        if known.sum() < 2:
            raise ValueError(f"band {index} has one measured point")
        nearest = filled[min(full, key=lambda other: abs(other - index))]
        ends = np.nonzero(known)[0][[0, -1]]
        shape = (nearest - nearest[ends[0]]) / (nearest[ends[1]] - nearest[ends[0]])
        estimate = row[ends[0]] + (row[ends[1]] - row[ends[0]]) * shape
        filled[index, ~known] = estimate[~known]
    swept = [index for index, row in enumerate(filled) if not np.isnan(row).any()]
    for column in range(filled.shape[1]):
        values = filled[swept, column] ** -2
        filled[:, column] = np.interp(np.arange(len(filled)), swept, values) ** -0.5
    if np.isnan(filled).any():
        raise ValueError("the frequency table has a gap")
    return filled


def main():
    began = time.time()
    _, _, workdir = spice.environment()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    print(f"model: corner {corner or '?'}, VDD {vdd} V, work in {workdir}", flush=True)

    # Sweep every eighth band at the ends of the hold range, then the serving bands in full
    rows = vco.sweep(list(COARSE_BANDS), COARSE_WELLS, workdir, PROCESSES)
    serving = serving_bands(rows)
    print(f"model: bands {serving[0]} to {serving[-1]} reach the targets, sweeping them at "
          f"{', '.join(f'{w:.2f}' for w in FINE_WELLS)} V", flush=True)
    done = {(row["band"], row["well"]) for row in rows}
    inner = [well for well in FINE_WELLS if well not in COARSE_WELLS]
    rows += vco.sweep(serving, inner, workdir, PROCESSES)
    rest = [band for band in serving if any((band, well) not in done for well in COARSE_WELLS)]
    if rest:
        rows += vco.sweep(rest, COARSE_WELLS, workdir, PROCESSES)
    vco.write_table(rows, workdir / "model_vco_bands.csv")
    wells, grid = frequency_table(rows, list(range(64)))
    grid = fill_table(wells, grid)

    # Measure pump, preset, well, filter and divider, two decks at a time
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        delay = pool.submit(divider_delay, workdir, vdd)
        level = pump.preset_level(workdir, vdd)
        up, down = pump_currents(workdir, vdd, level)
        r1, c1, c2_filter = filter_values(workdir)

        # Take the leakage with the VCO running, because the swing adds current into the well
        c_well, leak = well_run(workdir, vdd, level)
        delay = delay.result()

    parameters = LoopParameters(f_ref_hz=F_REF, n_divide=N_DIVIDE, icp_up_a=up, icp_down_a=down, leak_a=leak,
                                r1_ohm=r1, c1_f=c1, c2_f=c2_filter + c_well, delay_s=delay,
                                wells_v=list(wells), freq_hz=grid.tolist(), preset_v=level, corner=corner)
    plant = workdir / "plant.json"
    parameters.save(plant, header={"generated_by": "benches/model.py",
                                   "note": f"Measured on the schematic at corner {corner}.",
                                   "c2_filter_f": c2_filter, "c_well_f": c_well})
    print(f"model: parameters in {plant}", flush=True)

    # Evaluate the loop at every lock point, all of them in swept bands
    points = lock_points(parameters)
    unswept = sorted({band for band, _ in points} - set(serving))
    if unswept:
        raise ValueError(f"bands {unswept} hold lock but were not swept in full")
    result = loop_figures(parameters, points)
    band, vctrl = result.pop("worst_margin_at")
    bands = result.pop("bands")
    print(f"model: bands {bands[0]} to {bands[-1]} hold lock, least phase margin in band {band} at "
          f"{vctrl:.3f} V", flush=True)
    result.update({"icp_up_ua": up * 1e6, "icp_down_ua": down * 1e6, "leak_na": leak * 1e9,
                   "delay_ps": delay * 1e12})
    for name, value in result.items():
        print(f"{name} = {value:.4f}", flush=True)

    # Run the cold start with the logic
    from benches import logic
    (workdir / "cold_start").mkdir(exist_ok=True)
    # A cold start that locks late or off its phase leaves lock_us unprinted, so that row fails on its
    # own while the loop figures above still count
    try:
        lock_us = logic.cold_start(plant, workdir / "cold_start")
    except logic.NoValidLock as error:
        print(f"model: no valid lock, so lock_us is not printed: {error}", file=sys.stderr, flush=True)
        return
    except Exception as error:
        raise ValueError(f"cold start: {error}") from error
    print(f"model: done in {time.time() - began:.0f} s", flush=True)
    print(f"lock_us = {lock_us:.4f}")


if __name__ == "__main__":
    try:
        spice.timed("model", main)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
