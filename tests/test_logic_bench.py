# Tests of the logic and window bench measurements

import numpy as np
import pytest

from benches import logic, window


def triangle(low=0.55, high=0.95, span=16e-6, points=16001):
    t = np.linspace(0.0, span, points)
    rising = t < span / 2
    v = np.where(rising, low + (high - low) * t / (span / 2), high - (high - low) * (t - span / 2) / (span / 2))
    return t, v


def comparator(t, v, trip, lag, above=True):
    """Output of a comparator at trip that sees v delayed by lag, 0 to 1.2 V."""
    seen = np.interp(t - lag, t, v, left=v[0])
    out = seen > trip if above else seen < trip
    return np.where(out, 1.2, 0.0)


def test_threshold_known_answer_cancels_lag():
    t, v = triangle()
    out = comparator(t, v, 0.80, 70e-9)
    assert window.threshold(t, v, out, 0.6, 0.0, 8e-6) == pytest.approx(0.80, abs=0.3e-3)


def test_threshold_low_side_and_unequal_trips():
    t, v = triangle()
    low = comparator(t, v, 0.64, 70e-9, above=False)
    high = comparator(t, v, 0.90, 70e-9)
    assert window.threshold(t, v, low, 0.6, 0.0, 8e-6) == pytest.approx(0.64, abs=0.3e-3)
    assert window.threshold(t, v, high, 0.6, 0.0, 8e-6) == pytest.approx(0.90, abs=0.3e-3)


def unlagged_trip():
    """A triangle and a comparator at 0.80 V that follows it without lag."""
    t, v = triangle()
    return t, v, comparator(t, v, 0.80, 0.0)


def test_threshold_refuses_chatter_and_no_edge():
    t, v, out = unlagged_trip()
    out[4000:4010] = 1.2 - out[4000:4010]
    with pytest.raises(ValueError):
        window.threshold(t, v, out, 0.6, 0.0, 8e-6)
    with pytest.raises(ValueError):
        window.threshold(t, v, np.zeros_like(t), 0.6, 0.0, 8e-6)


def test_threshold_refuses_garbled_input():
    t, v, out = unlagged_trip()
    out[100] = np.nan
    with pytest.raises(ValueError):
        window.threshold(t, v, out, 0.6, 0.0, 8e-6)


def test_figure_reads_one_line():
    text = "reset_tb: 0 unknown output samples\nreset_unknowns = 3\nreset_value_errors = 0\n"
    assert logic.figure(text, "reset_unknowns") == 3
    assert logic.figure(text, "reset_value_errors") == 0


def test_figure_refuses_missing_or_repeated():
    with pytest.raises(logic.BenchFailure):
        logic.figure("reset_value_errors = 0\n", "reset_unknowns")
    with pytest.raises(logic.BenchFailure):
        logic.figure("reset_unknowns = 1\nreset_unknowns = 0\n", "reset_unknowns")
    with pytest.raises(logic.BenchFailure):
        logic.figure("reset_unknowns = x\n", "reset_unknowns")
