# Inverter edge spread

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lisle import hand, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
INSTANCES = 100
SEED = 17
FREQUENCY = 4e9
EDGE = 20e-12
CYCLES = 6
MEASURED_CYCLES = 4
L_MIN = 0.13e-6
L_LONG = 0.2e-6

# A stage is NMOS width, PMOS width, PMOS length and fingers a device; the NMOS is always at L_MIN
SIZES = [
    ("6/12 um, L 0.13 um", [(6e-6, 12e-6, L_MIN, 6)]),
    ("12/24 um, L 0.13 um", [(12e-6, 24e-6, L_MIN, 12)]),
    ("24/48 um, L 0.13 um", [(24e-6, 48e-6, L_MIN, 24)]),
    ("12/36 um, PMOS L 0.2 um", [(12e-6, 36e-6, L_LONG, 12)]),
    ("6/18 um, PMOS L 0.2 um", [(6e-6, 18e-6, L_LONG, 6)]),
]

# Four-stage chains into the same load, the first one at the inverter sizes of qconv, DC-coupled
CHAINS = [
    ("3/6, 3/6, 4/8, 6/12 um", [(3e-6, 6e-6, L_MIN, 3), (3e-6, 6e-6, L_MIN, 3), (4e-6, 8e-6, L_MIN, 4),
                                (6e-6, 12e-6, L_MIN, 6)]),
    ("4/8, 4/8, 4/8, 6/12 um", [(4e-6, 8e-6, L_MIN, 4), (4e-6, 8e-6, L_MIN, 4), (4e-6, 8e-6, L_MIN, 4),
                                (6e-6, 12e-6, L_MIN, 6)]),
    ("3/6, 3/9, 4/8, 6/18 um, PMOS L 0.2 um in stages 2 and 4",
     [(3e-6, 6e-6, L_MIN, 3), (3e-6, 9e-6, L_LONG, 3), (4e-6, 8e-6, L_MIN, 4), (6e-6, 18e-6, L_LONG, 6)]),
]

# The pulse source stands in for the stage ahead: every instance sees exactly the same 20 ps edge, so the
# spread is the instance's own. The load is the sampler's 30 fF cap_cmim and 12 fF for its wire and pin.
DECK = """\
inverter edge spread, {instances} instances of {label}
{header}
.option seed={seed}

.subckt sampler_load O
XS O 0 cap_cmim w=4.44e-6 l=4.44e-6 m=1
Cw O 0 12f
.ends sampler_load

vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} {delay} {edge} {edge} {width} {period})

{instance_lines}

.tran 0.2p {stop} 0 1p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {vectors}
.endc
.end
"""


def mismatch_header(corner):
    """The corner's header with the MOS libraries switched to their mismatch sections."""
    header, settings = hand.corner_header(corner)
    header, count = re.subn(r"^(\.lib \S+cornerMOS[lh]v\.lib mos_\w\w)$", r"\1_mismatch", header, flags=re.M)
    if count != 2:
        raise ValueError("no lv and hv MOS library lines to switch to their mismatch sections")
    return header, settings


def diffusion(width, fingers):
    """Drain and source areas and perimeters as the kit's symbol gives them for a finger count."""
    finger = width / fingers
    outer, inner = 0.34e-6, 0.38e-6
    drains = fingers // 2 + fingers % 2
    sources = fingers // 2 + 1
    inner_drains = fingers // 2
    inner_sources = (fingers - 1) // 2
    outer_drains = drains - inner_drains
    outer_sources = sources - inner_sources
    area_d = finger * (inner_drains * inner + outer_drains * outer)
    area_s = finger * (inner_sources * inner + outer_sources * outer)
    perimeter_d = 2 * (inner_drains * (finger + inner) + outer_drains * (finger + outer))
    perimeter_s = 2 * (inner_sources * (finger + inner) + outer_sources * (finger + outer))
    return f"ad={area_d:.4g} as={area_s:.4g} pd={perimeter_d:.4g} ps={perimeter_s:.4g}"


def instance_lines(stages, alone=None):
    """INSTANCES copies of the chain from the shared input to its own load; with alone set, every stage but
    that one has its mismatch switched off."""
    lines = []
    for index in range(INSTANCES):
        previous = "in"
        for stage, (n_width, p_width, p_length, fingers) in enumerate(stages):
            node = f"o{index}" if stage == len(stages) - 1 else f"s{stage}_{index}"
            quiet = " mm_ok=0" if alone is not None and stage != alone else ""
            lines += [f"XMN{stage}_{index} {node} {previous} 0 0 sg13_lv_nmos w={n_width:.4g} l={L_MIN:.4g} "
                      f"ng={fingers} m=1 {diffusion(n_width, fingers)}{quiet}",
                      f"XMP{stage}_{index} {node} {previous} vdd vdd sg13_lv_pmos w={p_width:.4g} l={p_length:.4g} "
                      f"ng={fingers} m=1 {diffusion(p_width, fingers)}{quiet}"]
            previous = node
        lines.append(f"xload{index} o{index} sampler_load")
    return "\n".join(lines)


def vectors(count):
    return ["v(in)"] + [f"v(o{index})" for index in range(count)] + ["i(vsupply)", "i(vin)"]


def spread(data, vdd, period, count, inverting=True, measured=MEASURED_CYCLES):
    """Edge spread and mean delay of each output edge, with the supply power and the switched input
    capacitance an instance.

    Only the last measured periods count. Each output edge is timed from the input crossing of half the
    supply that causes it: the opposite edge through an inverting path, the same edge otherwise. The input
    capacitance is the charge that the input takes on its rising edge over the supply, which is what a
    stage ahead charges from its own supply. The charge is counted from a tenth of a period before the
    crossing to four tenths after it.
    """
    t = data["time"]
    stop = float(t[-1])
    start = stop - measured * period
    if start < t[0]:
        raise ValueError(f"the record holds less than {measured} periods")
    half = vdd / 2
    inside = (t >= start) & (t <= stop)
    figures = {}
    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        cause = opposite if inverting else edge
        reference = measure.crossings(t, data["v(in)"], half, cause)
        reference = reference[(reference >= start) & (reference <= stop - period)]
        if reference.size == 0:
            raise ValueError(f"the input has no {cause} crossing in the measured periods")
        delays = []
        for index in range(count):
            output = data[f"v(o{index})"]
            if output[inside].min() > 0.1 * vdd or output[inside].max() < 0.9 * vdd:
                raise ValueError(f"output o{index} does not swing from 10 to 90 % of the supply")
            found = measure.crossings(t, output, half, edge)
            delays.append(measure.edge_delay(reference, found, period))
        figures[f"{edge}_sigma_ps"] = measure.edge_spread(delays, period) * 1e12
        figures[f"{edge}_delay_ps"] = measure.edge_delay_mean(delays, period) * 1e12

    duration = t[inside][-1] - t[inside][0]
    current = -np.trapezoid(data["i(vsupply)"][inside], t[inside]) / duration
    figures["power_mw"] = current * vdd / count * 1e3

    # Take the input charge edge by edge, because an ideal source gets back on the falling edge what it
    # gave on the rising one
    charges = []
    for rising in measure.crossings(t, data["v(in)"], half, "rise"):
        if rising - 0.1 * period >= start and rising + 0.4 * period <= stop:
            window = (t >= rising - 0.1 * period) & (t <= rising + 0.4 * period)
            charges.append(-np.trapezoid(data["i(vin)"][window], t[window]))
    if not charges:
        raise ValueError("the input has no whole rising edge in the measured periods")
    figures["input_ff"] = float(np.mean(charges)) / vdd / count * 1e15
    return figures


def run_case(workdir, header, vdd, label, stages, alone=None):
    period = 1.0 / FREQUENCY
    name = re.sub(r"\W+", "_", label).strip("_") + ("" if alone is None else f"_stage{alone + 1}")
    table = workdir / f"{name}.txt"
    names = vectors(INSTANCES)
    deck = DECK.format(instances=INSTANCES, label=label, header=header, seed=SEED, vdd=f"{vdd:g}",
                       delay=f"{period / 4:.4g}", edge=f"{EDGE:.4g}", width=f"{period / 2 - EDGE:.4g}",
                       period=f"{period:.4g}", instance_lines=instance_lines(stages, alone),
                       stop=f"{CYCLES * period:.4g}", table=table.name, vectors=" ".join(names))
    spice.run(deck, workdir, name)
    data = spice.read_table(table, ["time"] + names)
    return spread(data, vdd, period, INSTANCES, inverting=len(stages) % 2 == 1)


def main():
    parser = argparse.ArgumentParser(description="rising-edge spread of inverters into the sampler load")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    header, settings = mismatch_header(args.corner)
    vdd = float(settings["vdd"])
    workdir = ROOT / "build/hand" / f"inverter_spread-{args.corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"inverter spread: {INSTANCES} instances a case at {args.corner}, seed {SEED}, {EDGE * 1e12:.0f} ps "
          f"input edge, {FREQUENCY / 1e9:g} GHz, in {workdir}", flush=True)

    # Run one deck a size
    sizes = []
    for label, stages in SIZES:
        print(f"inverter spread: simulating {label}", flush=True)
        sizes.append((label, run_case(workdir, header, vdd, label, stages)))

    # Run the chains, then the first one with its mismatch on one stage at a time
    chains = []
    for label, stages in CHAINS:
        print(f"inverter spread: simulating the chain {label}", flush=True)
        chains.append((label, "every stage", run_case(workdir, header, vdd, label, stages)))
    label, stages = CHAINS[0]
    for stage in range(len(stages)):
        print(f"inverter spread: simulating the chain {label}, mismatch on stage {stage + 1}", flush=True)
        chains.append((label, f"stage {stage + 1}", run_case(workdir, header, vdd, label, stages, stage)))

    print()
    print(f"| size | rising sigma | rising delay | sigma/delay | falling sigma | falling delay | power at "
          f"{FREQUENCY / 1e9:g} GHz | input |")
    print("|---|---|---|---|---|---|---|---|")
    for label, figures in sizes:
        print(f"| {label} | {figures['rise_sigma_ps']:.3f} ps | {figures['rise_delay_ps']:.2f} ps | "
              f"{100 * figures['rise_sigma_ps'] / figures['rise_delay_ps']:.2f} % | "
              f"{figures['fall_sigma_ps']:.3f} ps | {figures['fall_delay_ps']:.2f} ps | "
              f"{figures['power_mw']:.3f} mW | {figures['input_ff']:.1f} fF |")
    print()
    print(f"| chain | mismatch on | rising sigma | rising delay | sigma/delay | power at {FREQUENCY / 1e9:g} GHz |")
    print("|---|---|---|---|---|---|")
    for label, alone, figures in chains:
        print(f"| {label} | {alone} | {figures['rise_sigma_ps']:.3f} ps | {figures['rise_delay_ps']:.1f} ps | "
              f"{100 * figures['rise_sigma_ps'] / figures['rise_delay_ps']:.2f} % | {figures['power_mw']:.3f} mW |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
