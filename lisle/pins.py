# Converter pin admittance

import math
import os
import re
from pathlib import Path
from typing import NamedTuple

from lisle import spice

ROOT = Path(__file__).resolve().parent.parent

PIN_HZ = 4e9

# Two lane_resistor lengths in the pin deck bracket the series resistance that a pin gives (about 650 ohm)
REFERENCE_LENGTHS = (1e-6, 4e-6)

# Shortest rppd body the kit draws, and the longest that a lane load can plausibly need
MIN_LENGTH = 0.5e-6
MAX_LENGTH = 100e-6

# MIM density by the corner's cap setting, and its perimeter term
MIM_DENSITY = {"typ": 1.5e-3, "wcs": 1.65e-3, "bcs": 1.35e-3}
MIM_PERIMETER = 40e-12

SUPPLY_PORTS = ("VDD", "VSS")
INPUT_PORTS = ("INP", "INN")


class PinError(ValueError):
    pass


class LaneLoad(NamedTuple):
    """One converter pin as a series rppd and cap_cmim, with the figures it came from."""
    conductance: float
    capacitance: float
    resistance: float
    series_capacitance: float
    length: float
    side: float

    def parameters(self):
        return f"side={self.side:.4e} length={self.length:.4e}"


# Cell netlists

def subckt_ports(cell):
    """Port names of a subcircuit, from the cell netlist, the header's includes or the project's SPICE files."""
    header, netlist, _ = spice.environment()

    # A configuration's [spice] includes reach the decks through the header
    included = re.findall(r'^\.include\s+"?([^"\s]+)"?', header.read_text(), re.I | re.M)
    sources = [netlist] + [Path(path) for path in included] + sorted((ROOT / "spice").glob("*.spice"))
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.I | re.M)
    for source in sources:
        text = Path(source).read_text()
        match = pattern.search(text)
        if match:
            words = match.group(1)

            # Join continuation lines
            for line in text[match.end():].splitlines()[1:]:
                if not line.startswith("+"):
                    break
                words += " " + line[1:]
            return [word for word in words.split() if "=" not in word]
    raise PinError(f"no subcircuit {cell} in {netlist}, the header's includes or the project's SPICE files")


def instance(name, cell, nets):
    """An instance line with its nets taken by port name, so that a reordered port list still fits."""
    connections = []
    for port in subckt_ports(cell):
        if port.upper() not in nets:
            raise PinError(f"{cell} has a port {port} that the deck does not know")
        connections.append(nets[port.upper()])
    return " ".join([name] + connections + [cell])


def bias_instance(supply_net, outputs):
    """bias_gen with the named outputs, spare outputs returned to its own supply."""
    nets = {"VDD": supply_net, "VSS": "0", "EN": supply_net, "VREF": "vref"}
    for index in range(6):
        nets[f"IB{index}"] = outputs.get(index, supply_net)
    return instance("xbias", "bias_gen", nets)


def sampler(net, tag):
    """A lane's sampler, 30 fF, and 10 fF of wire to it."""
    return [f"xsample_{tag} {net} 0 cap_cmim w=4.44e-6 l=4.44e-6 m=1", f"Cw_{tag} {net} 0 10f"]


def divider(net, tag):
    """The divide-by-16's clock pin, held out of reset, and 4 fF of wire to it."""
    nets = {"VDD": "vdd", "VSS": "0", "CK": net, "RSTB": "vdd", "OUT": f"div_{tag}"}
    return [instance(f"xdiv16_{tag}", "tspc_div16", nets), f"Cw_{tag} {net} 0 4f"]


# Real load of every output a converter has, by cell and port
OUTPUT_LOADS = {
    "qconv": {"O": sampler, "OB": sampler},
    "qconv_fb": {"O": divider},
    "qconv_dummy": {},
}


def echoed(log, key):
    """A value that a deck echoed as 'key value'."""
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == key:
            try:
                value = float(words[1])
            except ValueError:
                break
            if math.isfinite(value):
                return value
            break
    raise PinError(f"the deck did not echo {key}")


# Sizing

def series_equivalent(conductance, capacitance, frequency=PIN_HZ):
    """Series resistance and capacitance with the admittance G + jwC at one frequency."""
    if not (math.isfinite(conductance) and math.isfinite(capacitance)) or conductance <= 0 or capacitance <= 0:
        raise PinError(f"no series R-C has {conductance:.4g} S and {capacitance:.4g} F in parallel")
    omega = 2 * math.pi * frequency
    magnitude = conductance ** 2 + (omega * capacitance) ** 2
    return conductance / magnitude, magnitude / (omega ** 2 * capacitance)


def load_side(capacitance):
    """Side of the square cap_cmim that holds capacitance at this corner's MIM density."""
    density = MIM_DENSITY[os.environ.get("SIGNOFF_CAP", "typ") or "typ"]
    return (-4 * MIM_PERIMETER + math.sqrt(16 * MIM_PERIMETER ** 2 + 4 * density * capacitance)) / (2 * density)


def resistor_length(resistance, references):
    """lane_resistor length for resistance, on the straight line through two (length, ohm) references.

    The line keeps the rppd's head resistance, which a plain ratio of lengths would scale with the body.
    """
    (short, low), (long, high) = sorted(references)
    if not all(math.isfinite(value) for value in (short, low, long, high)) or not MIN_LENGTH <= short < long <= MAX_LENGTH \
            or not 0 < low < high:
        raise PinError(f"the rppd references {references} are not (length, ohm) pairs rising with length")
    length = short + (resistance - low) * (long - short) / (high - low)
    if not MIN_LENGTH <= length <= MAX_LENGTH:
        raise PinError(f"{resistance:.0f} ohm needs an rppd {length * 1e6:.2f} um long, outside "
                       f"{MIN_LENGTH * 1e6:.1f} to {MAX_LENGTH * 1e6:.0f} um")
    return length


# Pin deck

def output_lines(cell, ports):
    """The real load of each output that the cell has."""
    if cell not in OUTPUT_LOADS:
        raise PinError(f"no known output load for {cell}")
    outputs = [port for port in ports if port.upper() not in SUPPLY_PORTS + INPUT_PORTS]
    unknown = [port for port in outputs if port.upper() not in OUTPUT_LOADS[cell]]
    if unknown:
        raise PinError(f"{cell} has outputs {', '.join(unknown)} with no known load")
    lines = []
    for port in outputs:
        tag = port.lower()
        lines += OUTPUT_LOADS[cell][port.upper()](f"out_{tag}", tag)
    return {port.upper(): f"out_{port.lower()}" for port in outputs}, lines


def pin_deck(cell):
    """One converter driven differentially at the divider's common mode, and two lane_resistor references.

    The references sit at the same common mode over the substrate as a lane load's resistor on the route.
    """
    ports = subckt_ports(cell)
    missing = [port for port in SUPPLY_PORTS + INPUT_PORTS if port not in [name.upper() for name in ports]]
    if missing:
        raise PinError(f"{cell} has no port {', '.join(missing)}")
    outputs, loads = output_lines(cell, ports)
    nets = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "inn", **outputs}
    lines = [f"* converter pin admittance, {cell}", spice.include_lines("spice/lane.spice"), "Vdd vdd 0 {vdd}",
             bias_instance("vdd", {2: "ib_div"}),
             "Vckp ckp 0 0", "Vckn ckn 0 0",
             "xdiv vdd 0 ckp ckn ip in qp qn ib_div div2_cml",
             "Ecmp cmp 0 ip 0 1", "Ecmn cmn 0 in 0 1",
             "Vinp inp cmp dc 0 ac 1", "Vinn inn cmn dc 0 ac 1 180",
             instance("xconv", cell, nets), *loads]
    for index, length in enumerate(REFERENCE_LENGTHS):
        lines += [f"Vref{index} ref{index} cmp dc 0 ac 1",
                  f"xref{index} ref{index} cmp 0 lane_resistor length={length:.4e}"]
    omega = 2 * math.pi * PIN_HZ
    lines += [".control", f"ac lin 1 {PIN_HZ:.4e} {PIN_HZ:.4e}",
              "let pin_g = -re(i(vinp))", f"let pin_c = -im(i(vinp)) / {omega:.6e}",
              "echo pin_conductance $&pin_g", "echo pin_capacitance $&pin_c",
              "let pin_gn = -re(i(vinn) / (-1))", f"let pin_cn = -im(i(vinn) / (-1)) / {omega:.6e}",
              "echo pin_conductance_n $&pin_gn", "echo pin_capacitance_n $&pin_cn"]
    for index in range(len(REFERENCE_LENGTHS)):
        lines += [f"let ref_r{index} = -1 / re(i(vref{index}))", f"echo reference_{index} $&ref_r{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pin(log):
    """Conductance, capacitance and the (length, ohm) references that a pin deck echoed."""
    conductance = echoed(log, "pin_conductance")
    capacitance = echoed(log, "pin_capacitance")
    references = [(length, echoed(log, f"reference_{index}")) for index, length in enumerate(REFERENCE_LENGTHS)]
    if not 1e-15 < capacitance < 500e-15:
        raise PinError(f"pin capacitance {capacitance * 1e15:.2f} fF is not plausible")
    if not 1e-6 < conductance < 10e-3:
        raise PinError(f"pin conductance {conductance * 1e6:.2f} uS is not plausible")
    return conductance, capacitance, references


def both_pins(log):
    """Conductance and capacitance of INP and of INN that a pin deck echoed."""
    pins = {"INP": (echoed(log, "pin_conductance"), echoed(log, "pin_capacitance")),
            "INN": (echoed(log, "pin_conductance_n"), echoed(log, "pin_capacitance_n"))}
    for port, (conductance, capacitance) in pins.items():
        if not 1e-15 < capacitance < 500e-15 or not 1e-6 < conductance < 10e-3:
            raise PinError(f"{port} reads {capacitance * 1e15:.2f} fF and {conductance * 1e6:.2f} uS, "
                           "which is not plausible")
    return pins


def difference_pct(pins, reference):
    """Signed largest difference in percent of capacitance and of conductance over both pins."""
    worst = {}
    for part, index in (("capacitance", 1), ("conductance", 0)):
        differences = [100.0 * (pins[port][index] / reference[port][index] - 1.0) for port in ("INP", "INN")]
        worst[part] = max(differences, key=abs)
    return worst


def admittances(workdir, cell, priority=spice.SHORT):
    """Both pins' conductance and capacitance of cell at 4 GHz at this corner."""
    name = f"pin_{cell}"
    log, wall, cpu = spice.run_timed(pin_deck(cell), Path(workdir), name, priority)
    pins = both_pins(log)
    print(f"pins: {cell} at {PIN_HZ / 1e9:.0f} GHz: " + ", ".join(
        f"{port} {capacitance * 1e15:.3f} fF and {conductance * 1e6:.2f} uS"
        for port, (conductance, capacitance) in pins.items()) + f" (wall {wall:.0f} s, cpu {cpu:.0f} s)",
        flush=True)
    return pins


def lane_load(conductance, capacitance, references):
    """Series rppd length and cap_cmim side that stand in for a pin of this admittance at this corner."""
    resistance, series = series_equivalent(conductance, capacitance)
    return LaneLoad(conductance, capacitance, resistance, series, resistor_length(resistance, references),
                    load_side(series))


def measure(workdir, cell, priority=spice.SHORT):
    """Admittance of one pin of cell at 4 GHz at this corner, and the lane load that stands in for it."""
    name = f"pin_{cell}"
    print(f"pins: {name} started", flush=True)
    log, wall, cpu = spice.run_timed(pin_deck(cell), Path(workdir), name, priority)
    conductance, capacitance, references = read_pin(log)
    load = lane_load(conductance, capacitance, references)
    print(f"pins: {cell} pin at {PIN_HZ / 1e9:.0f} GHz: {capacitance * 1e15:.2f} fF and "
          f"{conductance * 1e6:.1f} uS, in series {load.resistance:.0f} ohm and "
          f"{load.series_capacitance * 1e15:.2f} fF (wall {wall:.0f} s, cpu {cpu:.0f} s)", flush=True)
    print("pins: lane_resistor " + ", ".join(f"{length * 1e6:.1f} um {ohm:.1f} ohm" for length, ohm in references)
          + f", so {load.length * 1e6:.3f} um; cap_cmim side {load.side * 1e6:.3f} um", flush=True)
    return load
