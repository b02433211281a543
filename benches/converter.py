# Converter mismatch bench

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lisle import measure, spice  # noqa: E402

INSTANCES = 20
FREQUENCY = 4.08e9
SEED = 17
SWING = 0.5
# The self-biased stages settle slowest at ss_hot: 20 cycles left the spread 60 % high there, while 40
# and 60 cycles agree within 5 %
SETTLE_CYCLES = 40
MEASURED_CYCLES = 8
STEPS_PER_CYCLE = 50

# A CML driver seen from the route: its load resistor against an ideal sine. The sine's amplitude is
# raised by the route's loss at 4 GHz, about 4 %, so that the far end swings close to the nominal value.
SOURCE_OHMS = 200
ROUTE_LOSS = 1.04

MODELS = f"{spice.PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"

DECK = """\
converter mismatch deck, {instances} pairs of converters at {frequency_ghz} GHz, {swing} V p-p a side
{header}
.include {netlist}

* Lane route, one wire of 300 um
.subckt conv_route A B
Cw_near A 0 30f
Rw A B 30
Cw_far B 0 30f
.ends conv_route

* Sampler and its wire
.subckt conv_load O
XS O 0 cap_cmim w=4.44e-6 l=4.44e-6 m=1
Cw O 0 10f
.ends conv_load

vconv vdd_conv 0 {vdd}

* CML source, high level at the supply
vsp sp 0 sin({common} {amplitude} {frequency} 0 0 0)
vsn sn 0 sin({common} {amplitude} {frequency} 0 0 180)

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
    """Two converters a route pair, each rising edge from its own crossing, as in a lane."""
    lines = []
    for index in range(INSTANCES):
        near_p, near_n = f"np{index}", f"nn{index}"
        far_p, far_n = f"fp{index}", f"fn{index}"
        lines += [f"rsp{index} sp {near_p} {SOURCE_OHMS}",
                  f"rsn{index} sn {near_n} {SOURCE_OHMS}",
                  f"xrp{index} {near_p} {far_p} conv_route",
                  f"xrn{index} {near_n} {far_n} conv_route",
                  f"xconv{index} vdd_conv 0 {far_p} {far_n} o{index} 0 qconv",
                  f"xconvb{index} vdd_conv 0 {far_n} {far_p} ob{index} 0 qconv",
                  f"xlo{index} o{index} conv_load",
                  f"xlob{index} ob{index} conv_load"]
    return "\n".join(lines)


def vectors():
    names = []
    for index in range(INSTANCES):
        names += [f"v(fp{index})", f"v(fn{index})", f"v(o{index})", f"v(ob{index})"]
    return names + ["i(vconv)"]


def simulate(workdir, swing, name):
    _, netlist, _ = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1.0 / FREQUENCY
    amplitude = swing / 2 * ROUTE_LOSS
    table = workdir / f"{name}.txt"
    deck = DECK.format(instances=INSTANCES, frequency_ghz=f"{FREQUENCY / 1e9:.2f}", swing=f"{swing:g}",
                       header=mismatch_header(), netlist=netlist, vdd=f"{vdd:g}",
                       common=f"{vdd - amplitude:.4g}", amplitude=f"{amplitude:.4g}",
                       frequency=f"{FREQUENCY:.6g}", instance_lines=instance_lines(),
                       stop=f"{(SETTLE_CYCLES + MEASURED_CYCLES) * period:.4g}",
                       max_step=f"{period / STEPS_PER_CYCLE:.4g}", table=table.name,
                       vectors=" ".join(vectors()))
    print(f"converter: simulating {INSTANCES} pairs of converters at {swing:g} V p-p", flush=True)
    started = time.time()
    spice.run(deck, workdir, name)
    print(f"converter: {swing:g} V p-p done in {time.time() - started:.0f} s", flush=True)
    return spice.read_table(table, ["time"] + vectors())


def evaluate(data, vdd):
    """Edge spread, delay, duty and power per converter over the measured cycles."""
    t = data["time"]
    period = 1.0 / FREQUENCY
    stop = t[-1]
    start = stop - MEASURED_CYCLES * period
    half = vdd / 2
    delays = []
    duties = []
    swings = []
    for index in range(INSTANCES):
        difference = data[f"v(fp{index})"] - data[f"v(fn{index})"]
        swings.append(measure.least_swing(t, [data[f"v(fp{index})"], data[f"v(fn{index})"]], start, stop))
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
        "power_mw": current * vdd / (2 * INSTANCES) * 1e3,
        "input_swing_v": min(swings),
    }


def run(workdir, swing=SWING):
    """Figures named as the quad bench prints them."""
    workdir = Path(workdir)
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = simulate(workdir, swing, f"converter_{swing * 1000:.0f}mv")
    return {f"conv_{name}": value for name, value in evaluate(data, vdd).items()}


def main():
    _, _, workdir = spice.environment()
    try:
        figures = run(workdir)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"converter: failed: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.timed("converter", main))
