# Corner plant files for the logic bench

import argparse
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import passives  # noqa: E402
from model.sampled import LoopParameters  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
CORNERS = ("tt", "ss_hot", "ff_cold")
WELLS_V = (0.55, 0.6, 0.68, 0.725, 0.8, 0.85, 0.9)
BANDS = 64

# Passives corner and temperature
PASSIVES = {"tt": ("typ", "typ", 27.0), "ss_hot": ("wcs", "wcs", 125.0), "ff_cold": ("bcs", "bcs", -40.0)}

# First-cut figures: KVCO at band 32 and 0.725 V is the middle of the first cut's measured range
# (397-487 MHz/V at ss_hot, 297-335 at tt, 215-245 at ff_cold), divider delay 717 ps at tt and
# 558 ps at ff_cold, well leakage up to 53 nA at ss_hot
FIRST_CUT = {
    "tt": {"kvco": 316e6, "delay": 717e-12, "leak": 2e-9},
    "ss_hot": {"kvco": 442e6, "delay": 900e-12, "leak": 53e-9},
    "ff_cold": {"kvco": 230e6, "delay": 558e-12, "leak": 1e-9},
}
CENTRE_HZ = 8.0e9
LSB = 0.0025
TANK_L_H = 0.3e-9
JUNCTION_BUILT_IN_V = 0.769
JUNCTION_GRADING = 0.362
WELL_F = 0.6e-12
ICP_A = 140e-6
PRESET_V = 0.70

NOTE_FIRST_CUT = ("First-cut figures, not a measurement: tank with a drain junction C-V (built-in 0.769 V, "
                  "grading 0.362) sized for the first cut's KVCO at band 32 and 0.725 V, binary bank with a "
                  "0.25 % LSB centred on 8 GHz at band 32, pump current scaled against rppd, divider delay "
                  "and leakage from the first cut (ss_hot delay estimated, no count there), filter values "
                  "from xschem/lpf.sch by the kit's formulas.")


def junction(v, zero_bias):
    return zero_bias * (1 + v / JUNCTION_BUILT_IN_V) ** -JUNCTION_GRADING


def first_cut(corner):
    """Frequency table from a tank model fitted to the first cut's figures."""
    figures = FIRST_CUT[corner]
    total = 1.0 / ((2 * math.pi * CENTRE_HZ) ** 2 * TANK_L_H)

    # Zero-bias junction for the KVCO at 0.725 V: df/dV = f/(2C) * (m/phi) * Cj0 * (1+V/phi)^-(m+1)
    slope = JUNCTION_GRADING / JUNCTION_BUILT_IN_V * (1 + 0.725 / JUNCTION_BUILT_IN_V) ** -(JUNCTION_GRADING + 1)
    zero_bias = figures["kvco"] * 2 * total / (CENTRE_HZ * slope)
    step = 2 * LSB * total
    fixed = total - junction(0.725, zero_bias) - 32 * step
    table = [[1.0 / (2 * math.pi * math.sqrt(TANK_L_H * (fixed + band * step + junction(v, zero_bias))))
              for v in WELLS_V] for band in range(BANDS)]
    return table


def parameters(corner):
    res, cap, temp = PASSIVES[corner]
    r1, c1, c2_mim = passives.nominal(res=res, cap=cap, temp=temp)
    rppd = passives.RPPD_SHEET[res] / passives.RPPD_SHEET["typ"]
    figures = FIRST_CUT[corner]
    return LoopParameters(f_ref_hz=250e6, n_divide=32, icp_up_a=ICP_A / rppd, icp_down_a=ICP_A / rppd,
                          leak_a=figures["leak"], r1_ohm=r1, c1_f=c1, c2_f=c2_mim + WELL_F,
                          delay_s=figures["delay"], wells_v=list(WELLS_V), freq_hz=first_cut(corner),
                          preset_v=PRESET_V, corner=corner)


def main():
    parser = argparse.ArgumentParser(description="write tests/cases/plant_CORNER.json")
    parser.add_argument("--measured", metavar="DIR",
                        help="copy DIR/model-CORNER/plant.json from model bench runs instead of the first cut")
    args = parser.parse_args()
    for corner in CORNERS:
        if args.measured:
            source = Path(args.measured) / f"model-{corner}" / "plant.json"
            plant = LoopParameters.load(source)
            well = json.loads(source.read_text())["c_well_f"]
            note = f"Measured by the model bench (schematic) at {corner}, copied from its plant.json."
        else:
            plant = parameters(corner)
            well = WELL_F
            note = NOTE_FIRST_CUT
        target = CASES / f"plant_{corner}.json"
        plant.save(target, header={"generated_by": "python3 model/make_plants.py"
                                   + (" --measured DIR" if args.measured else ""), "note": note,
                                   "c_well_f": well})
        print(f"make_plants: {corner}: R1 {plant.r1_ohm / 1e3:.2f} kohm, C1 {plant.c1_f * 1e12:.2f} pF, "
              f"C2 {plant.c2_f * 1e12:.3f} pF, KVCO at band 32 {plant.kvco_hz_per_v(32, 0.725) / 1e6:.0f} MHz/V, "
              f"written to {target.relative_to(ROOT)}", flush=True)


if __name__ == "__main__":
    main()
