# Tests of the divider mismatch split

from pathlib import Path

import numpy as np
import pytest

from benches import divider_mismatch as split
from lisle import pins

PERIOD = 245e-12
START, STOP = 2e-9, 5e-9


def phases(lag_deg, offset=0.0, step=0.5e-12):
    t = np.arange(0.0, STOP + 0.2e-9, step)
    i = np.sin(2 * np.pi * t / PERIOD) + offset
    q = np.sin(2 * np.pi * t / PERIOD - np.radians(lag_deg))
    return t, i, q


# Spacings from the route crossings

def test_known_lag_gives_known_spacings():
    print("spacing: Q 92 degrees behind I")
    t, i, q = phases(92.0)
    spacings = split.route_spacings(t, i, q, PERIOD, START, STOP, centred=False)
    assert spacings == pytest.approx([92.0, 88.0, 92.0, 88.0], abs=0.01)


def test_swapped_phases_read_as_270():
    t, i, q = phases(-90.0)
    spacings = split.route_spacings(t, i, q, PERIOD, START, STOP, centred=False)
    assert spacings[0] == pytest.approx(270.0, abs=0.01)


def test_offset_moves_zero_crossings_but_not_centred_ones():
    t, i, q = phases(90.0, offset=0.2)
    zero = split.route_spacings(t, i, q, PERIOD, START, STOP, centred=False)
    centred = split.route_spacings(t, i, q, PERIOD, START, STOP, centred=True)
    assert zero[0] == pytest.approx(90.0 + np.degrees(np.arcsin(0.2)), abs=0.05)
    assert centred == pytest.approx([90.0] * 4, abs=0.01)


def test_wrong_period_fails():
    t, i, q = phases(90.0)
    with pytest.raises(ValueError):
        split.route_spacings(t, i, q, 2 * PERIOD, START, STOP, centred=False)


def test_centred_level_of_an_offset_sine():
    t, i, _ = phases(90.0, offset=0.1)
    assert split.centred_level(t, i, PERIOD, START, STOP) == pytest.approx(0.1, abs=1e-3)


def test_signal_without_crossing_fails():
    t, i, _ = phases(90.0, offset=2.0)
    with pytest.raises(ValueError):
        split.centred_level(t, i, PERIOD, START, STOP)


# Spread over the samples

@pytest.mark.parametrize("rows", [[[91, 89, 90, 90], [90, 90, 87, 93]], [[90, 90, 87, 93], [91, 89, 90, 90]]])
def test_spread_of_known_samples_in_either_order(rows):
    figures = split.spread(rows)
    assert figures["iq_sigma_deg"] == pytest.approx(np.std([91, 90], ddof=1))
    assert figures["sigma_deg"] == pytest.approx(np.std([91, 89, 90, 90, 90, 90, 87, 93], ddof=1))
    assert figures["worst_error_deg"] == pytest.approx(3.0)


@pytest.mark.parametrize("rows", [[[90, 90, 90, 90]], [[90, 90, 90], [90, 90, 90]], [[90, 90, np.nan, 90], [90] * 4]])
def test_too_few_or_garbled_samples_fail(rows):
    with pytest.raises(ValueError):
        split.spread(rows)


# Mismatch confined to one group

NETLIST = "XM1 XN YN TM VSS sg13_lv_nmos w=12u l=0.13u\nXM13 IN PIP TI VSS sg13_lv_nmos w=40u l=0.2u\nCw1 XP VSS 8f"


def test_mismatch_stays_on_the_chosen_group():
    quieted = split.quiet_except(NETLIST, {"XM13"}).splitlines()
    assert quieted[0].endswith("mm_ok=0")
    assert not quieted[1].endswith("mm_ok=0")
    assert not quieted[2].endswith("mm_ok=0")


def test_whole_divider_keeps_every_device():
    assert split.quiet_except(NETLIST, None) == NETLIST


def test_parts_are_disjoint_and_make_up_the_groups():
    print("groups: every device of a group in exactly one part")
    parts = list(split.PARTS.values())
    for index, part in enumerate(parts):
        for other in parts[index + 1:]:
            assert not part & other
    assert set().union(*parts) == split.LATCHES | split.PRE_DRIVERS | split.ROUTE_DRIVERS
    assert split.LATCHES == {f"XM{index}" for index in range(1, 13)} | {f"XRL{index}" for index in range(1, 5)}
    assert split.ROUTE_DRIVERS == {f"XM{index}" for index in range(13, 19)} | {f"XRO{index}" for index in range(1, 5)}


# Converter pins in the deck

LOAD = pins.LaneLoad(150e-6, 18e-15, 630.0, 20.1e-15, 2.345e-6, 3.1234e-6)


def pin_lines(deck):
    return [line for line in deck.splitlines() if line.startswith("x") and "lane_load" in line.split()]


def test_every_converter_pin_takes_the_measured_load():
    print("deck: ten converter pins, each the lane load measured at the corner")
    deck = split.mismatch_deck(3, Path("seed3"), 1.2, 0.47, LOAD, ["v(ip_l0)"])
    pins_found = pin_lines(deck)
    assert len(pins_found) == 10
    assert all(line.endswith("lane_load side=3.1234e-06 length=2.3450e-06") for line in pins_found)
    assert len({line.split()[1] for line in pins_found}) == 10


@pytest.mark.parametrize("side, length", [(0.0, 2e-6), (3e-6, -1e-6), (np.nan, 2e-6), (3e-6, np.inf)])
def test_unusable_lane_load_fails(side, length):
    with pytest.raises(ValueError):
        split.mismatch_deck(3, Path("seed3"), 1.2, 0.47, LOAD._replace(side=side, length=length), ["v(ip_l0)"])
