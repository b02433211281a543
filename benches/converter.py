# Converter mismatch bench

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lisle import measure, spice  # noqa: E402

INSTANCES = 20
SEED = 17
# The self-biased stages settle slowest at ss_hot: 20 cycles left the spread 60 % high there, while 40
# and 60 cycles agree within 5 %
SETTLE_CYCLES = 40
MEASURED_CYCLES = 8
STEPS_PER_CYCLE = 50

MODELS = f"{spice.PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"

DECK = """\
converter mismatch deck, {instances} converters at {frequency_ghz} GHz on the route's waveform
{header}
.include {netlist}

* Sampler and its wire
.subckt conv_load O
XS O 0 cap_cmim w=4.44e-6 l=4.44e-6 m=1
Cw O 0 10f
.ends conv_load

vconv vdd_conv 0 {vdd}

* One period of the route at lane 0's far end as the quad bench measured it at this corner, repeated
vsp fp 0 pwl({positive}) r=0
vsn fn 0 pwl({negative}) r=0

{instance_lines}

.tran 0.5p {stop} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {vectors}
.endc
.end
"""


def mismatch_header():
    """The corner's models with the kit's mismatch sections and a fixed seed."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"SIGNOFF_PROCESS {process!r} names no MOS corner")
    res = os.environ.get("SIGNOFF_RES") or "typ"
    cap = os.environ.get("SIGNOFF_CAP") or "typ"
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}_mismatch",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}_mismatch",
        f".lib {MODELS}/cornerRES.lib res_{res}_mismatch",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}_mismatch",
        f".option seed={SEED}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ])


def instance_lines():
    """One converter a route pair, as in a lane, both outputs on sampler loads."""
    lines = []
    for index in range(INSTANCES):
        lines += [f"xconv{index} vdd_conv 0 fp fn o{index} ob{index} qconv",
                  f"xlo{index} o{index} conv_load",
                  f"xlob{index} ob{index} conv_load"]
    return "\n".join(lines)


def vectors():
    names = ["v(fp)", "v(fn)"]
    for index in range(INSTANCES):
        names += [f"v(o{index})", f"v(ob{index})"]
    return names + ["i(vconv)"]


def pwl_points(times, values):
    """A PWL list of one period that ends where it starts, so that its repeat has no step."""
    values = list(values)
    values[-1] = values[0]
    return " ".join(f"{time:.5e} {value:.5f}" for time, value in zip(times, values))


def simulate(workdir, route, name):
    _, netlist, _ = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = float(route["time"][-1])
    table = workdir / f"{name}.txt"
    deck = DECK.format(instances=INSTANCES, frequency_ghz=f"{1e-9 / period:.2f}",
                       header=mismatch_header(), netlist=netlist, vdd=f"{vdd:g}",
                       positive=pwl_points(route["time"], route["p"]), negative=pwl_points(route["time"], route["n"]),
                       instance_lines=instance_lines(), stop=f"{(SETTLE_CYCLES + MEASURED_CYCLES) * period:.4g}",
                       max_step=f"{period / STEPS_PER_CYCLE:.4g}", table=table.name, vectors=" ".join(vectors()))
    print(f"converter: simulating {INSTANCES} converters on the route's waveform", flush=True)
    started = time.time()
    spice.run(deck, workdir, name)
    print(f"converter: done in {time.time() - started:.0f} s", flush=True)
    return spice.read_table(table, ["time"] + vectors())


class ConverterMiss(ValueError):
    """Some converters of the deck do not switch: no spread can be taken over all of them."""


def stuck(data, vdd, start, stop):
    """Outputs that never cross both a tenth and nine tenths of the supply in [start, stop]."""
    t = data["time"]
    inside = (t >= start) & (t <= stop)
    names = [f"v({kind}{index})" for index in range(INSTANCES) for kind in ("o", "ob")]
    return [name for name in names
            if data[name][inside].min() > 0.1 * vdd or data[name][inside].max() < 0.9 * vdd]


def evaluate(data, vdd, period):
    """Edge spread, delay, duty and power a converter over the measured cycles."""
    t = data["time"]
    stop = t[-1]
    start = stop - MEASURED_CYCLES * period
    half = vdd / 2
    delays = []
    duties = []
    difference = data["v(fp)"] - data["v(fn)"]
    swing = measure.least_swing(t, [data["v(fp)"], data["v(fn)"]], start, stop)
    missing = stuck(data, vdd, start, stop)
    if missing:
        raise ConverterMiss(f"{len(missing)} of {2 * INSTANCES} converter outputs do not swing from 10 to 90 % of "
                            f"the supply on the route's waveform ({', '.join(missing[:4])}"
                            + (", ..." if len(missing) > 4 else "") + ")")
    for index in range(INSTANCES):
        for output, direction in ((f"v(o{index})", "rise"), (f"v(ob{index})", "fall")):
            reference = measure.crossings(t, difference, 0.0, direction)
            reference = reference[(reference >= start) & (reference <= stop - period)]
            delays.append(measure.edge_delay(reference, measure.edges(t, data[output], half), period))
            duties.append(100.0 * measure.duty(t, data[output], half, start, stop))

    inside = (t >= start) & (t <= stop)
    current = -np.trapezoid(data["i(vconv)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    delays = np.array(delays)
    return {
        "edge_sigma_ps": measure.edge_spread(delays, period) * 1e12,
        "delay_ps": measure.edge_delay_mean(delays, period) * 1e12,
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "power_mw": current * vdd / INSTANCES * 1e3,
        "input_swing_v": swing,
    }


def run(workdir, route):
    """Figures named as the quad bench prints them, on one period of the route (time, p and n arrays)."""
    workdir = Path(workdir)
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = simulate(workdir, route, "converter_route")
    try:
        return {f"conv_{name}": value for name, value in evaluate(data, vdd, float(route["time"][-1])).items()}
    except ConverterMiss as miss:
        # The deck ran; the converters that do not switch leave the spread without a value, which the row
        # reads as none, while the quad bench's other figures still stand
        return {"conv_miss": str(miss)}
