# Tests of the divider's count and the stopped-clock rate

import numpy as np
import pytest

from lisle import measure


def clock(frequency, stop=20e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * np.pi * frequency * t)


# Edge rate

def test_rate_of_a_known_clock():
    t, v = clock(4.5e9)
    assert measure.edge_rate(t, v, 0.0, 2e-9, 18e-9) == pytest.approx(4.5e9, rel=1e-4)


def test_rate_is_not_doubled_by_falling_edges():
    t, v = clock(1e9)
    assert measure.edge_rate(t, v, 0.0) == pytest.approx(1e9, rel=1e-3)


def test_still_signal_has_zero_rate():
    t, _ = clock(1e9)
    assert measure.edge_rate(t, np.full_like(t, 0.3), 0.0, 2e-9, 18e-9) == 0.0


def test_rate_outside_the_record_fails():
    t, v = clock(1e9)
    with pytest.raises(ValueError):
        measure.edge_rate(t, v, 0.0, 2e-9, 30e-9)


def test_garbled_rate_input_fails():
    t, v = clock(1e9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        measure.edge_rate(t, v, 0.0)


# Cycles in each divided period

def test_divide_by_32_counts_32():
    fast = np.arange(200) * 125e-12
    divided = fast[::32][1:] + 10e-12
    assert list(measure.cycles_per_period(fast, divided)) == [32] * (divided.size - 1)
    assert measure.count_error(measure.cycles_per_period(fast, divided), 32) == 0


def test_divide_by_48_is_a_miscount_of_16():
    fast = np.arange(300) * 125e-12
    divided = fast[::48][1:] + 10e-12
    assert measure.count_error(measure.cycles_per_period(fast, divided), 32) == 16


@pytest.mark.parametrize("counts", [(32, 31, 32), (31, 32, 32), (32, 32, 34)])
def test_count_error_takes_the_worst_period_in_any_order(counts):
    assert measure.count_error(counts, 32) == max(abs(c - 32) for c in counts)


def test_periods_before_start_are_left_out():
    fast = np.arange(300) * 125e-12
    divided = np.concatenate([[fast[5] + 1e-12, fast[20] + 1e-12], fast[52::32] + 1e-12])
    counts = measure.cycles_per_period(fast, divided, start=fast[40])
    assert measure.count_error(counts, 32) == 0


def test_one_divided_edge_fails():
    fast = np.arange(100) * 125e-12
    with pytest.raises(ValueError):
        measure.cycles_per_period(fast, [fast[40] + 1e-12])


def test_no_period_fails():
    with pytest.raises(ValueError):
        measure.count_error([], 32)


def test_unordered_edges_fail():
    fast = np.arange(100) * 125e-12
    with pytest.raises(ValueError):
        measure.cycles_per_period(fast, [fast[60], fast[20], fast[90]])


def test_chatter_inside_the_hysteresis_is_not_counted():
    t, _ = clock(1e9)
    chatter = 1e-4 * np.sin(2 * np.pi * 50e9 * t)
    assert measure.edge_rate(t, chatter, 0.0, 2e-9, 18e-9, hysteresis=0.05) == 0.0
    assert measure.edge_rate(t, chatter, 0.0, 2e-9, 18e-9) > 40e9


def test_hysteresis_keeps_a_real_clock():
    t, v = clock(4.5e9)
    assert measure.edge_rate(t, 0.3 * v, 0.0, 2e-9, 18e-9, hysteresis=0.05) == pytest.approx(4.5e9, rel=1e-3)


def test_negative_hysteresis_fails():
    t, v = clock(1e9)
    with pytest.raises(ValueError):
        measure.edge_rate(t, v, 0.0, hysteresis=-0.1)


def test_one_edge_is_no_period():
    t, _ = clock(1e9)
    step = np.where(t > 10e-9, 1.0, 0.0)
    assert measure.edge_rate(t, step, 0.5, 2e-9, 18e-9) == 0.0
