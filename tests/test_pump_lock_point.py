# Tests of the pump bench's lock point: the pump's zero-charge lag plus the lag that feeds the well

import numpy as np
import pytest

from benches import pump


def test_well_current_adds_its_lag():
    print("lock point: 80 nA of well current at 120 uA of effective pump current adds 2.67 ps")
    locked = pump.lock_offset(-5e-12, 120e-6, 80e-9)
    assert locked == pytest.approx(-5e-12 + 80e-9 * pump.PERIOD / 120e-6)
    assert locked - -5e-12 == pytest.approx(2.667e-12, rel=1e-3)


def test_no_well_current_keeps_the_pump_offset():
    assert pump.lock_offset(7e-12, 110e-6, 0.0) == pytest.approx(7e-12)


def test_a_current_into_vctrl_lowers_the_lag():
    print("lock point: a well that gives current back needs less UP charge")
    assert pump.lock_offset(0.0, 100e-6, -40e-9) < 0


@pytest.mark.parametrize("slope", [0.0, -1e-6])
def test_a_pump_without_gain_fails(slope):
    with pytest.raises(ValueError):
        pump.lock_offset(0.0, slope, 50e-9)


def test_well_current_is_the_mean_over_whole_cycles():
    print("well current: a steady 60 nA with a 2f ripple that averages out over each window")
    t = np.linspace(0.0, 12e-9, 12001)
    current = 60e-9 + 1e-6 * np.sin(2 * np.pi * 1e9 * t)
    data = {"time": t, "i(vwsense)": current}
    assert pump.well_current(data, [1e-9, 5e-9, 9e-9]) == pytest.approx(60e-9, rel=1e-3)
