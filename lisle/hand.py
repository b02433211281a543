# Hand runs of a bench outside signoff

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models"


def corner_header(name):
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    corner = next((c for c in limits["corner"] if c["name"] == name), None)
    if corner is None:
        raise SystemExit(f"no corner {name}")
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    return "\n".join([
        f"* {name}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        "",
    ]), corner


def bench_cells(bench):
    config = tomllib.loads((ROOT / "signoff/pll.toml").read_text())
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            cells = entry.get("cell", [])
            return [cells] if isinstance(cells, str) else list(cells), entry
    raise SystemExit(f"no bench {bench} in signoff/pll.toml")


def drawn_netlists():
    """The extracted netlist of every drawn cell, as signoff/pll.toml names it."""
    config = tomllib.loads((ROOT / "signoff/pll.toml").read_text())
    return {entry["name"]: entry["extracted"] for entry in config.get("cell", []) if entry.get("extracted")}


def bench_environment(bench, corner, workdir, temp=None, vdd=None):
    """Header and cells of a bench at one corner, written to workdir as a hand run writes them, and the
    SIGNOFF_ variables that point a bench's functions at them. temp and vdd override the corner's own."""
    header, settings = corner_header(corner)
    if temp is not None:
        header = re.sub(r"^\.temp .*$", f".temp {temp}", header, flags=re.M)
        settings["temp"] = temp
    if vdd is not None:
        header = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", header, flags=re.M)
        settings["vdd"] = vdd
    cells, _ = bench_cells(bench)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header)

    # Take each drawn cell's extracted netlist, as signoff does
    drawn = drawn_netlists()
    netlist = [f"* cells of bench {bench}"]
    for cell in cells:
        path = ROOT / drawn.get(cell, f"build/netlist/{cell}.spice")
        if not path.is_file():
            raise SystemExit(f"missing {path}: run make netlists extracted")
        netlist.append(path.read_text())
    (workdir / "cells.spice").write_text("\n".join(netlist))

    return {"SIGNOFF_HEADER": str(workdir / "header.spice"),
            "SIGNOFF_NETLIST": str(workdir / "cells.spice"),
            "SIGNOFF_DIR": str(workdir),
            "SIGNOFF_CORNER": corner,
            "SIGNOFF_PROCESS": settings["process"],
            "SIGNOFF_VDD": str(settings["vdd"]),
            "SIGNOFF_TEMP": str(settings["temp"]),
            "SIGNOFF_RES": settings.get("res", "typ"),
            "SIGNOFF_CAP": settings.get("cap", "typ"),
            "SIGNOFF_HBT": settings.get("hbt", "typ"),
            "SIGNOFF_SEED": ""}


def main():
    parser = argparse.ArgumentParser(description="run a command bench by hand at one corner")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--vdd", type=float, help="override the corner's supply")
    args, rest = parser.parse_known_args()

    _, entry = bench_cells(args.bench)
    crossing = "".join(f"-{name}{value:g}" for name, value in (("t", args.temp), ("v", args.vdd)) if value is not None)
    workdir = ROOT / "build/hand" / f"{args.bench}-{args.corner}{crossing}"
    env = dict(os.environ, **bench_environment(args.bench, args.corner, workdir, args.temp, args.vdd))
    command = entry["command"].split() + rest
    print(f"hand run: {' '.join(command)} at {args.corner} in {workdir}", flush=True)
    sys.exit(subprocess.run(command, cwd=ROOT, env=env).returncode)


if __name__ == "__main__":
    main()
