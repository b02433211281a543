# Sampled loop model tests

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model import LoopParameters, SampledLoop, loop_response
from model.sampled import sampled_gain
from model.figures import lock_points, loop_figures

CASES = Path(__file__).resolve().parent / "cases"


def linear_plant(kvco=300e6, icp=140e-6, r1=9e3, c1=24e-12, c2=0.8e-12, delay=0.0, leak=0.0,
                 f_ref=250e6, bands=1, step=0.0025):
    """A plant whose bands are straight lines, the middle one through 8 GHz at 0.75 V."""
    wells = [0.5, 0.75, 1.0]
    table = [[8e9 * (1 - step * (band - bands // 2)) + kvco * (v - 0.75) for v in wells]
             for band in range(bands)]
    return LoopParameters(f_ref_hz=f_ref, n_divide=32, icp_up_a=icp, icp_down_a=icp, leak_a=leak,
                          r1_ohm=r1, c1_f=c1, c2_f=c2, delay_s=delay, wells_v=wells, freq_hz=table)


def textbook(kvco, icp, r1, c1, n=32):
    """Bandwidth and phase margin of the second-order loop (C2 = 0, no delay) in closed form."""
    omega_n = math.sqrt(icp * kvco / (n * c1))
    zeta = 0.5 * r1 * c1 * omega_n
    a = 2 * zeta ** 2 + 1
    bandwidth = omega_n * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    crossover = omega_n * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(crossover * r1 * c1))
    return bandwidth, margin


# Closed-form loop

@pytest.mark.parametrize("kvco, r1", [(200e6, 14e3), (400e6, 14e3), (300e6, 6e3)])
def test_textbook_loop(kvco, r1):
    plant = linear_plant(kvco=kvco, r1=r1, c1=18e-12, c2=0.0)
    expected = textbook(kvco, 140e-6, r1, 18e-12)
    bandwidth, margin = loop_response(plant, 0, 0.75, sampling=False)
    print(f"textbook loop {kvco / 1e6:.0f} MHz/V, {r1 / 1e3:.0f} kohm: {bandwidth / 1e6:.3f} MHz, {margin:.1f} deg,"
          f" closed form {expected[0] / 1e6:.3f} MHz, {expected[1]:.1f} deg")
    assert bandwidth == pytest.approx(expected[0], rel=0.02)
    assert margin == pytest.approx(expected[1], rel=0.02)


def test_textbook_catches_factor_of_two():
    plant = linear_plant(kvco=300e6, c1=18e-12, c2=0.0, icp=280e-6)
    expected = textbook(300e6, 140e-6, 9e3, 18e-12)
    bandwidth, _ = loop_response(plant, 0, 0.75, sampling=False)
    assert abs(bandwidth / expected[0] - 1) > 0.2


def test_first_filter_bandwidth():
    # Assume KVCO 187 MHz/V, near the plan's omega_n of 7.9 Mrad/s with 200 uA and 18 pF
    plant = linear_plant(kvco=187e6, icp=200e-6, r1=14e3, c1=18e-12, c2=1.1e-12, delay=300e-12)
    bandwidth, margin = loop_response(plant, 0, 0.75)
    print(f"first filter: {bandwidth / 1e6:.3f} MHz, {margin:.1f} deg")
    assert bandwidth == pytest.approx(3.76e6, rel=0.02)
    assert 55 < margin < 65


def test_delay_costs_phase():
    _, early = loop_response(linear_plant(delay=0.0), 0, 0.75)
    _, late = loop_response(linear_plant(delay=1e-9), 0, 0.75)
    bandwidth, _ = loop_response(linear_plant(delay=1e-9), 0, 0.75)
    lag = 360 * bandwidth / 1.6 * 1e-9
    assert early - late == pytest.approx(lag, rel=0.3)


def test_sampled_matches_continuous_at_low_bandwidth():
    plant = linear_plant(kvco=100e6, c1=100e-12, r1=6e3, c2=2e-12)
    sampled = loop_response(plant, 0, 0.75)
    continuous = loop_response(plant, 0, 0.75, sampling=False)
    assert sampled[0] == pytest.approx(continuous[0], rel=0.01)
    assert sampled[1] == pytest.approx(continuous[1], abs=0.5)


def test_sampled_loses_margin_at_high_bandwidth():
    plant = linear_plant(kvco=2000e6)
    sampled = loop_response(plant, 0, 0.75)
    continuous = loop_response(plant, 0, 0.75, sampling=False)
    assert sampled[1] < continuous[1] - 0.5


def test_falling_gain_raises():
    plant = linear_plant(kvco=-300e6)
    with pytest.raises(ValueError):
        loop_response(plant, 0, 0.75)


# Sampled loop against the continuous loop

def test_phase_step_matches_continuous_loop():
    kvco, icp, r1, c1, c2, n = 300e6, 140e-6, 5e3, 200e-12, 2e-12, 32
    plant = linear_plant(kvco=kvco, icp=icp, r1=r1, c1=c1, c2=c2)
    bandwidth, _ = loop_response(plant, 0, 0.75)
    assert bandwidth / plant.f_ref_hz < 0.01
    trajectory = SampledLoop(plant, 0, 0.75, phase_error_s=100e-12).trajectory(1500)

    # Find the continuous loop's error response to a 100 ps step
    total = c1 + c2
    numerator = np.polymul([n * total, 0, 0], [r1 * c1 * c2 / total, 1])
    denominator = np.polyadd(numerator, icp * kvco * np.array([r1 * c1, 1]))
    times = np.arange(len(trajectory)) / plant.f_ref_hz
    _, response = signal.step(signal.lti(numerator, denominator), T=times)
    expected = 100e-12 * response
    error = np.max(np.abs(trajectory - expected))
    print(f"phase step: largest difference {error * 1e12:.2f} ps of 100 ps, undershoot "
          f"{trajectory.min() * 1e12:.2f} ps against {expected.min() * 1e12:.2f} ps")
    assert trajectory[0] == pytest.approx(100e-12, abs=0.1e-12)
    assert error < 3e-12


def impulse_series(plant, cycles):
    """FB phase error (s) at each reference edge after one unit of phase error (s) at edge 0."""
    total = plant.c1_f + plant.c2_f
    tau = plant.r1_ohm * plant.c1_f * plant.c2_f / total
    period = 1 / plant.f_ref_hz
    after = np.arange(cycles) * period - plant.delay_s
    seen = np.clip(after, 0, None)
    voltage_area = seen / total + plant.c1_f * tau / (plant.c2_f * total) * (1 - np.exp(-seen / tau))
    return np.where(after > 0, plant.icp_up_a * plant.kvco_hz_per_v(0, 0.75) / 32 * period * voltage_area, 0.0)


@pytest.mark.parametrize("delay", [0.0, 0.7e-9, 5e-9])
def test_sampled_gain_is_the_series_transform(delay):
    plant = linear_plant(kvco=2000e6, delay=delay)
    series = impulse_series(plant, 40000)
    z = 1.002 * np.exp(2j * np.pi * np.array([1e6, 5e6, 20e6]) / plant.f_ref_hz)
    direct = np.array([np.sum(series * point ** -np.arange(series.size)) for point in z])
    assert np.allclose(sampled_gain(plant, 0, 0.75, z), direct, rtol=1e-6)


def test_event_loop_matches_sampled_gain():
    # A wide loop, where the sampled and continuous loops part, still follows the series
    plant = linear_plant(kvco=2000e6, delay=0.7e-9)
    trajectory = SampledLoop(plant, 0, 0.75, phase_error_s=10e-12).trajectory(300)
    series = impulse_series(plant, 300)
    expected = np.zeros(300)
    for k in range(300):
        expected[k] = 10e-12 - np.dot(series[k:0:-1], expected[:k])
    error = np.max(np.abs(trajectory - expected))
    print(f"wide loop: largest difference from the sampled series {error * 1e15:.1f} fs of 10 ps")
    assert error < 0.05e-12


def test_phase_step_sign():
    plant = linear_plant()
    late = SampledLoop(plant, 0, 0.75, phase_error_s=100e-12)
    early = SampledLoop(plant, 0, 0.75, phase_error_s=-100e-12)
    first = late.advance(band=0)
    assert first.phase_error_s == pytest.approx(100e-12, abs=0.1e-12)
    assert first.vctrl_v > 0.75
    first = early.advance(band=0)
    assert first.phase_error_s == pytest.approx(-100e-12, abs=0.1e-12)
    assert first.vctrl_v < 0.75


def test_leakage_offset():
    # The pump must return the leaked charge each period, so FB settles late by leak * T / Icp
    plant = linear_plant(leak=50e-9)
    trajectory = SampledLoop(plant, 0, 0.75).trajectory(3000)
    expected = 50e-9 * 4e-9 / 140e-6
    print(f"leakage offset {trajectory[-1] * 1e12:.3f} ps, expected {expected * 1e12:.3f} ps")
    assert trajectory[-1] == pytest.approx(expected, rel=0.02)


def test_lock_keeps_pherr_low():
    plant = linear_plant(delay=700e-12)
    loop = SampledLoop(plant, 0, 0.75, phase_error_s=50e-12)
    cycles = [loop.advance(band=0) for _ in range(2000)]
    assert not any(cycle.pherr for cycle in cycles[-500:])
    assert all(len(cycle.fb_edges_s) == 1 for cycle in cycles)
    assert abs(cycles[-1].phase_error_s) < 0.01e-12


# Clamp held against leakage

@pytest.mark.parametrize("level, excess", [(0.60, 1e-9), (0.62, 1e-5), (0.64, 1e-7), (0.66, 1e-5), (0.68, 1e-3),
                                           (0.66, 0.05)])
def test_clamp_against_leakage_ends(level, excess):
    # C1 holds a little or much more than the leakage needs, so a release turns back onto the clamp.
    # Each of the small excesses once released and caught the clamp at the same instant without end.
    plant = linear_plant(leak=100e-9)
    plant.clamp_low_v = level
    loop = SampledLoop(plant, 0, 0.70)
    loop.vctrl = plant.clamp_low_v
    loop.clamp = "low"
    loop.v_c1 = plant.clamp_low_v + 100e-9 * plant.r1_ohm * (1 + excess)
    cycles = [loop.advance(band=0, cp_en=False, vco_on=False) for _ in range(200)]
    print(f"excess {excess}: VCTRL {min(c.vctrl_v for c in cycles):.6f} to {max(c.vctrl_v for c in cycles):.6f} V")
    assert all(cycle.vctrl_v >= plant.clamp_low_v - 1e-9 for cycle in cycles)
    assert cycles[-1].vctrl_v == pytest.approx(plant.clamp_low_v, abs=1e-6)


# Lock sampler

def sampler_plant(sample_delay=0.40e-9, overlap=0.59e-9):
    """The drawn sampler's figures at tt: clock delay after the first of UP and DN, reset overlap."""
    plant = linear_plant()
    plant.pherr_delay_s = sample_delay
    plant.reset_delay_s = overlap
    return plant


@pytest.mark.parametrize("error, expected", [(-450e-12, True), (450e-12, True), (-100e-12, False),
                                             (100e-12, False), (10e-12, False)])
def test_sampler_reads_either_sign(error, expected):
    loop = SampledLoop(sampler_plant(), 0, 0.75, phase_error_s=error)
    cycle = loop.advance(band=0)
    print(f"error {error * 1e12:+.0f} ps: PHERR {int(cycle.pherr)}, samples {cycle.pherr_samples}")
    assert cycle.pherr is expected
    assert len(cycle.pherr_samples) == 1


def test_fb_leading_400ps_reads_one():
    # With the old `up or dn` at REF + 0.5 ns this read 0, because DN ends with the reset after REF
    loop = SampledLoop(sampler_plant(sample_delay=0.38e-9), 0, 0.75, phase_error_s=-400e-12)
    assert loop.advance(band=0).pherr


def test_sampler_delay_sets_threshold():
    # Twice the delay hides the same lead inside the overlap
    loop = SampledLoop(sampler_plant(sample_delay=0.80e-9, overlap=1.2e-9), 0, 0.75, phase_error_s=-450e-12)
    assert not loop.advance(band=0).pherr


def test_sampler_time_follows_first_edge():
    plant = sampler_plant()
    for error in (-300e-12, 300e-12):
        loop = SampledLoop(plant, 0, 0.75, phase_error_s=error)
        cycle = loop.advance(band=0)
        first = min(cycle.ref_time_s, cycle.fb_edges_s[0])
        (when, _), = cycle.pherr_samples
        assert when == pytest.approx(first + plant.pherr_delay_s, abs=1e-15)


def test_sampler_short_overlap_reads_zero():
    # A reset that ends before the sampling edge leaves both low, so a small error still reads 0
    loop = SampledLoop(sampler_plant(sample_delay=0.5e-9, overlap=0.15e-9), 0, 0.75, phase_error_s=-200e-12)
    assert not loop.advance(band=0).pherr


# Limits and open loop

def test_stopped_reference_runs_to_low_clamp():
    plant = linear_plant()
    loop = SampledLoop(plant, 0, 0.75)
    for _ in range(20):
        loop.advance(band=0)
    cycles = [loop.advance(band=0, ref_on=False) for _ in range(50)]
    print(f"reference stopped: VCTRL {cycles[0].vctrl_v:.3f} V after one period, {cycles[-1].vctrl_v:.4f} V at the end")
    assert cycles[-1].vctrl_v == pytest.approx(plant.clamp_low_v, abs=1e-6)
    assert all(cycle.vctrl_v >= plant.clamp_low_v - 1e-9 for cycle in cycles)
    assert all(cycle.ref_time_s is None for cycle in cycles)


def test_dead_vco_runs_to_high_clamp():
    plant = linear_plant()
    loop = SampledLoop(plant, 0, 0.75)
    cycles = [loop.advance(band=0, vco_on=False) for _ in range(50)]
    assert cycles[-1].vctrl_v == pytest.approx(plant.clamp_high_v, abs=1e-6)
    assert cycles[-1].pherr
    assert not any(cycle.fb_edges_s for cycle in cycles[1:])


def test_free_running_divider_feeds_fb_with_vco_off():
    plant = linear_plant()
    loop = SampledLoop(plant, 0, 0.75)
    loop.fb_free_hz = 4.51e9 / 16
    cycles = [loop.advance(band=0, vco_on=False) for _ in range(40)]
    edges = [time for cycle in cycles for time in cycle.fb_edges_s]
    spacing = np.diff(edges)
    print(f"free-running FB: {len(edges)} edges, spacing {spacing.min() * 1e12:.3f} to {spacing.max() * 1e12:.3f} ps")
    assert spacing == pytest.approx(16 / 4.51e9, rel=1e-9)
    assert abs(len(edges) - 40 * 4.51e9 / 16 / 250e6) <= 1

    # Check that DN pulls VCTRL down, because FB leads whatever the tuning
    assert cycles[-1].vctrl_v < 0.60

    # Restart the VCO, which takes FB back from the divider
    for _ in range(3):
        cycle = loop.advance(band=0)
    assert np.diff(cycle.fb_edges_s) == pytest.approx(32 / plant.vco_hz(0, loop.vctrl), rel=1e-3)


def test_clamp_releases():
    plant = linear_plant()
    loop = SampledLoop(plant, 0, 0.75)
    for _ in range(30):
        loop.advance(band=0, vco_on=False)
    for _ in range(3000):
        cycle = loop.advance(band=0)
    assert cycle.vctrl_v == pytest.approx(0.75, abs=1e-3)
    assert abs(cycle.phase_error_s) < 1e-12


@pytest.mark.parametrize("error", [2.5e-3, -2.5e-3])
def test_cycle_slips_with_pump_held(error):
    plant = linear_plant()
    loop = SampledLoop(plant, 0, 0.75)
    loop.frequency_scale = 1 + error
    cycles = [loop.advance(band=0, cp_en=False) for _ in range(2000)]
    doubles = sum(len(cycle.fb_edges_s) == 2 for cycle in cycles)
    missing = sum(len(cycle.fb_edges_s) == 0 for cycle in cycles)
    expected = 2000 * abs(error)
    print(f"frequency error {error * 100:+.2f} %: {doubles} periods with two FB edges, {missing} with none, "
          f"expected {expected:.0f} slips")
    slips, other = (doubles, missing) if error > 0 else (missing, doubles)
    assert abs(slips - expected) <= 1
    assert other == 0
    assert all(cycle.vctrl_v == pytest.approx(0.75) for cycle in cycles)


def test_pump_held_still_leaks():
    plant = linear_plant(leak=100e-9)
    loop = SampledLoop(plant, 0, 0.75)
    for _ in range(100):
        cycle = loop.advance(band=0, cp_en=False)

    # Average over the last period, with the leakage's own drop across R1
    total = plant.c1_f + plant.c2_f
    expected = 0.75 - 100e-9 * 99.5 * 4e-9 / total - 100e-9 * plant.r1_ohm * (plant.c1_f / total) ** 2
    assert cycle.vctrl_v == pytest.approx(expected, abs=10e-6)


def test_preset_holds_both_nodes():
    plant = linear_plant()
    loop = SampledLoop(plant, 0, 0.62)
    cycle = loop.advance(band=0, preset=True, cp_en=False)
    assert cycle.vctrl_v == pytest.approx(plant.preset_v)
    assert loop.v_c1 == pytest.approx(plant.preset_v)


# Lock points and worst cases

def two_band_plant(order):
    """Two bands serving 8 GHz, one with twice the other's gain."""
    gains = [200e6, 400e6] if order == "rising" else [400e6, 200e6]
    table = [[8e9 + gain * (v - 0.75) for v in (0.5, 0.75, 1.0)] for gain in gains]
    return LoopParameters(f_ref_hz=250e6, n_divide=32, icp_up_a=140e-6, icp_down_a=140e-6, leak_a=0.0,
                          r1_ohm=9e3, c1_f=24e-12, c2_f=0.8e-12, delay_s=0.0, wells_v=[0.5, 0.75, 1.0],
                          freq_hz=table)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_worst_picked_in_both_orders(order):
    plant = two_band_plant(order)
    figures = loop_figures(plant)
    single = [loop_response(plant, band, 0.75) for band in range(2)]
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(200, rel=1e-3)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(400, rel=1e-3)
    assert figures["bw_max_mhz"] * 1e6 >= max(value[0] for value in single)
    assert figures["bw_min_mhz"] * 1e6 <= min(value[0] for value in single)
    assert figures["pm_min_deg"] <= min(value[1] for value in single)


def test_lock_points_cover_targets():
    plant = linear_plant(bands=9, step=0.01)
    points = lock_points(plant)
    frequencies = [plant.vco_hz(band, vctrl) for band, vctrl in points]
    assert min(frequencies) == pytest.approx(7.84e9, rel=1e-6)
    assert max(frequencies) == pytest.approx(8.16e9, rel=1e-6)
    assert all(0.6 - 1e-6 <= vctrl <= 0.9 + 1e-6 for _, vctrl in points)


def test_no_band_serves_raises():
    plant = linear_plant(bands=1)
    plant.freq_hz = [[6e9, 6.1e9, 6.2e9]]
    plant._curves.clear()
    with pytest.raises(ValueError):
        lock_points(plant)


# Parameter files

def test_save_and_load(tmp_path):
    plant = linear_plant(bands=3)
    path = tmp_path / "plant.json"
    plant.save(path, header={"generated_by": "test"})
    again = LoopParameters.load(path)
    assert again.freq_hz == plant.freq_hz
    assert again.vco_hz(1, 0.7) == plant.vco_hz(1, 0.7)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        LoopParameters.load(tmp_path / "none.json")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"f_ref_hz": 250e6, "n_divide": 32,')
    with pytest.raises(ValueError):
        LoopParameters.load(path)


@pytest.mark.parametrize("change", [
    {"freq_hz": [[8e9, 8.1e9]]},
    {"wells_v": [0.9, 0.75, 0.5]},
    {"r1_ohm": float("nan")},
    {"c1_f": -1e-12},
])
def test_bad_parameters_raise(tmp_path, change):
    path = tmp_path / "plant.json"
    linear_plant().save(path)
    data = json.loads(path.read_text())
    data.update(change)
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        LoopParameters.load(path)


def test_missing_field_raises(tmp_path):
    path = tmp_path / "plant.json"
    linear_plant().save(path)
    data = json.loads(path.read_text())
    del data["delay_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        LoopParameters.load(path)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_corner_plants_load(corner):
    plant = LoopParameters.load(CASES / f"plant_{corner}.json")
    data = json.loads((CASES / f"plant_{corner}.json").read_text())
    assert data["generated_by"].startswith("python3 model/make_plants.py")
    assert plant.corner == corner
    assert len(plant.freq_hz) == 64
    assert plant.vco_hz(0, 0.75) > plant.vco_hz(63, 0.75)


def test_filter_sweep_corner_factors():
    from model.filter_sweep import corner_factors
    assert corner_factors("tt") == pytest.approx((1.0, 1.0))
    r_scale, c_scale = corner_factors("ss_hot")
    assert r_scale == pytest.approx(1.1 * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2))
    assert c_scale == pytest.approx(1.1)
    r_scale, c_scale = corner_factors("ff_cold")
    assert r_scale < 0.9 and c_scale == pytest.approx(0.9)
