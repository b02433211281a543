# Tests of the pump bench's measurements

import sys
from pathlib import Path

import numpy as np
import pytest

from lisle import measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402

PERIOD = 4e-9


def pulses(starts, width, stop, step=1e-12, edge=20e-12, high=1.2):
    """Trapezoidal pulses of the given width whose mid-level rising crossings fall at starts."""
    corners_t = []
    corners_v = []
    for start in starts:
        corners_t += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        corners_v += [0.0, high, high, 0.0]
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners_t, corners_v, left=0.0, right=0.0)


# Net charge

def test_charge_of_a_rectangle():
    print("net charge: 140 uA for 100 ps")
    t = np.linspace(0.0, 1e-9, 1001)
    i = np.where((t >= 0.2e-9) & (t < 0.3e-9), 140e-6, 0.0)
    assert measure.net_charge(t, i, 0.0, 1e-9) == pytest.approx(14e-15, rel=0.02)


def test_charge_keeps_its_sign_and_window():
    print("net charge: sign and window")
    t = np.linspace(0.0, 2e-9, 2001)
    i = np.where(t < 1e-9, -70e-6, 0.0)
    assert measure.net_charge(t, i, 0.0, 2e-9) == pytest.approx(-70e-15, rel=0.01)
    assert measure.net_charge(t, i, 1.2e-9, 2e-9) == pytest.approx(0.0, abs=1e-20)
    assert measure.net_charge(t, i, 0.5e-9, 1.5e-9) == pytest.approx(-35e-15, rel=0.01)


def test_charge_outside_the_record_fails():
    print("net charge: window past the record")
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.net_charge(t, np.zeros(11), 0.0, 2e-9)


def test_charge_of_garbled_input_fails():
    print("net charge: garbled input")
    with pytest.raises(ValueError):
        measure.net_charge([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], 0.0, 2.0)
    with pytest.raises(ValueError):
        measure.net_charge([0.0, 1.0], [0.0, 1.0, 2.0], 0.0, 1.0)


# Lag of zero net charge

def test_zero_lag_of_a_known_line():
    print("zero-charge lag: 140 uA pump, -1.4 fC at zero lag")
    lags = [0.0, 30e-12]
    charges = [-1.4e-15, -1.4e-15 + 140e-6 * 30e-12]
    lag, slope = measure.zero_charge_lag(lags, charges)
    assert lag == pytest.approx(10e-12, rel=1e-6)
    assert slope == pytest.approx(140e-6, rel=1e-6)


def test_zero_lag_takes_either_order_and_sign():
    print("zero-charge lag: order and sign")
    lag, _ = measure.zero_charge_lag([30e-12, 0.0], [2.8e-15 + 4.2e-15, 2.8e-15])
    assert lag == pytest.approx(-20e-12, rel=1e-6)


def test_zero_lag_refuses_a_wrong_slope():
    print("zero-charge lag: pump answering the wrong way")
    with pytest.raises(ValueError):
        measure.zero_charge_lag([0.0, 30e-12], [1e-15, -1e-15])


def test_zero_lag_needs_two_lags():
    print("zero-charge lag: too few points")
    with pytest.raises(ValueError):
        measure.zero_charge_lag([0.0], [1e-15])
    with pytest.raises(ValueError):
        measure.zero_charge_lag([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        measure.zero_charge_lag([0.0, 30e-12], [1e-15])


# PHERR sampling margin

def sampler(up_start, dn_start, width, clock_delay, cycles=4):
    starts_up = [up_start + k * PERIOD for k in range(cycles)]
    starts_dn = [dn_start + k * PERIOD for k in range(cycles)]
    starts_clock = [min(u, d) + clock_delay for u, d in zip(starts_up, starts_dn)]
    stop = cycles * PERIOD
    t, up = pulses(starts_up, width, stop)
    _, dn = pulses(starts_dn, width, stop)
    _, clock = pulses(starts_clock, 1e-9, stop)
    return t, up, dn, clock


def test_margin_of_a_known_window():
    print("PHERR margin: overlap 1.0 to 1.6 ns, edge at 1.4 ns, setup 100 ps")
    t, up, dn, clock = sampler(1.0e-9, 1.0e-9, 0.6e-9, 0.4e-9)
    margin = measure.sampling_margin(t, up, dn, clock, 0.6, 100e-12, 0.0, 4 * PERIOD)
    assert margin == pytest.approx(200e-12, abs=3e-12)


def test_margin_takes_the_smaller_slack():
    print("PHERR margin: setup side limits")
    t, up, dn, clock = sampler(1.0e-9, 1.05e-9, 0.6e-9, 0.2e-9)
    margin = measure.sampling_margin(t, up, dn, clock, 0.6, 100e-12, 0.0, 4 * PERIOD)
    assert margin == pytest.approx(0.2e-9 - 0.1e-9 - 0.05e-9, abs=3e-12)


def test_margin_goes_negative_past_the_overlap():
    print("PHERR margin: edge after the overlap ends")
    t, up, dn, clock = sampler(1.0e-9, 1.0e-9, 0.6e-9, 0.65e-9)
    with pytest.raises(ValueError):
        measure.sampling_margin(t, up, dn, clock, 0.6, 100e-12, 0.0, 4 * PERIOD)
    t, up, dn, clock = sampler(1.0e-9, 1.0e-9, 0.6e-9, 0.55e-9)
    margin = measure.sampling_margin(t, up, dn, clock, 0.6, 100e-12, 0.0, 4 * PERIOD)
    assert margin == pytest.approx(0.05e-9, abs=3e-12)
    assert measure.sampling_margin(t, up, dn, clock, 0.6, 600e-12, 0.0, 4 * PERIOD) == pytest.approx(-50e-12, abs=3e-12)


def test_margin_picks_the_worst_cycle():
    print("PHERR margin: least over cycles, in both orders")
    t, up, dn, clock = sampler(1.0e-9, 1.0e-9, 0.6e-9, 0.4e-9)
    _, up2, dn2, clock2 = sampler(1.0e-9, 1.0e-9, 0.5e-9, 0.4e-9)
    half = t < 2 * PERIOD
    for first, second in (((up, dn, clock), (up2, dn2, clock2)), ((up2, dn2, clock2), (up, dn, clock))):
        mixed = [np.where(half, a, b) for a, b in zip(first, second)]
        margin = measure.sampling_margin(t, *mixed, 0.6, 100e-12, 0.0, 4 * PERIOD)
        assert margin == pytest.approx(100e-12, abs=3e-12)


def test_margin_without_edges_fails():
    print("PHERR margin: no sampling edge")
    t, up, dn, _ = sampler(1.0e-9, 1.0e-9, 0.6e-9, 0.4e-9)
    with pytest.raises(ValueError):
        measure.sampling_margin(t, up, dn, np.zeros_like(t), 0.6, 100e-12, 0.0, 4 * PERIOD)


# Bench helpers

def test_current_figures_of_known_currents():
    print("pump currents: share of nominal and mismatch")
    preset = 0.70
    currents = {}
    for well in pump.ICP_WELLS + (preset,):
        currents[("up", well)] = 140e-6
        currents[("dn", well)] = -140e-6
    currents[("up", 0.90)] = 133e-6
    currents[("dn", 0.60)] = -137.2e-6
    figures = pump.current_figures(currents, preset)
    assert figures["icp_up_ua"] == pytest.approx(140.0)
    assert figures["icp_down_ua"] == pytest.approx(140.0)
    assert figures["icp_min_pct"] == pytest.approx(95.0)
    assert figures["icp_mismatch_pct"] == pytest.approx(5.0)


def test_current_figures_refuse_a_dead_pump():
    print("pump currents: both sources off")
    currents = {(mode, well): 0.0 for mode in ("up", "dn") for well in pump.ICP_WELLS + (0.7,)}
    with pytest.raises(ValueError):
        pump.current_figures(currents, 0.7)


def test_leakage_sign():
    print("leakage: current out of VCTRL is positive")
    assert pump.leakage({("off", 0.7): -25e-9}, 0.7) == pytest.approx(25e-9)
    with pytest.raises(KeyError):
        pump.leakage({}, 0.7)


def test_echoed_lines_must_parse():
    print("log lines: garbled row fails")
    assert pump.echoed("icp up 0.7 1.4e-4\nother\n", "icp", 3) == [["up", "0.7", "1.4e-4"]]
    with pytest.raises(ValueError):
        pump.echoed("icp up 0.7\n", "icp", 3)
