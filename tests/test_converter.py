# Tests of the converter mismatch bench

import numpy as np
import pytest

from benches import converter

PERIOD = 1.0 / 4.08e9
VDD = 1.2
STEP = 0.5e-12


def clock(t, delay, duty=0.5, edge=20e-12):
    """Clock whose mid-level rising crossings fall at delay + k * PERIOD."""
    phase = (t - delay + edge / 2) % PERIOD
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((phase - duty * PERIOD) / edge, 0.0, 1.0)
    return VDD * (rising - falling)


def deck_data(o_delays, ob_delays, o_duties=None, current=-2e-3):
    """Converter outputs at known delays from the input crossings, on the bench's own time base."""
    count = len(o_delays)
    cycles = converter.SETTLE_CYCLES + converter.MEASURED_CYCLES
    t = np.arange(0.0, cycles * PERIOD + STEP / 2, STEP)
    drive = 0.25 * np.sin(2 * np.pi * t / PERIOD)
    data = {"time": t, "i(vconv)": np.full(t.size, current)}
    data["v(fp)"] = 0.95 + drive
    data["v(fn)"] = 0.95 - drive
    for index in range(count):
        duty = 0.5 if o_duties is None else o_duties[index]
        data[f"v(o{index})"] = clock(t, o_delays[index], duty)
        data[f"v(ob{index})"] = clock(t, 0.5 * PERIOD + ob_delays[index])
    return data


@pytest.fixture
def three(monkeypatch):
    monkeypatch.setattr(converter, "INSTANCES", 3)


def test_known_delays_give_their_mean_and_spread(three):
    o = [60e-12, 62e-12, 64e-12]
    ob = [61e-12, 63e-12, 65e-12]
    figures = converter.evaluate(deck_data(o, ob), VDD, PERIOD)
    assert figures["delay_ps"] == pytest.approx(62.5, abs=0.05)
    assert figures["edge_sigma_ps"] == pytest.approx(np.std(np.array(o + ob) * 1e12, ddof=1), abs=0.02)


def test_spread_doubles_with_the_delays(three):
    narrow = converter.evaluate(deck_data([60e-12, 61e-12, 62e-12], [60e-12] * 3), VDD, PERIOD)
    wide = converter.evaluate(deck_data([60e-12, 62e-12, 64e-12], [60e-12] * 3), VDD, PERIOD)
    assert wide["edge_sigma_ps"] == pytest.approx(2 * narrow["edge_sigma_ps"], rel=0.02)


def test_ob_is_timed_from_the_falling_crossing(three):
    figures = converter.evaluate(deck_data([60e-12] * 3, [60e-12] * 3), VDD, PERIOD)
    assert figures["edge_sigma_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["delay_ps"] == pytest.approx(60.0, abs=0.05)


def test_a_delay_past_the_period_stays_with_the_others(three):
    o = [PERIOD - 1e-12, PERIOD + 1e-12, PERIOD]
    figures = converter.evaluate(deck_data(o, [PERIOD - 1e-12] * 3), VDD, PERIOD)
    assert figures["edge_sigma_ps"] < 1.0


@pytest.mark.parametrize("duties", [(0.47, 0.50, 0.53), (0.53, 0.50, 0.47), (0.50, 0.53, 0.47)])
def test_duty_extremes_in_any_order(three, duties):
    figures = converter.evaluate(deck_data([60e-12] * 3, [60e-12] * 3, duties), VDD, PERIOD)
    assert figures["duty_min_pct"] == pytest.approx(47.0, abs=0.1)
    assert figures["duty_max_pct"] == pytest.approx(53.0, abs=0.1)


def test_power_is_per_converter_one_a_pair(three):
    figures = converter.evaluate(deck_data([60e-12] * 3, [60e-12] * 3, current=-3e-3), VDD, PERIOD)
    assert figures["power_mw"] == pytest.approx(3e-3 * VDD / 3 * 1e3)


def test_each_pair_has_one_converter_for_both_phases(three):
    lines = converter.instance_lines().splitlines()
    assert "xconv1 vdd_conv 0 fp fn o1 ob1 qconv" in lines
    assert sum(line.endswith(" qconv") for line in lines) == 3


def test_input_swing_is_peak_to_peak(three):
    figures = converter.evaluate(deck_data([60e-12] * 3, [60e-12] * 3), VDD, PERIOD)
    assert figures["input_swing_v"] == pytest.approx(0.5, abs=1e-3)


def test_a_stuck_output_fails(three):
    data = deck_data([60e-12] * 3, [60e-12] * 3)
    data["v(o1)"] = np.full(data["time"].size, VDD)
    with pytest.raises(ValueError):
        converter.evaluate(data, VDD, PERIOD)


def test_a_missing_vector_fails(three):
    data = deck_data([60e-12] * 3, [60e-12] * 3)
    del data["v(ob2)"]
    with pytest.raises(KeyError):
        converter.evaluate(data, VDD, PERIOD)


def test_a_garbled_output_fails(three):
    data = deck_data([60e-12] * 3, [60e-12] * 3)
    data["v(o0)"][100] = np.nan
    with pytest.raises(ValueError):
        converter.evaluate(data, VDD, PERIOD)


def test_route_period_repeats_without_a_step():
    times = np.linspace(0.0, PERIOD, 5)
    points = converter.pwl_points(times, [0.70, 0.90, 0.80, 0.60, 0.71]).split()
    assert points[1] == points[-1] == "0.70000"
    assert float(points[-2]) == pytest.approx(PERIOD)


def test_header_loads_the_mismatch_sections(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_RES", "wcs")
    monkeypatch.setenv("SIGNOFF_CAP", "wcs")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    header = converter.mismatch_header()
    assert "cornerMOSlv.lib mos_ss_mismatch" in header
    assert "cornerRES.lib res_wcs_mismatch" in header
    assert "cornerCAP.lib cap_wcs_mismatch" in header
    assert f".option seed={converter.SEED}" in header
    assert ".temp 125" in header and ".param vdd=1.14" in header


@pytest.mark.parametrize("process", ["", "typ", "tt_mismatch"])
def test_header_refuses_an_unknown_process(monkeypatch, process):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(ValueError):
        converter.mismatch_header()
