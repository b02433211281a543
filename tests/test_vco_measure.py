# Tests of the VCO bench measurements

import numpy as np
import pytest

from lisle import measure

F0 = 8e9


def growing(delay=2e-9, tau=0.5e-9, amplitude=0.5, stop=12e-9, step=2e-12):
    """A sine that is off until delay, then grows as 1 - exp(-(t - delay) / tau)."""
    t = np.arange(0.0, stop, step)
    envelope = np.where(t > delay, amplitude * (1 - np.exp(-(t - delay) / tau)), 0.0)
    return t, envelope * np.sin(2 * np.pi * F0 * t)


def test_start_time_of_a_known_envelope():
    print("start time: 1 - exp envelope, tau 0.5 ns, from 1 ns")
    t, v = growing()

    # 90 % of the final amplitude is reached at delay + tau ln 10, found to half a period
    expected = 1e-9 + 0.5e-9 * np.log(10)
    assert measure.start_time(t, v, 1e-9, 9e-9) == pytest.approx(expected, abs=1 / F0)
    assert measure.start_time(t, v, 1e-9, 9e-9, fraction=0.5) == pytest.approx(
        1e-9 + 0.5e-9 * np.log(2), abs=1 / F0)


def test_start_time_scales_with_the_envelope():
    print("start time: twice tau gives twice the growth time")
    fast = measure.start_time(*growing(tau=0.4e-9), 2e-9, 9e-9)
    slow = measure.start_time(*growing(tau=0.8e-9), 2e-9, 9e-9)
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_start_time_refuses_a_dead_oscillator():
    print("start time: no oscillation must fail")
    t = np.arange(0.0, 10e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.start_time(t, np.zeros_like(t), 1e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.start_time(t, 1e-3 * np.ones_like(t), 1e-9, 8e-9)


def test_start_time_refuses_a_bad_window():
    print("start time: windows outside the record must fail")
    t, v = growing()
    with pytest.raises(ValueError):
        measure.start_time(t, v, 9e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.start_time(t, v, 1e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.start_time(t, v[:-5], 1e-9, 9e-9)


def bank(carry=None, lsb=0.002, codes=range(16, 48)):
    """Frequencies falling by lsb a code, with one carry step made larger."""
    codes = np.array(list(codes))
    steps = np.full(codes.size - 1, lsb)
    if carry is not None:
        position, factor = carry
        steps[list(codes[:-1]).index(position)] = factor * lsb
    return codes, 8e9 * np.concatenate(([1.0], np.cumprod(1 - steps)))


def test_step_ratio_of_an_even_bank():
    print("step ratio: an ideal bank gives 1")
    codes, frequencies = bank()
    assert measure.bank_step_ratio(codes, frequencies) == pytest.approx(1.0, rel=1e-3)


def test_step_ratio_finds_the_carry():
    print("step ratio: a 31 to 32 step of 2.9 LSB gives 2.9, a 27 to 28 step of 2 gives 2")
    codes, frequencies = bank(carry=(31, 2.9))
    assert measure.bank_step_ratio(codes, frequencies) == pytest.approx(2.9, rel=1e-2)
    codes, frequencies = bank(carry=(27, 2.0))
    assert measure.bank_step_ratio(codes, frequencies) == pytest.approx(2.0, rel=1e-2)


def test_step_ratio_in_either_direction():
    print("step ratio: rising or falling frequencies give the same ratio")
    codes, frequencies = bank(carry=(23, 1.7))
    assert measure.bank_step_ratio(codes, frequencies[::-1]) == pytest.approx(
        measure.bank_step_ratio(codes, frequencies), rel=1e-6)


def test_step_ratio_counts_a_backward_step():
    print("step ratio: a step that goes the wrong way counts by its size")
    codes, frequencies = bank(carry=(31, -1.5))
    assert measure.bank_step_ratio(codes, frequencies) == pytest.approx(1.5, rel=1e-2)


def test_step_ratio_refuses_bad_input():
    print("step ratio: gaps, mismatched lengths, too few codes and NaN must fail")
    codes, frequencies = bank()
    with pytest.raises(ValueError):
        measure.bank_step_ratio(codes[::2], frequencies[::2])
    with pytest.raises(ValueError):
        measure.bank_step_ratio(codes, frequencies[:-1])
    with pytest.raises(ValueError):
        measure.bank_step_ratio(codes[:2], frequencies[:2])
    broken = frequencies.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        measure.bank_step_ratio(codes, broken)


def stepped(f_early, f_late, stop=2e-9, step=1e-13):
    """A sine whose frequency steps from f_early to f_late halfway through."""
    t = np.arange(0.0, stop, step)
    middle = stop / 2
    phase = np.where(t < middle, f_early * t, f_early * middle + f_late * (t - middle))
    return t, np.sin(2 * np.pi * phase)


def test_frequency_halves_of_a_known_step():
    print("frequency halves: 8.0 then 8.4 GHz, and the reverse")
    for early, late in ((8.0e9, 8.4e9), (8.4e9, 8.0e9)):
        t, v = stepped(early, late)
        whole, first, second = measure.frequency_halves(t, v, 0.0, 0.0, 1.99e-9)
        assert first == pytest.approx(early, rel=2e-3)
        assert second == pytest.approx(late, rel=2e-3)
        assert min(early, late) < whole < max(early, late)


def test_frequency_halves_of_a_steady_sine():
    print("frequency halves: a steady 7.3 GHz sine gives three equal figures")
    t, v = stepped(7.3e9, 7.3e9)
    whole, first, second = measure.frequency_halves(t, v, 0.0, 0.1e-9, 1.9e-9)
    for value in (whole, first, second):
        assert value == pytest.approx(7.3e9, rel=1e-6)


def test_frequency_halves_refuses_short_or_bad_input():
    print("frequency halves: under four periods, a window off the record or NaN must fail")
    t, v = stepped(8e9, 8e9)
    with pytest.raises(ValueError):
        measure.frequency_halves(t, v, 0.0, 0.0, 0.45e-9)
    with pytest.raises(ValueError):
        measure.frequency_halves(t, v, 0.0, 0.0, 3e-9)
    broken = v.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        measure.frequency_halves(t, broken, 0.0, 0.0, 1.9e-9)


def test_reach_time_of_a_known_envelope():
    print("reach time: 1 - exp envelope reaches 0.45 V at delay + tau ln 10")
    t, v = growing()
    expected = 1e-9 + 0.5e-9 * np.log(10)
    assert measure.reach_time(t, v, 1e-9, 0.45) == pytest.approx(expected, abs=1 / F0)
    assert measure.reach_time(t, v, 1e-9, 0.25) == pytest.approx(1e-9 + 0.5e-9 * np.log(2), abs=1 / F0)
    assert measure.reach_time(t, -v, 1e-9, 0.45) == pytest.approx(expected, abs=1 / F0)


def test_reach_time_refuses_a_level_never_reached():
    print("reach time: a level above the swing, a zero level or a start off the record must fail")
    t, v = growing()
    with pytest.raises(ValueError):
        measure.reach_time(t, v, 1e-9, 0.6)
    with pytest.raises(ValueError):
        measure.reach_time(t, v, 1e-9, 0.0)
    with pytest.raises(ValueError):
        measure.reach_time(t, v, 20e-9, 0.2)
