# Sampled-loop plant around pll_ctrl

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.sampled import LoopParameters, SampledLoop  # noqa: E402

# vctrl_win thresholds (schematic, benches/window.py, within 2.2 mV at tt, ss_hot and ff_cold) and the
# time constant of its input filter
INNER_LOW_V, INNER_HIGH_V = 0.64, 0.80
OUTER_LOW_V, OUTER_HIGH_V = 0.60, 0.90
WINDOW_FILTER_S = 150e-9

# Bus write strobe after the rising clk_ref2 that carries it
WRITE_HOLD_S = 0.5e-9

STATES = ("PRESET", "VCO_ON", "SEARCH", "CLOSE", "ACQUIRE", "CENTRE", "LOCKED", "HOLD", "FAIL")
REGISTERS = {"CTRL": 0, "BAND": 1, "LANE_EN": 2, "WINDOW": 3, "STATUS": 4, "STATE": 5,
             "COUNT_LO": 6, "COUNT_HI": 7}


class BenchError(AssertionError):
    pass


@dataclass
class Sample:
    time_s: float
    band: int
    vco_en: bool
    preset: bool
    cp_en: bool
    lane_en: int
    locked: bool
    lol: bool
    lor: bool
    search_fail: bool
    vco_dead: bool
    state: str
    phase_error_s: float
    vctrl_v: float
    pherr: bool
    ref_on: bool


def read_value(handle, name):
    value = handle.value
    if not value.is_resolvable:
        raise BenchError(f"{name} is {value} at {get_sim_time('ns')} ns")
    return int(value)


class Plant:
    """Drives pll_ctrl from SampledLoop: one reference period a step, edges at the model's times."""

    def __init__(self, dut, parameters, *, band=32, seed=1, phase_error_s=0.0):
        self.dut = dut
        self.parameters = parameters
        self.loop = SampledLoop(parameters, band, parameters.preset_v, phase_error_s=phase_error_s, seed=seed)
        self.filtered_v = parameters.preset_v
        self.decay = math.exp(-1.0 / (parameters.f_ref_hz * WINDOW_FILTER_S))
        self.ref_on = True
        self.vco_alive = True
        self.ref_level = 0
        self.fb_level = 0
        self.writes = []
        self.samples = []
        self.last = None

        # Cases share one simulation, so model time counts from this plant's start
        self.offset_ps = get_sim_time("ps")

    @classmethod
    def from_file(cls, dut, path, **options):
        return cls(dut, LoopParameters.load(path), **options)

    async def start(self, reset_cycles=8):
        dut = self.dut
        dut.clk_ref2.value = 0
        dut.clk_fb2.value = 0
        dut.rst_n.value = 0
        dut.pherr.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        for name in ("in_hi", "in_lo", "out_hi", "out_lo"):
            getattr(dut, name).value = 0
        await Timer(1, "ns")
        await self.run(reset_cycles)
        dut.rst_n.value = 1

    def write(self, name, value):
        self.writes.append((REGISTERS[name], value & 0xFF))

    async def read(self, name):
        self.dut.addr.value = REGISTERS[name]
        await Timer(1, "ps")
        return read_value(self.dut.rdata, f"rdata at {name}")

    def _window_inputs(self, vctrl):
        self.filtered_v = vctrl + (self.filtered_v - vctrl) * self.decay
        level = self.filtered_v
        dut = self.dut
        dut.in_hi.value = int(level > INNER_HIGH_V)
        dut.in_lo.value = int(level < INNER_LOW_V)
        dut.out_hi.value = int(level > OUTER_HIGH_V)
        dut.out_lo.value = int(level < OUTER_LOW_V)

    async def _wait_until(self, time_s):
        target = self.offset_ps + round(time_s * 1e12)
        now = get_sim_time("ps")
        if target > now:
            await Timer(target - now, "ps")

    async def step(self):
        dut = self.dut
        band = read_value(dut.band, "band")
        vco_en = read_value(dut.vco_en, "vco_en")
        cp_en = read_value(dut.cp_en, "cp_en")
        preset = read_value(dut.preset, "preset")
        start = self.loop.time
        cycle = self.loop.advance(band=band, vco_on=bool(vco_en) and self.vco_alive, cp_en=bool(cp_en),
                                  preset=bool(preset), ref_on=self.ref_on)
        self._window_inputs(cycle.vctrl_v)

        # Edges of this period in time order; a bus write rides on the next rising clk_ref2
        events = [(t, "fb", None) for t in cycle.fb_edges_s]
        events += [(t, "pherr", value) for t, value in cycle.pherr_samples]
        if cycle.ref_time_s is not None:
            events.append((cycle.ref_time_s, "ref", None))
            events.append((cycle.ref_time_s + WRITE_HOLD_S, "write_end", None))
        events.sort(key=lambda event: event[:2])
        await self._wait_until(start)
        writing = False
        for time_s, kind, value in events:
            await self._wait_until(time_s)
            if kind == "fb":
                self.fb_level ^= 1
                dut.clk_fb2.value = self.fb_level
            elif kind == "ref":
                if self.ref_level == 0 and self.writes:
                    address, value = self.writes.pop(0)
                    dut.addr.value = address
                    dut.wdata.value = value
                    dut.we.value = 1
                    await Timer(1, "ps")
                    writing = True
                self.ref_level ^= 1
                dut.clk_ref2.value = self.ref_level
            elif kind == "write_end":
                if writing:
                    dut.we.value = 0
                    writing = False
            else:
                dut.pherr.value = int(value)
        if writing:
            dut.we.value = 0

        self.last = cycle
        return cycle

    def sample(self, cycle):
        dut = self.dut
        state_code = read_value(dut.state, "state")
        sample = Sample(
            time_s=self.loop.time, band=read_value(dut.band, "band"), vco_en=bool(read_value(dut.vco_en, "vco_en")),
            preset=bool(read_value(dut.preset, "preset")), cp_en=bool(read_value(dut.cp_en, "cp_en")),
            lane_en=read_value(dut.lane_en, "lane_en"), locked=bool(read_value(dut.locked, "locked")),
            lol=bool(read_value(dut.lol, "lol")), lor=bool(read_value(dut.lor, "lor")),
            search_fail=bool(read_value(dut.search_fail, "search_fail")),
            vco_dead=bool(read_value(dut.vco_dead, "vco_dead")),
            state=STATES[state_code] if state_code < len(STATES) else f"state{state_code}",
            phase_error_s=cycle.phase_error_s, vctrl_v=cycle.vctrl_v, pherr=cycle.pherr, ref_on=self.ref_on)
        return sample

    async def run(self, cycles, until=None, record=True):
        """Step up to cycles periods; stop early when until(sample) is true. Returns the last sample."""
        sample = None
        for _ in range(cycles):
            cycle = await self.step()
            if self.dut.rst_n.value.is_resolvable and int(self.dut.rst_n.value) == 1:
                sample = self.sample(cycle)
                if record:
                    self.samples.append(sample)
                if until is not None and until(sample):
                    return sample
        return sample
