# Tests of the feedback bench's count, which must show a divider that stops as a long period

import numpy as np
import pytest

from benches import feedback

VCO_HZ = 8.0e9
VDD = 1.14
STEP = 2e-12
STOP = 24e-9


def with_fb(fb_rises):
    """VCO differential sine and a feedback output rising at fb_rises, high for 2 ns each."""
    t = np.arange(0.0, STOP, STEP)
    swing = 0.5 * np.sin(2 * np.pi * VCO_HZ * t)
    data = {"time": t, "v(outp)": swing, "v(outn)": -swing}
    fb = np.zeros(t.size)
    for rise in fb_rises:
        fb[(t >= rise) & (t < rise + 2e-9)] = VDD
    data["v(fb)"] = fb
    return data


def rises(first, count, cycles=32):
    """Feedback edges every cycles VCO periods, placed between VCO edges."""
    return [first + k * cycles / VCO_HZ for k in range(count)]


def test_a_divider_that_counts_right_gives_the_ratio():
    periods = feedback.counts(with_fb(rises(2.03e-9, 6)), VDD)
    assert list(periods) == [32] * 4


def test_a_divider_that_stops_shows_one_long_period():
    # Three edges after the count starts, then none to the end of the run
    periods = feedback.counts(with_fb(rises(6.03e-9, 3)), VDD)
    assert periods[:2] == [32, 32]
    assert periods[-1] > 32


def test_no_edge_after_the_start_is_one_long_period():
    periods = feedback.counts(with_fb([2.03e-9]), VDD)
    assert len(periods) == 1 and periods[0] > 32


def test_a_record_too_short_to_judge_fails():
    data = with_fb([2.03e-9])
    inside = data["time"] < 8e-9
    short = {name: values[inside] for name, values in data.items()}
    with pytest.raises(ValueError):
        feedback.counts(short, VDD)


def test_levels_take_the_worst_output_in_the_last_window():
    t = np.arange(0.0, 10e-9, STEP)
    data = {"time": t, "v(a)": np.where(np.sin(2e10 * t) > 0, 1.1, 0.05),
            "v(b)": np.where(np.sin(2e10 * t) > 0, 1.0, 0.2)}
    low, high = feedback.levels(data, ["a", "b"], 10e-9)
    assert low == pytest.approx(0.2) and high == pytest.approx(1.0)
