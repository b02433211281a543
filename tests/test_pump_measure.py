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


# Edges nearest given instants

def test_nearest_edges_of_known_instants():
    print("nearest edges: instants snapped to a 125 ps grid")
    edges = np.arange(40) * 125e-12 + 7e-12
    snapped = measure.nearest_edges(edges, [1.0e-9, 2.05e-9, 3.2e-9])
    assert snapped == pytest.approx([1.007e-9, 2.007e-9, 3.257e-9], abs=1e-15)


def test_nearest_edges_refuse_instants_outside():
    print("nearest edges: instants past the last edge or garbled")
    edges = np.arange(10) * 125e-12
    with pytest.raises(ValueError):
        measure.nearest_edges(edges, [0.5e-9, 2e-9])
    with pytest.raises(ValueError):
        measure.nearest_edges(edges, [])
    with pytest.raises(ValueError):
        measure.nearest_edges(edges[::-1], [0.5e-9])
    with pytest.raises(ValueError):
        measure.nearest_edges([0.1e-9], [0.1e-9])


# Charge in successive windows

def test_window_charges_of_known_pulses():
    print("window charges: 140 uA for 50 ps in one window, -70 uA for 20 ps in the next")
    t, first = pulses([1.0e-9], 50e-12, 8e-9, edge=10e-12, high=140e-6)
    _, second = pulses([5.0e-9], 20e-12, 8e-9, edge=10e-12, high=-70e-6)
    charges = measure.window_charges(t, first + second, [0.5e-9, 4.5e-9, 7.5e-9])
    assert charges == pytest.approx([7.0e-15, -1.4e-15], abs=0.02e-15)


def test_window_charges_refuse_bad_bounds():
    print("window charges: one bound, bounds out of order or past the record")
    t = np.linspace(0.0, 1e-9, 101)
    i = np.zeros_like(t)
    with pytest.raises(ValueError):
        measure.window_charges(t, i, [0.5e-9])
    with pytest.raises(ValueError):
        measure.window_charges(t, i, [0.6e-9, 0.2e-9])
    with pytest.raises(ValueError):
        measure.window_charges(t, i, [0.2e-9, 1.5e-9])


# Depth of the ripple's trough

def ripple_record(shape, periods=40, frequency=8e9, samples=64):
    t = np.arange(periods * samples + 1) / (samples * frequency)
    phase = (t * frequency) % 1.0
    edges = np.arange(periods + 1) / frequency
    return t, 0.7 + shape(phase), edges


def test_trough_of_a_sine():
    print("trough depth: 35 mV p-p at twice the VCO rate gives 17.5 mV")
    t, v, edges = ripple_record(lambda phase: 0.0175 * np.cos(4 * np.pi * phase))
    assert measure.trough_depth(t, v, edges) == pytest.approx(0.0175, rel=0.01)


def test_trough_follows_the_dips_not_the_peaks():
    print("trough depth: sharp 30 mV dips, then the same shape with its sign swapped")
    dip = lambda phase: -0.03 * np.exp(-(((phase - 0.5) / 0.03) ** 2))  # noqa: E731
    t, v, edges = ripple_record(dip)
    mean_shift = -0.03 * 0.03 * np.sqrt(np.pi)
    assert measure.trough_depth(t, v, edges) == pytest.approx(0.03 + mean_shift, rel=0.02)
    t, v, edges = ripple_record(lambda phase: -dip(phase))
    assert measure.trough_depth(t, v, edges) == pytest.approx(-mean_shift, rel=0.02)


def test_trough_takes_the_median_in_both_orders():
    print("trough depth: a few disturbed periods at the start or the end")
    for disturbed in (slice(0, 5 * 64), slice(35 * 64, 40 * 64)):
        t, v, edges = ripple_record(lambda phase: 0.01 * np.cos(4 * np.pi * phase))
        v[disturbed] -= 0.04 * np.sin(np.pi * np.arange(v[disturbed].size) / 64) ** 2
        assert measure.trough_depth(t, v, edges) == pytest.approx(0.01, rel=0.02)


def test_trough_refuses_missing_input():
    print("trough depth: too few edges, edges past the record, garbled signal")
    t, v, edges = ripple_record(lambda phase: 0.01 * np.cos(4 * np.pi * phase))
    with pytest.raises(ValueError):
        measure.trough_depth(t, v, edges[:3])
    with pytest.raises(ValueError):
        measure.trough_depth(t, v, edges + 1e-9)
    v[100] = np.nan
    with pytest.raises(ValueError):
        measure.trough_depth(t, v, edges)


# Lag pattern of the offset runs

def test_lag_pattern_and_clock_edges():
    print("offset lags: skipped cycles at zero, then 0, 30, 30, 0 ps; FB falls at each cycle's lag")
    cycle_lags = pump.lags(1, 8)
    assert cycle_lags == pytest.approx([0, 0, 30e-12, 30e-12, 0, 0, 30e-12, 30e-12, 0], abs=1e-18)
    text = pump.lagged_clock(1.2, 1e-9, cycle_lags)
    assert text.startswith("pwl(") and text.endswith(")")
    values = [float(word) for word in text[4:-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    falls = measure.crossings(times, levels, 0.6, "fall")
    expected = 1e-9 + np.arange(9) * pump.PERIOD + np.array(cycle_lags) + 15e-12
    assert falls == pytest.approx(expected, abs=1e-15)


def test_lag_order_cancels_a_drift():
    print("offset lags: a straight drift leaves the pump current exact and the zero at the run's middle")
    cycle_lags = np.array(pump.lags(0, pump.RUNNING_CYCLES))
    middle = 0.5 * (cycle_lags.size - 1)
    drift = 0.05e-15 * (np.arange(cycle_lags.size) - middle)
    for sign in (1.0, -1.0):
        charges = -0.7e-15 + 116e-6 * cycle_lags + sign * drift
        lag, slope = measure.zero_charge_lag(cycle_lags, charges)
        assert lag == pytest.approx(0.7e-15 / 116e-6, rel=1e-6)
        assert slope == pytest.approx(116e-6, rel=1e-6)


# Leakage with the VCO running

def held_record(leak, frequency=7.9e9, stop=6e-9, samples=57):
    t = np.arange(int(stop * frequency * samples) + 1) / (samples * frequency)
    swing = np.sin(2 * np.pi * frequency * t)
    # Displacement of the drains' common mode at twice the VCO rate, 1 mA peak
    current = -leak + 1e-3 * np.cos(4 * np.pi * frequency * t)
    return {"time": t, "v(outp)": 0.5 * swing, "v(outn)": -0.5 * swing, "i(vhold)": current}


def test_held_leakage_of_a_known_current():
    print("held leakage: 20 nA under 1 mA of ripple current, then the sign swapped")
    for leak in (20e-9, -20e-9):
        found, halves, cycles = pump.held_leakage(held_record(leak), "test")
        assert found == pytest.approx(leak, abs=0.5e-9)
        assert halves == pytest.approx([leak, leak], abs=1e-9)
        assert cycles > 25


def test_held_leakage_needs_a_running_vco():
    print("held leakage: a stopped VCO fails")
    data = held_record(20e-9)
    data["v(outp)"] = np.zeros_like(data["time"])
    data["v(outn)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        pump.held_leakage(data, "test")


# Spur run with the VCO's tail off

def spur_record(ripple, overlap, vdd=1.2, step=2e-12):
    stop = pump.SPUR_CYCLES * pump.PERIOD + 0.2e-9
    t = np.arange(0.0, stop, step)
    starts = [1.25e-9 + k * pump.PERIOD for k in range(pump.SPUR_CYCLES + 1)]
    _, up = pulses(starts, overlap, stop, step=step, high=vdd)
    _, dn = pulses([s + 10e-12 for s in starts], overlap - 10e-12, stop, step=step, high=vdd)
    _, errd = pulses([s + 0.35e-9 for s in starts], 1e-9, stop, step=step, high=vdd)
    vctrl = 0.7 + ripple * np.sin(2 * np.pi * pump.F_REF * t) - 25e3 * t
    return {"time": t, "v(vctrl)": vctrl, "v(up)": up, "v(dn)": dn, "v(xpfd.errd)": errd,
            "v(outp)": np.zeros_like(t), "v(outn)": np.zeros_like(t), "i(vsense)": np.zeros_like(t)}


def test_spur_run_with_the_tail_off(monkeypatch):
    print("spur run: VCO tail off, 250 uV of reference ripple on a 1 mV drift, 600 ps pulses")
    calls = []

    def transient(primers, vdd, name, title, ref, fb, stop, start, vco_on, priority=0):
        calls.append(vco_on)
        return spur_record(250e-6, 600e-12, vdd)

    monkeypatch.setattr(pump, "transient", transient)
    reset, amplitude, charge, margin = pump.spur_run(None, 1.2, 0.7, 0.0, 112e-12)
    assert calls == [False]
    assert amplitude == pytest.approx(250e-6, rel=0.01)
    assert reset == pytest.approx(590e-12, abs=2e-12)
    assert charge == pytest.approx(0.0, abs=1e-21)
    assert margin == pytest.approx(0.35e-9 - 10e-12 - 112e-12, abs=3e-12)


# Path of the current sweep

def test_sweep_path_stops_on_every_well():
    print("sweep path: from the preset up to 0.90 V and down to 0.60 V, on every well, steps of 50 mV at most")
    wells = tuple(sorted(set(pump.ICP_WELLS + (0.7073,))))
    path, rise = pump.sweep_path(0.7073, wells, 0.05)
    assert path[0] == pytest.approx(0.7073) and path[rise] == pytest.approx(0.90) and path[-1] == pytest.approx(0.60)
    assert np.all(np.diff(path[:rise + 1]) > 0) and np.all(np.diff(path[rise:]) < 0)
    assert np.max(np.abs(np.diff(path))) <= 0.05 + 1e-12
    for well in wells:
        assert np.min(np.abs(np.array(path) - well)) < 1e-12
    finer, rise = pump.sweep_path(0.70, (0.60, 0.90), 0.02)
    assert finer[rise] == pytest.approx(0.90) and np.max(np.abs(np.diff(finer))) <= 0.02 + 1e-12


def test_setup_time_follows_the_process(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert pump.setup_time() == pump.SETUP["ss"]


def test_setup_time_of_an_unknown_process_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(ValueError):
        pump.setup_time()
