# Feedback path mismatch deck

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import converter  # noqa: E402
from lisle import measure, pins, spice  # noqa: E402

PATHS = 5
CELL = "qconv_fb"
RATIO = 32
RESET_RELEASE = 1e-9
STEPS_PER_CYCLE = converter.STEPS_PER_CYCLE

# Counting starts once the self-biased stages have settled at ss_hot (40 cycles, as in the converter deck),
# and the run holds four feedback periods after that with a few cycles to spare. The period that starts at
# the reset's release may miscount while the converters settle (30 to 32 VCO cycles at ss_hot), so it is
# never counted.
SETTLE_CYCLES = converter.SETTLE_CYCLES
COUNTED_PERIODS = 4
SPARE_CYCLES = 4

# Last part of the quad bench's search run, where its divider has settled
PIN_WINDOW = 3e-9

DECK = """\
feedback path mismatch deck, {paths} paths at {frequency_ghz} GHz on the divider's I output
{header}
.include {netlist}
.include {stdcells}

* Supplies
vfb vdd_fb 0 {vdd}
vlogic vdd_logic 0 {vdd}

* One period of the divider's I output from the quad bench's search run at this corner, repeated
vsp fp 0 pwl({positive}) r=0
vsn fn 0 pwl({negative}) r=0

* Divider reset, released after 1 ns
vrst rst_src 0 pwl(0 0 {reset_release} 0 {reset_end} {vdd})

{path_lines}

.tran 0.5p {stop} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {vectors}
.endc
.end
"""


def window(data, start=None, stop=None):
    t = data["time"]
    stop = float(t[-1]) if stop is None else stop
    start = stop - PIN_WINDOW if start is None else start
    return start, stop


def pin_swing(data, start=None, stop=None):
    """Least peak-to-peak swing a side at the feedback converter's pins, over the last 3 ns by default."""
    start, stop = window(data, start, stop)
    return measure.least_swing(data["time"], [data["v(ip)"], data["v(in)"]], start, stop)


def replay(data, start=None, stop=None):
    """One period of the divider's I output, from its last whole period in the window."""
    t = data["time"]
    start, stop = window(data, start, stop)
    difference = data["v(ip)"] - data["v(in)"]
    rises = measure.crossings(t, difference, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings of the divider's I output in the window")

    # Sample as many points as the deck takes steps in a period, since each point is a breakpoint there
    first, last = rises[-2], rises[-1]
    grid = np.linspace(first, last, STEPS_PER_CYCLE + 1)
    positive = np.interp(grid, t, data["v(ip)"])
    negative = np.interp(grid, t, data["v(in)"])
    print(f"feedback_seeds: divider's I output at the pins: {1e-9 / (last - first):.4f} GHz, common mode "
          f"{0.5 * np.mean(positive + negative):.3f} V, {np.ptp(positive):.3f} / {np.ptp(negative):.3f} V p-p "
          "a side", flush=True)
    return {"time": grid - first, "p": positive, "n": negative}


def path_lines(cell, paths=PATHS):
    """Converter, divide-by-16 and its load a path, each connected by port name."""
    ports = [port.upper() for port in pins.subckt_ports(cell)]
    needed = {"INP", "INN", "O"} - set(ports)
    if needed:
        raise pins.PinError(f"{cell} has no port {', '.join(sorted(needed))}")
    lines = []
    for index in range(paths):
        lines += [
            f"* Path {index}",
            pins.instance(f"xconv{index}", cell, {"VDD": "vdd_fb", "VSS": "0", "INP": "fp", "INN": "fn",
                                                  "O": f"o{index}", "OB": f"ob{index}"}),
            f"Cw_o{index} o{index} 0 4f",
        ]
        if "OB" in ports:
            lines.append(f"Cw_ob{index} ob{index} 0 4f")
        lines += [
            pins.instance(f"xdiv{index}", "tspc_div16", {"VDD": "vdd_fb", "VSS": "0", "CK": f"o{index}",
                                                         "RSTB": f"rstb{index}", "OUT": f"fb{index}"}),
            f"xpfdff{index} pfdq{index} pfdqn{index} fb{index} vdd_logic vdd_logic vdd_logic 0 sg13g2_dfrbp_1",
            f"xtffff{index} tffq{index} tffqn{index} fb{index} tffqn{index} vdd_logic vdd_logic 0 sg13g2_dfrbp_1",
            f"Cw_fb{index} fb{index} 0 10f",
            f"xrstbuf{index} rstb{index} rst_src vdd_logic 0 sg13g2_buf_1",
            "",
        ]
    return "\n".join(lines)


def vectors(paths=PATHS):
    names = ["v(fp)", "v(fn)"]
    for index in range(paths):
        names += [f"v(o{index})", f"v(fb{index})"]
    return names


def stop_time(period):
    return (SETTLE_CYCLES + (COUNTED_PERIODS + 1) * RATIO // 2 + SPARE_CYCLES) * period


def load(table, paths=PATHS):
    return spice.read_table(table, ["time"] + vectors(paths))


def deck(route, cell, table):
    _, netlist, _ = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = float(route["time"][-1])
    return DECK.format(paths=PATHS, frequency_ghz=f"{1e-9 / period:.3f}", header=converter.mismatch_header(),
                       netlist=netlist, stdcells=spice.STDCELLS, vdd=f"{vdd:g}",
                       positive=converter.pwl_points(route["time"], route["p"]),
                       negative=converter.pwl_points(route["time"], route["n"]),
                       reset_release=f"{RESET_RELEASE:.3g}", reset_end=f"{RESET_RELEASE + 50e-12:.3g}",
                       path_lines=path_lines(cell), stop=f"{stop_time(period):.4g}",
                       max_step=f"{period / STEPS_PER_CYCLE:.4g}", table=table, vectors=" ".join(vectors()))


def simulate(workdir, route, cell=CELL, name="feedback_seeds"):
    table = Path(workdir) / f"{name}.txt"
    text = deck(route, cell, table.name)
    print(f"feedback_seeds: simulating {PATHS} feedback paths ({cell}) to "
          f"{stop_time(float(route['time'][-1])) * 1e9:.1f} ns", flush=True)
    started = time.time()
    spice.run(text, workdir, name)
    print(f"feedback_seeds: done in {time.time() - started:.0f} s", flush=True)
    return load(table)


def evaluate(data, vdd, period, paths=PATHS):
    """Count error and output levels a path, and the worst of each over the paths that switch."""
    t = data["time"]
    start, stop = SETTLE_CYCLES * period, float(t[-1])
    if stop <= start:
        raise ValueError(f"the run ends at {stop:.4g} s, before the converters settle at {start:.4g} s")
    inside = (t >= start) & (t <= stop)

    # Every crossing of the divider's I output stands for one VCO cycle
    cycles = measure.crossings(t, data["v(fp)"] - data["v(fn)"], 0.0, "both")

    figures = {}
    errors = []
    misses = []
    for index in range(paths):
        output = data[f"v(o{index})"]
        low = 100.0 * float(np.min(output[inside])) / vdd
        high = 100.0 * float(np.max(output[inside])) / vdd
        figures[f"fbseed{index}_low_pct"] = low
        figures[f"fbseed{index}_high_pct"] = high
        levels = f"converter output {low:.1f} to {high:.1f} % of the supply"

        # Take a path that does not toggle as a miss
        toggles = measure.edges(t, output, vdd / 2)
        toggles = toggles[(toggles >= start) & (toggles <= stop)]
        divided = measure.edges(t, data[f"v(fb{index})"], vdd / 2)
        divided = divided[divided >= start]
        if toggles.size < 2:
            misses.append(index)
            print(f"feedback_seeds: path {index}: converter does not switch, {levels}", flush=True)
            continue
        if divided.size < 2:
            misses.append(index)
            print(f"feedback_seeds: path {index}: divide-by-16 gives {divided.size} rising edges after "
                  f"{start * 1e9:.2f} ns, {levels}", flush=True)
            continue

        counts = measure.cycles_per_period(cycles, divided, start=start)
        error = measure.count_error(counts, RATIO)
        errors.append(error)
        figures[f"fbseed{index}_count_err"] = error
        print(f"feedback_seeds: path {index}: VCO cycles in each feedback period "
              f"{', '.join(str(count) for count in counts)} (error {error}), {levels}", flush=True)

    figures["fbseed_low_pct"] = max(figures[f"fbseed{index}_low_pct"] for index in range(paths))
    figures["fbseed_high_pct"] = min(figures[f"fbseed{index}_high_pct"] for index in range(paths))
    figures["fbseed_pin_swing_v"] = measure.least_swing(t, [data["v(fp)"], data["v(fn)"]], start, stop)
    figures["fbseed_misses"] = len(misses)

    # A path without a count leaves the worst count without a value
    if misses:
        print(f"feedback_seeds: {len(misses)} of {paths} paths give no count (paths "
              f"{', '.join(str(index) for index in misses)})", flush=True)
    else:
        figures["fbseed_count_err"] = max(errors)
    return figures


def run(workdir, search, cell=CELL):
    """Figures of the feedback paths, replaying the divider's I output from the quad bench's search run."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    route = replay(search)
    data = simulate(workdir, route, cell)
    return evaluate(data, vdd, float(route["time"][-1]))
