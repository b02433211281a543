# Model bench measurement tests

import numpy as np
import pytest

from benches import model as bench

F_VCO = 8e9


def filter_impedance(r1, c1, c2, frequencies=bench.FILTER_HZ):
    omega = 2 * np.pi * np.asarray(frequencies)
    return 1.0 / (1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1))


# Filter fit

@pytest.mark.parametrize("r1, c1, c2", [(9e3, 24e-12, 0.22e-12), (18e3, 12e-12, 0.44e-12)])
def test_filter_fit_known_answer(r1, c1, c2):
    fitted = bench.fit_filter(bench.FILTER_HZ, filter_impedance(r1, c1, c2))
    print(f"filter fit: {fitted[0]:.1f} ohm, {fitted[1] * 1e12:.3f} pF, {fitted[2] * 1e12:.4f} pF")
    assert fitted == pytest.approx((r1, c1, c2), rel=1e-3)


def test_filter_fit_rejects_resistor():
    with pytest.raises(ValueError):
        bench.fit_filter(bench.FILTER_HZ, np.full(len(bench.FILTER_HZ), 1e3 + 0j))


@pytest.mark.parametrize("frequencies, impedances", [
    ([1e3, 1e6], filter_impedance(9e3, 24e-12, 0.2e-12, [1e3, 1e6])),
    (bench.FILTER_HZ, filter_impedance(9e3, 24e-12, 0.2e-12)[:-1]),
    (bench.FILTER_HZ, np.where(np.arange(len(bench.FILTER_HZ)) == 3, np.nan,
                               filter_impedance(9e3, 24e-12, 0.2e-12))),
])
def test_filter_fit_garbled_raises(frequencies, impedances):
    with pytest.raises(ValueError):
        bench.fit_filter(frequencies, impedances)


# Well capacitance and leakage

def well_record(capacitance, leak, current=bench.WELL_CURRENT, ripple=0.045):
    """VCTRL floating from 0 to 8 ns, then charged until 12 ns, with 2f ripple and a running VCO."""
    t = np.arange(0, 12.01e-9, 2e-12)
    slope = np.where(t < 8e-9, -leak / capacitance, (current - leak) / capacitance)
    vctrl = 0.7 + np.concatenate([[0.0], np.cumsum(slope[:-1] * np.diff(t))])
    vctrl += 0.5 * ripple * np.cos(2 * np.pi * 2 * F_VCO * t + 0.3)
    diff = 0.6 * np.sin(2 * np.pi * F_VCO * t)
    return t, vctrl, diff


@pytest.mark.parametrize("leak", [50e-9, -20e-9])
def test_well_known_answer(leak):
    t, vctrl, diff = well_record(0.8e-12, leak)
    capacitance, measured = bench.well_figures(t, vctrl, diff, (0.5e-9, 8e-9), (8.5e-9, 12e-9),
                                               bench.WELL_CURRENT)
    print(f"well: {capacitance * 1e12:.4f} pF, leakage {measured * 1e9:.2f} nA (set {leak * 1e9:.0f} nA)")
    assert capacitance == pytest.approx(0.8e-12, rel=0.01)
    assert measured == pytest.approx(leak, abs=2e-9)


def test_well_factor_of_two():
    t, vctrl, diff = well_record(1.6e-12, 50e-9)
    capacitance, _ = bench.well_figures(t, vctrl, diff, (0.5e-9, 8e-9), (8.5e-9, 12e-9), bench.WELL_CURRENT)
    assert capacitance == pytest.approx(1.6e-12, rel=0.01)


def test_well_not_charging_raises():
    t, vctrl, diff = well_record(0.8e-12, 50e-9, current=0.0)
    with pytest.raises(ValueError):
        bench.well_figures(t, vctrl, diff, (0.5e-9, 8e-9), (8.5e-9, 12e-9), bench.WELL_CURRENT)


def test_well_window_outside_raises():
    t, vctrl, diff = well_record(0.8e-12, 50e-9)
    with pytest.raises(ValueError):
        bench.well_figures(t, vctrl, diff, (0.5e-9, 8e-9), (8.5e-9, 14e-9), bench.WELL_CURRENT)


def test_well_stopped_vco_raises():
    t, vctrl, _ = well_record(0.8e-12, 50e-9)
    with pytest.raises(ValueError):
        bench.well_figures(t, vctrl, np.zeros_like(t), (0.5e-9, 8e-9), (8.5e-9, 12e-9), bench.WELL_CURRENT)


def test_cycle_averages_remove_ripple():
    t = np.arange(0, 4e-9, 1e-12)
    v = 0.7 + 0.02 * np.sin(2 * np.pi * 2 * F_VCO * t + 1.0)
    edges = np.arange(1, 30) / F_VCO
    _, means = bench.cycle_averages(t, v, edges)
    assert np.max(np.abs(means - 0.7)) < 10e-6


# Bank and well fit

def tank(bits_f, base_f, shift, band):
    """1/f^2 of a tank whose capacitance is a base plus binary bits and a well shift."""
    capacitance = base_f + sum(bits_f[bit] for bit in range(6) if (band >> bit) & 1) + shift
    return 1.0 / (2 * np.pi * np.sqrt(1e-9 * capacitance))


BITS_F = [2e-15 * 2 ** bit * (1 + 0.01 * bit) for bit in range(6)]


def test_bank_fit_known_answer():
    bands = list(bench.CHAIN) + [bench.TOP_BAND]
    frequencies = [tank(BITS_F, 300e-15, 0.0, band) for band in bands]
    terms = bench.fit_bank(bands, frequencies)
    ratios = terms[1:] / terms[1]
    print(f"bank fit: bits against bit 0 {np.round(ratios, 4).tolist()}")
    assert ratios == pytest.approx(np.array(BITS_F) / BITS_F[0], rel=1e-9)
    table, _ = bench.table_from_fit(terms, [0.0], [0.7])
    for band in (5, 27, 29, 40):
        assert table[band, 0] == pytest.approx(tank(BITS_F, 300e-15, 0.0, band), rel=1e-12)


def test_bank_fit_catches_doubled_bit():
    bands = list(bench.CHAIN) + [bench.TOP_BAND]
    doubled = list(BITS_F)
    doubled[5] *= 2
    terms = bench.fit_bank(bands, [tank(doubled, 300e-15, 0.0, band) for band in bands])
    assert terms[6] / terms[5] == pytest.approx(2 * BITS_F[5] / BITS_F[4], rel=1e-9)


def test_bank_fit_refuses_swapped_order():
    # Frequencies that rise with the code give negative bit terms
    bands = list(bench.CHAIN) + [bench.TOP_BAND]
    frequencies = [tank(BITS_F, 300e-15, 0.0, 63 - band) for band in bands]
    with pytest.raises(ValueError):
        bench.fit_bank(bands, frequencies)


@pytest.mark.parametrize("bands, frequencies", [
    ([0, 16, 24, 28, 30, 31], [8e9] * 6),
    ([0, 1, 2, 3, 4, 5, 6], [8e9 - 1e7 * band for band in range(7)]),
    (list(bench.CHAIN) + [63], [8e9] * 6),
    (list(bench.CHAIN) + [63], [8e9] * 6 + [np.nan]),
])
def test_bank_fit_refuses_garbled_input(bands, frequencies):
    with pytest.raises(ValueError):
        bench.fit_bank(bands, frequencies)


def test_table_adds_the_well_shift():
    terms = bench.fit_bank(list(bench.CHAIN) + [63], [tank(BITS_F, 300e-15, 0.0, band)
                                                      for band in list(bench.CHAIN) + [63]])
    shift = [tank(BITS_F, 300e-15, c, 31) ** -2 - tank(BITS_F, 300e-15, 0.0, 31) ** -2 for c in (20e-15, 0.0, -20e-15)]
    table, wells = bench.table_from_fit(terms, shift, [0.6, 0.7, 0.8])
    assert wells == [0.6, 0.7, 0.8]
    assert table[40, 0] == pytest.approx(tank(BITS_F, 300e-15, 20e-15, 40), rel=1e-12)
    assert table[40, 2] > table[40, 1] > table[40, 0]


def test_fit_error_takes_the_worst_either_way():
    assert bench.fit_error_pct([(1.0001, 1.0), (0.9997, 1.0)]) == pytest.approx(0.03, rel=1e-6)
    assert bench.fit_error_pct([(0.9997, 1.0), (1.0001, 1.0)]) == pytest.approx(0.03, rel=1e-6)
    with pytest.raises(ValueError):
        bench.fit_error_pct([])


# Charge of the well steps

def stepped_record(capacitance, leak, levels, hold=2e-9, ripple=0.02, tau=0.1e-9):
    """Current into VCTRL driven through steps, with a 2f ripple current and a running VCO."""
    t = np.arange(0, hold * len(levels), 0.5e-12)
    target = np.array(levels)[np.minimum((t // hold).astype(int), len(levels) - 1)]
    v = np.empty_like(t)
    v[0] = levels[0]
    for index in range(1, t.size):
        v[index] = target[index] + (v[index - 1] - target[index]) * np.exp(-(t[index] - t[index - 1]) / tau)
    current = capacitance * np.gradient(v, t) + leak
    current += ripple * 1e-3 * np.sin(2 * np.pi * 2 * F_VCO * t)
    diff = 0.6 * np.sin(2 * np.pi * F_VCO * t)
    edges = np.arange(1, int(t[-1] * F_VCO)) / F_VCO
    return t, v, current, edges, hold


@pytest.mark.parametrize("leak", [50e-9, -30e-9])
def test_held_current_known_answer(leak):
    t, _, current, edges, hold = stepped_record(1.1e-12, leak, [0.7])
    measured = bench.whole_cycle_mean(t, current, edges, 0.5e-9, hold)
    print(f"held current {measured * 1e9:.2f} nA (set {leak * 1e9:.0f} nA)")
    assert measured == pytest.approx(leak, abs=3e-9)


def test_held_current_too_few_edges_raises():
    t, _, current, edges, _ = stepped_record(1.1e-12, 50e-9, [0.7])
    with pytest.raises(ValueError):
        bench.whole_cycle_mean(t, current, edges, 0.5e-9, 0.6e-9)


@pytest.mark.parametrize("capacitance", [1.1e-12, 2.2e-12])
def test_step_capacitance_known_answer(capacitance):
    levels = [0.70, 0.65, 0.60, 0.75, 0.80]
    t, _, current, edges, hold = stepped_record(capacitance, 50e-9, levels)
    charges = [bench.step_charge(t, current, edges, index * hold, (index + 1) * hold, 50e-9)
               for index in range(1, len(levels))]
    measured = bench.well_capacitance(levels, charges, 0.70)
    print(f"well capacitance {measured * 1e12:.4f} pF (set {capacitance * 1e12:.2f} pF)")
    assert measured == pytest.approx(capacitance, rel=0.01)


def test_step_capacitance_refuses_swapped_sign():
    levels = [0.70, 0.65, 0.60, 0.75, 0.80]
    t, _, current, edges, hold = stepped_record(1.1e-12, 0.0, levels)
    charges = [-bench.step_charge(t, current, edges, index * hold, (index + 1) * hold, 0.0)
               for index in range(1, len(levels))]
    with pytest.raises(ValueError):
        bench.well_capacitance(levels, charges, 0.70)


@pytest.mark.parametrize("levels, charges, level", [
    ([0.7, 0.65, 0.6], [-55e-15], 0.7),
    ([0.7, 0.65, 0.6, 0.75], [-55e-15, -55e-15, np.nan], 0.7),
    ([0.7, 0.65, 0.7, 0.75], [-55e-15, 55e-15, 55e-15], 0.7),
    ([0.7, 0.65, 0.6, 0.75], [-55e-15, -55e-15, 165e-15], 0.95),
])
def test_step_capacitance_refuses_garbled_input(levels, charges, level):
    with pytest.raises(ValueError):
        bench.well_capacitance(levels, charges, level)


# PFD reset overlap and lock sampler

def pfd_record(lags, overlap=0.59e-9, delay=0.40e-9, lead=0.25e-9, vdd=1.2):
    """UP, DN, the sampler's clock and PHERR of an ideal PFD and two-sided sampler."""
    period = bench.PFD_CYCLE
    t = np.arange(0, bench.PFD_FIRST + len(lags) * period, 1e-12)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    clock = np.zeros_like(t)
    pherr = np.zeros_like(t)
    state = 0.0
    for cycle, lag in enumerate(lags):
        ref = bench.PFD_FIRST + cycle * period + lead
        fb = ref + lag
        first, later = min(ref, fb), max(ref, fb)
        fall = later + overlap
        up[(t >= ref) & (t < fall)] = vdd
        dn[(t >= fb) & (t < fall)] = vdd
        edge = first + delay
        clock[(t >= edge) & (t < fall + delay)] = vdd
        state = vdd if abs(lag) > delay else 0.0
        pherr[t >= edge] = state
    return t, up, dn, clock, pherr


def test_sampler_timing_known_answer():
    lags = bench.pfd_lags()
    t, up, dn, clock, pherr = pfd_record(lags)
    overlap, delay, readings = bench.sampler_timing(t, up, dn, clock, pherr, 0.6, bench.PFD_FIRST, bench.PFD_CYCLE,
                                                    lags)
    print(f"sampler: overlap {overlap * 1e12:.1f} ps, delay {delay * 1e12:.1f} ps, readings {readings}")
    assert overlap == pytest.approx(0.59e-9, abs=2e-12)
    assert delay == pytest.approx(0.40e-9, abs=2e-12)
    assert readings[PFD_ZERO:] == [abs(lag) > 0.40e-9 for lag in lags[PFD_ZERO:]]


PFD_ZERO = bench.PFD_ZERO_CYCLES


def test_sampler_timing_factor_of_two():
    lags = bench.pfd_lags()
    t, up, dn, clock, pherr = pfd_record(lags, overlap=1.18e-9, delay=0.80e-9, lead=0.1e-9)
    overlap, delay, _ = bench.sampler_timing(t, up, dn, clock, pherr, 0.6, bench.PFD_FIRST, bench.PFD_CYCLE, lags)
    assert overlap == pytest.approx(1.18e-9, abs=2e-12)
    assert delay == pytest.approx(0.80e-9, abs=2e-12)


def test_sampler_timing_swapped_up_and_dn():
    # Swapping UP and DN leaves the overlap and delay, and the readings follow the size of the lag
    lags = bench.pfd_lags()
    t, up, dn, clock, pherr = pfd_record(lags)
    overlap, delay, readings = bench.sampler_timing(t, dn, up, clock, pherr, 0.6, bench.PFD_FIRST, bench.PFD_CYCLE,
                                                    lags)
    assert overlap == pytest.approx(0.59e-9, abs=2e-12)
    assert readings[PFD_ZERO:] == [abs(lag) > 0.40e-9 for lag in lags[PFD_ZERO:]]


def test_sampler_timing_missing_clock_raises():
    lags = bench.pfd_lags()
    t, up, dn, clock, pherr = pfd_record(lags)
    with pytest.raises(ValueError):
        bench.sampler_timing(t, up, dn, np.zeros_like(t), pherr, 0.6, bench.PFD_FIRST, bench.PFD_CYCLE, lags)


def test_sampler_timing_short_record_raises():
    lags = bench.pfd_lags()
    t, up, dn, clock, pherr = pfd_record(lags)
    keep = t < t[-1] - 2 * bench.PFD_CYCLE
    with pytest.raises(ValueError):
        bench.sampler_timing(t[keep], up[keep], dn[keep], clock[keep], pherr[keep], 0.6, bench.PFD_FIRST,
                             bench.PFD_CYCLE, lags)


def test_sampler_threshold_known_answer():
    lags = bench.pfd_lags()
    readings = [abs(lag) > 0.32e-9 for lag in lags]
    threshold, edges = bench.sampler_threshold(lags, readings)
    assert threshold == pytest.approx(0.325e-9, abs=1e-15)


@pytest.mark.parametrize("lag_side, lead_side", [(0.27e-9, 0.42e-9), (0.42e-9, 0.27e-9)])
def test_sampler_threshold_unequal_sides(lag_side, lead_side):
    lags = bench.pfd_lags()
    readings = [lag > lag_side if lag > 0 else -lag > lead_side for lag in lags]
    threshold, edges = bench.sampler_threshold(lags, readings)
    expected = [0.275e-9 if lag_side < 0.3e-9 else 0.425e-9, 0.425e-9 if lead_side > 0.3e-9 else 0.275e-9]
    assert edges == pytest.approx(expected, abs=1e-15)
    assert threshold == pytest.approx(0.35e-9, abs=1e-15)


@pytest.mark.parametrize("readings", [
    "never",
    "always",
    "not monotonic",
    "short",
])
def test_sampler_threshold_refuses_bad_readings(readings):
    lags = bench.pfd_lags()
    values = {"never": [False] * len(lags), "always": [False] + [True] * (len(lags) - 1),
              "not monotonic": [abs(lag) > 0.32e-9 or abs(lag) == 0.25e-9 for lag in lags],
              "short": [abs(lag) > 0.32e-9 for lag in lags][:-1]}[readings]
    with pytest.raises(ValueError):
        bench.sampler_threshold(lags, values)


# Pump sweep

def pump_sweep(up=140e-6, down=140e-6, off=-2e-9, ramp=bench.ICP_RAMP):
    path = np.arange(0, 2 * ramp + 1, dtype=float)
    current = np.interp(path, [0, ramp, 2 * ramp], [up, -down, off])
    return path, current


def test_pump_modes_known_answer():
    path, current = pump_sweep(up=150e-6, down=120e-6)
    found = bench.pump_modes(path, current, bench.ICP_RAMP)
    assert found == {"up": pytest.approx(150e-6), "dn": pytest.approx(-120e-6), "off": pytest.approx(-2e-9)}


def test_pump_modes_missing_point_raises():
    path, current = pump_sweep()
    with pytest.raises(ValueError):
        bench.pump_modes(path[:-1], current[:-1], bench.ICP_RAMP)
