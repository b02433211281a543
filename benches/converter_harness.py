# Converter mismatch harness

import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import converter, divider_mismatch  # noqa: E402
from lisle import hand, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = {"schematic": "build/netlist/qconv.spice", "extracted": "build/merged/qconv.spice"}

# Device groups of the schematic qconv, with every XR and XC line among the resistors and caps
GROUPS = {
    "pair": {"XM1", "XM2"},
    "bias-and-bleeds": {"XMR", "XMPD", "XMB1", "XMB2"},
    "first-self-biased": {"XMN3", "XMP3", "XMN4", "XMP4"},
    "dc-coupled": {"XMN7", "XMP7", "XMN8", "XMP8"},
    "second-self-biased": {"XMN9", "XMP9", "XMN10", "XMP10"},
    "output": {"XMN5", "XMP5", "XMN6", "XMP6"},
    "resistors-and-caps": None,
}

# The same sampler load as the quad bench's converter deck
LOAD = re.search(r"^\.subckt conv_load O\n.*?^\.ends conv_load\n", converter.DECK, flags=re.M | re.S).group(0)

DECK = """\
converter mismatch harness, {instances} converters at {frequency_ghz} GHz, {swing} V p-p a side
{header}
.include {netlist}

{load}
vconv vdd_conv 0 {vdd}

vsp fp 0 sin({common_mode} {amplitude} {frequency} 0 0 0)
vsn fn 0 sin({common_mode} {amplitude} {frequency} 0 0 180)

{instance_lines}

.tran 0.5p {stop} 0 {max_step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {vectors}
.endc
.end
"""


def devices(netlist):
    """Instance names of the qconv subcircuit."""
    return {line.split(" ")[0] for line in netlist.splitlines() if line.startswith("X")}


def group_members(netlist, group):
    """The devices of one group, after checking that the groups still cover the cell exactly once."""
    names = devices(netlist)
    passives = {name for name in names if name.startswith(("XR", "XC"))}
    members = {key: (passives if value is None else value) for key, value in GROUPS.items()}
    covered = set().union(*members.values())
    if covered != names or sum(len(value) for value in members.values()) != len(names):
        raise ValueError(f"the groups do not match the cell: not grouped {sorted(names - covered)}, "
                         f"not in the cell {sorted(covered - names)}")
    return members[group]


def set_corner(corner):
    """Set the corner's variables that converter.mismatch_header reads, and return its supply."""
    _, settings = hand.corner_header(corner)
    os.environ.update(SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=settings["process"],
                      SIGNOFF_RES=settings.get("res", "typ"), SIGNOFF_CAP=settings.get("cap", "typ"),
                      SIGNOFF_TEMP=str(settings["temp"]), SIGNOFF_VDD=str(settings["vdd"]))
    return float(settings["vdd"])


def main():
    parser = argparse.ArgumentParser(description="edge spread of 20 lane converters on a sine at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--frequency", type=float, default=4.08, help="GHz")
    parser.add_argument("--swing", type=float, default=0.63, help="V p-p a side")
    parser.add_argument("--common-mode", type=float, default=0.9, help="V")
    parser.add_argument("--netlist", choices=sorted(NETLISTS), default="schematic")
    parser.add_argument("--group", choices=["all"] + sorted(GROUPS), default="all",
                        help="the only group whose mismatch stays on")
    args = parser.parse_args()

    vdd = set_corner(args.corner)
    source = ROOT / NETLISTS[args.netlist]
    if not source.is_file():
        raise SystemExit(f"missing {source}: run make netlists extracted")
    netlist = source.read_text()
    load = LOAD
    if args.group != "all":
        # Group names are the schematic's, and the sampler load's cap is held nominal with the rest
        if args.netlist != "schematic":
            raise SystemExit("--group needs the schematic netlist, whose device names it uses")
        netlist = divider_mismatch.quiet_except(netlist, group_members(netlist, args.group))
        load = LOAD.replace("m=1\n", "m=1 mm_ok=0\n")
        if load == LOAD:
            raise SystemExit("found no cap_cmim line in the sampler load to hold nominal")

    workdir = ROOT / "build/hand" / (f"converter_harness-{args.corner}-{args.netlist}-{args.group}-"
                                      f"{args.frequency:g}GHz-{args.swing:g}V-{args.common_mode:g}V")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "qconv.spice").write_text(netlist)
    period = 1e-9 / args.frequency
    table = workdir / "converter.txt"
    deck = DECK.format(instances=converter.INSTANCES, frequency_ghz=f"{args.frequency:g}", swing=f"{args.swing:g}",
                       header=converter.mismatch_header(), netlist=workdir / "qconv.spice", load=load,
                       vdd=f"{vdd:g}", common_mode=f"{args.common_mode:g}", amplitude=f"{args.swing / 2:g}",
                       frequency=f"{args.frequency * 1e9:.6g}", instance_lines=converter.instance_lines(),
                       stop=f"{(converter.SETTLE_CYCLES + converter.MEASURED_CYCLES) * period:.4g}",
                       max_step=f"{period / converter.STEPS_PER_CYCLE:.4g}", table=table.name,
                       vectors=" ".join(converter.vectors()))

    # Run the deck and measure as the quad bench does
    print(f"converter harness: {converter.INSTANCES} converters ({args.netlist}), seed {converter.SEED}, "
          f"{args.corner}, {args.frequency:g} GHz, {args.swing:g} V p-p a side around {args.common_mode:g} V, "
          f"mismatch on {args.group}, in {workdir}", flush=True)
    started = time.time()
    spice.run(deck, workdir, "converter")
    print(f"converter harness: done in {time.time() - started:.0f} s", flush=True)
    data = spice.read_table(table, ["time"] + converter.vectors())
    figures = converter.evaluate(data, vdd, period)
    print(f"converter harness: edge sigma {figures['edge_sigma_ps']:.3f} ps, delay {figures['delay_ps']:.1f} ps, "
          f"duty {figures['duty_min_pct']:.1f} to {figures['duty_max_pct']:.1f} %, "
          f"{figures['power_mw']:.3f} mW a converter, input {figures['input_swing_v']:.3f} V p-p", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
