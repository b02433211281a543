# Lock transient plot

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(source):
    rows = list(csv.DictReader(open(source)))
    if not rows:
        raise SystemExit(f"plot: {source} has no rows")
    try:
        cycles = [int(row["cycle"]) for row in rows]
        errors = [float(row["error_ps"]) for row in rows]
        vctrl = [float(row["vctrl_v"]) * 1e3 for row in rows]
        model = [float(row["model_error_ps"]) for row in rows if row.get("model_error_ps")]
    except (KeyError, ValueError) as error:
        raise SystemExit(f"plot: {source} is not a loop trajectory: {error}") from None
    if model and len(model) != len(rows):
        raise SystemExit(f"plot: {source} has a model error on only some rows")
    return cycles, errors, vctrl, model


def main(source, target):
    cycles, errors, vctrl, model = read(source)
    print(f"plot: {len(cycles)} cycles from {source}", flush=True)

    # Draw phase error and the period-averaged control voltage
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(cycles, errors, "o-", markersize=3, label="transistors")
    if model:
        top.plot(cycles, model, "-", color="tab:green", label="sampled model")
        top.legend(fontsize=8)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("FB - REF (ps)")
    top.set_title("Whole loop on transistors, typical corner")
    bottom.plot(cycles, vctrl, "o-", markersize=3, color="tab:red")
    bottom.set_ylabel("VCTRL, period mean (mV)")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_loop.py TRAJECTORY.csv PLOT.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
