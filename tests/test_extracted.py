# Finger join of extracted netlists

import subprocess
import sys
from pathlib import Path

import pytest

from lisle import extracted

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[5:6] and fields[5].startswith("sg13"):
            found[fields[0]] = (fields[1:6], dict(field.split("=", 1) for field in fields[6:]))
    return found


def test_fingers_join_into_one_device():
    merged, fingers, count = extracted.merge_fingers(CASE.read_text())
    assert (fingers, count) == (6, 4)
    found = devices(merged)
    terminals, size = found["X0"]
    assert terminals == ["VSS", "A", "T", "VSS", "sg13_lv_nmos"]
    assert size["ng"] == "3"
    assert extracted.number(size["w"]) == pytest.approx(12e-6)
    assert extracted.number(size["ad"]) == pytest.approx(1.9e-12)
    assert extracted.number(size["as"]) == pytest.approx(2.28e-12)
    assert extracted.number(size["l"]) == pytest.approx(0.5e-6)


def test_different_length_drain_or_kind_stay_apart():
    found = devices(extracted.merge_fingers(CASE.read_text())[0])
    assert set(found) == {"X0", "X3", "X4", "X5"}
    assert found["X3"][1]["ng"] == "1" and found["X5"][1]["l"] == "0.2u"
    assert found["X4"][0][:3] == ["Y", "A", "T"]


def test_other_lines_kept_in_order():
    merged = extracted.merge_fingers(CASE.read_text())[0].splitlines()
    assert merged[0].startswith("* fingers")
    assert "X6 VDD Y VSS rppd l=4.6u w=4u b=0" in merged
    assert merged.index("Cw0 Y VSS 1.5e-15") < merged.index("Cw1 A T 2e-16") < merged.index(".ends fingers")


def test_numbers_and_scales():
    assert extracted.number("4.38u") == pytest.approx(4.38e-6)
    assert extracted.number("0.76p") == pytest.approx(0.76e-12)
    assert extracted.number("2e-16") == pytest.approx(2e-16)
    with pytest.raises(extracted.NetlistError):
        extracted.number("4x")


def test_garbled_lines_fail():
    with pytest.raises(extracted.NetlistError):
        extracted.merge_fingers(".subckt a D G S B\nX0 D G S B sg13_lv_nmos w=4u\n.ends\n")
    with pytest.raises(extracted.NetlistError):
        extracted.merge_fingers(".subckt a D G S B\nX0 D G S B sg13_lv_nmos w=4u l\n.ends\n")
    with pytest.raises(extracted.NetlistError):
        extracted.merge_fingers("X0 D G S B sg13_lv_nmos w=4u l=1u\n")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lisle.extracted", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True,
                            cwd=Path(__file__).parent.parent)
    assert result.returncode == 1
    assert "no netlist" in result.stderr
    assert not (tmp_path / "out.spice").exists()
