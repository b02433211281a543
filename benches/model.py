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

# Bank changes in the tuning run: a bit's switch opens three delay cells after its bit clears, so each
# change waits for the slower chain of the large bits
BANK_SETTLE = 0.4e-9
CHANGE_SETTLE = (0.5e-9, 0.5e-9, 0.5e-9, 0.9e-9, 0.9e-9, 0.9e-9)
PERIOD = 1.0 / F_REF
N_DIVIDE = 32
DELAY_HZ = 8.16e9
WELL_BAND = 32

# Tuning run: the bank's bits are set one at a time at the preset level, the well is stepped in band 31,
# then two bands outside the fit check it, and band 63 ends the run at the preset
CHAIN = (0, 16, 24, 28, 30, 31)
WELL_BAND_TUNING = 31
TOP_BAND = 63
CHECKS = ((29, 0.90), (29, 0.60), (27, 0.60))
TABLE_WELLS = (0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90)
WELL_CLEARANCE = 0.025
START = 2e-9
WINDOW = 0.45e-9
LEAK_WINDOW = 1.0e-9
SET_SETTLE = 0.5e-9
WELL_STEP_SETTLE = 0.6e-9
DRIVE_OHM = 100

# Steps of the pump sweep from one input state to the next, each solved from its neighbour
ICP_RAMP = 12

# PFD deck: cycles of zero lag for the overlap and the sampling delay, then lags of each sign across the
# sampler's threshold
PFD_ZERO_CYCLES = 2
PFD_LAGS = (200e-12, 250e-12, 300e-12, 350e-12, 400e-12, 450e-12, 500e-12)
PFD_FIRST = 1e-9
PFD_CYCLE = 3e-9
PFD_PULSE = 0.8e-9
PFD_OPEN = 0.8e-9
PFD_STEP = 10e-12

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

TUNING_DECK = """\
model bench, bank and well tuning
{front}
{pump}
* Well from a stepped source through the loop filter's shunt capacitor, sensed into VCTRL
vwell well_src 0 pwl({well})
rwell well_src drive {resistance}
xcwell drive 0 cap_cmim w=17.2e-6 l=17.2e-6 m=1
vsense drive vctrl 0
.ic v(vctrl)={start} v(drive)={start} v(outp)=0.05 v(outn)=-0.05
.options method=trap
{convergence}
.tran {step} {stop} 0 {step}
.control
* Make the transient fallback short, since its result is refused anyway
optran 1 1 1 1f 1f 0
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vctrl) v(outp) v(outn) i(vsense)
.endc
.end
"""

HOLD_DECK = """\
model bench, tuning start with VCTRL held
{front}
{pump}
vhold vctrl 0 {start}
.control
op
print all
.endc
.end
"""

PFD_DECK = """\
model bench, PFD reset overlap and lock sampler
{includes}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
xpfd vdd 0 ref fb en up dn pherr pfd

* Pump inputs as the load
xloadup upb up vdd 0 sg13g2_inv_1
xloaddn dnb dn vdd 0 sg13g2_inv_1

* Clocks through kit inverters, FB at a set lag in each cycle
vref ref_src 0 pwl({ref})
xref ref ref_src vdd 0 sg13g2_inv_1
vfb fb_src 0 pwl({fb})
xfb fb fb_src vdd 0 sg13g2_inv_1
.options method=trap
.tran {step} {stop} 0 {step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ref) v(fb) v(up) v(dn) v(xpfd.errd) v(pherr)
.endc
.end
"""

ICP_DECK = """\
model bench, pump currents into a held control voltage
{front}
* Pump inputs through kit inverters: UP on, then DN on, then both off as vpath sweeps
bup up_src 0 v=pwl(v(path), 0,0, {ramp},{vdd}, {turn},{vdd})
xup up up_src vaux 0 sg13g2_inv_1
bdn dn_src 0 v=pwl(v(path), 0,{vdd}, {ramp},0, {turn},{vdd})
xdn dn dn_src vaux 0 sg13g2_inv_1
xcp vdd 0 up dn preset ib_cp vref vctrl cp
vpath path 0 0
bvctrl vctrl 0 v={level}
{convergence}

.control
set wr_singlescale
set wr_vecnames
* Make the transient fallback short, since its result is refused anyway
optran 1 1 1 1f 1f 0
dc vpath 0 {turn} 1
wrdata {table} v(up_src) v(dn_src) bvctrl#branch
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


def pump_run(workdir, vdd, level):
    """Current into VCTRL held at level with UP on, then DN on, then both off, from one chained DC sweep."""
    name = "icp"
    table = f"{name}.txt"

    def deck(setting):
        return ICP_DECK.format(front=pump.front(vdd, pump.LOAD_BAND, vco_on=False), vdd=vdd, level=f"{level:.6f}",
                               ramp=ICP_RAMP, turn=2 * ICP_RAMP, table=table, convergence=setting)

    spice.run_retried(deck, workdir, name, pump.CONVERGENCE, "model", refuse=spice.transient_fallback)
    data = spice.read_table(Path(workdir) / table, ["v-sweep", "v(up_src)", "v(dn_src)", "bvctrl#branch"])
    return pump_modes(data["v-sweep"], data["bvctrl#branch"], ICP_RAMP)


def pump_modes(path, current, ramp):
    """Currents into VCTRL at the three ends of the sweep: UP on, DN on, both off."""
    path = np.asarray(path, dtype=float)
    current = np.asarray(current, dtype=float)
    found = {}
    for mode, point in (("up", 0), ("dn", ramp), ("off", 2 * ramp)):
        match = np.nonzero(np.abs(path - point) < 1e-6)[0]
        if match.size != 1:
            raise ValueError(f"the pump sweep holds {match.size} points at step {point}, not one")
        found[mode] = float(current[match[0]])
    return found


def pump_currents(workdir, vdd, level):
    """Up and down current at the preset level."""
    currents = pump_run(workdir, vdd, level)
    up = currents["up"]
    down = -currents["dn"]
    print(f"model: pump at {level:.4f} V: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA, DC leakage "
          f"{-currents['off'] * 1e9:.2f} nA", flush=True)

    # A source cut by its clamp at the preset leaves a loop that the linear figures cannot describe
    if min(up, down) < 0.5 * max(up, down):
        raise ValueError(f"pump sources at {level:.3f} V differ by more than 2x "
                         f"(up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA)")
    return up, down


def divider_delay(workdir, vdd):
    # The divider swings as the quad bench drives it: from the VCO cells' least swing at this corner
    data = quad.simulate(DELAY_HZ, workdir, quad.vco_drive(Path(workdir) / "vco", vdd)["edges"],
                         quad.lane_pin_load(workdir))
    delay = quad.divider_delay(data, vdd)
    print(f"model: divider chain delay {delay * 1e12:.1f} ps at {DELAY_HZ / 1e9:.2f} GHz", flush=True)
    return float(delay)


def pfd_lags():
    """FB lag of each reference cycle of the sampler deck."""
    return [0.0] * PFD_ZERO_CYCLES + [lag for size in PFD_LAGS for lag in (size, -size)]


def edge_train(vdd, edges):
    """Inverter input whose output rises at each of the given times."""
    points = [f"0 {vdd}"]
    for edge in edges:
        points += [f"{edge:.4e} {vdd}", f"{edge + 30e-12:.4e} 0",
                   f"{edge + PFD_PULSE:.4e} 0", f"{edge + PFD_PULSE + 30e-12:.4e} {vdd}"]
    return " ".join(points)


def pfd_run(workdir, vdd):
    """UP, DN, the sampler's clock and PHERR of the pfd cell over cycles of known FB lag."""
    name = "pfd"
    lags = pfd_lags()
    refs = [PFD_FIRST + cycle * PFD_CYCLE for cycle in range(len(lags))]
    stop = PFD_FIRST + len(lags) * PFD_CYCLE
    deck = PFD_DECK.format(includes=spice.include_lines(), vdd=vdd, ref=edge_train(vdd, refs),
                           fb=edge_train(vdd, [ref + lag for ref, lag in zip(refs, lags)]), step=PFD_STEP,
                           stop=f"{stop:.4e}", name=name)
    spice.run(deck, workdir, name)
    data = spice.read_table(Path(workdir) / f"{name}.txt",
                            ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xpfd.errd)", "v(pherr)"])
    return data, lags


def sampler_timing(t, up, dn, clock, pherr, threshold, first, period, lags):
    """Reset overlap, sampling delay and PHERR of each cycle from the pfd cell's waveforms.

    The overlap and the delay are averaged over the cycles of zero lag. The delay runs from the first
    of UP and DN to the sampler's clock, the overlap from the later of them to the earlier fall.
    """
    t, up = measure._waveform(t, up)
    _, dn = measure._waveform(t, dn)
    _, clock = measure._waveform(t, clock)
    _, pherr = measure._waveform(t, pherr)
    edges = {name: measure.crossings(t, signal, threshold, direction)
             for name, signal, direction in (("up_rise", up, "rise"), ("up_fall", up, "fall"),
                                             ("dn_rise", dn, "rise"), ("dn_fall", dn, "fall"),
                                             ("clock", clock, "rise"))}
    if t[-1] < first + len(lags) * period - PFD_OPEN:
        raise ValueError(f"the record ends at {t[-1]:.4g} s, before its last cycle")
    overlaps, delays, readings = [], [], []
    for cycle, lag in enumerate(lags):
        # Open each cycle ahead of an FB edge that leads by the largest lag
        start = first + cycle * period - PFD_OPEN
        stop = start + period
        inside = {name: times[(times >= start) & (times < stop)] for name, times in edges.items()}
        if any(times.size != 1 for times in inside.values()):
            counts = ", ".join(f"{name} {times.size}" for name, times in inside.items())
            raise ValueError(f"cycle {cycle}: UP, DN and the sampler's clock must switch once each ({counts})")
        rise = min(inside["up_rise"][0], inside["dn_rise"][0])
        later = max(inside["up_rise"][0], inside["dn_rise"][0])
        fall = min(inside["up_fall"][0], inside["dn_fall"][0])
        readings.append(bool(np.interp(stop - 0.05 * period, t, pherr) > threshold))
        if lag == 0.0:
            if fall <= later:
                raise ValueError(f"cycle {cycle}: UP and DN do not overlap at zero lag")
            overlaps.append(fall - later)
            delays.append(inside["clock"][0] - rise)
    if len(overlaps) < 2:
        raise ValueError("need two cycles of zero lag or more")
    return float(np.mean(overlaps[1:])), float(np.mean(delays[1:])), readings


def sampler_threshold(lags, readings):
    """Least FB lag of either sign that the sampler flags, as the midpoint between the lags around it.

    The first cycle starts the flops and is left out. Every larger lag must read 1 and every smaller 0.
    """
    pairs = list(zip(lags, readings))[1:]
    if len(pairs) != len(lags) - 1 or not pairs:
        raise ValueError(f"{len(readings)} readings for {len(lags)} lags")
    edges = []
    for sign in (1.0, -1.0):
        side = sorted((abs(lag), bool(reading)) for lag, reading in pairs if lag * sign > 0 or lag == 0.0)
        low = [size for size, reading in side if not reading]
        high = [size for size, reading in side if reading]
        if not low or not high:
            raise ValueError(f"the sampler does not switch over lags of sign {sign:+.0f}")
        if max(low) > min(high):
            raise ValueError(f"the sampler reads 1 at {min(high) * 1e12:.0f} ps but 0 at {max(low) * 1e12:.0f} ps")
        edges.append(0.5 * (max(low) + min(high)))
    return float(np.mean(edges)), edges


def sampler(workdir, vdd):
    """Reset overlap of the drawn PFD and the least FB lag of either sign that its sampler flags."""
    data, lags = pfd_run(workdir, vdd)
    overlap, delay, readings = sampler_timing(data["time"], data["v(up)"], data["v(dn)"], data["v(xpfd.errd)"],
                                              data["v(pherr)"], vdd / 2, PFD_FIRST, PFD_CYCLE, lags)
    for lag, reading in list(zip(lags, readings))[1:]:
        print(f"model: FB lag {lag * 1e12:+6.0f} ps: PHERR {int(reading)}", flush=True)
    threshold, edges = sampler_threshold(lags, readings)
    print(f"model: PFD reset overlap {overlap * 1e12:.1f} ps, sampler clock {delay * 1e12:.1f} ps after the "
          f"first of UP and DN, PHERR set from {edges[0] * 1e12:.0f} ps of FB lag and {edges[1] * 1e12:.0f} ps of "
          f"FB lead", flush=True)

    # The model samples UP xor DN at the threshold after the first of them, which holds the xor's own delay
    # and the flop's setup time
    return overlap, threshold


def tuning_plan(level):
    """Segments (band, well, settle, window) of the tuning run, and the well voltages of the table.

    The bank steps only set bits up to band 31, so no window waits on a cleared bit; the checking bands
    then clear bit 1 or 2 alone, whose settling is a small share of the LSB.
    """
    wells = sorted([well for well in TABLE_WELLS if abs(well - level) > WELL_CLEARANCE] + [level])
    below = [well for well in wells if well < level][::-1]
    above = [well for well in wells if well > level]
    plan = [(0, level, START, WINDOW)]
    plan += [(band, level, None, WINDOW) for band in CHAIN[1:]]
    plan[-1] = (CHAIN[-1], level, None, LEAK_WINDOW)
    plan += [(WELL_BAND_TUNING, well, None, WINDOW) for well in below + above]
    plan += [(band, well, None, WINDOW) for band, well in CHECKS]
    plan += [(TOP_BAND, level, None, WINDOW)]
    return plan, wells


def schedule(plan):
    """Change time, window start and window end of every segment, with the settle filled in."""
    rows = []
    at = 0.0
    previous = None
    for band, well, settle, window in plan:
        if settle is None:
            settle = 0.0
            if band & ~previous[0] and not previous[0] & ~band:
                settle = SET_SETTLE
            elif band != previous[0]:
                changed = band ^ previous[0]
                settle = BANK_SETTLE + CHANGE_SETTLE[changed.bit_length() - 1]
            if well != previous[1]:
                settle = max(settle, WELL_STEP_SETTLE)
        rows.append((at, at + settle, at + settle + window))
        at += settle + window
        previous = (band, well)
    return rows


def pwl(values, times, ramp):
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points += [f"{times[index]:.4e} {values[index - 1]}", f"{times[index] + ramp:.4e} {values[index]}"]
    return " ".join(points)


def tuning_run(workdir, vdd, plan):
    """One transient of the VCO and the idle pump on VCTRL through the bank and well segments."""
    name = "tuning"
    times = schedule(plan)
    bands = [segment[0] for segment in plan]
    wells = [segment[1] for segment in plan]
    front = pump.front(vdd, 0, stepped=vco.stepped_bits(bands, [0.0] + [row[0] for row in times[1:]], vdd))
    stop = times[-1][2] + 20e-12

    def deck(setting):
        return TUNING_DECK.format(front=front, pump=idle_pump(vdd), well=pwl(wells, [row[0] for row in times], 20e-12),
                                  resistance=DRIVE_OHM, start=wells[0], step=vco.MAX_STEP, stop=f"{stop:.4e}",
                                  name=name, convergence=setting)

    # At ff_cold no convergence setting finds the free operating point, and a run started from the
    # transient fallback holds nothing of its .ic. The run therefore starts from every node of an
    # operating point with VCTRL held, which a fallback may give because the source keeps VCTRL in place.
    primed = []

    def primed_deck(setting):
        if setting == pump.PRIMED:
            if not primed:
                hold = HOLD_DECK.format(front=front, pump=idle_pump(vdd), start=wells[0])
                primed.append(pump.primer(workdir, f"{name}_hold", hold))
            setting = primed[0]
        return deck(setting)

    began = time.time()
    spice.run_retried(primed_deck, workdir, name, (pump.PRIMED,) + pump.CONVERGENCE, "model",
                      refuse=spice.transient_fallback, priority=spice.LONG)
    data = spice.read_table(Path(workdir) / f"{name}.txt", ["time", "v(vctrl)", "v(outp)", "v(outn)", "i(vsense)"])
    print(f"model: tuning run, {len(plan)} segments over {stop * 1e9:.1f} ns, done in {time.time() - began:.0f} s",
          flush=True)
    return data, times


def window_frequency(t, diff, start, stop):
    """Frequency over a window and the change of the mean period from its first half to its second, in ppm."""
    whole = measure.frequency(t, diff, 0.0, start, stop)
    edges = measure.crossings(t, diff, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    middle = (edges.size - 1) // 2
    first = (edges[middle] - edges[0]) / middle
    second = (edges[-1] - edges[middle]) / (edges.size - 1 - middle)
    return whole, 1e6 * (first - second) / first


def whole_cycle_mean(t, values, edges, start, stop):
    """Mean of values between the first and last VCO edge inside [start, stop]."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} VCO edges in {start:.4g}-{stop:.4g} s, need 3")
    return measure.net_charge(t, values, inside[0], inside[-1]) / (inside[-1] - inside[0])


def step_charge(t, current, edges, change, end, leak):
    """Charge into VCTRL from the last VCO edge before a well step to the last edge before end.

    Whole VCO cycles cancel the 2f ripple current, and the leakage over the span is taken out.
    """
    before = edges[edges <= change]
    after = edges[edges <= end]
    if before.size == 0 or after.size == 0 or after[-1] <= change:
        raise ValueError(f"no VCO edges around the well step at {change:.4g} s")
    return measure.net_charge(t, current, before[-1], after[-1]) - leak * (after[-1] - before[-1])


def well_capacitance(levels, charges, level):
    """Capacitance of VCTRL at level from the charge of each well step.

    levels holds the well voltage before the first step and after each step, charges the charge of
    each step. The cumulative charge is interpolated over the voltage and differentiated.
    """
    levels = np.asarray(levels, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if levels.size != charges.size + 1 or charges.size < 2:
        raise ValueError(f"{levels.size} levels for {charges.size} steps")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(charges))):
        raise ValueError("well levels and charges must be finite")
    total = np.concatenate([[0.0], np.cumsum(charges)])
    order = np.argsort(levels)
    if np.any(np.diff(levels[order]) <= 0):
        raise ValueError("the well steps visit a level twice")
    if not levels[order][0] < level < levels[order][-1]:
        raise ValueError(f"{level:.3f} V lies outside the stepped range")
    curve = PchipInterpolator(levels[order], total[order])
    capacitance = float(curve.derivative()(level))
    if capacitance <= 0:
        raise ValueError(f"VCTRL takes no charge as the well rises ({capacitance:.3g} F)")
    return capacitance


def bit_matrix(bands):
    return np.array([[1.0] + [float((band >> bit) & 1) for bit in range(6)] for band in bands])


def fit_bank(bands, frequencies):
    """Constant and bit terms of 1/f^2 over the bank at one well voltage (f = 1/(2 pi sqrt(L C)))."""
    bands = [int(band) for band in bands]
    frequencies = np.asarray(frequencies, dtype=float)
    if len(bands) != frequencies.size:
        raise ValueError(f"{len(bands)} bands for {frequencies.size} frequencies")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("bank frequencies must be positive numbers")
    matrix = bit_matrix(bands)
    if np.linalg.matrix_rank(matrix) < 7:
        raise ValueError(f"bands {bands} do not separate the six bits")
    terms, *_ = np.linalg.lstsq(matrix, frequencies ** -2.0, rcond=None)
    if np.any(terms[1:] <= 0):
        raise ValueError("a bank bit lowers the capacitance")
    return terms


def table_from_fit(terms, tuning, wells):
    """Frequency of every band at every well voltage: the bank's fit plus the well's 1/f^2 shift."""
    inverse = bit_matrix(range(64)) @ terms
    shift = np.asarray(tuning, dtype=float)
    return (inverse[:, None] + shift[None, :]) ** -0.5, list(wells)


def predicted(terms, tuning_at, band, well):
    return float((bit_matrix([band]) @ terms)[0] + tuning_at(well)) ** -0.5


def fit_error_pct(pairs):
    """Largest error of the fitted frequency against the measured one, in percent."""
    if not pairs:
        raise ValueError("no directly measured band to check the fit against")
    return max(100.0 * abs(fitted / measured - 1.0) for fitted, measured in pairs)


def vco_tables(workdir, vdd, level):
    """Frequency table from the tuning run, with the capacitance and leakage of VCTRL at level."""
    plan, wells = tuning_plan(level)
    data, times = tuning_run(workdir, vdd, plan)
    return tuning_figures(data, plan, times, wells, level)


def tuning_figures(data, plan, times, wells, level):
    """Frequency table, capacitance and leakage of VCTRL at level, fit error and the worst window drift."""
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    current = data["i(vsense)"]
    edges = measure.crossings(t, diff, 0.0, "rise")

    # Read every window
    readings = []
    for (band, well, _, _), (_, start, stop) in zip(plan, times):
        frequency, drift = window_frequency(t, diff, start, stop)
        held = whole_cycle_mean(t, data["v(vctrl)"], edges, start, stop)
        readings.append((band, well, frequency, drift, held))
        print(f"model: band {band:2d} at {held:.4f} V: {frequency / 1e9:.5f} GHz, halves differ "
              f"{drift:+.0f} ppm", flush=True)
    worst = max(abs(reading[3]) for reading in readings)
    print(f"model: largest difference of a window's halves {worst:.0f} ppm", flush=True)

    # Take the leakage on the long window at the preset, then the charge of each well step
    leak_index = len(CHAIN) - 1
    leak = whole_cycle_mean(t, current, edges, times[leak_index][1], times[leak_index][2])
    steps = range(leak_index + 1, leak_index + 1 + len(wells) - 1)
    levels = [readings[leak_index][4]] + [readings[index][4] for index in steps]
    charges = [step_charge(t, current, edges, times[index][0], times[index][2], leak) for index in steps]
    capacitance = well_capacitance(levels, charges, level)
    for low, high, charge in zip(levels, levels[1:], charges):
        print(f"model: VCTRL {low:.3f} to {high:.3f} V: {charge / (high - low) * 1e12:.3f} pF", flush=True)
    print(f"model: VCTRL at {level:.4f} V: {capacitance * 1e12:.3f} pF, leakage with the VCO running "
          f"{leak * 1e9:.2f} nA", flush=True)

    # Fit the bank at the preset, then shift it by the well's own 1/f^2 curve
    chain = readings[:len(CHAIN) - 1] + [readings[leak_index], readings[-1]]
    terms = fit_bank([reading[0] for reading in chain], [reading[2] for reading in chain])
    anchor = readings[leak_index][2] ** -2.0
    measured_wells = {level: 0.0}
    measured_wells.update({readings[index][1]: readings[index][2] ** -2.0 - anchor for index in steps})
    tuning = [measured_wells[well] for well in wells]
    print("model: bank bits against bit 0: " + ", ".join(f"{terms[bit + 1] / terms[1]:.3f}" for bit in range(6)),
          flush=True)
    freq, wells = table_from_fit(terms, tuning, wells)

    # Check the fit against the bands measured directly
    def tuning_at(well):
        return float(np.interp(well, wells, tuning))
    pairs = []
    for band, _, frequency, _, held in readings[-1 - len(CHECKS):-1]:
        fitted = predicted(terms, tuning_at, band, held)
        pairs.append((fitted, frequency))
        print(f"model: band {band} at {held:.4f} V: fitted {fitted / 1e9:.5f} GHz, measured "
              f"{frequency / 1e9:.5f} GHz ({100 * (fitted / frequency - 1):+.4f} %)", flush=True)
    return freq, wells, capacitance, leak, fit_error_pct(pairs), worst


def case_list(plant, workdir):
    """The logic's cases on this corner's measured plant; returns the lock time and the failures."""
    from benches import logic
    try:
        records = logic.run_cases(workdir, logic.MODEL_CASES, {"LOGIC_PLANT": str(Path(plant).resolve())})
    except logic.BenchFailure as error:
        raise ValueError(f"logic cases: {error}") from error
    failures = 0
    for name in logic.MODEL_CASES:
        entry = records.get(name)
        if entry is None:
            print(f"model: case {name}: no result", flush=True)
            failures += 1
            continue
        print(f"model: case {name}: {'pass' if entry['passed'] else 'miss'}: {entry['detail']}", flush=True)
        failures += not entry["passed"]
    cold = records.get(logic.MODEL_COLD_START)
    lock_us = None
    if cold is not None and "lock_us" in cold:
        if abs(cold["lock_error_ps"]) * 1e-12 < logic.LOCK_ERROR_LIMIT_S:
            lock_us = float(cold["lock_us"])
        else:
            print(f"model: the cold start locked with {cold['lock_error_ps']:.1f} ps of phase error, so lock_us "
                  "is not printed", file=sys.stderr, flush=True)
    return lock_us, failures

def main():
    began = time.time()
    _, _, workdir = spice.environment()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    print(f"model: corner {corner or '?'}, VDD {vdd} V, work in {workdir}", flush=True)

    # Measure pump, preset, filter, sampler and divider, then the tuning run at the preset
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        delay = pool.submit(divider_delay, workdir, vdd)
        level = pump.preset_level(workdir, vdd)
        tables = pool.submit(vco_tables, workdir, vdd, level)
        up, down = pump_currents(workdir, vdd, level)
        r1, c1, c2_filter = filter_values(workdir)
        overlap, threshold = sampler(workdir, vdd)
        freq, wells, c_well, leak, fit_error, drift = tables.result()
        delay = delay.result()

    parameters = LoopParameters(f_ref_hz=F_REF, n_divide=N_DIVIDE, icp_up_a=up, icp_down_a=down, leak_a=leak,
                                r1_ohm=r1, c1_f=c1, c2_f=c2_filter + c_well, delay_s=delay,
                                wells_v=list(wells), freq_hz=freq.tolist(), preset_v=level, corner=corner,
                                reset_delay_s=overlap, pherr_delay_s=threshold)
    plant = workdir / "plant.json"
    parameters.save(plant, header={"generated_by": "benches/model.py",
                                   "note": f"Measured on the schematic at corner {corner}.",
                                   "c2_filter_f": c2_filter, "c_well_f": c_well})
    print(f"model: parameters in {plant}", flush=True)

    # Evaluate the loop at every lock point
    result = loop_figures(parameters, lock_points(parameters))
    band, vctrl = result.pop("worst_margin_at")
    bands = result.pop("bands")
    print(f"model: bands {bands[0]} to {bands[-1]} hold lock, least phase margin in band {band} at "
          f"{vctrl:.3f} V", flush=True)
    result.update({"icp_up_ua": up * 1e6, "icp_down_ua": down * 1e6, "leak_na": leak * 1e9,
                   "delay_ps": delay * 1e12, "fit_error_pct": fit_error, "window_drift_ppm": drift,
                   "reset_overlap_ps": overlap * 1e12, "sampler_threshold_ps": threshold * 1e12})
    for name, value in result.items():
        print(f"{name} = {value:.4f}", flush=True)

    # Run the logic's cases on this corner's plant, the cold start among them
    lock_us, failures = case_list(plant, workdir / "cases")
    print(f"model: done in {time.time() - began:.0f} s", flush=True)
    print(f"case_failures = {failures}", flush=True)
    if lock_us is not None:
        print(f"lock_us = {lock_us:.4f}", flush=True)


if __name__ == "__main__":
    try:
        spice.timed("model", main)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
