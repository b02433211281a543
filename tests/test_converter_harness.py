# Tests of the converter harness's device groups

from pathlib import Path

import pytest

from benches import converter_harness

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/netlist/qconv.spice"


def test_groups_cover_the_cell():
    netlist = NETLIST.read_text()
    names = converter_harness.devices(netlist)
    members = [converter_harness.group_members(netlist, group) for group in converter_harness.GROUPS]
    assert set().union(*members) == names
    assert sum(len(group) for group in members) == len(names)
    assert "XC1" in converter_harness.group_members(netlist, "resistors-and-caps")


def test_new_device_fails():
    netlist = NETLIST.read_text().replace(".ends", "XMN11 G3 F3 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends")
    with pytest.raises(ValueError, match="XMN11"):
        converter_harness.group_members(netlist, "pair")


def test_removed_device_fails():
    netlist = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("XMPD "))
    with pytest.raises(ValueError, match="XMPD"):
        converter_harness.group_members(netlist, "pair")
