# Tests of the vco bench's junction, oxide and band figures

import numpy as np
import pytest

from benches import vco
from lisle import measure
from lisle.spice import SimulationError

VDD = 1.2


def quiet(points=200, well=0.68):
    """Waveforms of a running VCO with every bank node and every gate at 0.6 V."""
    t = np.linspace(0.0, 2e-9, points)
    data = {"time": t, "v(well)": np.full(points, well), "v(xvco.cs)": np.full(points, 0.55)}
    data["v(outp)"] = 0.5 * np.sin(2 * np.pi * 8e9 * t)
    data["v(outn)"] = -data["v(outp)"]
    for name in vco.FORWARD_N:
        data[f"v({name})"] = np.full(points, 0.6)
    for name in vco.GATES:
        data[f"v({name})"] = np.full(points, 0.6)
    return data


def test_forward_bias_of_a_quiet_vco_is_reverse():
    print("forward bias: drains under WELL, CS 0.13 V under WELL")
    assert vco.forward_bias(quiet(), VDD) == pytest.approx(0.55 - 0.68, abs=1e-9)


def test_forward_bias_takes_the_well_trough():
    print("forward bias: a 50 mV p-p dip on WELL under CS counts at its trough")
    data = quiet()
    data["v(well)"] = 0.55 - 0.025 * np.cos(2 * np.pi * 16e9 * data["time"])
    data["v(xvco.cs)"][:] = 0.80
    assert vco.forward_bias(data, VDD) == pytest.approx(0.80 - 0.525, abs=2e-3)


@pytest.mark.parametrize("node", ["xvco.xbank.a5", "xvco.xbank.n0", "xvco.xbank.h3", "xvco.xbank.vbk"])
def test_forward_bias_sees_every_bank_node(node):
    print(f"forward bias: {node} dipping to -0.35 V")
    data = quiet()
    data[f"v({node})"][50] = -0.35
    assert vco.forward_bias(data, VDD) == pytest.approx(0.35)


def test_forward_bias_sees_a_gate_above_vdd():
    print("forward bias: a switch gate 0.27 V above VDD")
    data = quiet()
    data["v(xvco.bs4)"][80] = VDD + 0.27
    assert vco.forward_bias(data, VDD) == pytest.approx(0.27)


def test_forward_bias_window_and_missing_signal():
    print("forward bias: a dip outside the window is ignored, a missing node fails")
    data = quiet()
    data["v(xvco.xbank.a2)"][10] = -0.4
    assert vco.forward_bias(data, VDD, start=1e-9) < 0
    with pytest.raises(ValueError):
        vco.forward_bias(data, VDD, start=3e-9, stop=4e-9)
    del data["v(xvco.xbank.n1)"]
    with pytest.raises(KeyError):
        vco.forward_bias(data, VDD)


def test_oxide_stress_picks_the_worst_device():
    print("stress: the pair's gate to well and a bank switch gate, in either order")
    for pair, bank in ((1.25, 1.55), (1.55, 1.25)):
        data = quiet()
        for name in ("vdd", "xvco.tailg", "ib0", "csref", "en"):
            data[f"v({name})"] = np.full(200, 0.6)
        data["v(xvco.bs3)"] = np.full(200, bank)
        data["v(xvco.xbank.a3)"] = np.zeros(200)
        data["v(xvco.xbank.n3)"] = np.zeros(200)
        data["v(outn)"] = np.full(200, 0.68 - pair)
        value, device = vco.oxide_stress(data)
        assert value == pytest.approx(max(pair, bank))
        assert device == ("bit 3 switch Vgs" if bank > pair else "pair M1 Vgb")


def test_oxide_stress_takes_only_the_window():
    print("stress: a spike before the window is left out, a missing node fails")
    data = quiet()
    for name in ("vdd", "xvco.tailg", "ib0", "csref", "en"):
        data[f"v({name})"] = np.full(200, 0.6)
    data["v(xvco.g2)"][5] = 3.0
    inside, _ = vco.oxide_stress(data, start=0.5e-9)
    assert inside < 2.0
    everywhere, device = vco.oxide_stress(data)
    assert everywhere == pytest.approx(3.0)
    assert device.startswith("bit 2")
    del data["v(xvco.tailg)"]
    with pytest.raises(KeyError):
        vco.oxide_stress(data)


def test_oxide_stress_covers_every_device():
    print("stress: core, tail, replica and six bits of bank devices")
    names = {name for name, *_ in vco.devices()}
    assert {"pair M1", "pair M2", "tail M3", "replica tail", "replica pair"} <= names
    for bit in range(6):
        assert f"bit {bit} switch" in names and f"bit {bit} top-up N" in names
    assert set(vco.stress_nodes()) <= {column[2:-1] for column in vco.columns()[1:] if column.startswith("v(")}


def swinging(f_early, f_late, stop=1.4e-9, step=1e-13):
    """A differential sine whose frequency steps from f_early to f_late halfway through."""
    t = np.arange(0.0, stop, step)
    middle = stop / 2
    phase = np.where(t < middle, f_early * t, f_early * middle + f_late * (t - middle))
    return {"time": t, "v(outp)": 0.5 * np.sin(2 * np.pi * phase), "v(outn)": -0.5 * np.sin(2 * np.pi * phase)}


def test_settled_window_passes():
    print("settled window: halves 20 ppm apart pass")
    data = swinging(8e9, 8e9 * (1 + 20e-6))
    frequency, drift = vco.settled_frequency(data, 0.0, 1.39e-9, "run")
    assert frequency == pytest.approx(8e9, rel=1e-4)
    assert drift == pytest.approx(20, abs=8)


@pytest.mark.parametrize("sign", [1, -1])
def test_unsettled_window_fails_with_the_run_named(sign):
    print(f"settled window: halves {sign * 120} ppm apart must fail")
    data = swinging(8e9, 8e9 * (1 + sign * 120e-6))
    with pytest.raises(SimulationError, match="sweep_w550_b16 band 20"):
        vco.settled_frequency(data, 0.0, 1.39e-9, "sweep_w550_b16 band 20")


def test_settled_window_refuses_missing_input():
    print("settled window: a missing output or a window too short must fail")
    data = swinging(8e9, 8e9)
    with pytest.raises(ValueError):
        vco.settled_frequency(data, 0.0, 0.3e-9, "run")
    del data["v(outn)"]
    with pytest.raises(KeyError):
        vco.settled_frequency(data, 0.0, 1.39e-9, "run")


def test_period_mean_weights_time_over_whole_periods():
    print("period mean: a 2f ripple on a level averages to the level, however the samples fall")
    data = swinging(8e9, 8e9)
    t = np.concatenate([np.arange(0.0, 0.7e-9, 2e-14), np.arange(0.7e-9, 1.4e-9, 2e-13)])
    data = {name: np.interp(t, data["time"], values) for name, values in data.items()}
    data["time"] = t
    data["v(well)"] = 0.9 + 0.02 * np.cos(2 * np.pi * 16e9 * t) + np.where(t < 0.7e-9, 0.01, 0.0)
    assert vco.period_mean(data, "v(well)", 0.72e-9, 1.39e-9) == pytest.approx(0.9, abs=2e-5)
    assert vco.period_mean(data, "v(well)", 0.0, 1.39e-9) == pytest.approx(0.9046, abs=2e-5)
    assert vco.period_mean(data, "v(well)", 0.3e-9, 1.39e-9) == pytest.approx(0.90325, abs=2e-5)


def test_period_mean_refuses_a_short_or_missing_input():
    print("period mean: less than two periods or a missing node must fail")
    data = swinging(8e9, 8e9)
    data["v(well)"] = np.full(data["time"].size, 0.9)
    with pytest.raises(ValueError):
        vco.period_mean(data, "v(well)", 0.0, 0.15e-9)
    with pytest.raises(KeyError):
        vco.period_mean(data, "v(csd)", 0.0, 1.39e-9)


def test_state_between_references():
    print("start state: interpolated between the references by code")
    low = {"coil": -0.030, "well_offset": -0.004, "nodes": {"xvco.cs": 0.52}, "swing": 1.0, "nodeset": {"a": 1.0}}
    high = {"coil": -0.040, "well_offset": -0.002, "nodes": {"xvco.cs": 0.56}, "swing": 0.9, "nodeset": {}}
    state = vco.state_between({0: (8.6e9, low), 63: (7.4e9, high)}, 21)
    assert state["coil"] == pytest.approx(-0.030 - 0.010 / 3)
    assert state["nodes"]["xvco.cs"] == pytest.approx(0.52 + 0.04 / 3)
    assert vco.state_between({0: (8.6e9, low), 63: (7.4e9, high)}, 80)["coil"] == pytest.approx(-0.040)


def test_step_ratio_of_the_bench_uses_every_well():
    print("bench step ratio: the worst well voltage wins, a gap in the bands fails")
    bands = list(range(20, 30))
    steps = np.full((len(bands) - 1, 2), 0.002)
    steps[list(bands).index(23), 1] *= 1.8
    grid = 8e9 * np.vstack([np.ones(2), np.cumprod(1 - steps, axis=0)])
    used = list(range(len(bands)))
    assert vco.step_ratio(bands, grid, used) == pytest.approx(1.8, rel=1e-2)
    with pytest.raises(ValueError):
        vco.step_ratio(bands[:4] + bands[5:], np.delete(grid, 4, axis=0), used[:-1])


def test_window_refuses_an_unsettled_bias():
    print("window: VREF still rising from a transient operating point must fail")
    data = quiet(points=2000)
    data["v(vref)"] = np.full(2000, 0.6)
    data["i(vvdd)"] = np.full(2000, -6e-3)
    data[vco.TAIL_CURRENT] = np.full(2000, -5.5e-3)
    figures = vco.window_figures(data, 0.5e-9, 1.9e-9, VDD)
    assert figures["frequency"] == pytest.approx(8e9, rel=1e-3)
    assert figures["tail_ma"] == pytest.approx(5.5)
    data["v(vref)"][:] = 0.13
    with pytest.raises(ValueError):
        vco.window_figures(data, 0.5e-9, 1.9e-9, VDD)


def test_a_mismatch_sample_needs_a_still_bias_not_the_nominal_level():
    print("window with mismatch: a settled VREF of 0.655 V passes, one still rising 5 mV fails")
    data = quiet(points=2000)
    data["v(vref)"] = np.full(2000, 0.655)
    data["i(vvdd)"] = np.full(2000, -6e-3)
    data[vco.TAIL_CURRENT] = np.full(2000, -5.5e-3)
    with pytest.raises(ValueError):
        vco.window_figures(data, 0.5e-9, 1.9e-9, VDD)
    assert vco.window_figures(data, 0.5e-9, 1.9e-9, VDD, mismatch=True)["vref"] == pytest.approx(0.655)
    data["v(vref)"] = np.linspace(0.650, 0.660, 2000)
    with pytest.raises(ValueError):
        vco.window_figures(data, 0.5e-9, 1.9e-9, VDD, mismatch=True)


def relaxing(final, fast, slow, stop, step=1e-13):
    """A differential sine whose frequency relaxes to final: fast and slow are the fractions still missing
    at the start, decaying in 0.1 ns and 0.5 ns."""
    t = np.arange(0.0, stop, step)
    tau_fast, tau_slow = 0.1e-9, 0.5e-9
    phase = final * (t - fast * tau_fast * (1 - np.exp(-t / tau_fast)) - slow * tau_slow * (1 - np.exp(-t / tau_slow)))
    return {"time": t, "v(outp)": 0.5 * np.sin(2 * np.pi * phase), "v(outn)": -0.5 * np.sin(2 * np.pi * phase)}


def test_window_after_the_settle_of_a_creeping_start():
    print("settled window: a start 3000 ppm low that creeps the last 100 ppm in 0.5 ns reads within 30 ppm")
    stop = vco.WINDOW_SETTLE + vco.WINDOW
    data = relaxing(8.75e9, 3000e-6, 100e-6, stop + 1e-12)
    frequency, drift = vco.settled_frequency(data, vco.WINDOW_SETTLE, stop, "run")
    assert frequency == pytest.approx(8.75e9, rel=30e-6)
    assert drift < vco.HALVES_PPM
    with pytest.raises(SimulationError):
        vco.settled_frequency(data, 0.1e-9, 0.1e-9 + vco.WINDOW, "run")


def test_start_read_at_the_bench_step():
    print(f"start: a logistic envelope at 7.3 GHz sampled every {vco.START_STEP * 1e12:.0f} ps reaches 90 % within a period")
    frequency = 7.3e9
    t = np.arange(0.0, 150e-9, vco.START_STEP)
    envelope = 0.75 / (1 + np.exp(-(t - 100e-9) / 5e-9))
    swing = envelope * np.sin(2 * np.pi * frequency * t)
    started = measure.reach_time(t, swing, vco.START_EN_AT, vco.START_FRACTION * 0.75)
    exact = 100e-9 + 5e-9 * np.log(vco.START_FRACTION / (1 - vco.START_FRACTION)) - vco.START_EN_AT
    assert started == pytest.approx(exact, abs=1 / frequency)


def test_static_decks_hold_the_bits_and_changing_ones_keep_the_sequencer():
    print("vco decks: tie cells into vco_held for a fixed code, the sequencer's vco for stepped bits")
    ties = vco.held_bits(37, "vaux").splitlines()
    assert ties == [f"xb{bit} b{bit} vaux 0 sg13g2_{'tiehi' if (37 >> bit) & 1 else 'tielo'}" for bit in range(6)]
    nets = "vdd 0 en ib0 vref well outp outn csref"
    assert vco.vco_instance(nets).endswith("b0 b1 b2 b3 b4 b5 vco_held")
    assert vco.vco_instance(nets, held=False).endswith("b0 b1 b2 b3 b4 b5 vco")
