# PFD and charge-pump bench

import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lisle import measure, spice  # noqa: E402

F_REF = 250e6
PERIOD = 1.0 / F_REF

# Runs wait for a slot of the ngspice pool, so the bench may queue every run at once
PROCESSES = int(os.environ.get("PUMP_PROCESSES", "8"))

# At least 50 steps a cycle of the VCO up to 9 GHz
VCO_STEP = 2.2e-12

# Largest step of a run without the oscillator; the PFD's edges and the truncation error set the rest
PUMP_STEP = 20e-12

# Band 32 loads the well near mid-range. Band 0 has every bank bit cleared, the
# highest frequency and the largest KVCO, so the spur is taken with its gain.
LOAD_BAND = 32
TOP_BAND = 0

ICP_WELLS = (0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90)
OFFSET_WELLS = (0.65, 0.72, 0.85)
OFFSET_LAG = 30e-12

# Lag of each measured cycle in units of OFFSET_LAG. The order 0, 1, 1, 0 cancels a straight drift of
# the charge a cycle, which the running VCO gives as its tail settles.
LAG_ORDER = (0, 1, 1, 0)
RUNNING_SKIP = 1
RUNNING_CYCLES = 3 * len(LAG_ORDER)
HELD_SKIP = 2
HELD_CYCLES = len(LAG_ORDER)

KVCO_WELLS = (0.6, 0.68, 0.85)
KVCO_HOLD = 4e-9
KVCO_WINDOW = 1.5e-9

ENABLE_AT = 0.5e-9
START_TOLERANCE = 0.02
CATCH_STOP = 8e-9
SPUR_SKIP = 2
SPUR_CYCLES = 10

# Leakage run: the VCO's start, then whole VCO cycles to the end
LEAK_SETTLE = 2e-9
LEAK_STOP = 6e-9

# Where the floor clamp holds VCTRL with DN on, for the held sweep that primes the floor's operating point
FLOOR_GUESS = 0.59

# Setup of sg13g2_dfrbp_1 D before CLK at the fastest slews in the kit's liberty
# files (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C)
SETUP = {"tt": 112e-12, "ss": 188e-12, "ff": 73e-12}

# The operating point of the whole deck is fragile: Newton, gmin and source stepping fail now and
# then on the VCO bank or the bandgap for changes as small as the start level. ngspice then falls
# back on a transient operating point, which ignores the .ic on VCTRL and leaves the node at
# whatever a short transient from zero gives. A run that needed the fallback is repeated with the
# next of these settings.
CONVERGENCE = ("", ".options gminsteps=200", ".options gmin=1e-10", ".options vntol=1e-5",
               ".nodeset v(xbias.qa)=0.7 v(xbias.qb)=0.7 v(xbias.pgb)=0.7 v(xbias.vh)=0.3 v(vref)=0.6",
               ".options rshunt=1e12")

# Stands in the settings for a .nodeset of every node from an operating point with VCTRL held.
# It goes first for the transients, because at tt the default setting fell back for every one of them.
PRIMED = "nodeset from a held VCTRL"
TRANSIENT_SETTINGS = (PRIMED,) + CONVERGENCE

# Where the preset run holds VCTRL for its nodeset: the level is 0.70 V of the cp's divider on VREF
PRESET_GUESS = 0.70

FRONT = """\
{includes}

* Supplies: the blocks on vdd, bench inverters and spare bias outputs on vaux
vvdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* Bias, spare outputs returned to the bench supply
xbias vdd 0 en vref ib_vco ib_cp vaux vaux vaux vaux bias_gen

* Enables through kit inverters
ven en_src 0 0
xen en en_src vaux 0 sg13g2_inv_1
vvcoen vco_en_src 0 {vco_off}
xvcoen vco_en vco_en_src vaux 0 sg13g2_inv_1
vcpen cp_en_src 0 {cp_en_src}
xcpen cp_en cp_en_src vaux 0 sg13g2_inv_1
vpreset preset_src 0 {preset_src}
xpreset preset preset_src vaux 0 sg13g2_inv_1

* VCO on the control node through a sense source for the well's current, its band held by kit tie cells
{bits}
vwsense vctrl vwell 0
{vco}
xloadp outp 0 cap_cmim w=5.13e-6 l=5.13e-6 m=1
xloadn outn 0 cap_cmim w=5.13e-6 l=5.13e-6 m=1
"""

PUMP = """\
xpfd vdd 0 ref fb cp_en up dn pherr pfd
xcp vdd 0 up dn preset ib_cp vref cpout cp
vsense cpout vctrl 0
xlpf vctrl 0 lpf

* Clocks from pulse sources through kit inverters
vref ref_src 0 {ref}
xref ref ref_src vaux 0 sg13g2_inv_1
vfb fb_src 0 {fb}
xfb fb fb_src vaux 0 sg13g2_inv_1
"""

PRESET_DECK = """\
pump bench, preset level
{front}
* Pump inputs held low through kit inverters
vup up_src 0 {vdd}
xup up up_src vaux 0 sg13g2_inv_1
vdn dn_src 0 {vdd}
xdn dn dn_src vaux 0 sg13g2_inv_1
xcp vdd 0 up dn preset ib_cp vref vctrl cp
xlpf vctrl 0 lpf
{convergence}

.control
op
let level = v(vctrl)
let reference = v(vref)
echo preset $&level
echo vref $&reference
.endc
.end
"""

# Pump inputs set statically through kit inverters; the model bench takes it with both sources off
STATIC_PUMP = """\
* Pump inputs set statically through kit inverters
vup up_src 0 {up}
xup up up_src vaux 0 sg13g2_inv_1
vdn dn_src 0 {dn}
xdn dn dn_src vaux 0 sg13g2_inv_1
xcp vdd 0 up dn preset ib_cp vref vctrl cp
"""

ICP_DECK = """\
pump bench, pump currents into a held control voltage, {mode}
{front}
{pump}
* VCTRL walks a path from the anchor up to the top of the range and down to its foot as vpath sweeps
vpath path 0 0
bvctrl vctrl 0 v=pwl(v(path), {points})
{convergence}

.control
set wr_singlescale
set wr_vecnames
* Turn the transient fallback off (step 0), so that a sweep that finds no operating point stops at once
* and the next setting is tried. With the fallback the sweep ran to its end before it was refused.
optran 1 1 1 0 0 0
dc vpath 0 {last} 1
wrdata {table} v(vctrl) bvctrl#branch
* Leave at once, so that a sweep stopped by a convergence failure adds no empty-netlist error to the log
quit
.endc
.end
"""

# Start a running VCO off balance. Decks with the tail off leave this out, because the coil shorts outp
# to outn at DC and 0.1 V across it kept the offset run at 0.65 V at ff_cold from any operating point.
KICK = " v(outp)=0.05 v(outn)=-0.05"

# Largest VCTRL step of the current deck's sweep and of the primer's. Only a sweep's first point needs an
# operating point from scratch; every other point starts from its neighbour. A fresh op at every level fell
# back on the transient operating point at ff_cold and gave 16 uA of "off" current (failure note: pump
# currents from a chained operating point). The current sweep stops on every well, so no figure is
# interpolated. At ff_cold every point needs gmin stepping, about 3 s a point, so the step is one well
# spacing rather than the 5 mV of the first sweeps.
ICP_SWEEP_STEP = 50e-3

PRIMER_DECK = """\
pump bench, operating point with VCTRL held for {title}
{front}
{pump}
* VCTRL walks from the anchor to the start level in whole steps of vpath
vpath path 0 0
bhold vctrl 0 v={anchor}+({start}-{anchor})*v(path)/{count}
{convergence}
.control
set wr_singlescale
set wr_vecnames
* Turn the transient fallback off (step 0), so that a sweep that finds no operating point stops at once
* and the next setting is tried. With the fallback the sweep ran to its end before it was refused.
optran 1 1 1 0 0 0
dc vpath 0 {count} 1
wrdata {table} all
quit
.endc
.end
"""

# A switch rather than an .ic holds VCTRL for the operating point: with the .ic on VCTRL and C1's node, the
# offset run at 0.72 V at ff_cold with the VCO running found no operating point with any setting, and the
# same deck with the switch found it at once from the held sweep's nodeset. A run stops after its first two
# steps when VCTRL does not start at the held level, which happens when ngspice's transient fallback gave
# the operating point. The log then shows the fallback, and the next setting is tried without paying for
# the rest of the run.
TRAN_DECK = """\
pump bench, {title}
{front}
{pump}
* VCTRL held at its start through the operating point, released over the first 2 ps
vstart held 0 {start}
sstart held vctrl release 0 release_switch
vrelease release 0 pwl(0 1 1p 1 2p 0)
.model release_switch sw vt=0.5 vh=0 ron=1 roff=1e15
{tank}
.options method=trap klu
{convergence}
.tran {step} {stop} 0 {step}
.control
* Make the transient fallback short, since its result is refused anyway
optran 1 1 1 1f 1f 0
stop after 2
run
let start = v(vctrl)[0]
if abs(start - {start}) > 1e-3
  echo start refused $&start
  quit
end
resume
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
.endc
.end
"""

FLOOR_DECK = """\
pump bench, steady floor with DN held on
{front}
{pump}
xlpf vctrl 0 lpf
.nodeset v(vctrl)={guess} v(xlpf.zero)={guess}
{convergence}

.control
* Make the transient fallback short, since its result is refused anyway
optran 1 1 1 1f 1f 0
op
let level = v(vctrl)
echo floor $&level
.endc
.end
"""

# VCTRL held at the trough of the well's ripple with the VCO running and the pump idle. The start of
# the tank is the .ic that the fallback would drop, so it is the check.
LEAK_DECK = """\
pump bench, leakage at {level} V with the VCO running
{front}
{pump}
vhold vctrl 0 {level}
.ic{kick}
.options method=trap klu
{convergence}
.tran {step} {stop} 0 {step}
.control
* Make the transient fallback short, since its result is refused anyway
optran 1 1 1 1f 1f 0
stop after 2
run
let start = v(outp)[0] - v(outn)[0]
if abs(start - 0.1) > 1e-3
  echo start refused $&start
  quit
end
resume
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(outp) v(outn) i(vhold)
.endc
.end
"""

LEAK_HOLD_DECK = """\
pump bench, operating point held at {level} V with the VCO's tail on
{front}
{pump}
vhold vctrl 0 {level}

.control
* Make the transient fallback short; a held VCTRL keeps its result usable as a nodeset
optran 1 1 1 1f 1f 0
op
print all
.endc
.end
"""

KVCO_DECK = """\
pump bench, KVCO of band {band}
{front}
* Well from a stepped source through the loop filter's shunt capacitor
vwell well_src 0 pwl({steps})
rwell well_src vctrl 100
xcwell vctrl 0 cap_cmim w=17.2e-6 l=17.2e-6 m=1
.ic v(outp)=0.05 v(outn)=-0.05
.options method=trap klu
.tran {step} {stop} 0 {step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(outp) v(outn) v(vctrl)
.endc
.end
"""


def front(vdd, band, vco_on=True, preset=False, stepped=None):
    """Bias, enables and the VCO level on VCTRL; with vco_on False the VCO's tail is off and its well is a DC load.

    The band is held by tie cells in vco_held; stepped, the bits' PWL lines, puts the VCO with its bank's
    sequencer in its place for a run whose bits change.
    """
    from benches import vco
    includes = spice.include_lines("spice/coil.spice", "spice/vco.spice")
    held = stepped is None
    bits = vco.held_bits(band) if held else stepped
    instance = vco.vco_instance("vdd 0 vco_en ib_vco vref vwell outp outn csref", held)
    # Hold the PFD in reset through the operating point, so that no flop state found there
    # pulls VCTRL away from its initial condition, and release it before the first clock. With
    # the VCO running this release stalls ngspice's time step, so those runs start enabled and
    # check their start instead.
    enable = 0.0 if vco_on else f"pwl(0 {vdd} {ENABLE_AT:.4e} {vdd} {ENABLE_AT + 30e-12:.4e} 0)"
    return FRONT.format(includes=includes, vdd=vdd, bits=bits, vco=instance, cp_en_src=enable,
                        vco_off=0.0 if vco_on else vdd, preset_src=0.0 if preset else vdd)


def clock(vdd, delay):
    """Inverter input for a 250 MHz clock whose rising edge at the inverter output falls at delay."""
    width = PERIOD / 2
    return f"pulse({vdd} 0 {delay:.4e} 30p 30p {width - 30e-12:.4e} {PERIOD:.4e})"


def echoed(log, key, fields):
    """Values of the log lines that start with key, as tuples of fields strings."""
    rows = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == [key]]
    for row in rows:
        if len(row) != fields:
            raise ValueError(f"garbled '{key}' line in the log: {row}")
    return rows


def preset_level(workdir, vdd):
    """Control voltage that the cp's preset buffer sets, and VREF, with the pump idle and the VCO level on VCTRL."""
    def deck(setting):
        return PRESET_DECK.format(front=front(vdd, LOAD_BAND, preset=True), vdd=vdd, convergence=setting)

    # The buffer's follower loop and the VCO's bank make the free operating point hard to find (at
    # ff_cold no setting finds it), so the first try starts from one with VCTRL held near the level
    primed = []

    def setting_deck(setting):
        if setting == PRIMED:
            if not primed:
                hold = deck(f"vhold vctrl 0 {PRESET_GUESS}").replace("op\n", "op\nprint all\n", 1)
                primed.append(primer(workdir, "preset_hold", hold))
            setting = primed[0]
        return deck(setting)

    log, _, _ = spice.run_retried(setting_deck, workdir, "preset", (PRIMED,) + CONVERGENCE, "pump",
                                  refuse=spice.transient_fallback)
    level = echoed(log, "preset", 1)
    reference = echoed(log, "vref", 1)
    if len(level) != 1 or len(reference) != 1:
        raise ValueError("no preset level in preset.log")
    preset = float(level[0][0])
    print(f"pump: preset level {preset:.4f} V, VREF {float(reference[0][0]):.4f} V", flush=True)
    return preset


def pump_currents(workdir, vdd, wells=ICP_WELLS, anchor=None, modes=("up", "dn", "off")):
    """Up and down currents into VCTRL held at each voltage, and the current with both sources off.

    Returns a dict keyed by (mode, well) with mode up, dn or off. Every current is
    the one that flows into VCTRL from the cp and the VCO level, so the clamps' and
    the well's junction leakage are in it. The VCO's tail is off: with it on, the
    deck's DC point is the balanced oscillator, whose operating point ngspice found
    at ff_cold only now and then (failure note: pump currents from a chained
    operating point). The well's junctions are therefore at the tail-off bias,
    which this deck does not compare with the running core. Down currents are
    negative. Each mode is one run: a DC sweep that walks VCTRL from anchor (default:
    the well nearest PRESET_GUESS) up to the highest well and then down to the lowest.
    modes picks the runs.
    """
    workdir = Path(workdir)
    if anchor is None:
        anchor = min(wells, key=lambda well: abs(well - PRESET_GUESS))
    path, rise = sweep_path(anchor, wells, ICP_SWEEP_STEP)
    points = ", ".join(f"{index},{level:.6f}" for index, level in enumerate(path))
    result = {}

    # Inverter inputs low assert UP or DN
    inputs = {"up": (0.0, vdd), "dn": (vdd, 0.0), "off": (vdd, vdd)}
    for mode in modes:
        up, dn = inputs[mode]
        name = f"icp_{mode}"
        table = f"{name}.txt"

        def deck(setting):
            return ICP_DECK.format(mode=mode, front=front(vdd, LOAD_BAND, vco_on=False),
                                   pump=STATIC_PUMP.format(up=up, dn=dn), points=points, last=len(path) - 1,
                                   table=table, convergence=setting)

        spice.run_retried(deck, workdir, name, CONVERGENCE, "pump", refuse=spice.transient_fallback)
        data = spice.read_table(workdir / table, ["v-sweep", "v(vctrl)", "bvctrl#branch"])

        # The rising leg above the anchor and the falling leg below it, each level once
        rising = data["v-sweep"] <= rise + 0.5
        keep = rising | (data["v(vctrl)"] < anchor - 1e-9)
        levels, current = data["v(vctrl)"][keep], data["bvctrl#branch"][keep]
        order = np.argsort(levels)
        levels, current = levels[order], current[order]
        for well in wells:
            if well < levels[0] - 1e-6 or well > levels[-1] + 1e-6:
                raise ValueError(f"the sweep of {name} does not reach {well} V")

            # The source's branch current is the current that the cp drives into VCTRL
            result[(mode, well)] = float(np.interp(well, levels, current))
    units = {"up": (1e6, "uA"), "dn": (-1e6, "uA"), "off": (1e9, "nA")}
    for well in wells:
        print(f"pump: VCTRL {well:.3f} V: " + ", ".join(
            f"{mode} {result[(mode, well)] * units[mode][0]:+.2f} {units[mode][1]}" for mode in modes), flush=True)
    return result


def sweep_path(anchor, wells, step):
    """Levels of a sweep from anchor up to the top of wells and down to their foot, and the index of the top.

    Each leg stops on every well it passes, and no step is larger than step. The top is at least one step
    above the anchor, so the rising leg is never empty.
    """
    top = max(max(wells), anchor + step)
    foot = min(min(wells), anchor)
    marks = [anchor] + sorted(well for well in wells if anchor + 1e-9 < well < top - 1e-9) + [top]
    rise_marks = len(marks)
    marks += sorted((well for well in wells if foot + 1e-9 < well < top - 1e-9), reverse=True) + [foot]
    path = [marks[0]]
    rise = 0
    for index, mark in enumerate(marks[1:], start=1):
        start = path[-1]
        count = max(1, int(np.ceil(abs(mark - start) / step - 1e-9)))
        path += [start + (mark - start) * k / count for k in range(1, count + 1)]
        if index == rise_marks - 1:
            rise = len(path) - 1
    return path, rise


def leakage(currents, preset):
    """Current out of VCTRL at the preset level with both sources off, in amperes, from pump_currents.

    Taken at the corner's temperature with the VCO level on the node, so the well's
    junction leakage is counted with the cp's switches and clamps. Positive current
    discharges VCTRL.
    """
    return -currents[("off", preset)]


class Primers:
    """Node voltages from a held sweep, one for each kind of deck and start level.

    Runs whose decks agree at DC share one: the clocks' sources all sit at their first level there, so a
    run's lag or stopped clock does not change its operating point.
    """

    def __init__(self, workdir):
        self.workdir = workdir
        self.lock = threading.Lock()
        self.locks = {}
        self.found = {}

    def get(self, key, name, title, front_text, pump_text, start):
        with self.lock:
            lock = self.locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self.found:
                self.found[key] = swept_primer(self.workdir, name, title, front_text, pump_text, start)
            return self.found[key]


def transient(primers, vdd, name, title, ref, fb, stop, start, vco_on, priority=spice.SHORT):
    """Run one transient of the PFD, pump and filter from its operating point and read its table."""
    workdir = primers.workdir
    step = VCO_STEP if vco_on else PUMP_STEP
    signals = ["vctrl", "xlpf.zero", "up", "dn", "ref", "fb", "outp", "outn", "xpfd.errd"]
    currents = ["i(vsense)", "i(vwsense)"]
    vectors = " ".join(f"v({signal})" for signal in signals) + " " + " ".join(currents)
    front_text = front(vdd, LOAD_BAND, vco_on)
    pump_text = PUMP.format(ref=ref, fb=fb)

    def deck(setting):
        if setting == PRIMED:
            setting = primers.get(("pfd", vco_on, f"{start:.6f}"), f"{name}_hold", title, front_text, pump_text,
                                  start)
        return TRAN_DECK.format(title=title, front=front_text, pump=pump_text, start=f"{start:.6f}",
                                tank=f".ic{KICK}" if vco_on else "", step=step, stop=f"{stop:.4e}", name=name,
                                vectors=vectors, convergence=setting)

    began = time.time()
    log, _, cpu = spice.run_retried(deck, workdir, name, TRANSIENT_SETTINGS, "pump",
                                    refuse=spice.transient_fallback, priority=priority)
    refused = echoed(log, "start", 2)
    if refused:
        raise spice.SimulationError(f"{name}: VCTRL starts at {refused[0][1]} V, not {start:.4f} V, "
                                    f"without the transient fallback (log in {name}.log)")
    data = spice.read_table(Path(workdir) / f"{name}.txt",
                            ["time"] + [f"v({signal})" for signal in signals] + currents)
    print(f"pump: {title} done in {time.time() - began:.0f} s, {cpu:.0f} s of CPU", flush=True)
    return data


def nodesets(values, source):
    """.nodeset lines from (node, value) pairs, leaving out branch currents, device values, the sweep's own
    nodes and the nodes that the runs set themselves (VCTRL, C1's node, the coil)."""
    lines = []
    for node, value in values:
        if "#" in node or node.startswith("@") or node in ("v-sweep", "path"):
            continue
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        if node in ("vctrl", "xlpf.zero", "cpout") or node.startswith("xvco.xcoil"):
            continue
        lines.append(f".nodeset v({node})={float(value):.6g}")
    if len(lines) < 50:
        raise ValueError(f"only {len(lines)} node voltages in {source}")
    return "\n".join(lines)


def primer(workdir, name, deck):
    """A .nodeset of every circuit node from the operating point of a deck whose VCTRL is held by a source.

    A transient fallback is accepted here, because the source keeps VCTRL where the run must start.
    """
    log = spice.run(deck, workdir, name)
    matches = (re.match(r"^(\S+) = (\S+)$", line.strip()) for line in log.splitlines())
    return nodesets([match.groups() for match in matches if match], f"{name}.log")


def swept_primer(workdir, name, title, front_text, pump_text, start):
    """A .nodeset of every circuit node at VCTRL = start, reached by a DC sweep of VCTRL held by a source.

    The sweep starts at PRESET_GUESS, near the level where the held operating point converges, and
    walks to start in steps of at most ICP_SWEEP_STEP, each point from its neighbour. A fresh
    operating point at 0.65 V found none at ff_cold (failure note: pump currents from a chained
    operating point). A sweep whose first point came from the transient fallback is repeated with
    the next convergence setting.
    """
    anchor = PRESET_GUESS if abs(start - PRESET_GUESS) > 1e-6 else PRESET_GUESS - ICP_SWEEP_STEP
    count = max(1, int(np.ceil(abs(start - anchor) / ICP_SWEEP_STEP - 1e-9)))
    table = f"{name}.nodes.txt"

    def deck(setting):
        return PRIMER_DECK.format(title=title, front=front_text, pump=pump_text, start=f"{start:.6f}",
                                  anchor=f"{anchor:.6f}", count=count, table=table,
                                  convergence=setting)

    spice.run_retried(deck, workdir, name, CONVERGENCE, "pump", refuse=spice.transient_fallback)
    with open(Path(workdir) / table) as handle:
        head = handle.readline().split()
        last = handle.readlines()[-1].split()
    if len(last) != len(head):
        raise ValueError(f"{table}: {len(head)} names but {len(last)} values on its last row")
    return nodesets(zip(head, last), table)


def vco_edges(data, name):
    """Rising zero crossings of the VCO's differential output; a run whose VCO has stopped is refused."""
    t = data["time"]
    difference = data["v(outp)"] - data["v(outn)"]
    measure.frequency(t, difference, 0.0, t[-1] - 2e-9, t[-1])
    edges = measure.crossings(t, difference, 0.0, "rise")
    if edges.size < 10:
        raise ValueError(f"{name}: the VCO made {edges.size} cycles")
    return edges


def check_start(data, name, start):
    """Refuse a run whose VCTRL left its initial condition before the first clock edge."""
    t = data["time"]
    before = (t > 0.2e-9) & (t < 0.9e-9)
    level = float(np.mean(data["v(vctrl)"][before]))
    if abs(level - start) > START_TOLERANCE:
        raise ValueError(f"{name}: VCTRL starts at {level:.3f} V, not {start:.3f} V")


def floor_catch(primers, vdd, preset):
    """Lowest VCTRL while the floor clamp first catches it: reference stopped, DN on, VCO running.

    The VCO runs here because with its tail off the dip was 20 mV shallower at tt (0.509 against 0.489 V).
    """
    data = transient(primers, vdd, "floor_catch", "floor catch", f"{vdd}", clock(vdd, 1e-9), CATCH_STOP, preset,
                     vco_on=True, priority=spice.LONG)
    vco_edges(data, "floor_catch")
    check_start(data, "floor_catch", preset)
    t = data["time"]
    vctrl = data["v(vctrl)"]
    after = t > 1e-9
    lowest = np.argmin(vctrl[after])
    low = float(vctrl[after][lowest])
    print(f"pump: floor catch: VCTRL minimum {low:.4f} V at {t[after][lowest] * 1e9:.2f} ns", flush=True)
    return low


def floor_level(workdir, vdd):
    """VCTRL where the floor clamp holds it in steady state with DN on, from one operating point.

    The VCO's tail is off, so its well is a DC load. The operating point is primed by a held sweep
    down to FLOOR_GUESS.
    """
    front_text = front(vdd, LOAD_BAND, vco_on=False)
    pump_text = STATIC_PUMP.format(up=vdd, dn=0.0)
    primed = []

    def deck(setting):
        if setting == PRIMED:
            if not primed:
                primed.append(swept_primer(workdir, "floor_hold", "floor with DN on", front_text, pump_text,
                                           FLOOR_GUESS))
            setting = primed[0]
        return FLOOR_DECK.format(front=front_text, pump=pump_text, guess=FLOOR_GUESS, convergence=setting)

    log, _, cpu = spice.run_retried(deck, workdir, "floor", (PRIMED,) + CONVERGENCE, "pump",
                                    refuse=spice.transient_fallback)
    level = echoed(log, "floor", 1)
    if len(level) != 1:
        raise ValueError("no floor level in floor.log")
    floor = float(level[0][0])
    print(f"pump: floor with DN held on: VCTRL {floor:.4f} V (operating point, {cpu:.0f} s of CPU)", flush=True)
    return floor


def ceiling_catch(primers, vdd, preset):
    """Highest VCTRL while the ceiling clamp catches it: feedback stopped, UP on, the VCO's tail off."""
    data = transient(primers, vdd, "ceiling_catch", "ceiling catch", clock(vdd, 1e-9), f"{vdd}", CATCH_STOP,
                     preset, vco_on=False)
    check_start(data, "ceiling_catch", preset)
    t = data["time"]
    vctrl = data["v(vctrl)"]
    high = float(vctrl[t > 1e-9].max())
    last = t > t[-1] - 3e-9
    print(f"pump: ceiling catch: VCTRL maximum {high:.4f} V, last 3 ns {vctrl[last].min():.4f} to "
          f"{vctrl[last].max():.4f} V", flush=True)
    return high


def lags(skip, cycles):
    """FB lag of every cycle of an offset run: zero while skipped, then LAG_ORDER over and over."""
    pattern = [OFFSET_LAG * LAG_ORDER[index % len(LAG_ORDER)] for index in range(cycles)]
    return [0.0] * skip + pattern


def lagged_clock(vdd, delay, cycle_lags):
    """Inverter input for a 250 MHz clock whose rising edge in cycle k falls at delay plus its lag."""
    width = PERIOD / 2
    points = [(0.0, vdd)]
    for cycle, lag in enumerate(cycle_lags):
        edge = delay + cycle * PERIOD + lag
        points += [(edge, vdd), (edge + 30e-12, 0.0), (edge + width, 0.0), (edge + width + 30e-12, vdd)]
    return "pwl(" + " ".join(f"{time:.5e} {level}" for time, level in points) + ")"


def cycle_bounds(skip, cycles):
    """Starts of the measured cycles and the end of the last, half a nanosecond before each REF edge."""
    return [cycle * PERIOD + 0.5e-9 for cycle in range(skip, skip + cycles + 1)]


def offset_run(primers, vdd, well, setup, vco_on, name, priority=spice.SHORT):
    """FB lag of zero net charge at one control voltage, the effective pump current, the PHERR margin,
    and the run's data with the cycle bounds that its charges were taken over.

    FB lags REF by 0 or OFFSET_LAG in the order of LAG_ORDER. With the VCO running, every cycle's charge
    is taken between the VCO's rising edges nearest its bounds, so the ripple's charge on the cp's
    output cancels.
    """
    skip, cycles = (RUNNING_SKIP, RUNNING_CYCLES) if vco_on else (HELD_SKIP, HELD_CYCLES)
    cycle_lags = lags(skip, cycles + 1)
    bounds = cycle_bounds(skip, cycles)
    stop = bounds[-1] + 0.2e-9
    title = f"offset run at {well:.3f} V, {cycles} cycles, VCO {'running' if vco_on else 'tail off'}"
    data = transient(primers, vdd, name, title, clock(vdd, 1e-9), lagged_clock(vdd, 1e-9, cycle_lags), stop, well,
                     vco_on, priority)
    check_start(data, name, well)
    if vco_on:
        bounds = measure.nearest_edges(vco_edges(data, name), bounds)
    charges = measure.window_charges(data["time"], data["i(vsense)"], bounds)
    measured = cycle_lags[skip:skip + cycles]
    offset, slope = measure.zero_charge_lag(measured, charges)
    margin = pherr_margin(data, vdd, setup, skip, skip + cycles)
    print(f"pump: offset at {well:.3f} V: charge a cycle " + " ".join(f"{q * 1e15:+.2f}" for q in charges)
          + f" fC; zero at {offset * 1e12:+.2f} ps, effective Icp {slope * 1e6:.1f} uA", flush=True)
    return offset, slope, margin, (data, bounds)


def well_current(data, bounds):
    """Mean current that VCTRL gives the VCO's well over whole cycles."""
    charge = float(np.sum(measure.window_charges(data["time"], data["i(vwsense)"], bounds)))
    return charge / (bounds[-1] - bounds[0])


def lock_offset(offset, slope, current):
    """Phase offset of the lock point: the pump's zero-charge lag plus the lag whose charge feeds the well.

    At lock the pump delivers the well's current as net charge each reference period, so FB lags REF
    by I_well * T_ref / Icp more than at zero net charge.
    """
    if slope <= 0:
        raise ValueError(f"the pump's effective current {slope * 1e6:.2f} uA is not positive")
    return offset + current * PERIOD / slope


def pherr_margin(data, vdd, setup, first_cycle, last_cycle):
    """PHERR sampling margin over whole cycles of a run."""
    return measure.sampling_margin(data["time"], data["v(up)"], data["v(dn)"], data["v(xpfd.errd)"], vdd / 2,
                                   setup, first_cycle * PERIOD + 0.5e-9, last_cycle * PERIOD + 0.5e-9)


def overlap(data, vdd):
    """Width of the UP and DN overlap at each reference edge of the measured cycles."""
    t = data["time"]
    half = vdd / 2
    up_rise = measure.crossings(t, data["v(up)"], half, "rise")
    up_fall = measure.crossings(t, data["v(up)"], half, "fall")
    dn_rise = measure.crossings(t, data["v(dn)"], half, "rise")
    dn_fall = measure.crossings(t, data["v(dn)"], half, "fall")
    widths = []
    for cycle in range(SPUR_SKIP, SPUR_CYCLES):
        start = cycle * PERIOD
        stop = start + PERIOD
        window = [edges[(edges >= start) & (edges < stop)] for edges in (up_rise, up_fall, dn_rise, dn_fall)]
        if any(edges.size != 1 for edges in window):
            raise ValueError(f"cycle {cycle}: UP and DN do not pulse once each")
        rise = max(window[0][0], window[2][0])
        fall = min(window[1][0], window[3][0])
        if fall <= rise:
            raise ValueError(f"cycle {cycle}: UP and DN do not overlap")
        widths.append(fall - rise)
    return float(np.mean(widths))


def ripple(data):
    """Amplitude of the reference-rate component of VCTRL over whole cycles, drift removed."""
    t = data["time"]
    start = SPUR_SKIP * PERIOD
    stop = SPUR_CYCLES * PERIOD
    if t[-1] < stop:
        raise ValueError("the spur run ended early")
    grid = np.linspace(start, stop, 200 * (SPUR_CYCLES - SPUR_SKIP), endpoint=False)
    vctrl = np.interp(grid, t, data["v(vctrl)"])

    # Remove the straight-line drift of the open loop before the Fourier sum
    vctrl = vctrl - np.polyval(np.polyfit(grid, vctrl, 1), grid)
    return float(2.0 * abs(np.mean(vctrl * np.exp(-2j * np.pi * F_REF * grid))))


def spur_run(primers, vdd, preset, lag, setup):
    """REF and FB at the lag of zero net charge, VCTRL at the preset, the VCO's tail off.

    Returns the reset overlap, the ripple amplitude on VCTRL, the net charge a cycle
    and the PHERR margin over the measured cycles. With the tail off the well is a load
    at the bias of the run and the step follows the PFD's edges; the running VCO's ripple
    is at twice its own frequency, outside the reference-rate sum. Against the same run
    with the VCO running, the ripple came out 5.4 % higher at tt and 2.3 % lower at
    ff_cold, and the overlap 3.6 and 4.7 ps longer.
    """
    data = transient(primers, vdd, "spur", f"spur run at {preset:.3f} V, lag {lag * 1e12:+.1f} ps, VCO tail off",
                     clock(vdd, 1e-9), clock(vdd, 1e-9 + lag), SPUR_CYCLES * PERIOD + 0.2e-9, preset, vco_on=False,
                     priority=spice.SHORT)
    check_start(data, "spur", preset)
    charge = measure.net_charge(data["time"], data["i(vsense)"], SPUR_SKIP * PERIOD + 0.5e-9,
                                (SPUR_CYCLES - 1) * PERIOD + 0.5e-9) / (SPUR_CYCLES - 1 - SPUR_SKIP)
    print(f"pump: spur run net charge {charge * 1e15:+.3f} fC a cycle", flush=True)
    margin = pherr_margin(data, vdd, setup, SPUR_SKIP, SPUR_CYCLES - 1)
    return overlap(data, vdd), ripple(data), charge, margin


def trough(data, name):
    """Depth of the VCO's ripple on VCTRL below its average over each VCO cycle, median over the cycles."""
    edges = vco_edges(data, name)
    return measure.trough_depth(data["time"], data["v(vctrl)"], edges[edges > RUNNING_SKIP * PERIOD])


def leak_run(workdir, vdd, level):
    """Current out of VCTRL held at level with both sources off and the VCO running, in amperes.

    The mean is taken over whole VCO cycles, so the charge that the tank's swing moves through
    the well's junctions cancels. Positive current discharges VCTRL.
    """
    name = "leak"
    front_text = front(vdd, LOAD_BAND)
    pump_text = STATIC_PUMP.format(up=vdd, dn=vdd)

    primed = []

    # With the tank's .ic in the deck, no setting found the operating point at tt without a nodeset
    def deck(setting):
        if setting == PRIMED:
            if not primed:
                hold = LEAK_HOLD_DECK.format(front=front_text, pump=pump_text, level=f"{level:.6f}")
                primed.append(primer(workdir, f"{name}_hold", hold))
            setting = primed[0]
        return LEAK_DECK.format(front=front_text, pump=pump_text, level=f"{level:.6f}", kick=KICK,
                                convergence=setting, step=VCO_STEP, stop=f"{LEAK_STOP:.4e}", name=name)

    began = time.time()
    log, _, cpu = spice.run_retried(deck, workdir, name, TRANSIENT_SETTINGS, "pump", refuse=spice.transient_fallback)
    if echoed(log, "start", 2):
        raise spice.SimulationError(f"{name}: the tank did not start from its .ic (log in {name}.log)")
    data = spice.read_table(Path(workdir) / f"{name}.txt", ["time", "v(outp)", "v(outn)", "i(vhold)"])
    leak, halves, cycles = held_leakage(data, name)
    print(f"pump: leakage at {level:.4f} V with the VCO running: {leak * 1e9:+.2f} nA over {cycles} "
          f"VCO cycles ({halves[0] * 1e9:+.2f} and {halves[1] * 1e9:+.2f} nA in their halves), "
          f"done in {time.time() - began:.0f} s, {cpu:.0f} s of CPU", flush=True)
    return leak


def held_leakage(data, name):
    """Mean current out of the held VCTRL over whole VCO cycles after LEAK_SETTLE, the same over each half
    of those cycles, and the number of cycles."""
    edges = vco_edges(data, name)
    edges = edges[edges >= LEAK_SETTLE]
    marks = [edges[0], edges[edges.size // 2], edges[-1]]
    charges = measure.window_charges(data["time"], data["i(vhold)"], marks)
    halves = [-charge / (stop - start) for charge, start, stop in zip(charges, marks[:-1], marks[1:])]
    leak = -float(np.sum(charges)) / (marks[-1] - marks[0])
    return leak, halves, edges.size - 1


def kvco(workdir, vdd):
    """Largest slope of the top band's frequency over the control range."""
    name = "kvco"
    points = []
    for index, well in enumerate(KVCO_WELLS):
        at = index * KVCO_HOLD
        if index:
            points.append(f"{at:.4e} {KVCO_WELLS[index - 1]}")
            points.append(f"{at + 50e-12:.4e} {well}")
        else:
            points.append(f"0 {well}")
    stop = len(KVCO_WELLS) * KVCO_HOLD + 0.1e-9
    deck = KVCO_DECK.format(band=TOP_BAND, front=front(vdd, TOP_BAND), steps=" ".join(points),
                            step=VCO_STEP, stop=stop, name=name)
    began = time.time()
    spice.run(deck, workdir, name)
    data = spice.read_table(Path(workdir) / f"{name}.txt", ["time", "v(outp)", "v(outn)", "v(vctrl)"])
    t = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    frequencies = []
    for index, well in enumerate(KVCO_WELLS):
        end = (index + 1) * KVCO_HOLD
        inside = (t > end - KVCO_WINDOW) & (t < end)
        if abs(data["v(vctrl)"][inside].mean() - well) > 5e-3:
            raise ValueError(f"the well did not settle to {well} V in the KVCO run")
        frequencies.append(measure.frequency(t, diff, 0.0, end - KVCO_WINDOW, end))
    slopes = [(frequencies[i + 1] - frequencies[i]) / (KVCO_WELLS[i + 1] - KVCO_WELLS[i])
              for i in range(len(KVCO_WELLS) - 1)]
    print(f"pump: band {TOP_BAND} at " + ", ".join(f"{w:.2f} V {f / 1e9:.4f} GHz"
                                                   for w, f in zip(KVCO_WELLS, frequencies))
          + f", done in {time.time() - began:.0f} s", flush=True)
    if min(slopes) <= 0:
        raise ValueError("the top band does not rise with the well voltage")
    return max(slopes)


def current_figures(currents, preset):
    """Pump currents at the preset, the least share of nominal over the range and the worst mismatch."""
    up = currents[("up", preset)]
    down = -currents[("dn", preset)]
    nominal = 0.5 * (up + down)
    if nominal <= 1e-6:
        raise ValueError("both pump sources are off at the preset")
    shares = []
    mismatch = []
    for well in ICP_WELLS:
        a, b = currents[("up", well)], -currents[("dn", well)]
        shares += [a / nominal, b / nominal]
        mismatch.append(100.0 * abs(a - b) / nominal)
    return {
        "icp_up_ua": up * 1e6,
        "icp_down_ua": down * 1e6,
        "icp_min_pct": 100.0 * min(shares),
        "icp_mismatch_pct": max(mismatch),
    }


def running_offset(primers, vdd, setup, well):
    """Offset run with the VCO running at one well: the lock point's offset, the PHERR margin and the
    ripple's trough. The well's current is read in the same run over the same whole cycles."""
    name = f"offset_{well * 1000:.0f}mv"
    offset, slope, margin, (data, bounds) = offset_run(primers, vdd, well, setup, True, name, spice.LONG)
    current = well_current(data, bounds)
    locked = lock_offset(offset, slope, current)
    print(f"pump: lock point at {well:.3f} V: well current {current * 1e9:.1f} nA adds "
          f"{(locked - offset) * 1e12:+.2f} ps to the pump's {offset * 1e12:+.2f} ps: {locked * 1e12:+.2f} ps",
          flush=True)
    return locked, margin, trough(data, name)


def setup_time():
    """The PHERR flop's setup time at this corner's process."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in SETUP:
        raise ValueError(f"no flop setup time for process '{process}'")
    return SETUP[process]


def main():
    began = time.time()
    _, _, workdir = spice.environment()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    setup = setup_time()
    print(f"pump: corner {os.environ.get('SIGNOFF_CORNER', '?')}, VDD {vdd} V, work in {workdir}", flush=True)
    primers = Primers(workdir)

    # Queue the long runs first; the slot pool runs them in order of priority
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        running = [pool.submit(running_offset, primers, vdd, setup, well) for well in OFFSET_WELLS]
        gain = pool.submit(kvco, workdir, vdd)
        floor = pool.submit(floor_level, workdir, vdd)
        preset = preset_level(workdir, vdd)
        wells = tuple(sorted(set(ICP_WELLS + (preset,))))
        currents = [pool.submit(pump_currents, workdir, vdd, wells, preset, (mode,)) for mode in ("up", "dn")]
        low = pool.submit(floor_catch, primers, vdd, preset)
        high = pool.submit(ceiling_catch, primers, vdd, preset)
        lag, _, margin_preset, _ = offset_run(primers, vdd, preset, setup, False, "offset_preset")
        spur = pool.submit(spur_run, primers, vdd, preset, lag, setup)

        # Hold VCTRL at the preset less the deepest trough of the running offset runs
        offsets = [future.result() for future in running]
        depth = max(depth for _, _, depth in offsets)
        leak_current = leak_run(workdir, vdd, preset - depth)

        reset, amplitude, _, margin_spur = spur.result()
        merged = {}
        for future in currents:
            merged.update(future.result())
        figures = current_figures(merged, preset)
        margins = [margin_preset, margin_spur] + [margin for _, margin, _ in offsets]
        floor_figure = min(low.result(), floor.result())
        gain = gain.result()
        ceiling = high.result()

    for well, (offset, _, depth) in zip(OFFSET_WELLS, offsets):
        print(f"pump: static offset of the lock point at {well:.2f} V with the VCO running: {offset * 1e12:+.2f} ps, "
              f"ripple trough {depth * 1e3:.1f} mV below the mean", flush=True)
    print(f"pump: done in {time.time() - began:.0f} s", flush=True)
    for offset, _, _ in offsets:
        print(f"offset_ps = {abs(offset) * 1e12:.4f}")
    figures.update({
        "vctrl_preset_v": preset,
        "offset_preset_ps": lag * 1e12,
        "vctrl_min_v": floor_figure,
        "vctrl_max_v": ceiling,
        "pherr_margin_ps": min(margins) * 1e12,
        "leak_na": leak_current * 1e9,
        "reset_delay_ps": reset * 1e12,
        "ripple_uv": amplitude * 1e6,
        "kvco_top_mhz_per_v": gain / 1e6,
        "spur_dbc": measure.spur_dbc(gain, amplitude, F_REF),
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        spice.timed("pump", main)
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"pump: failed: {error}", file=sys.stderr)
        sys.exit(1)
