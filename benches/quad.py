# Quadrature bench

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import converter, feedback_seeds, vco  # noqa: E402
from lisle import measure, pins, spice  # noqa: E402

FREQUENCIES_HZ = (7.84e9, 8.16e9)
MISMATCH_HZ = 8.16e9
# Three feedback edges at the slowest corner: the first period after the reset is short, and the extracted
# cells put the third edge at 11.6 ns at 8.16 GHz at ss_hot
STOP = 12.5e-9

# The band search's extremes, run at the corner where the TSPC is slowest, over four feedback periods.
# Counting starts 5 ns after the reset's release, because the divider may slip a cycle while it settles
# from the bench's start (31 in the first period at 8.75 GHz at ss_hot), which a running search never sees.
SEARCH_HZ = (7.2e9, 8.75e9)
SEARCH_CORNER = "ss_hot"
SEARCH_FROM = 6e-9
SEARCH_STOP = 24e-9

# The divider with its clock stopped, over a window long enough for four periods of a free-running FB
STOPPED_STOP = 24e-9
STOPPED_FROM = 6e-9

# A still divider settles with I and IN equal, where solver noise crosses zero every few steps
STOPPED_HYSTERESIS = 0.05
RESET_RELEASE = 1e-9
WINDOW = 3e-9

# The VCO stand-in is an ideal sine, so 40 steps a cycle resolve the lane edges: against 1 ps, every
# spacing moved by at most 0.01 deg, the duty by 0.008 % and the chain delay by 0.2 ps at each corner
MAX_STEP = 3e-12
RATIO = 32

# The stand-in swings as the VCO cells swing at this corner, measured in this bench with the VCO bench's
# decks: reference runs of bands 0 and 63 at both ends of the well range, then the band nearest each end
# of 7.84-8.16 GHz at both well ends. The least of those four swings drives both band edges; the band
# search's extremes take band 63 at the low well end (7.2 GHz) and band 0 at the high end (8.75 GHz). A
# mismatch sample measures its own VCO cells at the band nearest 7.84 GHz at the low well end alone, the
# point that gave the least of the four at every corner (0.472 / 0.425 / 0.516 V at tt / ss_hot / ff_cold in
# the clean-clone CI run of 8bb5b62),
# which the nominal run of each corner prints again beside the other three.
DRIVE_TARGETS_HZ = (7.84e9, 8.16e9)
SEARCH_DRIVE = {7.2e9: (min(vco.WELLS), 63), 8.75e9: (max(vco.WELLS), 0)}

# Far end of every lane-0 route
ROUTE_ENDS = ["ip_l0", "in_l0", "qp_l0", "qn_l0"]

# Lane 0's converter outputs and the feedback converter's
CONVERTER_OUTPUTS = ["oi", "oq", "oib", "oqb", "fb4g"]

SIGNALS = ["outp", "outn", "ip", "in", "qp", "qn", "oi", "oq", "oib", "oqb", "fb4g",
           "xdiv16.q1", "xdiv16.q2", "xdiv16.q3", "xdiv16.q4", "fb"] + ROUTE_ENDS
SUPPLIES = {"div2": "vdiv", "lane": "vlane", "fb": "vfb"}

# Converter of every lane, whose pins stand in for lanes 1 to 3, and the feedback path's converter
LANE_CONVERTER = "qconv"
FEEDBACK_CONVERTER = "qconv_fb"
DUMMY_CONVERTER = "qconv_dummy"

DECK = """\
quad bench at {frequency_ghz} GHz
{includes}

* Supplies, one a block
vdiv vdd_div 0 {{vdd}}
vlane vdd_lane 0 {{vdd}}
vfb vdd_fb 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}
vlogic vdd_logic 0 {{vdd}}

* VCO stand-in, {amplitude} V a side around 0 V through 50 ohm
vsp sp 0 sin(0 {amplitude} {frequency} 0 0 0)
vsn sn 0 sin(0 {amplitude} {frequency} 0 0 180)
rsp sp outp 50
rsn sn outn 50

* Bias, unused outputs returned to its own supply
xbias vdd_bias 0 vdd_bias vref vdd_bias vdd_bias ib_div ib_fb ib_dummy ib_lane bias_gen

* Divider and its feedback path
xdiv2 vdd_div 0 outp outn ip in qp qn ib_div div2_cml
xfbconv vdd_fb 0 ip in fb4g qconv_fb
xdummy vdd_fb 0 qp qn qconv_dummy
Cw_fb4g fb4g 0 4f
xdiv16 vdd_fb 0 fb4g rstb fb tspc_div16

* Feedback load: PFD and half-rate flop clock pins, 50 um of wire
xpfdff pfdq pfdqn fb vdd_logic vdd_logic vdd_logic 0 sg13g2_dfrbp_1
xtffff tffq tffqn fb tffqn vdd_logic vdd_logic 0 sg13g2_dfrbp_1
Cw_fb fb 0 10f

* Divider reset, released after 1 ns through a kit buffer
vrst rst_src 0 pwl(0 0 {reset_release} 0 {reset_end} {{vdd}})
xrstbuf rstb rst_src vdd_logic 0 sg13g2_buf_1

* One trunk a wire, tapped at lanes 3, 2 and 1 on its way to lane 0 at the far end
{trunk}
xlane0 vdd_lane 0 ip_l0 in_l0 qp_l0 qn_l0 oi oq oib oqb lane

* Start the master latch off balance, as noise would, with a small kick and the slave balanced
.ic v(xdiv2.xp)=1.0 v(xdiv2.xn)=0.98 v(xdiv2.yp)=0.99 v(xdiv2.yn)=0.99

.tran 0.5p {stop} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {vectors}
.endc
.end
"""


def trunk(load):
    """Trunk sections from the divider to lane 0, and the pins of lanes 1 to 3 as the lane load given."""
    lines = []
    for lane in range(3, -1, -1):
        for wire in ("ip", "in", "qp", "qn"):
            near = wire if lane == 3 else f"{wire}_l{lane + 1}"
            lines.append(f"xr{wire}{lane} {near} {wire}_l{lane} trunk_section")
    for lane in range(1, 4):
        lines.append(f"xli{lane} ip_l{lane} in_l{lane} 0 lane_load {load.parameters()}")
        lines.append(f"xlq{lane} qp_l{lane} qn_l{lane} 0 lane_load {load.parameters()}")
    return "\n".join(lines)


def nearest_band(references, target):
    """Band whose frequency is nearest target, from 1/f^2 between bands 0 and 63 at one well."""
    codes = np.arange(64)
    law = np.interp(codes, [0, 63], [references[0][0] ** -2, references[63][0] ** -2]) ** -0.5
    return int(codes[np.argmin(np.abs(law - target))])


def vco_drive(workdir, vdd, search=False, least_only=False):
    """Swing a side of the VCO cells for the band edges, and for the search's extremes where asked, with
    the frequency that the VCO cells reach at each extreme under "found".

    least_only measures the lower band edge at the low well end alone, for a mismatch sample.
    """
    workdir = Path(workdir)
    wells = (min(vco.WELLS),) if least_only else (min(vco.WELLS), max(vco.WELLS))
    targets = DRIVE_TARGETS_HZ[:1] if least_only else DRIVE_TARGETS_HZ
    with ThreadPoolExecutor(max_workers=4) as pool:
        nodeset = vco.operating_point(workdir, vdd, wells[0], 0)
        jobs = {(well, code): pool.submit(vco.reference, well, code, workdir, vdd, nodeset)
                for well in wells for code in (0, 63)}
        references = {well: {code: jobs[(well, code)].result() for code in (0, 63)} for well in wells}
        bands = {(well, nearest_band(references[well], target)) for well in wells for target in targets}
        rows = [pool.submit(vco.run_band, well, code, vco.WINDOW, vco.state_between(references[well], code),
                            workdir, vdd, least_only) for well, code in sorted(bands)]
        rows = [job.result() for job in rows]
    for row in rows:
        print(f"quad: VCO cells, band {row['band']} at well {row['well']:.2f} V: {row['frequency'] / 1e9:.4f} GHz, "
              f"{row['swing_median'] / 2:.3f} V a side", flush=True)
    least = min(rows, key=lambda row: row["swing_median"])
    drive = {"edges": least["swing_median"] / 2, "found": {}}
    if search:
        for frequency, (well, code) in SEARCH_DRIVE.items():
            found, state = references[well][code]
            drive[frequency] = state["swing"] / 2
            drive["found"][frequency] = found
            print(f"quad: VCO cells, band {code} at well {well:.2f} V: {found / 1e9:.4f} GHz, "
                  f"{drive[frequency]:.3f} V a side, for the {frequency / 1e9:.2f} GHz search run", flush=True)
    return drive


def lane_pin_load(workdir):
    """The series rppd and cap_cmim that stand for one converter pin of an unsimulated lane at this corner."""
    return pins.measure(Path(workdir) / "pins", LANE_CONVERTER)


def frequencies():
    """Both band edges, or the upper one alone for a mismatch sample."""
    return (MISMATCH_HZ,) if os.environ.get("SIGNOFF_SEED") else FREQUENCIES_HZ


def simulate(frequency, workdir, amplitude, load, stop=STOP, label=None):
    label = label or f"{frequency / 1e6:.0f}"
    table = workdir / f"quad_{label}.txt"
    vectors = [f"v({name})" for name in SIGNALS] + [f"i({source})" for source in SUPPLIES.values()]
    deck = DECK.format(frequency_ghz=f"{frequency / 1e9:.2f}", includes=spice.include_lines("spice/lane.spice"),
                       frequency=f"{frequency:.6g}", amplitude=f"{amplitude:.3g}", reset_release=f"{RESET_RELEASE:.3g}",
                       reset_end=f"{RESET_RELEASE + 50e-12:.3g}", trunk=trunk(load),
                       stop=f"{stop:.3g}", max_step=f"{MAX_STEP:.3g}", table=table.name,
                       vectors=" ".join(vectors))
    print(f"quad: simulating {label}, {frequency / 1e9:.2f} GHz at {amplitude:.2f} V a side\n", end="", flush=True)
    started = time.time()
    spice.run(deck, workdir, f"quad_{label}")
    print(f"quad: {label} done in {time.time() - started:.0f} s\n", end="", flush=True)
    return spice.read_table(table, ["time"] + vectors)


def count_edges(data, vdd):
    """Rising VCO edges (the differential output's zero crossings) and feedback edges at half the supply."""
    t = data["time"]
    return (measure.crossings(t, data["v(outp)"] - data["v(outn)"], 0.0, "rise"),
            measure.edges(t, data["v(fb)"], vdd / 2))


def search_count(frequency, data, vdd):
    """Largest miscount of VCO cycles in any feedback period at a band-search extreme."""
    vco_edges, fb_edges = count_edges(data, vdd)
    counts = measure.cycles_per_period(vco_edges, fb_edges, start=SEARCH_FROM)
    print(f"quad: {frequency / 1e9:.2f} GHz, VCO cycles in each feedback period "
          f"{', '.join(str(count) for count in counts)}", flush=True)
    return measure.count_error(counts, RATIO)


def stopped(data, vdd):
    """Divider and feedback output rates with the VCO stopped, 0 where they stand still."""
    t = data["time"]
    divider = measure.edge_rate(t, data["v(ip)"] - data["v(in)"], 0.0, STOPPED_FROM, STOPPED_STOP,
                                STOPPED_HYSTERESIS)
    feedback = measure.edge_rate(t, data["v(fb)"], vdd / 2, STOPPED_FROM, STOPPED_STOP, 0.2 * vdd)
    return {"stopped_div_ghz": divider / 1e9, "stopped_fb_mhz": feedback / 1e6}


def last_before(edges, moment):
    """The latest edge before moment."""
    earlier = edges[edges < moment]
    if earlier.size == 0:
        raise ValueError(f"no edge before {moment:.4g} s")
    return earlier[-1]


def divider_delay(data, vdd):
    """VCO crossing to the divider output's last rising edge, traced back stage by stage."""
    t = data["time"]
    half = vdd / 2
    out_edges = measure.edges(t, data["v(fb)"], half)
    if out_edges.size < 2:
        raise ValueError(f"divider output has {out_edges.size} rising edges, need 2")

    # Count VCO cycles over the last output period
    vco = data["v(outp)"] - data["v(outn)"]
    vco_edges = measure.crossings(t, vco, 0.0, "rise")
    cycles = np.count_nonzero((vco_edges >= out_edges[-2]) & (vco_edges < out_edges[-1]))
    if cycles != RATIO:
        raise ValueError(f"{cycles} VCO cycles in one divider output period, expected {RATIO}")

    # Walk back from the output edge through every stage that caused it
    moment = out_edges[-1]
    for name in ("v(xdiv16.q4)", "v(xdiv16.q3)", "v(xdiv16.q2)", "v(xdiv16.q1)", "v(fb4g)"):
        moment = last_before(measure.edges(t, data[name], half), moment)
    moment = last_before(measure.crossings(t, data["v(ip)"] - data["v(in)"], 0.0, "rise"), moment)
    moment = last_before(vco_edges, moment)
    return out_edges[-1] - moment


def route_period(data):
    """One period of lane 0's I route at the far end, from the last rising crossing of its difference.

    The converter deck replays it, so that its converters see the route's own common mode, swing and slope.
    """
    t = data["time"]
    difference = data["v(ip_l0)"] - data["v(in_l0)"]
    rises = measure.crossings(t, difference, 0.0, "rise")
    rises = rises[rises >= STOP - WINDOW]
    if rises.size < 2:
        raise ValueError("fewer than two rising crossings of lane 0's I route in the window")
    # As many points as the converter deck takes steps in a period, since each point is a breakpoint there
    start, stop = rises[-2], rises[-1]
    grid = np.linspace(start, stop, converter.STEPS_PER_CYCLE + 1)
    positive = np.interp(grid, t, data["v(ip_l0)"])
    negative = np.interp(grid, t, data["v(in_l0)"])
    slope = np.interp(start, t, np.gradient(difference, t))
    print(f"quad: lane 0's I route at the far end: common mode {0.5 * np.mean(positive + negative):.3f} V, "
          f"{np.ptp(positive):.3f} V p-p a side, {slope * 1e-12 * 1e3:.2f} mV/ps at the crossing", flush=True)
    return {"time": grid - start, "p": positive, "n": negative}


def worst_levels(data, names, start, stop):
    """Highest low level and lowest high level over the named outputs between start and stop."""
    t = data["time"]
    inside = (t >= start) & (t <= stop)
    outputs = [data[f"v({name})"][inside] for name in names]
    return max(float(np.min(values)) for values in outputs), min(float(np.max(values)) for values in outputs)


def output_levels(data, label, start, stop):
    """Highest low level and lowest high level over every converter output, lane 0 and feedback."""
    low, high = worst_levels(data, CONVERTER_OUTPUTS, start, stop)
    print(f"quad: {label}: converter outputs swing at least {low:.3f} to {high:.3f} V", flush=True)
    return {f"conv_low_{label}_v": low, f"conv_high_{label}_v": high}


def evaluate(frequency, data, vdd):
    t = data["time"]
    start, stop = STOP - WINDOW, STOP
    period = 2.0 / frequency
    half = vdd / 2
    label = f"{frequency / 1e6:.0f}"
    figures = {}

    # Check the divide-by-2 and the feedback converter before trusting the phases
    checks = (("I", data["v(ip)"] - data["v(in)"], 0.0),
              ("Q", data["v(qp)"] - data["v(qn)"], 0.0),
              ("feedback converter", data["v(fb4g)"], half))
    for name, signal, level in checks:
        measured = measure.frequency(t, signal, level, start, stop)
        if abs(measured * period - 1.0) > 0.01:
            raise ValueError(f"{name} runs at {measured / 1e9:.3f} GHz, not {1e-9 / period:.3f} GHz")

    # Rising-edge spacings around the lane
    phases = {"i": "v(oi)", "q": "v(oq)", "ib": "v(oib)", "qb": "v(oqb)"}
    rises = {}
    for name, vector in phases.items():
        edges = measure.edges(t, data[vector], half)
        rises[name] = edges[(edges >= start) & (edges <= stop)]
    order = ["i", "q", "ib", "qb", "i"]
    errors = []
    for first, second in zip(order, order[1:]):
        spacing = measure.spacing_deg(rises[first], rises[second], period)
        figures[f"spacing_{first}_{second}_{label}_deg"] = spacing
        errors.append(spacing - 90.0)
    figures[f"error_{label}_deg"] = abs(measure.worst_abs(errors))

    # Duty of every lane output
    for name, vector in phases.items():
        figures[f"duty_{name}_{label}_pct"] = 100.0 * measure.duty(t, data[vector], half, start, stop)

    figures.update(output_levels(data, label, start, stop))
    figures[f"div_delay_{label}_ps"] = divider_delay(data, vdd) * 1e12
    figures[f"route_swing_{label}_v"] = measure.least_swing(
        t, [data[f"v({name})"] for name in ROUTE_ENDS], start, stop)

    # Supply power over the window
    inside = (t >= start) & (t <= stop)
    for block, source in SUPPLIES.items():
        current = -np.trapezoid(data[f"i({source})"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
        figures[f"{block}_power_{label}_mw"] = current * vdd * 1e3
    return figures


def main():
    _, _, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "")

    # The drawn divider's configuration judges the lane phases alone; the loop's judges every figure
    phases_only = "--phases" in sys.argv[1:]
    print(f"quad: corner {corner}, supply {vdd} V" + (f", mismatch seed {seed}" if seed else ""), flush=True)

    try:
        chosen = frequencies()
        searching = corner == SEARCH_CORNER and not seed and not phases_only
        drive = vco_drive(workdir / "vco", vdd, searching, least_only=bool(seed))
        print(f"quad: VCO swing {drive['edges']:.3f} V a side at the band edges (VCO cells at this corner)",
              flush=True)
        load = lane_pin_load(workdir)
        extra = {}
        admittances = {}
        with ThreadPoolExecutor(max_workers=9) as pool:
            runs = {f: pool.submit(simulate, f, workdir, drive["edges"], load) for f in chosen}
            if not seed and not phases_only:
                # The stopped check has no clock at all
                extra["stopped"] = pool.submit(simulate, MISMATCH_HZ, workdir, 0.0, load, STOPPED_STOP, "stopped")

                # A mismatch sample's own models already draw the converters, so the deck runs only here, on
                # the route's waveform at lane 0 from the upper band edge's run
                extra["converter"] = pool.submit(
                    lambda: converter.run(workdir / "converter", route_period(runs[MISMATCH_HZ].result())))

                # The dummy must load Q as the feedback converter loads I
                for cell in (FEEDBACK_CONVERTER, DUMMY_CONVERTER):
                    admittances[cell] = pool.submit(pins.admittances, workdir / "pins", cell)
            if searching:
                for frequency in SEARCH_HZ:
                    extra[frequency] = pool.submit(simulate, frequency, workdir, drive[frequency], load,
                                                   SEARCH_STOP)

                # Feedback paths with the kit's mismatch on the divider's I output of the top search run
                top = extra[max(SEARCH_HZ)]
                extra["seeds"] = pool.submit(
                    lambda: feedback_seeds.run(workdir / "seeds", top.result(), FEEDBACK_CONVERTER))
            runs = [(f, job.result()) for f, job in runs.items()]
            extra = {key: job.result() for key, job in extra.items()}
            admittances = {cell: job.result() for cell, job in admittances.items()}
        figures = {}
        if admittances:
            difference = pins.difference_pct(admittances[DUMMY_CONVERTER], admittances[FEEDBACK_CONVERTER])
            print(f"quad: dummy pins against the feedback converter's: capacitance "
                  f"{difference['capacitance']:+.2f} %, conductance {difference['conductance']:+.2f} %", flush=True)
            figures["dummy_pin_capacitance_pct"] = difference["capacitance"]
            figures["dummy_pin_conductance_pct"] = difference["conductance"]
        for frequency, data in runs:
            figures.update(evaluate(frequency, data, vdd))
        searched = {}
        for key, data in extra.items():
            if key == "stopped":
                figures.update(stopped(data, vdd))
            elif key == "converter":
                if "conv_miss" in data:
                    print(f"quad: converter deck: {data['conv_miss']}", flush=True)
                else:
                    figures.update(data)
            elif key == "seeds":
                figures.update(data)
            else:
                searched[key] = search_count(key, data, vdd)
                figures[f"search_count_err_{key / 1e6:.0f}"] = searched[key]
                swing = feedback_seeds.pin_swing(data, SEARCH_STOP - WINDOW, SEARCH_STOP)
                print(f"quad: {key / 1e9:.2f} GHz, feedback converter pins swing {swing:.3f} V p-p a side",
                      flush=True)
                figures[f"fb_pin_swing_{key / 1e6:.0f}_v"] = swing
                figures.update(output_levels(data, f"{key / 1e6:.0f}", SEARCH_STOP - WINDOW, SEARCH_STOP))
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"quad: failed: {error}", flush=True)
        return 1

    labels = [f"{f / 1e6:.0f}" for f in chosen]
    duties = [figures[f"duty_{p}_{label}_pct"] for p in ("i", "q", "ib", "qb") for label in labels]
    summary = {
        "error_deg": max(figures[f"error_{label}_deg"] for label in labels),
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "div_delay_ps": max(figures[f"div_delay_{label}_ps"] for label in labels),
        "delay_ps": figures[f"div_delay_{MISMATCH_HZ / 1e6:.0f}_ps"],
        "route_swing_v": min(figures[f"route_swing_{label}_v"] for label in labels),
    }
    for block in SUPPLIES:
        summary[f"{block}_power_mw"] = max(figures[f"{block}_power_{label}_mw"] for label in labels)
    levels = labels + [f"{f / 1e6:.0f}" for f in searched]
    summary["conv_low_v"] = max(figures[f"conv_low_{label}_v"] for label in levels)
    summary["conv_high_v"] = min(figures[f"conv_high_{label}_v"] for label in levels)
    summary["conv_low_pct"] = 100.0 * summary["conv_low_v"] / vdd
    summary["conv_high_pct"] = 100.0 * summary["conv_high_v"] / vdd
    if searched:
        summary["search_count_err"] = max(searched.values())

    for name, value in list(figures.items()) + list(summary.items()):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.timed("quad", main))
