# Tests of the inverter spread bench

import numpy as np
import pytest

from benches import inverter_spread

PERIOD = 1.0 / 4e9
VDD = 1.2
STEP = 0.2e-12
EDGE = 20e-12
INPUT_RISE = PERIOD / 4 + EDGE / 2


def clock(t, rising, falling):
    """Clock whose mid-level crossings fall at rising + k * PERIOD and falling + k * PERIOD."""
    phase = (t - rising + EDGE / 2) % PERIOD
    high = (falling - rising) % PERIOD
    up = np.clip(phase / EDGE, 0.0, 1.0)
    down = np.clip((phase - high) / EDGE, 0.0, 1.0)
    return VDD * (up - down)


def deck_data(rise_delays, fall_delays, inverting=True, supply=-1e-3, charge=30e-15 * VDD):
    """Input, outputs and currents of a deck whose outputs follow the input by known delays."""
    count = len(rise_delays)
    t = np.arange(0.0, inverter_spread.CYCLES * PERIOD + STEP / 2, STEP)
    input_fall = INPUT_RISE + PERIOD / 2
    data = {"time": t, "v(in)": clock(t, INPUT_RISE, input_fall), "i(vsupply)": np.full(t.size, supply)}

    # Draw the input charge on the rising ramp and return it on the falling one
    rising = ((t - INPUT_RISE + EDGE / 2) % PERIOD) < EDGE
    falling = ((t - input_fall + EDGE / 2) % PERIOD) < EDGE
    data["i(vin)"] = count * charge / EDGE * (falling.astype(float) - rising.astype(float))

    for index in range(count):
        if inverting:
            data[f"v(o{index})"] = clock(t, input_fall + rise_delays[index], INPUT_RISE + fall_delays[index])
        else:
            data[f"v(o{index})"] = clock(t, INPUT_RISE + rise_delays[index], input_fall + fall_delays[index])
    return data


def test_known_delays_give_their_spread_power_and_input():
    figures = inverter_spread.spread(deck_data([20e-12, 22e-12, 24e-12], [25e-12] * 3), VDD, PERIOD, 3)
    assert figures["rise_sigma_ps"] == pytest.approx(2.0, abs=0.02)
    assert figures["rise_delay_ps"] == pytest.approx(22.0, abs=0.05)
    assert figures["fall_sigma_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["fall_delay_ps"] == pytest.approx(25.0, abs=0.05)
    assert figures["power_mw"] == pytest.approx(1e-3 * VDD / 3 * 1e3, rel=1e-3)
    assert figures["input_ff"] == pytest.approx(30.0, rel=0.02)


def test_spread_doubles_with_the_delays():
    narrow = inverter_spread.spread(deck_data([20e-12, 21e-12, 22e-12], [25e-12] * 3), VDD, PERIOD, 3)
    wide = inverter_spread.spread(deck_data([20e-12, 22e-12, 24e-12], [25e-12] * 3), VDD, PERIOD, 3)
    assert wide["rise_sigma_ps"] == pytest.approx(2 * narrow["rise_sigma_ps"], rel=0.02)


@pytest.mark.parametrize("inverting", [True, False])
def test_each_edge_is_timed_from_its_own_cause(inverting):
    spread_rise = deck_data([20e-12, 22e-12, 24e-12], [30e-12] * 3, inverting)
    spread_fall = deck_data([30e-12] * 3, [20e-12, 22e-12, 24e-12], inverting)
    rise = inverter_spread.spread(spread_rise, VDD, PERIOD, 3, inverting)
    fall = inverter_spread.spread(spread_fall, VDD, PERIOD, 3, inverting)
    assert rise["rise_sigma_ps"] == pytest.approx(2.0, abs=0.02) and rise["fall_sigma_ps"] < 0.02
    assert fall["fall_sigma_ps"] == pytest.approx(2.0, abs=0.02) and fall["rise_sigma_ps"] < 0.02
    assert rise["rise_delay_ps"] == pytest.approx(22.0, abs=0.05)
    assert rise["fall_delay_ps"] == pytest.approx(30.0, abs=0.05)


def test_wrong_polarity_reads_another_delay():
    data = deck_data([20e-12] * 3, [25e-12] * 3, inverting=True)
    figures = inverter_spread.spread(data, VDD, PERIOD, 3, inverting=False)
    assert figures["rise_delay_ps"] == pytest.approx(20.0 + 1e12 * PERIOD / 2, abs=0.05)


def test_stuck_output_fails():
    data = deck_data([20e-12] * 3, [25e-12] * 3)
    data["v(o1)"] = np.full(data["time"].size, 0.6)
    with pytest.raises(ValueError, match="o1"):
        inverter_spread.spread(data, VDD, PERIOD, 3)


def test_garbled_output_fails():
    data = deck_data([20e-12] * 3, [25e-12] * 3)
    data["v(o2)"][-100] = np.nan
    with pytest.raises(ValueError):
        inverter_spread.spread(data, VDD, PERIOD, 3)


def test_missing_output_fails():
    data = deck_data([20e-12] * 3, [25e-12] * 3)
    del data["v(o2)"]
    with pytest.raises(KeyError):
        inverter_spread.spread(data, VDD, PERIOD, 3)


def test_short_record_fails():
    data = deck_data([20e-12] * 3, [25e-12] * 3)
    short = {name: values[data["time"] < 2 * PERIOD] for name, values in data.items()}
    with pytest.raises(ValueError, match="periods"):
        inverter_spread.spread(short, VDD, PERIOD, 3)


def test_diffusion_matches_the_kit_symbol():
    assert inverter_spread.diffusion(6e-6, 6) == "ad=1.14e-12 as=1.44e-12 pd=8.28e-06 ps=1.088e-05"
    assert inverter_spread.diffusion(3e-6, 3) == "ad=7.2e-13 as=7.2e-13 pd=5.44e-06 ps=5.44e-06"
