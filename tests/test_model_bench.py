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


# Band selection and table

def coarse_rows(centres):
    return [{"band": band, "well": well, "frequency": centre * (1 + 0.1 * (well - 0.725))}
            for band, centre in enumerate(centres) for well in bench.COARSE_WELLS]


def test_serving_bands_known_answer():
    centres = [8.4e9, 8.2e9, 8.0e9, 7.8e9, 7.6e9]
    assert bench.serving_bands(coarse_rows(centres), margin=0) == [1, 2, 3]
    assert bench.serving_bands(coarse_rows(centres), margin=1) == [0, 1, 2, 3, 4]


def test_serving_bands_none_raises():
    with pytest.raises(ValueError):
        bench.serving_bands(coarse_rows([9e9, 9.2e9]))


def test_fill_table_keeps_measured_points():
    wells = [0.55, 0.6, 0.725, 0.9]
    grid = np.array([[1.0, np.nan, 2.0, 3.0], [1.0, 1.5, 2.0, 3.0]])
    filled = bench.fill_table(wells, grid)
    assert filled[1].tolist() == [1.0, 1.5, 2.0, 3.0]
    assert 1.0 < filled[0, 1] < 2.0


def test_fill_table_short_band_raises():
    with pytest.raises(ValueError):
        bench.fill_table([0.55, 0.725, 0.9], np.array([[1.0, np.nan, np.nan]]))


def test_fill_table_between_bands():
    # Capacitance linear in the code: band 1 sits halfway in 1/f^2
    grid = np.array([[8.0e9, 8.1e9], [np.nan, np.nan], [7.6e9, 7.7e9]])
    filled = bench.fill_table([0.6, 0.9], grid)
    expected = (0.5 * (8.0e9 ** -2 + 7.6e9 ** -2)) ** -0.5
    assert filled[1, 0] == pytest.approx(expected, rel=1e-9)
    assert filled[2, 1] == 7.7e9


def test_fill_table_end_points_take_a_neighbours_shape():
    grid = np.array([[8.0e9, 8.06e9, 8.09e9, 8.1e9], [7.9e9, np.nan, np.nan, 8.1e9]])
    filled = bench.fill_table([0.6, 0.7, 0.8, 0.9], grid)
    assert filled[1, 1] == pytest.approx(7.9e9 + 0.2e9 * 0.6, rel=1e-9)
    assert filled[1, 2] == pytest.approx(7.9e9 + 0.2e9 * 0.9, rel=1e-9)
