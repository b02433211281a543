# Divider mismatch split

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import quad  # noqa: E402
from lisle import hand, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = quad.MISMATCH_HZ
ROUTE_ENDS = quad.ROUTE_ENDS

# Device groups of div2_cml that can carry mismatch alone
PARTS = {
    "clock switches": {"XM5", "XM6", "XM11", "XM12"},
    "latch pairs": {f"XM{index}" for index in (1, 2, 3, 4, 7, 8, 9, 10)},
    "latch loads": {f"XRL{index}" for index in range(1, 5)},
    "pre-driver pairs": {"XM19", "XM20", "XM22", "XM23"},
    "pre-driver tails": {"XM21", "XM24"},
    "pre-driver loads": {f"XRP{index}" for index in range(1, 5)},
    "driver pairs": {"XM13", "XM14", "XM16", "XM17"},
    "driver tails": {"XM15", "XM18"},
    "driver loads": {f"XRO{index}" for index in range(1, 5)},
}
LATCHES = PARTS["clock switches"] | PARTS["latch pairs"] | PARTS["latch loads"]
PRE_DRIVERS = PARTS["pre-driver pairs"] | PARTS["pre-driver tails"] | PARTS["pre-driver loads"]
ROUTE_DRIVERS = PARTS["driver pairs"] | PARTS["driver tails"] | PARTS["driver loads"]
GROUPS = {"divider": None, "latches": LATCHES, "pre-drivers": PRE_DRIVERS, "route drivers": ROUTE_DRIVERS, **PARTS}

# The divider without its converters: every converter pin that it drives, one a wire at each lane and at the
# feedback converter and its dummy, is the lane load that stands for the pin measured at the corner
DECK = """\
divider mismatch, seed {seed}
.include {header}
.include {cells}
.include {stdcells}
.include {lane}
.option seed={seed}

vdiv vdd_div 0 {vdd}
vbias vdd_bias 0 {vdd}
vsp sp 0 sin(0 {amplitude} {frequency} 0 0 0)
vsn sn 0 sin(0 {amplitude} {frequency} 0 0 180)
rsp sp outp 50
rsn sn outn 50
xbias vdd_bias 0 vdd_bias vref vdd_bias vdd_bias ib_div ib_fb ib_dummy ib_lane bias_gen
xdiv2 vdd_div 0 outp outn ip in qp qn ib_div div2_cml

xfbpins ip in 0 lane_load {load}
xdummypins qp qn 0 lane_load {load}
{trunk}
xlane0i ip_l0 in_l0 0 lane_load {load}
xlane0q qp_l0 qn_l0 0 lane_load {load}

.ic v(xdiv2.xp)=1.0 v(xdiv2.xn)=0.98 v(xdiv2.yp)=0.99 v(xdiv2.yn)=0.99
.tran 0.5p {stop} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata route.txt {vectors}
.endc
.end
"""


def quiet_except(netlist, group):
    """The divider netlist with mismatch switched off on every device outside group, or on none."""
    if group is None:
        return netlist
    lines = []
    for line in netlist.splitlines():
        name = line.split(" ")[0]
        if name.startswith("X") and name not in group:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def centred_level(t, v, period, start, stop):
    """Mean of v over the whole periods after its first rising zero crossing in the window."""
    first = measure.crossings(t, v, 0.0, "rise")
    first = first[(first >= start) & (first <= stop)]
    if first.size == 0:
        raise ValueError("the signal does not cross zero inside the window")
    count = int((stop - first[0]) // period)
    if count < 1:
        raise ValueError("less than one period inside the window")
    inside = (t >= first[0]) & (t <= first[0] + count * period)
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def route_spacings(t, i, q, period, start, stop, centred):
    """Spacings I-Q, Q-Ib, Ib-Qb and Qb-I in degrees from the crossings of the differential routes.

    Ib and Qb rise where I and Q fall. The crossings are taken at zero, as a DC-coupled converter sees
    them, or at each signal's mean, as an AC-coupled one does.
    """
    levels = [centred_level(t, v, period, start, stop) if centred else 0.0 for v in (i, q)]
    rises = {}
    for name, v, level, direction in (("i", i, levels[0], "rise"), ("q", q, levels[1], "rise"),
                                      ("ib", i, levels[0], "fall"), ("qb", q, levels[1], "fall")):
        edges = measure.crossings(t, v, level, direction)
        rises[name] = edges[(edges >= start) & (edges <= stop)]
    order = ["i", "q", "ib", "qb", "i"]
    return [measure.spacing_deg(rises[first], rises[second], period) for first, second in zip(order, order[1:])]


def spread(samples):
    """Sigma of the I-Q spacing, sigma of every spacing and the worst error, in degrees."""
    samples = [list(map(float, row)) for row in samples]
    if len(samples) < 2 or any(len(row) != 4 for row in samples):
        raise ValueError("need at least two samples of four spacings")
    values = np.array(samples)
    if not np.all(np.isfinite(values)):
        raise ValueError("a spacing is not finite")
    return {"iq_sigma_deg": float(np.std(values[:, 0], ddof=1)),
            "sigma_deg": float(np.std(values.ravel(), ddof=1)),
            "worst_error_deg": abs(measure.worst_abs(list(values.ravel() - 90.0)))}


def corner_drive(corner, workdir):
    """Swing a side of the VCO cells and the lane load of one converter pin at the corner, both measured as
    the quad bench measures them, on the cells that it simulates."""
    folder = workdir / "corner"
    os.environ.update(hand.bench_environment("quad", corner, folder))
    amplitude = quad.vco_drive(folder, float(os.environ["SIGNOFF_VDD"]))["edges"]
    load = quad.lane_pin_load(folder)
    print(f"divider mismatch: drive {amplitude:.3f} V a side, every converter pin as lane_load {load.parameters()}",
          flush=True)
    return amplitude, load


def mismatch_deck(seed, folder, vdd, amplitude, load, vectors):
    """Deck of one seed, every converter pin that the divider drives given as the lane load."""
    if not all(math.isfinite(value) and value > 0 for value in (load.side, load.length)):
        raise ValueError(f"lane load {load} has no usable side and length")
    return DECK.format(seed=max(seed, 1), header=folder / "header.spice", cells=folder / "cells.spice",
                       stdcells=spice.STDCELLS, lane=ROOT / "spice/lane.spice", vdd=vdd, amplitude=f"{amplitude:.4f}",
                       frequency=f"{FREQUENCY:.6g}", trunk=quad.trunk(load), load=load.parameters(),
                       stop=f"{quad.STOP:.3g}", max_step=f"{quad.MAX_STEP:.3g}", vectors=" ".join(vectors))


def sample(seed, group, corner, workdir, amplitude, load):
    """One seed: the four spacings at zero and at the mean, and the least far-end swing."""
    header, settings = hand.corner_header(corner)
    if seed:
        header, count = re.subn(r"^(\.lib \S+cornerMOSlv\.lib mos_\w\w)$", r"\1_mismatch", header, flags=re.M)
        header, more = re.subn(r"^(\.lib \S+cornerRES\.lib res_\w+)$", r"\1_mismatch", header, flags=re.M)
        if count + more != 2:
            raise ValueError("no MOS or resistor library line to switch to its mismatch section")
    folder = workdir / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    cells = (ROOT / "build/netlist/bias_gen.spice").read_text() + "\n"
    cells += quiet_except((ROOT / "build/netlist/div2_cml.spice").read_text(), GROUPS[group])
    (folder / "cells.spice").write_text(cells)
    vectors = [f"v({name})" for name in ROUTE_ENDS]
    spice.run(mismatch_deck(seed, folder, settings["vdd"], amplitude, load, vectors), folder, "mismatch")
    data = spice.read_table(folder / "route.txt", ["time"] + vectors)

    # Read the far end of lane 0 over the bench's window
    t = data["time"]
    start, stop, period = quad.STOP - quad.WINDOW, quad.STOP, 2.0 / FREQUENCY
    i = data["v(ip_l0)"] - data["v(in_l0)"]
    q = data["v(qp_l0)"] - data["v(qn_l0)"]
    swing = measure.least_swing(t, [data[vector] for vector in vectors], start, stop)
    return (route_spacings(t, i, q, period, start, stop, False),
            route_spacings(t, i, q, period, start, stop, True), swing)


def main():
    parser = argparse.ArgumentParser(description="spacing spread that the divider's own mismatch gives")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--group", choices=sorted(GROUPS), default="divider")
    args = parser.parse_args()
    workdir = ROOT / "build/hand" / f"divider_mismatch-{args.corner}-{args.group.replace(' ', '_')}"
    print(f"divider mismatch: {args.group} at {args.corner}, {args.samples} samples at "
          f"{FREQUENCY / 1e9:.2f} GHz", flush=True)

    # Run the nominal deck and every seed, as many at once as the slot pool allows
    amplitude, load = corner_drive(args.corner, workdir)
    seeds = range(args.samples + 1)
    with ThreadPoolExecutor(max_workers=spice.slot_count()) as pool:
        results = list(pool.map(lambda seed: sample(seed, args.group, args.corner, workdir, amplitude, load), seeds))
    for seed, (zero, centred, swing) in zip(seeds, results):
        print(f"seed {seed}: at zero " + " ".join(f"{value:.3f}" for value in zero) + ", at the mean "
              + " ".join(f"{value:.3f}" for value in centred) + f", swing {swing:.3f} V", flush=True)

    # Summarise the samples, leaving out the nominal run
    for label, index in (("zero", 0), ("mean", 1)):
        figures = spread([result[index] for result in results[1:]])
        print(f"at_{label}: " + ", ".join(f"{name} = {value:.3f}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
