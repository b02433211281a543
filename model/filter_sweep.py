# Loop filter choice over corner plants

import argparse
import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import passives  # noqa: E402
from model.figures import lock_points  # noqa: E402
from model.sampled import LoopParameters, loop_response  # noqa: E402

PASSIVES = {"tt": ("typ", "typ", 27.0), "ss_hot": ("wcs", "wcs", 125.0), "ff_cold": ("bcs", "bcs", -40.0)}
WIRE_F = 20e-15
BANDWIDTH_HZ = (1.65e6, 4.5e6)
MARGIN_DEG = 52.0
R1_OHM = np.arange(8e3, 14.01e3, 0.25e3)
C1_F = (18e-12, 20e-12, 22e-12, 24e-12)
C2_F = (0.0, 0.1e-12, 0.2e-12, 0.3e-12, 0.45e-12)


def corner_factors(corner):
    """R1 and MIM scale factors of a corner against typical at 27 C."""
    res, cap, temp = PASSIVES[corner]
    rise = temp - 27.0
    r_scale = passives.RPPD_SHEET[res] / passives.RPPD_SHEET["typ"] * (1 + passives.RPPD_TC1 * rise
                                                                      + passives.RPPD_TC2 * rise * rise)
    return r_scale, passives.MIM_AREA[cap] / passives.MIM_AREA["typ"]


class Corner:
    def __init__(self, path):
        data = json.loads(Path(path).read_text())
        self.plant = LoopParameters.load(path)
        if self.plant.corner not in PASSIVES:
            raise ValueError(f"{path} names no known corner")
        if "c_well_f" not in data:
            raise ValueError(f"{path} has no c_well_f, the capacitance on VCTRL outside the filter")
        self.well = float(data["c_well_f"])
        self.points = lock_points(self.plant)

    def figures(self, r1, c1, c2):
        r_scale, c_scale = corner_factors(self.plant.corner)
        plant = replace(self.plant, r1_ohm=r1 * r_scale, c1_f=c1 * c_scale,
                        c2_f=self.well + c2 * c_scale + WIRE_F)
        results = [loop_response(plant, band, vctrl) for band, vctrl in self.points]
        bandwidths = [value[0] for value in results]
        return min(bandwidths), max(bandwidths), min(value[1] for value in results)


def score(rows):
    """Smallest ratio to a target over the corners: above 1 means every target is met with margin."""
    low = min(row[0] for row in rows)
    high = max(row[1] for row in rows)
    margin = min(row[2] for row in rows)
    return min(low / BANDWIDTH_HZ[0], BANDWIDTH_HZ[1] / high, margin / MARGIN_DEG)


def main():
    parser = argparse.ArgumentParser(description="rank R1, C1 and the MIM part of C2 against corner plants")
    parser.add_argument("plants", nargs="+", help="plant.json files, one a corner")
    parser.add_argument("--values", nargs=3, type=float, metavar=("R1", "C1", "C2"),
                        help="evaluate one filter (ohm, F, F) instead of the grid")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args()
    corners = [Corner(path) for path in args.plants]
    for corner in corners:
        gains = [corner.plant.kvco_hz_per_v(band, vctrl) / 1e6 for band, vctrl in corner.points]
        print(f"filter_sweep: {corner.plant.corner}: KVCO {min(gains):.0f} to {max(gains):.0f} MHz/V at the lock "
              f"points, well {corner.well * 1e12:.3f} pF, Icp {corner.plant.icp_up_a * 1e6:.1f}/"
              f"{corner.plant.icp_down_a * 1e6:.1f} uA", flush=True)

    candidates = [tuple(args.values)] if args.values else [(r1, c1, c2) for r1 in R1_OHM for c1 in C1_F
                                                           for c2 in C2_F]
    ranked = []
    for r1, c1, c2 in candidates:
        rows = [corner.figures(r1, c1, c2) for corner in corners]
        ranked.append((score(rows), r1, c1, c2, rows))
    ranked.sort(key=lambda item: -item[0])
    for value, r1, c1, c2, rows in ranked[:args.top]:
        detail = ", ".join(f"{corner.plant.corner} {row[0] / 1e6:.2f}-{row[1] / 1e6:.2f} MHz {row[2]:.1f} deg"
                           for corner, row in zip(corners, rows))
        print(f"score {value:.3f}: R1 {r1 / 1e3:.2f} kohm, C1 {c1 * 1e12:.1f} pF, C2 MIM {c2 * 1e12:.2f} pF: "
              f"{detail}")


if __name__ == "__main__":
    main()
