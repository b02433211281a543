# Tests of the route swing and the quad bench's corner set-up

import numpy as np
import pytest

from benches import quad
from lisle import measure, pins

PERIOD = 250e-12


def sine(amplitude, offset=0.8, cycles=8, step=1e-12, phase=0.0):
    t = np.arange(0.0, cycles * PERIOD, step)
    return t, offset + amplitude * np.sin(2 * np.pi * t / PERIOD + phase)


# Least swing

def test_swing_of_a_known_sine():
    t, v = sine(0.2)
    assert measure.least_swing(t, [v]) == pytest.approx(0.4, abs=1e-4)


def test_swing_is_peak_to_peak_not_amplitude():
    t, v = sine(0.1)
    assert measure.least_swing(t, [v]) == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("amplitudes", [(0.15, 0.25), (0.25, 0.15), (0.25, 0.25, 0.15, 0.25)])
def test_least_swing_picks_the_smallest_in_any_order(amplitudes):
    t, _ = sine(0.1)
    signals = [sine(a, phase=k)[1] for k, a in enumerate(amplitudes)]
    assert measure.least_swing(t, signals) == pytest.approx(0.3, abs=1e-3)


def test_swing_only_inside_the_window():
    t, v = sine(0.2)
    v = np.where(t < 4 * PERIOD, v * 3, v)
    assert measure.least_swing(t, [v], 4 * PERIOD, t[-1]) == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("case", ["nan", "short", "empty"])
def test_garbled_signal_fails(case):
    t, v = sine(0.2)
    if case == "nan":
        v[10] = np.nan
    elif case == "short":
        v = v[:-1]
    else:
        v = np.array([])
    with pytest.raises(ValueError):
        measure.least_swing(t, [sine(0.3)[1], v])


def test_no_signal_fails():
    t, _ = sine(0.2)
    with pytest.raises(ValueError):
        measure.least_swing(t, [])


def test_window_past_the_record_fails():
    t, v = sine(0.2)
    with pytest.raises(ValueError):
        measure.least_swing(t, [v], 0.0, 2 * t[-1])


# Corner set-up of the bench

def references(f0, f63):
    return {0: (f0, {}), 63: (f63, {})}


@pytest.mark.parametrize("target, band", [(8.75e9, 0), (7.2e9, 63), (8.0e9, 26)])
def test_nearest_band_follows_one_over_f_squared(target, band):
    # 1/f^2 is linear in the code: 8.75 GHz at band 0 and 7.2 GHz at band 63 put 8.0 GHz at band 25.9
    assert quad.nearest_band(references(8.75e9, 7.2e9), target) == band


def test_nearest_band_stays_in_the_bank():
    assert quad.nearest_band(references(8.75e9, 7.2e9), 9.5e9) == 0
    assert quad.nearest_band(references(8.75e9, 7.2e9), 6.0e9) == 63


def test_mismatch_sample_runs_the_upper_band_edge_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert quad.frequencies() == (8.16e9,)
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert quad.frequencies() == (7.84e9, 8.16e9)


# Lane edges at the bench's time step

def lane_output(t, delay, period, vdd=1.2):
    """Rail-to-rail clock rising at delay and every period after, 20-80 % in about 30 ps as the lane's are."""
    return 0.5 * vdd * (1.0 + np.tanh(2.0 * np.sin(2 * np.pi * (t - delay) / period)))


@pytest.mark.parametrize("frequency", quad.FREQUENCIES_HZ)
def test_spacing_resolved_at_the_bench_step(frequency):
    print(f"spacing: lane edges at {frequency / 2e9:.2f} GHz sampled every {quad.MAX_STEP * 1e12:.0f} ps")
    period = 2.0 / frequency
    t = np.arange(0.0, 3e-9, quad.MAX_STEP)
    skew = 0.5 / 360.0 * period
    i = lane_output(t, 0.1 * period, period)
    q = lane_output(t, 0.35 * period + skew, period)
    assert 100.0 * measure.duty(t, i, 0.6, 0.5e-9, 2.5e-9) == pytest.approx(50.0, abs=0.05)
    spacing = measure.spacing_deg(measure.edges(t, i, 0.6), measure.edges(t, q, 0.6), period)
    assert spacing == pytest.approx(90.5, abs=0.005)


# Trunk of the lane routes

LOAD = pins.LaneLoad(150e-6, 18e-15, 660.0, 20e-15, 2.1e-6, 3.6e-6)
LANE = (pins.ROOT / "spice/lane.spice").read_text()
CORE = (pins.ROOT / "spice/pll_core.spice").read_text()


def subcircuit(text, name):
    return text[text.index(f".subckt {name} "):text.index(f".ends {name}")]


def trunk_sections():
    sections = {}
    for line in quad.trunk(LOAD).splitlines():
        name, near, far, cell = line.split()[:4]
        if cell == "trunk_section":
            sections[far] = near
    return sections


@pytest.mark.parametrize("wire", ["ip", "in", "qp", "qn"])
def test_trunk_runs_past_lanes_3_2_1_to_lane_0(wire):
    print(f"trunk: following {wire} back from lane 0")
    sections = trunk_sections()
    path = [f"{wire}_l0"]
    while path[-1] in sections:
        path.append(sections[path[-1]])
    assert path == [f"{wire}_l0", f"{wire}_l1", f"{wire}_l2", f"{wire}_l3", wire]


def test_every_other_lane_loads_its_own_tap():
    loads = [line.split() for line in quad.trunk(LOAD).splitlines() if "lane_load" in line.split()]
    assert all(words[-2:] == ["side=3.6000e-06", "length=2.1000e-06"] for words in loads)
    taps = sorted(tuple(words[1:3]) for words in loads)
    expected = sorted((f"{p}_l{lane}", f"{n}_l{lane}") for lane in (1, 2, 3) for p, n in (("ip", "in"), ("qp", "qn")))
    assert taps == expected


def test_trunk_is_300_um_at_the_kit_estimate():
    section = subcircuit(LANE, "trunk_section")
    capacitance = sum(float(line.split()[3].rstrip("f")) for line in section.splitlines() if line.startswith("Cw"))
    resistance = next(float(line.split()[3]) for line in section.splitlines() if line.startswith("Rw"))
    sections = len(trunk_sections()) // 4
    assert sections * capacitance == pytest.approx(0.2 * 300)
    assert sections * resistance == pytest.approx(0.1 * 300)


def test_lane_load_is_a_resistor_in_series_with_a_cap():
    print("trunk: lane_load takes each pin through its rppd to its cap_cmim")
    body = [line.split() for line in subcircuit(LANE, "lane_load").splitlines()[1:]]
    resistors = {words[1]: words[2] for words in body if "lane_resistor" in words}
    caps = {words[1]: words[2] for words in body if "cap_cmim" in words}
    assert resistors == {"P": "CP", "N": "CN"}
    assert caps == {"CP": "VSS", "CN": "VSS"}
    assert all("w={side}" in words and "l={side}" in words for words in body if "cap_cmim" in words)
    assert "rppd" in subcircuit(LANE, "lane_resistor")


def test_core_and_quad_deck_share_one_stand_in():
    print("trunk: one trunk_section and lane_load, in the lane file, for the core and the quad deck")
    assert ".subckt trunk_section" not in CORE and ".subckt lane_load" not in CORE
    assert ".subckt" not in quad.DECK
    loads = [line.split() for line in subcircuit(CORE, "clock_tree").splitlines() if "lane_load" in line.split()]
    assert len(loads) == 6
    assert all(words[-2:] == ["side={load_side}", "length={load_length}"] for words in loads)


# Converter output levels

def outputs(lows, highs):
    t = np.arange(0.0, 8 * PERIOD, 1e-12)
    data = {"time": t}
    for name, low, high in zip(quad.CONVERTER_OUTPUTS, lows, highs):
        data[f"v({name})"] = low + (high - low) * (np.sin(2 * np.pi * t / PERIOD) > 0)
    return data


def test_levels_of_full_swing_outputs():
    count = len(quad.CONVERTER_OUTPUTS)
    figures = quad.output_levels(outputs([0.0] * count, [1.2] * count), "8160", 0.0, 8 * PERIOD)
    assert figures["conv_low_8160_v"] == pytest.approx(0.0)
    assert figures["conv_high_8160_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("index", [0, 3, 4])
def test_levels_take_the_worst_output_wherever_it_is(index):
    count = len(quad.CONVERTER_OUTPUTS)
    lows, highs = [0.0] * count, [1.2] * count
    lows[index], highs[(index + 1) % count] = 0.3, 0.9
    figures = quad.output_levels(outputs(lows, highs), "7200", 0.0, 8 * PERIOD)
    assert figures["conv_low_7200_v"] == pytest.approx(0.3)
    assert figures["conv_high_7200_v"] == pytest.approx(0.9)


def test_levels_cover_the_feedback_output():
    assert "fb4g" in quad.CONVERTER_OUTPUTS
    assert all(name in quad.SIGNALS for name in quad.CONVERTER_OUTPUTS)


def test_levels_only_inside_the_window():
    count = len(quad.CONVERTER_OUTPUTS)
    data = outputs([0.0] * count, [1.2] * count)
    data["v(oi)"] = np.where(data["time"] < 4 * PERIOD, 0.6, data["v(oi)"])
    figures = quad.output_levels(data, "8160", 4 * PERIOD, 8 * PERIOD)
    assert figures["conv_low_8160_v"] == pytest.approx(0.0)


def test_levels_of_a_missing_output_fail():
    count = len(quad.CONVERTER_OUTPUTS)
    data = outputs([0.0] * count, [1.2] * count)
    del data["v(oqb)"]
    with pytest.raises(KeyError):
        quad.output_levels(data, "8160", 0.0, 8 * PERIOD)
