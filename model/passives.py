# Loop filter values from the schematic

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem/lpf.sch"

# Kit figures for rppd and cap_cmim (sheet resistance, head resistance, temperature coefficients)
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_HEAD = 35e-6
RPPD_WIDTH_GROWTH = 0.006e-6
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
MIM_AREA = {"typ": 1.5e-3, "bcs": 0.9 * 1.5e-3, "wcs": 1.1 * 1.5e-3}
MIM_PERIMETER = 40e-12
MIM_MAX_AREA = 5625e-12
MIM_MAX_F = 8e-12

PARAMETER = re.compile(r"(\w+)=(\S+)")


def instances(path=SCHEMATIC):
    """Name, symbol and parameters of every device in an xschem schematic."""
    found = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"C \{([^}]+)\} \S+ \S+ \S+ \S+ \{(.*)\}$", line)
        if match:
            found.append((match.group(1), dict(PARAMETER.findall(match.group(2)))))
    return found


def mim(width, length, cap="typ"):
    """One cap_cmim device (area and perimeter terms)."""
    return MIM_AREA[cap] * width * length + MIM_PERIMETER * 2 * (width + length)


def nominal(path=SCHEMATIC, res="typ", cap="typ", temp=27.0):
    """R1, C1 and the MIM part of C2 from the schematic, by the kit's formulas."""
    r1 = None
    c1 = 0.0
    c2 = 0.0
    for symbol, values in instances(path):
        name = values.get("name", "")
        if symbol.endswith("rppd.sym") and name == "R1":
            width = float(values["w"])
            length = float(values["l"])
            body = RPPD_SHEET[res] * length / (width + RPPD_WIDTH_GROWTH)
            rise = temp - 27.0
            r1 = body * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise * rise) + 2 * RPPD_HEAD / width
        elif symbol.endswith("cap_cmim.sym"):
            width = float(values["w"])
            length = float(values["l"])
            value = mim(width, length, cap)
            if width * length > MIM_MAX_AREA * (1 + 1e-9) or mim(width, length) > MIM_MAX_F:
                raise ValueError(f"{name} is {width * length * 1e12:.0f} um2 and {mim(width, length) * 1e12:.2f} pF, "
                                 "above the kit's 5625 um2 or 8 pF")
            if name.startswith("C1"):
                c1 += value
            elif name.startswith("C2"):
                c2 += value
        elif symbol == "capa.sym" and name.startswith("Cw"):
            c2 += float(values["value"].rstrip("f")) * 1e-15
    if r1 is None or c1 == 0.0 or c2 == 0.0:
        raise ValueError(f"{path} lacks R1, C1 or C2")
    return r1, c1, c2
