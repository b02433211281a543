# Loop bench measurements

import math

import numpy as np
import pytest

from benches import loop
from lisle import measure, pins


def pulse(time_points, rise, fall):
    return np.where((time_points >= rise) & (time_points < fall), 1.2, 0.0)


def test_period_average_of_sine_on_offset():
    print("loop test: period average of a sine on 0.7 V")
    t = np.linspace(0, 8e-9, 16001)
    v = 0.7 + 0.025 * np.sin(2 * np.pi * 16e9 * t)
    assert loop.period_average(t, v, 1e-9, 5e-9) == pytest.approx(0.7, abs=1e-6)


def test_period_average_of_ramp_is_its_midpoint():
    t = np.linspace(0, 4e-9, 101)
    v = 1e8 * t
    assert loop.period_average(t, v, 1.03e-9, 3.07e-9) == pytest.approx(1e8 * 2.05e-9, rel=1e-9)


def test_period_average_refuses_bad_windows():
    t = np.linspace(0, 4e-9, 101)
    with pytest.raises(ValueError):
        loop.period_average(t, np.ones_like(t), 3e-9, 5e-9)
    with pytest.raises(ValueError):
        loop.period_average(t, np.ones_like(t), 2e-9, 1e-9)
    bad = np.ones_like(t)
    bad[50] = np.nan
    with pytest.raises(ValueError):
        loop.period_average(t, bad, 1e-9, 3e-9)


def test_overlap_width_either_order():
    print("loop test: UP and DN overlap of 300 ps")
    t = np.linspace(0, 20e-9, 200001)
    up = sum(pulse(t, start, start + 0.9e-9) for start in (1e-9, 5e-9, 9e-9))
    down = sum(pulse(t, start + 0.6e-9, start + 0.9e-9) for start in (1e-9, 5e-9, 9e-9))
    assert loop.overlap_width(t, up, down, 0.6) == pytest.approx(300e-12, abs=1e-12)
    assert loop.overlap_width(t, down, up, 0.6) == pytest.approx(300e-12, abs=1e-12)


def test_overlap_width_needs_overlaps():
    t = np.linspace(0, 20e-9, 20001)
    up = pulse(t, 1e-9, 2e-9)
    down = pulse(t, 3e-9, 4e-9)
    with pytest.raises(ValueError):
        loop.overlap_width(t, up, down, 0.6)


def test_oscillator_fit_recovers_a_quadratic():
    wells = np.array(loop.FIT_WELLS)
    freqs = 7.95e9 + 310e6 * (wells - 0.7) - 90e6 * (wells - 0.7) ** 2
    fit = loop.fit_oscillator(wells, freqs, 0.7)
    assert fit["fwell"] == pytest.approx(7.95e9, rel=1e-9)
    assert fit["kvco"] == pytest.approx(310e6, rel=1e-6)
    assert fit["kcurve"] == pytest.approx(-90e6, rel=1e-6)
    with pytest.raises(loop.LoopError):
        loop.fit_oscillator(wells[:2], freqs[:2], 0.7)


def test_model_agreement_known_difference():
    print("loop test: agreement figure of a model 10 ps off")
    errors = np.array([100e-12, 60e-12, 30e-12, 10e-12])

    class Parameters:
        def vco_hz(self, band, vctrl):
            return 8e9

    class Loop:
        def __init__(self, parameters, band, vctrl, phase_error_s=0.0):
            self.frequency_scale = 1.0

        def trajectory(self, cycles):
            return errors[:cycles] + 10e-12

    run = {"errors": errors}
    figure = loop.compare_trajectory(run, Loop(Parameters(), 0, 0.7).trajectory(errors.size))
    assert figure == pytest.approx(10.0)
    assert run["model"][0] == pytest.approx(110e-12)
    with pytest.raises(loop.LoopError):
        loop.compare_trajectory({"errors": errors}, errors[:3])
    with pytest.raises(loop.LoopError):
        loop.compare_trajectory({"errors": errors}, np.array([math.nan] * 4))


def plant(icp=140e-6, offset=0.0, down=None):
    wells = list(loop.FIT_WELLS)
    freqs = [7.95e9 + 310e6 * (well - 0.7) for well in wells]
    blocks = {"preset": 0.7, "up": icp, "down": icp if down is None else down, "well": 0.95e-12, "leak": 0.0,
              "offset": (offset, icp)}
    passives = {"r1": 9e3, "c1": 24e-12, "c2": 0.22e-12}
    pre = {"f_vco": 7.93e9, "vctrl": 0.69}
    return loop.model_parameters(blocks, passives, 705e-12, pre, wells, freqs, 570e-12)


def test_model_parameters_start_at_the_run_frequency():
    print("loop test: model table scaled to the run's VCO")
    parameters = plant()
    assert parameters.vco_hz(0, 0.69) == pytest.approx(7.93e9, rel=1e-9)
    assert parameters.f_ref_hz == pytest.approx(7.93e9 / 32)
    assert parameters.c2_f == pytest.approx(1.17e-12)
    assert parameters.kvco_hz_per_v(0, 0.7) == pytest.approx(310e6 * 7.93e9 / parameters_unscaled(), rel=1e-3)


@pytest.mark.parametrize("offset, down", [(6e-12, None), (-4e-12, None), (6e-12, 130e-6)])
def test_model_settles_at_the_pump_offset(offset, down):
    print(f"loop test: the model carries a pump offset of {offset * 1e12:+.0f} ps, down current {down}")
    from model.sampled import SampledLoop
    parameters = plant(offset=offset, down=down)
    errors = SampledLoop(parameters, 0, 0.69, phase_error_s=20e-12).trajectory(1500)
    assert float(np.median(errors[-50:])) == pytest.approx(offset, abs=0.3e-12)


def parameters_unscaled():
    return 7.95e9 + 310e6 * (0.69 - 0.7)


def test_settle_length_grows_as_the_loop_slows():
    print("loop test: settling run length from the model")
    fast = loop.settle_length(plant(140e-6), 0.69, 100e-12)
    slow = loop.settle_length(plant(50e-6), 0.69, 100e-12)
    assert loop.SETTLE_CYCLES[0] <= fast < slow <= loop.SETTLE_CYCLES[1]


def test_simulate_drops_the_shunt_when_the_operating_point_fails(monkeypatch, tmp_path):
    print("loop test: operating point retried without rshunt")
    decks = []

    def run_timed(text, workdir, name, priority):
        decks.append(text)
        if "rshunt" in text:
            raise loop.spice.ConvergenceError("ngspice failed (exit 1): Error: Transient op failed, timestep too small")
        return "log", 1.0, 1.0

    monkeypatch.setattr(loop.spice, "run_timed", run_timed)
    deck = f"* deck\n{loop.OPTIONS}\n.end\n"
    assert loop.simulate(deck, tmp_path, "pre") == ("log", ("own", ""))
    assert len(decks) == 2
    assert "rshunt=1e12" in decks[0] and "rshunt" not in decks[1]


def decks_of_failed_operating_points(monkeypatch, tmp_path, deck):
    """Every deck that simulate() tries when each run's operating point fails."""
    decks = []

    def run_timed(text, workdir, name, priority):
        decks.append(text)
        raise loop.spice.ConvergenceError("ngspice failed (exit 1): Error: Transient op failed, timestep too small")

    monkeypatch.setattr(loop.spice, "run_timed", run_timed)
    with pytest.raises(loop.spice.SimulationError):
        loop.simulate(deck, tmp_path, "pre", level=0.70731)
    return decks


def test_simulate_tries_the_preset_level_first(monkeypatch, tmp_path):
    print("loop test: operating point guessed at the preset level, then the shunt, then bare")
    decks = decks_of_failed_operating_points(monkeypatch, tmp_path, f"* deck\n{loop.OPTIONS}\n.end\n")
    assert len(decks) == 3
    assert ".nodeset v(vctrl)=0.7073" in decks[0] and "rshunt=1e12" in decks[0]
    assert ".nodeset" not in decks[1] and "rshunt=1e12" in decks[1]
    assert ".nodeset" not in decks[2] and "rshunt" not in decks[2]


def test_simulate_kicks_by_pulses_after_every_setting_fails_under_the_ic(monkeypatch, tmp_path):
    print("loop test: the .ic start first with every setting, then the pulsed start")
    decks = decks_of_failed_operating_points(monkeypatch, tmp_path,
                                             f"* deck\n{loop.START_IC}\n{loop.OPTIONS}\n.end\n")
    assert len(decks) == 6
    assert all(loop.START_IC in text and "ikick" not in text for text in decks[:3])
    assert all(loop.START_IC not in text and all(kick in text for kick in loop.KICKS) for text in decks[3:])
    assert ".nodeset v(vctrl)=0.7073" in decks[3] and "rshunt=1e12" in decks[3]
    assert "rshunt" not in decks[5]


def test_simulate_names_each_retry_with_the_level_filled_in(monkeypatch, tmp_path, capsys):
    print("loop test: the retry message shows the start and the options as run")
    decks_of_failed_operating_points(monkeypatch, tmp_path, f"* deck\n{loop.START_IC}\n{loop.OPTIONS}\n.end\n")
    output = capsys.readouterr().out
    assert "{level" not in output
    assert "('pulsed', ' rshunt=1e12\\n.nodeset v(vctrl)=0.7073')" in output


def test_simulate_raises_other_failures_and_a_second_failure(monkeypatch, tmp_path):
    calls = []

    def broken(text, workdir, name, priority):
        calls.append(text)
        raise loop.spice.SimulationError("no such vector v(ref)")

    monkeypatch.setattr(loop.spice, "run_timed", broken)
    deck = f"* deck\n{loop.OPTIONS}\n.end\n"
    with pytest.raises(loop.spice.SimulationError):
        loop.simulate(deck, tmp_path, "pre")
    assert len(calls) == 1

    def no_point(text, workdir, name, priority):
        calls.append(text)
        raise loop.spice.ConvergenceError("Error: The operating point could not be simulated successfully.")

    calls.clear()
    monkeypatch.setattr(loop.spice, "run_timed", no_point)
    with pytest.raises(loop.spice.SimulationError):
        loop.simulate(deck, tmp_path, "pre")
    assert len(calls) == 2


def test_simulate_starts_from_the_setting_of_the_pre_run(monkeypatch, tmp_path):
    print("loop test: a main run tries the pre-run's setting first")
    decks = []

    def run_timed(text, workdir, name, priority):
        decks.append(text)
        return "log", 1.0, 1.0

    monkeypatch.setattr(loop.spice, "run_timed", run_timed)
    deck = f"* deck\n{loop.START_IC}\n{loop.OPTIONS}\n.end\n"
    log, setting = loop.simulate(deck, tmp_path, "forty", level=0.7, first=("pulsed", " rshunt=1e12"))
    assert setting == ("pulsed", " rshunt=1e12")
    assert len(decks) == 1
    assert loop.START_IC not in decks[0] and "rshunt=1e12" in decks[0] and ".nodeset" not in decks[0]

    # A setting that this deck does not have is ignored
    decks.clear()
    _, setting = loop.simulate(deck, tmp_path, "forty", level=0.7, first=("own", " gmin=1e-9"))
    assert setting == ("own", " rshunt=1e12\n.nodeset v(vctrl)=0.7000")


def test_first_settings_of_the_corners_are_tried_settings():
    print("loop test: each corner's first setting is one that simulate() would try")
    for corner, (start, option) in loop.FIRST_SETTING.items():
        assert start in ("own", "pulsed"), corner
        assert option in loop.SETTINGS, corner


def test_simulate_walks_on_from_a_failing_first_setting(monkeypatch, tmp_path):
    decks = []

    def run_timed(text, workdir, name, priority):
        decks.append(text)
        if "rshunt" in text:
            raise loop.spice.ConvergenceError("Error: Transient op failed, timestep too small")
        return "log", 1.0, 1.0

    monkeypatch.setattr(loop.spice, "run_timed", run_timed)
    deck = f"* deck\n{loop.OPTIONS}\n.end\n"
    _, setting = loop.simulate(deck, tmp_path, "ten", level=0.7, first=("own", " rshunt=1e12"))
    assert setting == ("own", "")
    assert "nodeset" not in decks[0] and "rshunt=1e12" in decks[0]
    assert ".nodeset" in decks[1]
    assert len(decks) == 3


def deck_environment(monkeypatch, tmp_path):
    """An empty header and cell netlist and the signoff variables that a deck reads."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))


# Two loads as front_loads gives them: a gate with its real part left out, and the window's filter behind its resistor
LOADS = {"vco_vref": ("vref", 0.0, 8e-15), "window_vctrl": ("vctrl", 4e5, 0.2e-12)}


def test_deck_writes_no_table_after_a_failed_run(monkeypatch, tmp_path):
    print("loop test: the deck guards wrdata and quits")
    deck_environment(monkeypatch, tmp_path)
    oscillator = {"fnom": 8e9, "fwell": 8e9, "vwell": 0.7, "kvco": 2.7e8, "kcurve": 0.0}
    text = loop.deck("t", "clock_model", 32, 10e-9, 1e-9, 4e-9, None, ["v(ref)"], oscillator, loads=LOADS)
    lines = text.splitlines()
    run = lines.index("run")
    assert lines[run + 1:run + 5] == ["if length(time) > 1", "wrdata waves.txt v(ref)", "end", "quit"]
    assert ".tran 1p 1.000000e-08 0 1.000e-11" in lines


def test_deck_ties_the_band_only_for_the_transistor_vco(monkeypatch, tmp_path):
    print("loop test: band tie cells in the transistor deck, none beside the behavioural clock")
    deck_environment(monkeypatch, tmp_path)
    oscillator = {"fnom": 8e9, "fwell": 8e9, "vwell": 0.7, "kvco": 2.7e8, "kcurve": 0.0}
    behavioural = loop.deck("t", "clock_model", 37, 10e-9, 1e-9, 4e-9, None, ["v(ref)"], oscillator, loads=LOADS)
    load = pins.LaneLoad(150e-6, 18e-15, 660.0, 20e-15, 2.1e-6, 3.5e-6)
    transistors = loop.deck("t", "transistors", 37, 10e-9, 1e-9, 4e-9, None, ["v(ref)"], load=load)
    assert "sg13g2_tie" not in behavioural
    core = next(line for line in transistors.splitlines() if line.startswith("xpll "))
    assert core.endswith("pll_core load_side=3.5000e-06 load_length=2.1000e-06")
    ties = [line for line in transistors.splitlines() if "sg13g2_tie" in line]
    assert ties == [f"xb{bit} b{bit} vdd_logic 0 sg13g2_{'tiehi' if (37 >> bit) & 1 else 'tielo'}"
                    for bit in range(6)]


# Ratios of the 40-cycle and 10-cycle runs

def ringing(start, cycles, period, decay):
    """A decaying ring that crosses zero at the last cycle."""
    index = np.arange(cycles)
    return start * np.exp(-index / decay) * np.sin(2 * np.pi * (cycles - 1 - index) / period)


def test_tail_ratio_takes_the_worst_of_the_last_five_cycles():
    print("loop test: err40_ratio over the last five cycles, not at a zero crossing")
    errors = ringing(100e-12, 40, 20, 30)
    assert abs(errors[-1]) / abs(errors[0]) < 1e-9
    expected = np.max(np.abs(errors[-5:])) / abs(errors[0])
    assert measure.tail_error_ratio(errors, 5) == pytest.approx(expected, rel=1e-12)
    assert expected > 0.2
    print(f"loop test: ratio {expected:.3f} over the last five cycles")
    assert measure.tail_error_ratio(2 * errors, 5) == pytest.approx(expected, rel=1e-12)
    assert measure.tail_error_ratio(-errors, 5) == pytest.approx(expected, rel=1e-12)


def test_tail_ratio_of_known_values_in_either_order():
    start = [100e-12] + [0.0] * 34
    assert measure.tail_error_ratio(start + [1e-12, -30e-12, 5e-12, 2e-12, 0.0], 5) == pytest.approx(0.30)
    assert measure.tail_error_ratio(start + [0.0, 2e-12, 5e-12, -30e-12, 1e-12], 5) == pytest.approx(0.30)
    assert measure.tail_error_ratio(start + [0.0, 2e-12, 5e-12, 15e-12, 1e-12], 5) == pytest.approx(0.15)
    assert measure.tail_error_ratio([50e-12] + [0.0] * 34 + [0.0, 2e-12, 5e-12, 15e-12, 1e-12],
                                    5) == pytest.approx(0.30)


def test_tail_ratio_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.tail_error_ratio([], 5)
    with pytest.raises(ValueError):
        measure.tail_error_ratio([100e-12, 1e-12, 1e-12], 5)
    with pytest.raises(ValueError):
        measure.tail_error_ratio([0.0] + [1e-12] * 10, 5)
    with pytest.raises(ValueError):
        measure.tail_error_ratio([100e-12] + [math.nan] * 10, 5)
    with pytest.raises(ValueError):
        measure.tail_error_ratio([100e-12] * 10, 0)
    with pytest.raises(ValueError):
        measure.tail_error_ratio(["x"] * 10, 5)


def test_signed_ratio_keeps_the_sign():
    print("loop test: err10_ratio signed, negative where the error crossed zero")
    assert measure.signed_error_ratio([20e-12, 18e-12, 15e-12]) == pytest.approx(0.75)
    assert measure.signed_error_ratio([20e-12, 18e-12, -15e-12]) == pytest.approx(-0.75)
    assert measure.signed_error_ratio([-20e-12, -18e-12, -15e-12]) == pytest.approx(0.75)
    assert measure.signed_error_ratio([-20e-12, 18e-12, 15e-12]) == pytest.approx(-0.75)
    assert measure.signed_error_ratio([10e-12, 15e-12]) == pytest.approx(1.5)
    assert measure.signed_error_ratio([20e-12, 15e-12]) != pytest.approx(measure.signed_error_ratio([10e-12, 15e-12]))


def test_signed_ratio_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.signed_error_ratio([])
    with pytest.raises(ValueError):
        measure.signed_error_ratio([20e-12])
    with pytest.raises(ValueError):
        measure.signed_error_ratio([0.0, 15e-12])
    with pytest.raises(ValueError):
        measure.signed_error_ratio([20e-12, math.inf])
