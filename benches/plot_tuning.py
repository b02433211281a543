# VCO tuning plot

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_GHZ = (7.84, 8.16)


def load(path):
    bands = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            bands[int(row["band"])].append((float(row["well_v"]), float(row["frequency_hz"]) / 1e9))
    if not bands:
        raise SystemExit(f"{path} holds no rows")
    return {band: sorted(points) for band, points in bands.items()}


def main():
    parser = argparse.ArgumentParser(description="plot the VCO bands against well voltage")
    parser.add_argument("tables", nargs="*", default=[str(ROOT / "build/hand/vco-tt/vco_bands.csv")],
                        help="vco_bands.csv files written by the vco bench, one a corner")
    parser.add_argument("--output", default=str(ROOT / "doc/plots/vco_tuning.png"))
    args = parser.parse_args()

    figure, axes = plt.subplots(1, len(args.tables), figsize=(4.5 * len(args.tables), 5), sharey=True,
                                squeeze=False)
    for axis, table in zip(axes[0], args.tables):
        print(f"plot_tuning: reading {table}")
        bands = load(table)

        # Draw every band, with the target range shaded. Bands swept only at the ends of the
        # well range are dashed, because the line between their two points is not measured.
        axis.axhspan(*TARGET_GHZ, color="tab:green", alpha=0.15, lw=0)
        for band, points in bands.items():
            wells, frequencies = zip(*points)
            axis.plot(wells, frequencies, color="tab:blue" if band % 2 else "tab:orange", lw=0.8,
                      ls="-" if len(points) > 2 else ":")
        axis.set_title(Path(table).parent.name)
        axis.set_xlabel("WELL (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(args.output, dpi=72)
    print(f"plot_tuning: wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
