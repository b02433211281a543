# Tests of the feedback path mismatch deck

import numpy as np
import pytest

from benches import feedback_seeds
from lisle import spice

PERIOD = 1.0 / 4.375e9
VDD = 1.14
STEP = 1e-12


def time_base():
    return np.arange(0.0, feedback_seeds.stop_time(PERIOD) + STEP / 2, STEP)


def clock(t, low=0.0, high=VDD, edge=20e-12):
    """Converter output at the input's rate, rising at k * PERIOD + PERIOD / 4."""
    phase = (t - 0.25 * PERIOD + edge / 2) % PERIOD
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - 0.5 * PERIOD) / edge, 0.0, 1.0)
    return low + (high - low) * (rising - falling)


def divided(t, rises, highs, edge=30e-12):
    """Divider output rising at each of rises and falling highs[k] later."""
    v = np.zeros(t.size)
    for rise, high in zip(rises, highs):
        v += np.clip((t - rise + edge / 2) / edge, 0.0, 1.0) - np.clip((t - rise - high + edge / 2) / edge, 0.0, 1.0)
    return VDD * v


def feedback(t, cycles, high=None):
    """Rising edges every cycles VCO cycles, between crossings of the input."""
    rises = np.arange(0.15 * PERIOD, t[-1], cycles * PERIOD / 2)
    highs = [8 * PERIOD] * rises.size if high is None else [high(k) for k in range(rises.size)]
    return divided(t, rises, highs)


def deck_data(counts=(32, 32, 32), levels=None):
    t = time_base()
    drive = 0.25 * np.sin(2 * np.pi * t / PERIOD)
    data = {"time": t, "v(fp)": 0.75 + drive, "v(fn)": 0.75 - 0.8 * drive}
    for index, cycles in enumerate(counts):
        low, high = (0.02 * VDD, 0.98 * VDD) if levels is None else levels[index]
        data[f"v(o{index})"] = clock(t, low, high)
        data[f"v(fb{index})"] = feedback(t, cycles)
    return data


def evaluate(data, paths=3):
    return feedback_seeds.evaluate(data, VDD, PERIOD, paths)


def test_known_count_has_no_error(capsys):
    figures = evaluate(deck_data())
    assert figures["fbseed_count_err"] == 0
    assert figures["fbseed_misses"] == 0
    assert "32, 32, 32, 32" in capsys.readouterr().out


@pytest.mark.parametrize("counts", [(32, 33, 38), (38, 33, 32), (33, 38, 32)])
def test_worst_miscount_in_any_order(counts):
    figures = evaluate(deck_data(counts))
    assert figures["fbseed_count_err"] == 6
    assert [figures[f"fbseed{index}_count_err"] for index in range(3)] == [abs(c - 32) for c in counts]


def test_a_short_count_is_an_error_too():
    figures = evaluate(deck_data((32, 31, 32)))
    assert figures["fbseed_count_err"] == 1


def test_periods_run_from_rising_edges_of_the_divider():
    data = deck_data()
    # Alternate the high time, so that the falling edges come 22 and 42 VCO cycles apart
    data["v(fb1)"] = feedback(data["time"], 32, lambda k: (3 if k % 2 else 13) * PERIOD / 2)
    figures = evaluate(data)
    assert figures["fbseed1_count_err"] == 0


def test_levels_in_percent_of_the_supply():
    levels = [(0.1, 1.1)] * 3
    figures = evaluate(deck_data(levels=levels))
    assert figures["fbseed0_low_pct"] == pytest.approx(100 * 0.1 / VDD, abs=0.01)
    assert figures["fbseed0_high_pct"] == pytest.approx(100 * 1.1 / VDD, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_worst_levels_in_any_order(order):
    options = [(0.05, 1.10), (0.15, 1.12), (0.08, 1.00)]
    figures = evaluate(deck_data(levels=[options[index] for index in order]))
    assert figures["fbseed_low_pct"] == pytest.approx(100 * 0.15 / VDD, abs=0.01)
    assert figures["fbseed_high_pct"] == pytest.approx(100 * 1.00 / VDD, abs=0.01)


def test_pin_swing_is_the_smaller_side():
    figures = evaluate(deck_data())
    assert figures["fbseed_pin_swing_v"] == pytest.approx(0.4, abs=1e-3)


def test_a_converter_that_never_switches_is_a_miss(capsys):
    data = deck_data()
    data["v(o2)"] = np.full(data["time"].size, 0.5 * VDD - 0.05)
    figures = evaluate(data)
    assert figures["fbseed_misses"] == 1
    assert "fbseed_count_err" not in figures
    assert figures["fbseed_high_pct"] == pytest.approx(100 * (0.5 * VDD - 0.05) / VDD, abs=0.01)
    assert "path 2: converter does not switch" in capsys.readouterr().out


def test_a_divider_that_stops_is_a_miss():
    data = deck_data()
    data["v(fb0)"] = np.zeros(data["time"].size)
    figures = evaluate(data)
    assert figures["fbseed_misses"] == 1
    assert "fbseed_count_err" not in figures


def test_a_missing_vector_fails():
    data = deck_data()
    del data["v(fb1)"]
    with pytest.raises(KeyError):
        evaluate(data)


def test_a_garbled_vector_fails():
    data = deck_data()
    data["v(o1)"][500] = np.nan
    with pytest.raises(ValueError):
        evaluate(data)


def test_a_run_cut_short_fails():
    data = deck_data()
    inside = data["time"] < 0.9 * feedback_seeds.SETTLE_CYCLES * PERIOD
    with pytest.raises(ValueError):
        evaluate({name: values[inside] for name, values in data.items()})


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_a_table_without_a_column_fails(tmp_path):
    names = ["time"] + feedback_seeds.vectors(3)
    names.remove("v(fb2)")
    write_table(tmp_path / "t.txt", names, [" ".join(["0.0"] * len(names))] * 3)
    with pytest.raises(spice.SimulationError):
        feedback_seeds.load(tmp_path / "t.txt", 3)


def test_a_garbled_table_fails(tmp_path):
    names = ["time"] + feedback_seeds.vectors(3)
    rows = [" ".join(["0.0"] * len(names))] * 3
    rows[1] = rows[1].replace("0.0", "x.y", 1)
    write_table(tmp_path / "t.txt", names, rows)
    with pytest.raises(ValueError):
        feedback_seeds.load(tmp_path / "t.txt", 3)


def test_a_table_read_back_keeps_its_columns(tmp_path):
    names = ["time"] + feedback_seeds.vectors(3)
    rows = [" ".join(f"{row + column / 100:.2f}" for column in range(len(names))) for row in range(3)]
    write_table(tmp_path / "t.txt", names, rows)
    data = feedback_seeds.load(tmp_path / "t.txt", 3)
    assert data["v(fb2)"][1] == pytest.approx(1 + names.index("v(fb2)") / 100)


# Replay from the quad bench's search run

def search_data(p_pp=0.5, n_pp=0.4):
    """The divider's I output at 4.375 GHz, rising through zero difference at k * PERIOD."""
    t = np.arange(0.0, 24e-9 + STEP / 2, STEP)
    wave = np.sin(2 * np.pi * t / PERIOD)
    return {"time": t, "v(ip)": 0.75 + 0.5 * p_pp * wave, "v(in)": 0.75 - 0.5 * n_pp * wave}


def test_replay_is_one_period_from_a_rising_crossing():
    route = feedback_seeds.replay(search_data())
    assert route["time"][-1] == pytest.approx(PERIOD, rel=1e-3)
    assert route["p"][0] == pytest.approx(route["n"][0], abs=2e-3)
    assert route["p"][5] > route["n"][5]
    assert route["p"].max() == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("sides", [(0.5, 0.4), (0.4, 0.5)])
def test_pin_swing_picks_the_smaller_side(sides):
    assert feedback_seeds.pin_swing(search_data(*sides)) == pytest.approx(0.4, abs=1e-3)


def test_pin_swing_is_taken_in_its_window():
    data = search_data()
    data["v(in)"][data["time"] < 20e-9] = 0.75
    assert feedback_seeds.pin_swing(data) == pytest.approx(0.4, abs=1e-3)
    assert feedback_seeds.pin_swing(data, 10e-9, 15e-9) == pytest.approx(0.0, abs=1e-9)


def test_a_still_divider_cannot_be_replayed():
    data = search_data()
    data["v(ip)"] = data["v(in)"] = np.full(data["time"].size, 0.75)
    with pytest.raises(ValueError):
        feedback_seeds.replay(data)


# Deck

NETLIST = """\
.subckt qconv VDD VSS INP INN O OB
.ends qconv
.subckt qconv_fb INN INP O
+ VSS VDD
.ends qconv_fb
.subckt qconv_half VDD VSS INP INN OB
.ends qconv_half
.subckt tspc_div16 VDD VSS CK RSTB OUT
.ends tspc_div16
"""


@pytest.fixture
def cells(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* ss_hot\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_RES", "wcs")
    monkeypatch.setenv("SIGNOFF_CAP", "wcs")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_converter_is_connected_by_port_name(cells):
    lines = feedback_seeds.path_lines("qconv_fb", 2).splitlines()
    assert "xconv1 fn fp o1 0 vdd_fb qconv_fb" in lines
    assert not any(line.startswith("Cw_ob") for line in lines)
    assert "xdiv1 vdd_fb 0 o1 rstb1 fb1 tspc_div16" in lines


def test_both_outputs_are_loaded_on_the_present_converter(cells):
    lines = feedback_seeds.path_lines("qconv", 2).splitlines()
    assert "xconv0 vdd_fb 0 fp fn o0 ob0 qconv" in lines
    assert "Cw_ob0 ob0 0 4f" in lines and "Cw_o0 o0 0 4f" in lines
    assert sum(line.endswith("sg13g2_dfrbp_1 ") or line.endswith("sg13g2_dfrbp_1") for line in lines) == 4


def test_a_converter_without_its_output_fails(cells):
    with pytest.raises(ValueError):
        feedback_seeds.path_lines("qconv_half", 1)


def test_deck_draws_mismatch_and_runs_past_four_periods(cells):
    route = feedback_seeds.replay(search_data())
    text = feedback_seeds.deck(route, "qconv", "table.txt")
    assert "mos_ss_mismatch" in text and ".option seed=" in text
    assert text.count(" qconv\n") == feedback_seeds.PATHS
    stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
    assert stop > (feedback_seeds.SETTLE_CYCLES + 5 * 16) * PERIOD
