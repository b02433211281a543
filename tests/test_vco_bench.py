# Tests of the vco bench's junction, oxide and band figures

import numpy as np
import pytest

from benches import vco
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
    data["v(xvco.xbank.bs4)"][80] = VDD + 0.27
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


def stress_log(values):
    _, names = vco.stress_lines()
    return "\n".join(f"{key} {values.get(key, 1.0)}" for key in names), names


def test_read_stress_picks_the_worst_device():
    print("stress: the largest of every figure, and its device, in either order")
    _, names = vco.stress_lines()
    keys = sorted(names)
    low, high = keys[3], keys[40]
    for first, second in ((low, high), (high, low)):
        text, names = stress_log({first: 1.2, second: 1.55})
        value, device = vco.read_stress(text, names)
        assert value == pytest.approx(1.55)
        assert device == names[second]


def test_read_stress_refuses_a_missing_device():
    print("stress: a device without a figure must fail")
    text, names = stress_log({})
    lines = text.splitlines()
    with pytest.raises(SimulationError):
        vco.read_stress("\n".join(lines[:-1]), names)
    with pytest.raises(SimulationError):
        vco.read_stress("", names)


def test_stress_covers_every_device():
    print("stress: core, tail, replica and six bits of bank devices, three pairs each")
    _, names = vco.stress_lines()
    devices = {label.rsplit(" ", 1)[0] for label in names.values()}
    assert {"pair M1", "pair M2", "tail M3", "replica tail", "replica pair"} <= devices
    for bit in range(6):
        assert f"bit {bit} switch" in devices and f"bit {bit} top-up N" in devices
    assert all(label.endswith(("Vgs", "Vgd", "Vgb")) for label in names.values())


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
