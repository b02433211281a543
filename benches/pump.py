# PFD and charge-pump bench

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lisle import measure, spice  # noqa: E402

F_REF = 250e6
PERIOD = 1.0 / F_REF
PROCESSES = 2

# At least 50 steps a cycle of the VCO up to 9 GHz
VCO_STEP = 2.2e-12

# Band 32 loads the well near mid-range. Band 0 has every bank bit cleared, the
# highest frequency and the largest KVCO, so the spur is taken there.
LOAD_BAND = 32
TOP_BAND = 0

ICP_WELLS = (0.68, 0.78, 0.88)
PRESET_WELL = 0.68
KVCO_WELLS = (0.6, 0.68, 0.85)
KVCO_HOLD = 4e-9
KVCO_WINDOW = 1.5e-9

CLAMP_STOP = 100e-9
SPUR_CYCLES = 14
SPUR_SKIP = 6

FRONT = """\
{includes}

* Supplies: the blocks on vdd, bench inverters and spare bias outputs on vaux
vvdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* Bias, spare outputs returned to the bench supply
xbias vdd 0 en vref ib_vco ib_cp vaux vaux vaux vaux bias_gen

* Enables through kit inverters
ven en_src 0 0
xen en en_src vaux 0 sg13g2_inv_1
vcpen cp_en_src 0 0
xcpen cp_en cp_en_src vaux 0 sg13g2_inv_1
vpreset preset_src 0 {vdd}
xpreset preset preset_src vaux 0 sg13g2_inv_1

* VCO on the control node, band bits through kit inverters
{bits}
xvco vdd 0 en ib_vco vref vctrl outp outn csref b0 b1 b2 b3 b4 b5 vco
xloadp outp 0 cap_cmim w=5.13e-6 l=5.13e-6 m=1
xloadn outn 0 cap_cmim w=5.13e-6 l=5.13e-6 m=1
"""

PUMP = """\
xpfd vdd 0 ref fb up upb dn dnb pherr pfd
xcp vdd 0 up upb dn dnb cp_en preset ib_cp csref vctrl cp
xlpf vctrl 0 lpf

* Clocks from pulse sources through kit inverters
vref ref_src 0 {ref}
xref ref ref_src vaux 0 sg13g2_inv_1
vfb fb_src 0 {fb}
xfb fb fb_src vaux 0 sg13g2_inv_1
"""

ICP_DECK = """\
pump bench, pump currents into a held control voltage
{front}
* Pump inputs set statically through kit inverters
vup up_src 0 {vdd}
xup up up_src vaux 0 sg13g2_inv_1
xupb upb up vaux 0 sg13g2_inv_1
vdn dn_src 0 {vdd}
xdn dn dn_src vaux 0 sg13g2_inv_1
xdnb dnb dn vaux 0 sg13g2_inv_1
xcp vdd 0 up upb dn dnb cp_en preset ib_cp csref vctrl cp
vctrl vctrl 0 {well}

.control
{steps}
.endc
.end
"""

ICP_STEP = """\
alter vctrl = {well}
alter vup = {up}
alter vdn = {dn}
op
let current = vctrl#branch
let level = v(csref)
echo icp {mode} {well} $&current
echo csref {mode} {well} $&level
"""

TRAN_DECK = """\
pump bench, {title}
{front}
{pump}
.ic v(vctrl)={start} v(xlpf.zero)={start} v(outp)=0.05 v(outn)=-0.05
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

KVCO_DECK = """\
pump bench, KVCO of band {band}
{front}
* Well from a stepped source through the loop filter's shunt capacitor
vwell well_src 0 pwl({steps})
rwell well_src vctrl 100
xcwell vctrl 0 cap_cmim w=17.2e-6 l=17.2e-6 m=1
.ic v(outp)=0.05 v(outn)=-0.05
.options method=trap
.tran {step} {stop} 0 {step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(outp) v(outn) v(vctrl)
.endc
.end
"""


def band_bits(code, vdd):
    """Static bank bits, each through a kit inverter driven low to set it."""
    lines = []
    for bit in range(6):
        level = 0.0 if (code >> bit) & 1 else vdd
        lines.append(f"vb{bit} bsrc{bit} 0 {level}")
        lines.append(f"xb{bit} b{bit} bsrc{bit} vaux 0 sg13g2_inv_1")
    return "\n".join(lines)


def front(vdd, band):
    includes = spice.include_lines("spice/coil.spice", "spice/vco.spice")
    return FRONT.format(includes=includes, vdd=vdd, bits=band_bits(band, vdd))


def clock(vdd, delay):
    """Inverter input for a 250 MHz clock whose rising edge at the inverter output falls at delay."""
    width = PERIOD / 2
    return f"pulse({vdd} 0 {delay:.4e} 30p 30p {width - 30e-12:.4e} {PERIOD:.4e})"


def pump_currents(workdir, vdd):
    """Up and down currents into the control node held at each voltage."""
    name = "icp"
    steps = []
    for well in ICP_WELLS:

        # Drive the inverter inputs low to assert UP or DN
        steps.append(ICP_STEP.format(mode="up", well=well, up=0.0, dn=vdd))
        steps.append(ICP_STEP.format(mode="dn", well=well, up=vdd, dn=0.0))
    deck = ICP_DECK.format(front=front(vdd, LOAD_BAND), vdd=vdd, well=ICP_WELLS[0], steps="".join(steps))
    log = spice.run(deck, workdir, name)
    currents = {}
    csref = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "icp":
            currents[(words[1], float(words[2]))] = float(words[3])
        if len(words) == 4 and words[0] == "csref":
            csref.append(float(words[3]))
    for well in ICP_WELLS:
        for mode in ("up", "dn"):
            if (mode, well) not in currents:
                raise ValueError(f"no {mode} current at {well} V in {name}.log")
    if not csref:
        raise ValueError(f"no CSREF in {name}.log")
    print(f"pump: CSREF {min(csref):.3f} to {max(csref):.3f} V", flush=True)
    for well in ICP_WELLS:
        print(f"pump: VCTRL {well:.2f} V: up {currents[('up', well)] * 1e6:.1f} uA, "
              f"down {-currents[('dn', well)] * 1e6:.1f} uA", flush=True)
    return currents


def transient(workdir, vdd, name, title, ref, fb, stop, start=PRESET_WELL, band=LOAD_BAND):
    signals = ["vctrl", "xlpf.zero", "up", "dn", "ref", "fb", "outp", "outn"]
    vectors = " ".join(f"v({signal})" for signal in signals)
    deck = TRAN_DECK.format(title=title, front=front(vdd, band), pump=PUMP.format(ref=ref, fb=fb),
                            start=start, step=VCO_STEP, stop=stop, name=name, vectors=vectors)
    began = time.time()
    spice.run(deck, workdir, name)
    data = spice.read_table(Path(workdir) / f"{name}.txt", ["time"] + [f"v({signal})" for signal in signals])
    print(f"pump: {title} done in {time.time() - began:.0f} s", flush=True)
    return data


def check_running(data, name):
    """Refuse a run whose VCO has stopped, since the well load would then be wrong."""
    t = data["time"]
    measure.frequency(t, data["v(outp)"] - data["v(outn)"], 0.0, t[-1] - 2e-9, t[-1])


def clamp(workdir, vdd, side):
    """Control voltage with one clock stopped, so that one pump source stays on."""
    running = clock(vdd, 1e-9)

    # Hold the inverter input high to stop a clock low
    stopped = f"{vdd}"
    ref, fb = (stopped, running) if side == "floor" else (running, stopped)
    data = transient(workdir, vdd, f"clamp_{side}", f"{side} clamp", ref, fb, CLAMP_STOP)
    check_running(data, f"clamp_{side}")
    t = data["time"]
    vctrl = data["v(vctrl)"]
    after = t > 1e-9
    last = t > t[-1] - 40e-9
    extreme = vctrl[after].min() if side == "floor" else vctrl[after].max()
    print(f"pump: {side} clamp: VCTRL extreme {extreme:.3f} V, last 40 ns {vctrl[last].min():.3f} to "
          f"{vctrl[last].max():.3f} V, C1 at {data['v(xlpf.zero)'][-1]:.3f} V", flush=True)
    return float(extreme)


def overlap(data, vdd):
    """Width of the UP and DN overlap at each reference edge after the settling cycles."""
    t = data["time"]
    half = vdd / 2
    up_rise = measure.crossings(t, data["v(up)"], half, "rise")
    up_fall = measure.crossings(t, data["v(up)"], half, "fall")
    dn_rise = measure.crossings(t, data["v(dn)"], half, "rise")
    dn_fall = measure.crossings(t, data["v(dn)"], half, "fall")
    widths = []
    for cycle in range(SPUR_SKIP, SPUR_CYCLES):
        start = cycle * PERIOD
        stop = start + PERIOD
        window = [edges[(edges >= start) & (edges < stop)] for edges in (up_rise, up_fall, dn_rise, dn_fall)]
        if any(edges.size != 1 for edges in window):
            raise ValueError(f"cycle {cycle}: UP and DN do not pulse once each")
        rise = max(window[0][0], window[2][0])
        fall = min(window[1][0], window[3][0])
        if fall <= rise:
            raise ValueError(f"cycle {cycle}: UP and DN do not overlap")
        widths.append(fall - rise)
    return float(np.mean(widths))


def ripple(data):
    """Amplitude of the reference-rate component of VCTRL over whole cycles, drift removed."""
    t = data["time"]
    start = SPUR_SKIP * PERIOD
    stop = SPUR_CYCLES * PERIOD
    if t[-1] < stop:
        raise ValueError("the spur run ended early")
    grid = np.linspace(start, stop, 200 * (SPUR_CYCLES - SPUR_SKIP), endpoint=False)
    vctrl = np.interp(grid, t, data["v(vctrl)"])

    # Remove the straight-line drift of the open loop before the Fourier sum
    vctrl = vctrl - np.polyval(np.polyfit(grid, vctrl, 1), grid)
    return float(2.0 * abs(np.mean(vctrl * np.exp(-2j * np.pi * F_REF * grid))))


def spur_run(workdir, vdd):
    """REF and FB in phase at 250 MHz: the reset overlap and the ripple on VCTRL."""
    both = clock(vdd, 1e-9)
    data = transient(workdir, vdd, "spur", "in-phase run", both, both, SPUR_CYCLES * PERIOD + 0.2e-9)
    check_running(data, "spur")
    return overlap(data, vdd), ripple(data)


def kvco(workdir, vdd):
    """Largest slope of the top band's frequency over the control range."""
    name = "kvco"
    points = []
    for index, well in enumerate(KVCO_WELLS):
        at = index * KVCO_HOLD
        if index:
            points.append(f"{at:.4e} {KVCO_WELLS[index - 1]}")
            points.append(f"{at + 50e-12:.4e} {well}")
        else:
            points.append(f"0 {well}")
    stop = len(KVCO_WELLS) * KVCO_HOLD + 0.1e-9
    deck = KVCO_DECK.format(band=TOP_BAND, front=front(vdd, TOP_BAND), steps=" ".join(points),
                            step=VCO_STEP, stop=stop, name=name)
    began = time.time()
    spice.run(deck, workdir, name)
    data = spice.read_table(Path(workdir) / f"{name}.txt", ["time", "v(outp)", "v(outn)", "v(vctrl)"])
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    frequencies = []
    for index, well in enumerate(KVCO_WELLS):
        end = (index + 1) * KVCO_HOLD
        inside = (t > end - KVCO_WINDOW) & (t < end)
        if abs(data["v(vctrl)"][inside].mean() - well) > 5e-3:
            raise ValueError(f"the well did not settle to {well} V in the KVCO run")
        frequencies.append(measure.frequency(t, diff, 0.0, end - KVCO_WINDOW, end))
    slopes = [(frequencies[i + 1] - frequencies[i]) / (KVCO_WELLS[i + 1] - KVCO_WELLS[i])
              for i in range(len(KVCO_WELLS) - 1)]
    print(f"pump: band {TOP_BAND} at " + ", ".join(f"{w:.2f} V {f / 1e9:.4f} GHz"
                                                   for w, f in zip(KVCO_WELLS, frequencies))
          + f", done in {time.time() - began:.0f} s", flush=True)
    if min(slopes) <= 0:
        raise ValueError("the top band does not rise with the well voltage")
    return max(slopes)


def figures(currents, floor, ceiling, reset, amplitude, gain):
    up = currents[("up", PRESET_WELL)]
    down = -currents[("dn", PRESET_WELL)]
    mismatch = []
    for well in ICP_WELLS:
        a, b = currents[("up", well)], -currents[("dn", well)]
        if a + b <= 1e-6:
            raise ValueError(f"both pump sources are off at VCTRL {well} V")

        # A source cut by its clamp reads near zero and shows as a mismatch near 200 %
        mismatch.append(100.0 * abs(a - b) / (0.5 * (a + b)))
    return {
        "icp_up_ua": up * 1e6,
        "icp_dn_ua": down * 1e6,
        "icp_mismatch_pct": max(mismatch),
        "vctrl_min_v": floor,
        "vctrl_max_v": ceiling,
        "reset_delay_ps": reset * 1e12,
        "ripple_uv": amplitude * 1e6,
        "kvco_top_mhz_per_v": gain / 1e6,
        "spur_dbc": measure.spur_dbc(gain, amplitude, F_REF),
    }


def main():
    began = time.time()
    _, _, workdir = spice.environment()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"pump: corner {os.environ.get('SIGNOFF_CORNER', '?')}, VDD {vdd} V, work in {workdir}", flush=True)

    # Run the long transients first, two at a time
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        floor = pool.submit(clamp, workdir, vdd, "floor")
        ceiling = pool.submit(clamp, workdir, vdd, "ceiling")
        spur = pool.submit(spur_run, workdir, vdd)
        gain = pool.submit(kvco, workdir, vdd)
        currents = pool.submit(pump_currents, workdir, vdd)
        reset, amplitude = spur.result()
        result = figures(currents.result(), floor.result(), ceiling.result(), reset, amplitude, gain.result())

    print(f"pump: done in {time.time() - began:.0f} s", flush=True)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        spice.timed("pump", main)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"pump: failed: {error}", file=sys.stderr)
        sys.exit(1)
