# Feedback path count bench: the divider, the feedback converter and the divide-by-16, with lane 0's converters
# and the other lanes' pins on the routes, over the whole span that the band search can visit

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import quad  # noqa: E402
from lisle import measure, spice  # noqa: E402

RATIO = 32

# The band edges, driven at the least swing of the VCO cells near them as in the quad bench. They run 50 ns,
# long enough for the lane converters' self-biased stages to reach their steady levels (about 20 ns at slow
# transistors, -40 C and 1.14 V), which the last 3 ns judge.
EDGES_HZ = (7.84e9, 8.16e9)
EDGES_STOP = 50e-9

# The search's extremes, band 63 at the well's low end and band 0 at its high end, each at the frequency and
# swing of the VCO cells there at this corner, over four feedback periods after the start
SEARCH_STOP = quad.SEARCH_STOP

# Counting starts 5 ns after the reset's release, as in the quad bench's search runs
COUNT_FROM = quad.SEARCH_FROM
WINDOW = 3e-9


def counts(data, vdd):
    """VCO cycles in each whole feedback period after COUNT_FROM, and the cycles after the last feedback edge
    where they already run past the ratio, so that a divider that stops shows as one long period."""
    vco_edges, fb_edges = quad.count_edges(data, vdd)
    fb_edges = fb_edges[fb_edges >= COUNT_FROM]
    periods = list(measure.cycles_per_period(vco_edges, fb_edges)) if fb_edges.size >= 2 else []
    last = fb_edges[-1] if fb_edges.size else COUNT_FROM
    open_end = int(np.count_nonzero(vco_edges >= last))
    if open_end > RATIO:
        periods.append(open_end)
    if not periods:
        raise ValueError("no feedback period to count")
    return periods


def levels(data, names, stop):
    """Highest low level and lowest high level over the named outputs in the run's last WINDOW."""
    return quad.worst_levels(data, names, stop - WINDOW, stop)


def main():
    _, _, workdir = spice.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"feedback: corner {os.environ.get('SIGNOFF_CORNER', '?')}, supply {vdd} V, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
    try:
        drive = quad.vco_drive(workdir / "vco", vdd, search=True)
        load = quad.lane_pin_load(workdir)
        runs = {f"{f / 1e6:.0f}": (f, drive["edges"], EDGES_STOP) for f in EDGES_HZ}
        for extreme, found in drive["found"].items():
            label = "search_low" if extreme == min(drive["found"]) else "search_high"
            runs[label] = (found, drive[extreme], SEARCH_STOP)
        with ThreadPoolExecutor(max_workers=len(runs)) as pool:
            jobs = {label: pool.submit(quad.simulate, frequency, workdir, amplitude, load, stop, label)
                    for label, (frequency, amplitude, stop) in runs.items()}
            results = {label: job.result() for label, job in jobs.items()}

        figures = {}
        for label, data in results.items():
            frequency, _, stop = runs[label]
            periods = counts(data, vdd)
            error = measure.count_error(periods, RATIO)
            print(f"feedback: {label}, {frequency / 1e9:.4f} GHz, VCO cycles in each feedback period "
                  f"{', '.join(str(count) for count in periods)}", flush=True)
            figures[f"count_err_{label}"] = error
            low, high = levels(data, ["fb4g"], stop)
            figures[f"fb_low_{label}_pct"] = 100.0 * low / vdd
            figures[f"fb_high_{label}_pct"] = 100.0 * high / vdd
            if stop == EDGES_STOP:
                low, high = levels(data, ["oi", "oq", "oib", "oqb"], stop)
                figures[f"lane_low_{label}_pct"] = 100.0 * low / vdd
                figures[f"lane_high_{label}_pct"] = 100.0 * high / vdd
        summary = {
            "count_err": max(figures[f"count_err_{label}"] for label in runs),
            "fb_low_pct": max(figures[f"fb_low_{label}_pct"] for label in runs),
            "fb_high_pct": min(figures[f"fb_high_{label}_pct"] for label in runs),
            "lane_low_pct": max(value for name, value in figures.items() if name.startswith("lane_low_")),
            "lane_high_pct": min(value for name, value in figures.items() if name.startswith("lane_high_")),
        }
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"feedback: failed: {error}", flush=True)
        return 1

    for name, value in list(figures.items()) + list(summary.items()):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.timed("feedback", main))
