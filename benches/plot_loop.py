# Lock transient plot

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    rows = list(csv.DictReader(open(source)))
    if not rows:
        raise SystemExit(f"plot: {source} has no rows")
    cycles = [int(row["cycle"]) for row in rows]
    errors = [float(row["error_ps"]) for row in rows]
    vctrl = [float(row["vctrl_v"]) * 1e3 for row in rows]

    # Draw phase error and control voltage per reference cycle
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(cycles, errors, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("FB - REF (ps)")
    top.set_title("Whole loop on transistors, typical corner")
    bottom.plot(cycles, vctrl, "o-", markersize=3, color="tab:red")
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
