# Drawn devices from an extracted netlist

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Sizes that add up when fingers join into one device
SUMMED = ("w", "ad", "as", "pd", "ps")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_mos(line):
    """Name, drain, gate, source, bulk, model and parameters of a MOS instance line."""
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"short MOS line: {line!r}")
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"MOS parameter without a value in {line!r}")
        key, value = field.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MOS line without {key}: {line!r}")
    return name, drain, gate, source, bulk, model, parameters


def merge_fingers(text):
    """Join the fingers that Magic extracts as separate devices back into one device each.

    Fingers share gate, bulk, model and length, and the same pair of drain and source nets in either order.
    The joined device has their summed width and junction sizes and ng equal to their count, as one
    multi-finger PCell, so the kit's mismatch draws its length once as it does for the schematic's device.
    Every other line is kept as it is.
    """
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    kept = []
    for line in lines:
        fields = line.split()
        if line[:1].upper() == "X" and len(fields) > 5 and fields[5] in MOS_MODELS:
            name, drain, gate, source, bulk, model, parameters = parse_mos(line)
            key = (model, gate, bulk, tuple(sorted((drain, source))), number(parameters["l"]),
                   tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED + ("l", "ng"))))
            if key not in groups:
                groups[key] = []
                kept.append(key)
            groups[key].append((name, drain, source, parameters))
        else:
            kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        model, gate, bulk = item[0], item[1], item[2]
        name, drain, source, first = fingers[0]
        total = {key: sum(number(f[3][key]) for f in fingers) for key in SUMMED
                 if all(key in f[3] for f in fingers)}
        count = sum(int(number(f[3].get("ng", "1"))) for f in fingers)
        fields = [name, drain, gate, source, bulk, model]
        for key, value in first.items():
            if key in total:
                fields.append(f"{key}={total[key]:.6g}")
            elif key != "ng":
                fields.append(f"{key}={value}")
        fields.append(f"ng={count}")
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", sum(len(g) for g in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description="join extracted MOS fingers into their drawn devices")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()
    source = Path(args.source)
    if not source.is_file():
        print(f"extracted: no netlist {source}", file=sys.stderr)
        return 1
    try:
        merged, fingers, devices = merge_fingers(source.read_text())
    except NetlistError as error:
        print(f"extracted: {source}: {error}", file=sys.stderr)
        return 1
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"extracted: {source.name}: {fingers} MOS fingers joined into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
