# Tests of the waveform measurements

import math
from pathlib import Path

import numpy as np
import pytest

from lisle import measure
from lisle.spice import SimulationError, read_table

CASES = Path(__file__).resolve().parent / "cases"

REF_PERIOD = 4e-9
LANE_PERIOD = 250e-12


def clock(period, delay, cycles, duty=0.5, edge=20e-12, step=1e-12, low=0.0, high=1.2):
    """Trapezoidal clock whose mid-level rising crossings fall at delay + k * period."""
    corners_t = []
    corners_v = []
    for k in range(cycles):
        rise = delay + k * period
        fall = rise + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [low, high, high, low]
    t = np.arange(0.0, delay + cycles * period, step)
    return t, np.interp(t, corners_t, corners_v, left=low, right=low)


# Crossings

def test_crossings_of_a_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 0.0, 2.0])
    assert measure.crossings(t, v, 1.0) == pytest.approx([0.5, 2.5])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([1.5])
    assert measure.crossings(t, v, 1.0, "both") == pytest.approx([0.5, 1.5, 2.5])


def test_crossing_interpolates_between_uneven_samples():
    t = np.array([0.0, 1e-12, 4e-12])
    v = np.array([0.0, 0.2, 1.2])
    assert measure.crossings(t, v, 0.6) == pytest.approx([2.2e-12], rel=1e-12)


def test_sample_on_the_level_counts_once():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 2.0])
    assert measure.crossings(t, v, 1.0) == pytest.approx([1.0])


def test_signal_that_never_crosses_has_no_crossings():
    t = np.linspace(0.0, 1e-9, 11)
    assert measure.crossings(t, np.full(11, 0.3), 0.6).size == 0


def test_unknown_direction_fails():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_edges_are_the_rising_crossings():
    t, v = clock(LANE_PERIOD, 30e-12, 5)
    assert measure.edges(t, v, 0.6) == pytest.approx(30e-12 + LANE_PERIOD * np.arange(5), abs=1e-18)


# Frequency

def test_frequency_of_an_unevenly_sampled_sine():
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(2e-12, 9e-12, 3000))
    v = np.sin(2 * np.pi * 1.37e9 * t + 0.4)
    assert measure.frequency(t, v) == pytest.approx(1.37e9, rel=1e-4)


def test_frequency_with_level_and_window():
    t = np.linspace(0.0, 20e-9, 200001)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    v[t > 10e-9] = 0.6 + 0.3 * np.sin(2 * np.pi * 2e9 * t[t > 10e-9])
    assert measure.frequency(t, v, level=0.6, start=1e-9, stop=9.5e-9) == pytest.approx(1e9, rel=1e-6)
    assert measure.frequency(t, v, level=0.6, start=11e-9, stop=19e-9) == pytest.approx(2e9, rel=1e-6)


def test_frequency_from_a_table():
    table = read_table(CASES / "sine_4ghz.txt", ["time", "v(outp)"])
    assert measure.frequency(table["time"], table["v(outp)"], level=0.6) == pytest.approx(4e9, rel=1e-4)


def test_frequency_needs_three_crossings():
    t = np.linspace(0.0, 1.5e-9, 1501)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(ValueError):
        measure.frequency(t, v, level=0.5)


# Truncated records

def test_table_cut_mid_row_fails():
    with pytest.raises((ValueError, SimulationError)):
        table = read_table(CASES / "sine_4ghz_truncated.txt", ["time", "v(outp)"])
        measure.frequency(table["time"], table["v(outp)"], level=0.6)


def test_record_shorter_than_the_window_fails():
    table = read_table(CASES / "sine_4ghz.txt", ["time", "v(outp)"])
    half = table["time"] < 1e-9
    with pytest.raises(ValueError):
        measure.frequency(table["time"][half], table["v(outp)"][half], level=0.6, start=0.0, stop=2e-9)
    with pytest.raises(ValueError):
        measure.duty(table["time"][half], table["v(outp)"][half], 0.6, start=0.0, stop=2e-9)


# Phase errors

@pytest.mark.parametrize("lag", [100e-12, -100e-12, 1.5e-9, -1.5e-9])
def test_phase_error_sign_follows_the_lag(lag):
    t_ref, v_ref = clock(REF_PERIOD, 2e-9, 8, edge=50e-12, step=5e-12)
    t_fb, v_fb = clock(REF_PERIOD, 2e-9 + lag, 8, edge=50e-12, step=5e-12)
    errors = measure.phase_errors(measure.edges(t_ref, v_ref, 0.6), measure.edges(t_fb, v_fb, 0.6))
    assert errors.size == 8
    assert errors == pytest.approx(np.full(8, lag), abs=1e-15)


def test_phase_error_trajectory_keeps_its_order():
    ref = 1e-9 + REF_PERIOD * np.arange(10)
    lags = 100e-12 * 0.7 ** np.arange(10)
    assert measure.phase_errors(ref, ref + lags) == pytest.approx(lags, abs=1e-18)
    assert measure.phase_errors(ref + lags, ref) == pytest.approx(-lags, abs=1e-18)


def test_missing_feedback_edge_is_not_bridged():
    ref = REF_PERIOD * np.arange(10)
    fb = np.delete(ref + 1.2e-9, 4)
    errors = measure.phase_errors(ref, fb)
    assert errors.size == 9
    assert errors == pytest.approx(np.full(9, 1.2e-9), abs=1e-18)


def test_feedback_edge_is_used_once():
    ref = np.array([0.0, 4e-9, 4.5e-9, 8e-9, 12e-9])
    fb = np.array([0.1e-9, 4.1e-9, 8.1e-9, 12.1e-9])
    errors = measure.phase_errors(ref, fb)
    assert errors.size == 4
    assert errors == pytest.approx(np.full(4, 0.1e-9), abs=1e-18)


def test_extra_feedback_edge_takes_the_nearest():
    ref = REF_PERIOD * np.arange(6)
    fb = np.sort(np.append(ref + 50e-12, 2 * REF_PERIOD + 1.5e-9))
    assert measure.phase_errors(ref, fb) == pytest.approx(np.full(6, 50e-12), abs=1e-18)


def test_no_feedback_edge_near_any_reference_fails():
    ref = REF_PERIOD * np.arange(5)
    with pytest.raises(ValueError):
        measure.phase_errors(ref, np.array([30e-9, 34e-9]))


# Edge count

def test_edge_count_error_counts_missing_and_extra_edges():
    ref = REF_PERIOD * np.arange(12)
    fb = ref + 0.3e-9
    assert measure.edge_count_error(ref, fb, 0.0, 40e-9) == 0
    assert measure.edge_count_error(ref, np.delete(fb, 5), 0.0, 40e-9) == -1
    assert measure.edge_count_error(ref, np.sort(np.append(fb, 21e-9)), 0.0, 40e-9) == 1
    assert measure.edge_count_error(np.delete(ref, [2, 7]), fb, 0.0, 40e-9) == 2


def test_edge_count_window_is_half_open():
    ref = np.array([0.0, 4e-9, 8e-9])
    fb = np.array([1e-9, 5e-9, 8e-9])
    assert measure.edge_count_error(ref, fb, 0.0, 8e-9) == 0
    assert measure.edge_count_error(ref, fb, 1e-9, 8.5e-9) == 1


def test_edge_count_without_reference_edges_fails():
    with pytest.raises(ValueError):
        measure.edge_count_error([0.0, 4e-9], [1e-9, 5e-9], 10e-9, 20e-9)


# Quadrature spacing

def quadrature_edges(skew_q=2e-12, skew_ib=-1e-12, skew_qb=0.0, cycles=8):
    start = 100e-12 + LANE_PERIOD * np.arange(cycles)
    return {
        "I": start,
        "Q": start + LANE_PERIOD / 4 + skew_q,
        "Ib": start + LANE_PERIOD / 2 + skew_ib,
        "Qb": start + 3 * LANE_PERIOD / 4 + skew_qb,
    }


def test_quadrature_spacings_of_a_known_set():
    phases = quadrature_edges()
    per_ps = 360.0 / 250.0
    expected = {
        ("I", "Q"): 90 + 2 * per_ps,
        ("Q", "Ib"): 90 - 3 * per_ps,
        ("Ib", "Qb"): 90 + 1 * per_ps,
        ("Qb", "I"): 90,
    }
    for (a, b), angle in expected.items():
        assert measure.spacing_deg(phases[a], phases[b], LANE_PERIOD) == pytest.approx(angle, abs=1e-9)


def test_spacing_in_the_other_order():
    phases = quadrature_edges()
    assert measure.spacing_deg(phases["Q"], phases["I"], LANE_PERIOD) == pytest.approx(270 - 2 * 1.44, abs=1e-9)


def test_spacing_from_square_waves():
    t_i, v_i = clock(LANE_PERIOD, 50e-12, 10)
    t_q, v_q = clock(LANE_PERIOD, 50e-12 + 64e-12, 10)
    spacing = measure.spacing_deg(measure.edges(t_i, v_i, 0.6), measure.edges(t_q, v_q, 0.6), LANE_PERIOD)
    assert spacing == pytest.approx(64 / 250 * 360, abs=1e-6)


def test_spacing_near_zero_does_not_wrap():
    a = LANE_PERIOD * np.arange(10)
    b = a + np.where(np.arange(10) % 2 == 0, 1e-12, -1e-12)
    spacing = measure.spacing_deg(a, b, LANE_PERIOD)
    assert min(spacing, 360 - spacing) == pytest.approx(0.0, abs=1e-9)


def test_spacing_with_a_period_off_by_two_fails():
    phases = quadrature_edges()
    with pytest.raises(ValueError):
        measure.spacing_deg(phases["I"], phases["Q"], 2 * LANE_PERIOD)
    with pytest.raises(ValueError):
        measure.spacing_deg(phases["I"], phases["Q"], LANE_PERIOD / 2)


# Duty

@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.62])
def test_duty_of_a_known_clock(fraction):
    t, v = clock(LANE_PERIOD, 40e-12, 12, duty=fraction)
    assert measure.duty(t, v, 0.6) == pytest.approx(fraction, abs=1e-9)
    assert measure.duty(t, 1.2 - v, 0.6) == pytest.approx(1 - fraction, abs=1e-9)


def test_duty_in_a_window():
    t, v = clock(LANE_PERIOD, 40e-12, 12, duty=0.45)
    assert measure.duty(t, v, 0.6, start=0.5e-9, stop=2.5e-9) == pytest.approx(0.45, abs=1e-9)


def test_duty_needs_a_whole_cycle():
    t, v = clock(LANE_PERIOD, 40e-12, 1)
    with pytest.raises(ValueError):
        measure.duty(t, v, 0.6)


# Worst value

@pytest.mark.parametrize("values, worst", [
    ([1.0, -3.0, 2.0], -3.0),
    ([2.0, -3.0, 1.0], -3.0),
    ([-1.0, 3.0, -2.0], 3.0),
    ([-2.0, 3.0, -1.0], 3.0),
    ([0.4, 0.9], 0.9),
    ([0.9, 0.4], 0.9),
    ([-0.9, -0.4], -0.9),
    ([-0.4, -0.9], -0.9),
])
def test_worst_abs_keeps_the_sign(values, worst):
    assert measure.worst_abs(values) == worst


# Reference spur

def test_spur_of_a_known_ripple():
    # 2 mV at 285 MHz/V and 250 MHz gives a modulation index of 2.28e-3
    expected = 20 * math.log10(2.28e-3 / 2)
    assert expected == pytest.approx(-58.86, abs=0.01)
    assert measure.spur_dbc(285e6, 2e-3, 250e6) == pytest.approx(expected, abs=1e-9)


def test_spur_scales_with_ripple_and_reference():
    base = measure.spur_dbc(200e6, 1e-3, 250e6)
    assert measure.spur_dbc(200e6, 2e-3, 250e6) - base == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert measure.spur_dbc(200e6, 1e-3, 125e6) - base == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("arguments", [
    (285e6, 0.0, 250e6),
    (285e6, -1e-3, 250e6),
    (0.0, 1e-3, 250e6),
    (285e6, 1e-3, 0.0),
    (float("nan"), 1e-3, 250e6),
    (285e6, float("inf"), 250e6),
    (285e6, None, 250e6),
])
def test_spur_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        measure.spur_dbc(*arguments)


# Garbled waveforms

GOOD_T = np.linspace(0.0, 4e-9, 401)
GOOD_V = np.sin(2 * np.pi * 1e9 * GOOD_T)


def garbled_waveforms():
    nan = GOOD_V.copy()
    nan[100] = np.nan
    inf = GOOD_V.copy()
    inf[50] = np.inf
    repeated = GOOD_T.copy()
    repeated[200] = repeated[199]
    return {
        "empty": (np.array([]), np.array([])),
        "single point": (GOOD_T[:1], GOOD_V[:1]),
        "nan": (GOOD_T, nan),
        "inf": (GOOD_T, inf),
        "nan time": (np.where(GOOD_T > 1e-9, np.nan, GOOD_T), GOOD_V),
        "reversed time": (GOOD_T[::-1], GOOD_V),
        "repeated time": (repeated, GOOD_V),
        "unequal lengths": (GOOD_T, GOOD_V[:-1]),
        "two-dimensional": (GOOD_T.reshape(1, -1), GOOD_V.reshape(1, -1)),
        "text": (GOOD_T, ["x"] * GOOD_T.size),
    }


WAVEFORM_CALLS = {
    "crossings": lambda t, v: measure.crossings(t, v, 0.0),
    "edges": lambda t, v: measure.edges(t, v, 0.0),
    "frequency": lambda t, v: measure.frequency(t, v),
    "duty": lambda t, v: measure.duty(t, v, 0.0),
}


@pytest.mark.parametrize("case", sorted(garbled_waveforms()))
@pytest.mark.parametrize("call", sorted(WAVEFORM_CALLS))
def test_garbled_waveform_fails(call, case):
    t, v = garbled_waveforms()[case]
    with pytest.raises(ValueError):
        WAVEFORM_CALLS[call](t, v)


@pytest.mark.parametrize("call", sorted(WAVEFORM_CALLS))
def test_good_waveform_passes(call):
    WAVEFORM_CALLS[call](GOOD_T, GOOD_V)


@pytest.mark.parametrize("window", [(2e-9, 1e-9), (1e-9, 1e-9), (-1e-9, 3e-9), (0.0, 5e-9), (np.nan, 3e-9)])
def test_bad_window_fails(window):
    with pytest.raises(ValueError):
        measure.frequency(GOOD_T, GOOD_V, start=window[0], stop=window[1])


# Garbled edge lists

GOOD_EDGES = REF_PERIOD * np.arange(6)


def garbled_edges():
    return {
        "empty": np.array([]),
        "nan": np.array([0.0, 4e-9, np.nan, 12e-9]),
        "inf": np.array([0.0, 4e-9, np.inf]),
        "reversed": GOOD_EDGES[::-1],
        "repeated": np.array([0.0, 4e-9, 4e-9, 8e-9]),
        "two-dimensional": GOOD_EDGES.reshape(2, 3),
    }


EDGE_CALLS = {
    "phase_errors": lambda a, b: measure.phase_errors(a, b),
    "edge_count_error": lambda a, b: measure.edge_count_error(a, b, 0.0, 30e-9),
    "spacing_deg": lambda a, b: measure.spacing_deg(a, b, REF_PERIOD),
    "edge_delay": lambda a, b: measure.edge_delay(a, b, REF_PERIOD),
}


@pytest.mark.parametrize("case", sorted(garbled_edges()))
@pytest.mark.parametrize("call", sorted(EDGE_CALLS))
def test_garbled_edges_fail_in_either_place(call, case):
    bad = garbled_edges()[case]
    with pytest.raises(ValueError):
        EDGE_CALLS[call](bad, GOOD_EDGES + 1e-9)
    with pytest.raises(ValueError):
        EDGE_CALLS[call](GOOD_EDGES, bad)


@pytest.mark.parametrize("call", sorted(EDGE_CALLS))
def test_good_edges_pass(call):
    EDGE_CALLS[call](GOOD_EDGES, GOOD_EDGES + 1e-9)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 1.0], [[1.0, 2.0]], None])
def test_worst_abs_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst_abs(values)


# Converter edge delays

def test_edge_delay_of_a_known_lag():
    reference = LANE_PERIOD * np.arange(8)
    assert measure.edge_delay(reference, reference + 60e-12, LANE_PERIOD) == pytest.approx(60e-12)
    assert measure.edge_delay(reference, reference + 120e-12, LANE_PERIOD) == pytest.approx(120e-12)


def test_edge_delay_of_leading_edges_wraps_into_the_period():
    reference = LANE_PERIOD * np.arange(1, 8)
    edges = LANE_PERIOD * np.arange(9) - 10e-12
    assert measure.edge_delay(reference, edges, LANE_PERIOD) == pytest.approx(LANE_PERIOD - 10e-12)


def test_edge_delay_near_a_whole_period_stays_in_one_group():
    reference = LANE_PERIOD * np.arange(1, 8)
    jitter = np.array([-2e-12, 2e-12] * 4 + [-2e-12])
    edges = LANE_PERIOD * np.arange(9) + 1e-12 + jitter
    assert measure.edge_delay(reference, edges, LANE_PERIOD) == pytest.approx(1e-12 + 2e-12 / 7, abs=1e-15)


def test_edge_delay_fails_on_a_missing_edge():
    reference = LANE_PERIOD * np.arange(8)
    edges = np.delete(reference + 60e-12, 4)
    with pytest.raises(ValueError, match="missing"):
        measure.edge_delay(reference, edges, LANE_PERIOD)
    with pytest.raises(ValueError, match="missing"):
        measure.edge_delay(reference, reference[:-1] + 60e-12, LANE_PERIOD)
    extra = np.sort(np.append(reference + 60e-12, 3 * LANE_PERIOD + 100e-12))
    with pytest.raises(ValueError, match="extra"):
        measure.edge_delay(reference, extra, LANE_PERIOD)


def test_edge_spread_is_the_sample_deviation():
    delays = np.array([100e-12, 102e-12, 104e-12])
    assert measure.edge_spread(delays, LANE_PERIOD) == pytest.approx(2e-12)
    assert measure.edge_spread(delays[::-1], LANE_PERIOD) == pytest.approx(2e-12)
    assert measure.edge_spread(delays * 2 - 100e-12, LANE_PERIOD) == pytest.approx(4e-12)


def test_edge_spread_and_mean_across_the_wrap():
    delays = np.array([LANE_PERIOD - 1e-12, 1e-12])
    assert measure.edge_spread(delays, LANE_PERIOD) == pytest.approx(math.sqrt(2) * 1e-12)
    centre = measure.edge_delay_mean(delays, LANE_PERIOD)
    assert min(centre, LANE_PERIOD - centre) == pytest.approx(0.0, abs=1e-15)
    assert measure.edge_delay_mean([50e-12, 70e-12], LANE_PERIOD) == pytest.approx(60e-12)


@pytest.mark.parametrize("values", [[], [1e-12], [1e-12, np.nan], [[1e-12, 2e-12]], None])
def test_edge_spread_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.edge_spread(values, LANE_PERIOD)


@pytest.mark.parametrize("period", [0.0, -LANE_PERIOD, np.nan, "x"])
def test_edge_figures_reject_a_bad_period(period):
    with pytest.raises(ValueError):
        measure.edge_spread([1e-12, 2e-12], period)
    with pytest.raises(ValueError):
        measure.edge_delay_mean([1e-12, 2e-12], period)
    with pytest.raises(ValueError):
        measure.edge_delay(LANE_PERIOD * np.arange(4), LANE_PERIOD * np.arange(5) + 1e-12, period)
