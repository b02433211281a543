# Converter pin measurement and the lane load sized from it

import math
import re

import pytest

from lisle import pins

OMEGA = 2 * math.pi * pins.PIN_HZ


def parallel(resistance, capacitance):
    """Admittance of a series R-C at the pin frequency."""
    return 1 / (resistance + 1 / (1j * OMEGA * capacitance))


# Series equivalent

def test_series_of_equal_parts_is_half_the_resistance_and_twice_the_capacitance():
    print("pins test: G = wC gives 1/(2G) and 2C")
    conductance = 1e-3
    capacitance = conductance / OMEGA
    resistance, series = pins.series_equivalent(conductance, capacitance)
    assert resistance == pytest.approx(500.0, rel=1e-9)
    assert series == pytest.approx(2 * capacitance, rel=1e-9)


def test_series_of_the_measured_pin():
    print("pins test: 150 uS and 18 fF at 4 GHz")
    resistance, series = pins.series_equivalent(150e-6, 18e-15)
    assert resistance == pytest.approx(660.3, abs=0.5)
    assert series == pytest.approx(19.98e-15, abs=0.01e-15)
    admittance = parallel(resistance, series)
    assert admittance.real == pytest.approx(150e-6, rel=1e-9)
    assert admittance.imag / OMEGA == pytest.approx(18e-15, rel=1e-9)


@pytest.mark.parametrize("low, high", [(100e-6, 200e-6), (200e-6, 100e-6)])
def test_more_conductance_needs_more_series_resistance(low, high):
    first = pins.series_equivalent(low, 18e-15)
    second = pins.series_equivalent(high, 18e-15)
    assert (first[0] < second[0]) == (low < high)
    assert (first[1] < second[1]) == (low < high)
    assert min(first[1], second[1]) > 18e-15


@pytest.mark.parametrize("conductance, capacitance", [(0.0, 18e-15), (150e-6, 0.0), (-150e-6, 18e-15),
                                                      (math.nan, 18e-15), (150e-6, math.inf)])
def test_series_refuses_a_pin_that_no_series_load_has(conductance, capacitance):
    with pytest.raises(pins.PinError):
        pins.series_equivalent(conductance, capacitance)


# cap_cmim side

def test_load_side_holds_the_capacitance(monkeypatch):
    print("pins test: lane load side from a 49 fF node")
    for cap, density in (("typ", 1.5e-3), ("wcs", 1.65e-3), ("bcs", 1.35e-3)):
        monkeypatch.setenv("SIGNOFF_CAP", cap)
        side = pins.load_side(49e-15)
        assert density * side * side + 40e-12 * 4 * side == pytest.approx(49e-15, rel=1e-9)
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    assert pins.load_side(35.3e-15) == pytest.approx(4.8e-6, rel=0.01)
    monkeypatch.setenv("SIGNOFF_CAP", "odd")
    with pytest.raises(KeyError):
        pins.load_side(49e-15)


# rppd length

@pytest.mark.parametrize("references", [((1e-6, 350.0), (4e-6, 1250.0)), ((4e-6, 1250.0), (1e-6, 350.0))])
def test_length_keeps_the_head_resistance(references):
    print("pins test: 650 ohm on 300 ohm/um with 50 ohm of heads is 2 um")
    assert pins.resistor_length(650.0, references) == pytest.approx(2e-6, rel=1e-9)
    assert pins.resistor_length(1550.0, references) == pytest.approx(5e-6, rel=1e-9)


@pytest.mark.parametrize("references", [((1e-6, 350.0), (4e-6, 350.0)), ((1e-6, 1250.0), (4e-6, 350.0)),
                                        ((350.0, 1e-6), (1250.0, 4e-6)), ((1e-6, math.nan), (4e-6, 1250.0))])
def test_length_refuses_references_that_do_not_rise(references):
    with pytest.raises(pins.PinError):
        pins.resistor_length(650.0, references)


def test_length_refuses_a_resistor_shorter_than_the_kit_draws():
    with pytest.raises(pins.PinError):
        pins.resistor_length(100.0, ((1e-6, 350.0), (4e-6, 1250.0)))


def test_lane_load_of_a_pin(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CAP", "typ")
    conductance = 1e-3
    load = pins.lane_load(conductance, conductance / OMEGA, ((1e-6, 350.0), (4e-6, 1250.0)))
    assert load.resistance == pytest.approx(500.0)
    assert load.length == pytest.approx(1.5e-6)
    assert load.side == pytest.approx(pins.load_side(2 * conductance / OMEGA))
    assert load.parameters() == f"side={load.side:.4e} length=1.5000e-06"


# Echoed figures

def test_echoed_values():
    log = "Circuit: x\ncurrent_up 1.4e-04\ncurrent_upper 9\n"
    assert pins.echoed(log, "current_up") == pytest.approx(1.4e-4)
    with pytest.raises(pins.PinError):
        pins.echoed(log, "current_down")
    with pytest.raises(pins.PinError):
        pins.echoed("current_up nan-ish\n", "current_up")
    with pytest.raises(pins.PinError):
        pins.echoed("current_up nan\n", "current_up")


PIN_LOG = ("pin_conductance 1.501e-04\npin_capacitance 1.826e-14\n"
           "reference_0 3.519e+02\nreference_1 1.2171e+03\n")


def test_read_pin_of_a_clean_log():
    conductance, capacitance, references = pins.read_pin(PIN_LOG)
    assert conductance == pytest.approx(150.1e-6)
    assert capacitance == pytest.approx(18.26e-15)
    assert references == [(1e-6, 351.9), (4e-6, 1217.1)]


@pytest.mark.parametrize("log", [
    PIN_LOG.replace("pin_conductance 1.501e-04\n", ""),
    PIN_LOG.replace("reference_1 1.2171e+03", "reference_1 1.2171e+03x"),
    PIN_LOG.replace("pin_capacitance 1.826e-14", "pin_capacitance 1.826e-11"),
    PIN_LOG.replace("pin_conductance 1.501e-04", "pin_conductance -1.501e-04"),
    "",
])
def test_read_pin_refuses_a_garbled_or_missing_echo(log):
    print("pins test: a pin deck's log with a figure missing, garbled or out of range")
    with pytest.raises(pins.PinError):
        pins.read_pin(log)


# Cell netlists and the pin deck

CELLS = """\
.subckt qconv VDD VSS INN INP OB O
.ends
.subckt qconv_fb VDD VSS INP INN O
.ends
.subckt qconv_dummy VDD VSS INP INN
.ends
.subckt qconv_odd VDD VSS INP INN O Z
.ends
.subckt bias_gen VDD VSS EN VREF IB0 IB1 IB2 IB3 IB4 IB5
.ends
.subckt tspc_div16 VDD VSS CK RSTB OUT
.ends
.subckt cp VDD VSS UP
+ DN VREF VCTRL
.ends
.subckt odd A ZAP
.ends
"""


@pytest.fixture
def cells(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_instance_follows_the_port_order(cells):
    print("pins test: instance lines by port name")
    nets = {"VDD": "vdd", "VSS": "0", "UP": "u", "DN": "d", "VREF": "vr", "VCTRL": "vc", "A": "a"}
    assert pins.instance("xcp", "cp", nets) == "xcp vdd 0 u d vr vc cp"
    with pytest.raises(pins.PinError):
        pins.instance("xodd", "odd", nets)
    with pytest.raises(pins.PinError):
        pins.instance("xnone", "missing_cell", nets)


def test_ports_of_a_cell_that_the_header_includes(monkeypatch, tmp_path):
    included = tmp_path / "bias.spice"
    included.write_text(".subckt biasonly VDD VSS\n+ OUT\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.include "{included}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pins.subckt_ports("biasonly") == ["VDD", "VSS", "OUT"]
    assert pins.subckt_ports("lane_load") == ["P", "N", "VSS"]
    with pytest.raises(pins.PinError):
        pins.subckt_ports("nocell")


def converter_line(deck):
    return next(line for line in deck.splitlines() if line.startswith("xconv "))


def test_lane_converter_drives_a_sampler_on_each_output(cells):
    print("pins test: pin deck of the lane converter, ports by name")
    deck = pins.pin_deck("qconv")
    assert converter_line(deck) == "xconv vdd 0 inn inp out_ob out_o qconv"
    for net in ("out_o", "out_ob"):
        assert any(re.fullmatch(rf"xsample_\w+ {net} 0 cap_cmim w=4.44e-6 l=4.44e-6 m=1", line)
                   for line in deck.splitlines())
    assert "tspc_div16" not in deck


def test_feedback_converter_drives_the_divider(cells):
    deck = pins.pin_deck("qconv_fb")
    assert converter_line(deck) == "xconv vdd 0 inp inn out_o qconv_fb"
    assert "xdiv16_o vdd 0 out_o vdd div_o tspc_div16" in deck.splitlines()
    assert "cap_cmim w=4.44e-6" not in deck


def test_dummy_has_no_output_load(cells):
    deck = pins.pin_deck("qconv_dummy")
    assert converter_line(deck) == "xconv vdd 0 inp inn qconv_dummy"
    assert "out_" not in deck


@pytest.mark.parametrize("cell", ["qconv_odd", "tspc_div16", "missing_cell"])
def test_pin_deck_refuses_a_cell_it_cannot_load(cells, cell):
    with pytest.raises(pins.PinError):
        pins.pin_deck(cell)


def test_pin_deck_echoes_what_read_pin_reads(cells):
    print("pins test: the deck's echo lines parse as a pin log")
    deck = pins.pin_deck("qconv")
    values = {"pin_g": "1.5e-04", "pin_c": "1.8e-14", "pin_gn": "1.6e-04", "pin_cn": "1.9e-14",
              "ref_r0": "3.5e+02", "ref_r1": "1.25e+03"}
    log = []
    for line in deck.splitlines():
        match = re.fullmatch(r"echo (\w+) \$&(\w+)", line)
        if match:
            log.append(f"{match.group(1)} {values[match.group(2)]}")
    conductance, capacitance, references = pins.read_pin("\n".join(log))
    assert (conductance, capacitance) == (1.5e-4, 1.8e-14)
    assert references == list(zip(pins.REFERENCE_LENGTHS, (350.0, 1250.0)))
    assert pins.both_pins("\n".join(log)) == {"INP": (1.5e-4, 1.8e-14), "INN": (1.6e-4, 1.9e-14)}
    assert ".include " + str(pins.ROOT / "spice/lane.spice") in deck
    assert "ac lin 1 4.0000e+09 4.0000e+09" in deck


# Dummy against feedback converter

def pin_pair(inp, inn):
    return {"INP": inp, "INN": inn}


def test_difference_takes_the_worse_pin_with_its_sign():
    print("pins test: the dummy's difference is the worse pin, signed")
    reference = pin_pair((150e-6, 12e-15), (150e-6, 12e-15))
    dummy = pin_pair((153e-6, 11.88e-15), (148.5e-6, 12.24e-15))
    difference = pins.difference_pct(dummy, reference)
    assert difference["conductance"] == pytest.approx(2.0)
    assert difference["capacitance"] == pytest.approx(2.0)

    # Swap the pins: the same worst, whichever pin holds it
    swapped = pins.difference_pct(pin_pair(dummy["INN"], dummy["INP"]), pin_pair(reference["INN"], reference["INP"]))
    assert swapped == pytest.approx(difference)

    # A dummy half the reference reads -50 %, not +100 %
    half = pin_pair((75e-6, 6e-15), (75e-6, 6e-15))
    assert pins.difference_pct(half, reference) == pytest.approx({"capacitance": -50.0, "conductance": -50.0})


def test_both_pins_refuses_a_missing_or_implausible_pin():
    print("pins test: a pin log without INN or with a wild value fails")
    good = "pin_conductance 1.5e-04\npin_capacitance 1.8e-14\npin_conductance_n 1.5e-04\npin_capacitance_n 1.8e-14"
    assert pins.both_pins(good)["INN"] == (1.5e-4, 1.8e-14)
    with pytest.raises(pins.PinError):
        pins.both_pins(good.rsplit("\n", 1)[0])
    with pytest.raises(pins.PinError):
        pins.both_pins(good.replace("pin_capacitance_n 1.8e-14", "pin_capacitance_n 1.8e-10"))
    with pytest.raises(pins.PinError):
        pins.both_pins(good.replace("pin_conductance 1.5e-04", "pin_conductance nan"))
