# Logic cases around the sampled model

import copy
import json
import math
import os
from pathlib import Path

import cocotb

from plant import BenchError, Plant
from model.sampled import LoopParameters

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"

COLD_START_CYCLES = 15000
FLAG_CYCLES = 5000
HOLD_CYCLES = 2000
LOCK_ERROR_S = 10e-12

# Warming slope at ff_cold: 0.08 V of VCTRL at 230 MHz/V over 35 K in the first cut
WARMING_PER_K = 0.08 * 230e6 / (35 * 8e9)
WARMING_K = 40

# The first cut's 31 to 32 step at ff_cold
CARRY_STEP = 0.00544

# CML divider oscillating without a VCO clock (quad bench, schematic), seen at FB after the divide-by-16
DIVIDER_FREE_TT_HZ = 4.343e9 / 16
DIVIDER_FREE_FF_COLD_HZ = 4.53e9 / 16

# Smallest step of the bank between neighbouring bands over the plants' corners
FLATTEST_STEP = 0.00217

# Range of the bank over bands and corners, and of the reference
BANK_LOW_HZ, BANK_HIGH_HZ = 7.2e9, 8.75e9
REF_LOW_HZ, REF_HIGH_HZ = 245e6, 255e6


def plant_path(corner):
    # The model bench sets LOGIC_PLANT to its measured plant, which then stands for every corner's
    measured = os.environ.get("LOGIC_PLANT")
    return Path(measured) if measured else CASES / f"plant_{corner}.json"


def record(name, passed, detail, **figures):
    path = os.environ.get("LOGIC_RESULTS")
    line = {"case": name, "passed": bool(passed), "detail": detail, **figures}
    print(f"logic: {name}: {'pass' if passed else 'MISS'}: {detail}", flush=True)
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps(line) + "\n")
    if not passed:
        raise BenchError(f"{name}: {detail}")


def guarded(name):
    """Record an unexpected exception as the case's miss."""
    def wrap(function):
        @cocotb.test(name=name)
        async def case(dut):
            try:
                await function(dut)
            except BenchError:
                raise
            except Exception as error:
                record(name, False, f"{type(error).__name__}: {error}")
        return case
    return wrap


def preset_hz(parameters, band):
    return parameters.vco_hz(band, parameters.preset_v)


async def lock_from_cold(dut, parameters, cycles=COLD_START_CYCLES, fb_free_hz=0.0):
    """Reset, run to the first locked sample; returns (plant, sample, lock time in us from release)."""
    plant = Plant(dut, parameters)
    plant.loop.fb_free_hz = fb_free_hz
    await plant.start()
    released = plant.loop.time
    sample = await plant.run(cycles, until=lambda s: s.locked)
    if sample is None or not sample.locked:
        last = plant.samples[-1] if plant.samples else None
        where = f"state {last.state}, band {last.band}, VCTRL {last.vctrl_v:.3f} V" if last else "no sample"
        return plant, None, None, f"no lock in {cycles} reference cycles ({where})"
    return plant, sample, (sample.time_s - released) * 1e6, ""


def lock_figures(sample, lock_us):
    return (f"locked at {lock_us:.1f} us in band {sample.band}, VCTRL {sample.vctrl_v:.3f} V, "
            f"phase error {sample.phase_error_s * 1e12:.2f} ps")


async def cold_start_case(dut, name, parameters):
    plant, sample, lock_us, why = await lock_from_cold(dut, parameters)
    if sample is None:
        record(name, False, why)
    error_ok = abs(sample.phase_error_s) < LOCK_ERROR_S
    tail = await plant.run(HOLD_CYCLES)
    held = all(s.locked and not s.lol for s in plant.samples[-HOLD_CYCLES:])
    worst = max(abs(s.phase_error_s) for s in plant.samples[-HOLD_CYCLES:])
    passed = lock_us <= 60.0 and error_ok and held
    record(name, passed, lock_figures(sample, lock_us) + f"; held {HOLD_CYCLES} cycles: {held}, "
           f"worst error then {worst * 1e12:.2f} ps, VCTRL {tail.vctrl_v:.3f} V",
           lock_us=lock_us, lock_error_ps=sample.phase_error_s * 1e12, band=sample.band)
    return plant


@guarded("cold_start_tt")
async def cold_start_tt(dut):
    await cold_start_case(dut, "cold_start_tt", LoopParameters.load(plant_path("tt")))


@guarded("cold_start_ss_hot")
async def cold_start_ss_hot(dut):
    await cold_start_case(dut, "cold_start_ss_hot", LoopParameters.load(plant_path("ss_hot")))


@guarded("cold_start_ff_cold")
async def cold_start_ff_cold(dut):
    await cold_start_case(dut, "cold_start_ff_cold", LoopParameters.load(plant_path("ff_cold")))


@guarded("cold_start_measured")
async def cold_start_measured(dut):
    await cold_start_case(dut, "cold_start_measured", LoopParameters.load(os.environ["LOGIC_PLANT"]))


def narrow_bands(parameters, tuning):
    """Scale every band's well tuning about its preset frequency; returns a target between bands 31 and 32."""
    for band, row in enumerate(parameters.freq_hz):
        middle = preset_hz(parameters, band)
        parameters.freq_hz[band] = [middle + tuning * (value - middle) for value in row]
    parameters._curves.clear()
    return math.sqrt(preset_hz(parameters, 31) * preset_hz(parameters, 32))


async def never_locks(dut, name, parameters):
    plant = Plant(dut, parameters)
    await plant.start()
    await plant.run(COLD_START_CYCLES, until=lambda s: s.locked)
    locked = [s for s in plant.samples if s.locked]
    last = plant.samples[-1]
    if locked:
        first = locked[0]
        detail = (f"false lock at {first.time_s * 1e6:.1f} us in band {first.band}, VCTRL {first.vctrl_v:.3f} V, "
                  f"phase error {first.phase_error_s * 1e12:.0f} ps")
    else:
        states = sorted({s.state for s in plant.samples})
        detail = (f"no lock in {COLD_START_CYCLES} cycles, passed {', '.join(states)}, ends in {last.state}, "
                  f"band {last.band}, VCTRL {last.vctrl_v:.3f} V, lol {int(last.lol)}, "
                  f"search_fail {int(last.search_fail)}")
    record(name, not locked, detail)


@guarded("beyond_reach")
async def beyond_reach(dut):
    # Bands tune a tenth of their width and the clamps sit inside the inner window, so VCTRL pins where
    # the window comparators cannot see it and only PHERR and the running count can refuse the lock
    parameters = LoopParameters.load(plant_path("tt"))
    parameters.f_ref_hz = narrow_bands(parameters, 0.1) / parameters.n_divide
    parameters.clamp_low_v, parameters.clamp_high_v = 0.66, 0.78
    await never_locks(dut, "beyond_reach", parameters)


@guarded("beyond_reach_window")
async def beyond_reach_window(dut):
    # The same bands with the real clamps: VCTRL pins outside the outer window and CENTRE must give up
    parameters = LoopParameters.load(plant_path("tt"))
    parameters.f_ref_hz = narrow_bands(parameters, 0.1) / parameters.n_divide
    await never_locks(dut, "beyond_reach_window", parameters)


@guarded("drift_after_lock")
async def drift_after_lock(dut):
    # After CENTRE, drift VCTRL out of the inner window but inside the outer one
    parameters = LoopParameters.load(plant_path("tt"))
    plant, sample, lock_us, why = await lock_from_cold(dut, parameters)
    if sample is None:
        record("drift_after_lock", False, why)
    start_v = plant.loop.vctrl
    goal_v = 0.85
    final = parameters.vco_hz(sample.band, start_v) / parameters.vco_hz(sample.band, goal_v)
    ramp = 5000
    for index in range(ramp):
        plant.loop.frequency_scale = 1.0 + (final - 1.0) * (index + 1) / ramp
        await plant.step()
        plant.samples.append(plant.sample(plant.last))
    await plant.run(1000)
    after = plant.samples[-(ramp + 1000):]
    held = all(s.locked and not s.lol for s in after)
    status = await plant.read("STATUS")
    peak = max(s.vctrl_v for s in after)
    passed = held and peak > 0.80 and not status & 0x20
    record("drift_after_lock", passed,
           f"{lock_figures(sample, lock_us)}; VCTRL drifted {start_v:.3f} to {peak:.3f} V, lock held: {held}, "
           f"STATUS 0x{status:02x}")


@guarded("vco_dead_power_up")
async def vco_dead_power_up(dut):
    parameters = LoopParameters.load(plant_path("tt"))
    plant = Plant(dut, parameters)
    plant.vco_alive = False
    await plant.start()
    released = plant.loop.time
    sample = await plant.run(FLAG_CYCLES, until=lambda s: s.vco_dead)
    lanes = any(s.lane_en or s.locked for s in plant.samples)
    flagged = sample is not None and sample.vco_dead
    detail = (f"vco_dead at {(sample.time_s - released) * 1e6:.1f} us, search_fail {int(sample.search_fail)}"
              if flagged else f"vco_dead not set in {FLAG_CYCLES} cycles ({sample.state})")
    record("vco_dead_power_up", flagged and not lanes, detail + f", lanes or lock seen: {lanes}")


@guarded("vco_stopped_locked")
async def vco_stopped_locked(dut):
    parameters = LoopParameters.load(plant_path("tt"))
    plant, sample, lock_us, why = await lock_from_cold(dut, parameters)
    if sample is None:
        record("vco_stopped_locked", False, why)
    plant.vco_alive = False
    stopped = plant.loop.time
    flag = await plant.run(FLAG_CYCLES, until=lambda s: s.vco_dead and not s.locked)
    flagged = flag is not None and flag.vco_dead and not flag.locked
    detail = (f"vco_dead and locked low {(flag.time_s - stopped) * 1e6:.2f} us after the stop, lol {int(flag.lol)}"
              if flagged else f"not flagged in {FLAG_CYCLES} cycles ({flag.state}, locked {int(flag.locked)})")
    record("vco_stopped_locked", flagged, detail)


@guarded("vco_stopped_locked_manual")
async def vco_stopped_locked_manual(dut):
    # With CTRL.auto clear the logic does not search again after a loss of lock, but a VCO that stops while
    # the divider runs on its own at the tt figure must still raise vco_dead (failure note: free-running
    # divider inside the bank's range near 255 MHz)
    parameters = LoopParameters.load(plant_path("tt"))
    plant = Plant(dut, parameters)
    plant.loop.fb_free_hz = DIVIDER_FREE_TT_HZ
    await plant.start()
    released = plant.loop.time
    await plant.run(20)
    plant.write("CTRL", 0b01)
    sample = await plant.run(COLD_START_CYCLES, until=lambda s: s.locked)
    if sample is None or not sample.locked:
        record("vco_stopped_locked_manual", False, f"no lock in {COLD_START_CYCLES} reference cycles")
    lock_us = (sample.time_s - released) * 1e6
    plant.vco_alive = False
    stopped = plant.loop.time
    flag = await plant.run(FLAG_CYCLES, until=lambda s: s.vco_dead)
    flagged = flag is not None and flag.vco_dead
    last = plant.samples[-1]
    detail = (f"{lock_figures(sample, lock_us)}; CTRL.auto clear, VCO stopped, FB {DIVIDER_FREE_TT_HZ / 1e6:.1f} MHz: "
              + (f"vco_dead {(flag.time_s - stopped) * 1e6:.2f} us after the stop" if flagged else
                 f"vco_dead not set in {FLAG_CYCLES} cycles, ends in {last.state} with lol {int(last.lol)}"))
    record("vco_stopped_locked_manual", flagged, detail)


async def read_count(plant):
    return await plant.read("COUNT_LO") | await plant.read("COUNT_HI") << 8


async def divider_free_run_case(dut, name, corner, fb_hz, f_ref_hz=None, window=None):
    # With no VCO the divider runs on its own from power-up, so every window gets an answer
    parameters = LoopParameters.load(plant_path(corner))
    if f_ref_hz is not None:
        parameters.f_ref_hz = f_ref_hz
    plant = Plant(dut, parameters)
    plant.vco_alive = False
    plant.loop.fb_free_hz = fb_hz
    await plant.start()
    released = plant.loop.time

    # Write after the reset synchroniser has let go, or the write is lost
    if window is not None:
        await plant.run(20)
        plant.write("WINDOW", window)
    sample = await plant.run(FLAG_CYCLES, until=lambda s: s.vco_dead)
    flagged = sample is not None and sample.vco_dead
    if not flagged:
        record(name, False,
               f"vco_dead not set in {FLAG_CYCLES} cycles ({sample.state}, band {sample.band}, "
               f"search_fail {int(sample.search_fail)})")
    flag_us = (sample.time_s - released) * 1e6
    count = await read_count(plant)
    await plant.run(500)
    last = plant.samples[-1]
    lanes = any(s.lane_en or s.locked for s in plant.samples)
    passed = flag_us <= 20 and last.search_fail and last.state == "FAIL" and not lanes
    record(name, passed,
           f"FB {fb_hz / 1e6:.1f} MHz, reference {parameters.f_ref_hz / 1e6:.0f} MHz: vco_dead at {flag_us:.1f} us "
           f"in band {sample.band}, COUNT {count}, search_fail {int(last.search_fail)}, ends in {last.state}, "
           f"lanes or lock seen: {lanes}",
           flag_us=flag_us, count=count, band=sample.band)


@guarded("divider_free_run_power_up")
async def divider_free_run_power_up(dut):
    await divider_free_run_case(dut, "divider_free_run_power_up", "ff_cold", DIVIDER_FREE_FF_COLD_HZ)


@guarded("divider_free_run_tt_245")
async def divider_free_run_tt_245(dut):
    await divider_free_run_case(dut, "divider_free_run_tt_245", "tt", DIVIDER_FREE_TT_HZ, 245e6)


@guarded("divider_free_run_tt_250")
async def divider_free_run_tt_250(dut):
    await divider_free_run_case(dut, "divider_free_run_tt_250", "tt", DIVIDER_FREE_TT_HZ, 250e6)


@guarded("divider_free_run_tt_255")
async def divider_free_run_tt_255(dut):
    await divider_free_run_case(dut, "divider_free_run_tt_255", "tt", DIVIDER_FREE_TT_HZ, 255e6)


@guarded("divider_free_run_tt_255_w2048")
async def divider_free_run_tt_255_w2048(dut):
    # The longest window, W = 2048: the flag follows the second window, so it must still come within 20 us
    await divider_free_run_case(dut, "divider_free_run_tt_255_w2048", "tt", DIVIDER_FREE_TT_HZ, 255e6, window=128)


@guarded("divider_free_run_ff_cold_255")
async def divider_free_run_ff_cold_255(dut):
    await divider_free_run_case(dut, "divider_free_run_ff_cold_255", "ff_cold", DIVIDER_FREE_FF_COLD_HZ, 255e6)


@guarded("divider_free_run_locked")
async def divider_free_run_locked(dut):
    # The divider also runs on its own while vco_en is low, then takes over FB when the VCO stops in LOCKED
    parameters = LoopParameters.load(plant_path("ff_cold"))
    plant, sample, lock_us, why = await lock_from_cold(dut, parameters, fb_free_hz=DIVIDER_FREE_FF_COLD_HZ)
    if sample is None:
        record("divider_free_run_locked", False, why)
    plant.vco_alive = False
    stopped = plant.loop.time
    first = len(plant.samples)
    flag = await plant.run(FLAG_CYCLES, until=lambda s: s.vco_dead and not s.locked)
    flagged = flag is not None and flag.vco_dead and not flag.locked
    if not flagged:
        record("divider_free_run_locked", False,
               f"not flagged in {FLAG_CYCLES} cycles ({flag.state}, locked {int(flag.locked)}, lol {int(flag.lol)})")
    flag_us = (flag.time_s - stopped) * 1e6
    count = await read_count(plant)
    await plant.run(500)
    last = plant.samples[-1]
    states = list(dict.fromkeys(s.state for s in plant.samples[first:]))
    lanes_after = any(s.lane_en or s.locked for s in plant.samples[first:] if s.vco_dead)
    passed = flag_us <= 20 and (last.lol or last.search_fail) and not lanes_after
    record("divider_free_run_locked", passed,
           f"{lock_figures(sample, lock_us)}; VCO stopped, FB {DIVIDER_FREE_FF_COLD_HZ / 1e6:.1f} MHz: vco_dead and "
           f"locked low {flag_us:.2f} us after the stop, COUNT {count}, lol {int(last.lol)}, search_fail "
           f"{int(last.search_fail)}, states {' '.join(states)}, lanes or lock after the flag: {lanes_after}",
           flag_us=flag_us, count=count)


@guarded("ref_stopped_mid_window")
async def ref_stopped_mid_window(dut):
    parameters = LoopParameters.load(plant_path("tt"))
    plant = Plant(dut, parameters)
    await plant.start()
    await plant.run(COLD_START_CYCLES, until=lambda s: s.state == "SEARCH" and int(dut.window_req.value) == 1)
    await plant.run(300)
    plant.ref_on = False
    stopped = plant.loop.time
    flag = await plant.run(FLAG_CYCLES, until=lambda s: s.lor)
    if flag is None or not flag.lor:
        record("ref_stopped_mid_window", False, f"lor not set in {FLAG_CYCLES} cycles")
    lor_us = (flag.time_s - stopped) * 1e6
    await plant.run(250)
    plant.ref_on = True
    await plant.run(50)
    status = await plant.read("STATUS")
    again = await plant.run(COLD_START_CYCLES, until=lambda s: s.locked)
    relocked = again is not None and again.locked and abs(again.phase_error_s) < LOCK_ERROR_S
    passed = lor_us <= 20 and status & 0x04 and relocked
    record("ref_stopped_mid_window", passed,
           f"lor {lor_us * 1e3:.0f} ns after the stop, STATUS 0x{status:02x} after restart, "
           f"locked again: {relocked}" + (f" in band {again.band}" if relocked else ""))


@guarded("ref_restart_phases")
async def ref_restart_phases(dut):
    # Stop the reference 1 us in LOCKED; a VCO offset during the stop moves the restart k ns against FB
    parameters = LoopParameters.load(plant_path("tt"))
    plant, sample, lock_us, why = await lock_from_cold(dut, parameters)
    if sample is None:
        record("ref_restart_phases", False, why)
    misses = []
    for phase in range(8):
        first = len(plant.samples)
        plant.ref_on = False
        plant.loop.frequency_scale = 1.0 + phase * 1e-3
        await plant.run(250)
        plant.loop.frequency_scale = 1.0
        plant.ref_on = True
        await plant.run(50)
        status = await plant.read("STATUS")
        again = await plant.run(COLD_START_CYCLES, until=lambda s: s.locked)
        stop = plant.samples[first:-1]
        lor_at = next((i for i, s in enumerate(stop) if s.lor), None)
        lor_seen = lor_at is not None
        span = stop[lor_at:] if lor_seen else stop
        gates_open = sum(1 for s in span if s.lane_en)
        reopened = next((i for i, s in enumerate(span) if s.state == "CLOSE"), len(span))
        pump_on = sum(1 for s in span[:reopened] if s.cp_en)
        held = [s for s in span if s.state == "HOLD"]
        ok = (lor_seen and status & 0x04 and gates_open == 0 and pump_on == 0 and held
              and again is not None and again.locked)
        if not ok:
            misses.append(f"phase {phase} ns: lor {lor_seen}, STATUS 0x{status:02x}, gate samples {gates_open}, "
                          f"pump samples before CLOSE {pump_on}, HOLD {bool(held)}, relocked "
                          f"{again is not None and again.locked}")
        plant.write("STATUS", 0x3E)
        await plant.run(4)
    record("ref_restart_phases", not misses, "; ".join(misses) if misses else
           "eight restarts: lor set, STATUS.lor read 1, gates and pump closed until HOLD and the next lock")


@guarded("warm_up_ff_cold")
async def warm_up_ff_cold(dut):
    # When the search closes the loop, move the VCO so that the target lies 0.22 % above the chosen band,
    # the residual a count error can leave, then warm by 40 K
    parameters = LoopParameters.load(plant_path("ff_cold"))
    plant = Plant(dut, parameters)
    await plant.start()
    released = plant.loop.time
    closing = await plant.run(COLD_START_CYCLES, until=lambda s: s.state == "CLOSE")
    if closing is None or closing.state != "CLOSE":
        record("warm_up_ff_cold", False, "the search never closed the loop")
    target = parameters.f_ref_hz * parameters.n_divide
    offset = target / (1.0022 * preset_hz(parameters, closing.band))
    plant.loop.frequency_scale = offset
    sample = await plant.run(COLD_START_CYCLES, until=lambda s: s.locked)
    if sample is None or not sample.locked:
        record("warm_up_ff_cold", False, f"no lock after the offset ({sample.state}, band {sample.band})")
    lock_us = (sample.time_s - released) * 1e6
    ramp = 10000
    final = 1.0 - WARMING_K * WARMING_PER_K
    for index in range(ramp):
        plant.loop.frequency_scale = offset * (1.0 + (final - 1.0) * (index + 1) / ramp)
        await plant.step()
        plant.samples.append(plant.sample(plant.last))
    await plant.run(1000)
    after = plant.samples[-(ramp + 1000):]
    held = all(s.locked and not s.lol for s in after)
    inside = all(0.60 <= s.vctrl_v <= 0.90 for s in after)
    bands = sorted({s.band for s in after})
    passed = held and (inside or len(bands) > 1)
    record("warm_up_ff_cold", passed,
           f"search chose band {closing.band}; {lock_figures(sample, lock_us)}; after {WARMING_K} K VCTRL "
           f"{min(s.vctrl_v for s in after):.3f} to {max(s.vctrl_v for s in after):.3f} V, bands {bands}, "
           f"lock held: {held}")


@guarded("carry_ff_cold")
async def carry_ff_cold(dut):
    # Widen the 31 to 32 step to the first cut's 0.544 % and start at targets across it
    base = LoopParameters.load(plant_path("ff_cold"))
    step = preset_hz(base, 31) / preset_hz(base, 32) - 1.0
    shift = (1 + step) / (1 + CARRY_STEP)
    for band in range(32, base.bands):
        base.freq_hz[band] = [value * shift for value in base.freq_hz[band]]
    base._curves.clear()
    low, high = preset_hz(base, 32), preset_hz(base, 31)
    misses, results = [], []
    for fraction in (0.1, 0.35, 0.65, 0.9):
        parameters = copy.deepcopy(base)
        parameters.f_ref_hz = low * (high / low) ** fraction / parameters.n_divide
        plant, sample, lock_us, why = await lock_from_cold(dut, parameters)
        if sample is None:
            misses.append(f"{fraction:.2f} of the step: {why}")
            continue
        good = abs(sample.phase_error_s) < LOCK_ERROR_S and 0.60 <= sample.vctrl_v <= 0.90 and lock_us <= 60
        results.append(f"{fraction:.2f}: band {sample.band} at {sample.vctrl_v:.3f} V in {lock_us:.1f} us")
        if not good:
            misses.append(f"{fraction:.2f} of the step: " + lock_figures(sample, lock_us))
    record("carry_ff_cold", not misses, "; ".join(misses) if misses else "; ".join(results))


async def search_fail_case(dut, name, scale, f_ref_hz=None, live=False, parameters=None, window=None):
    if parameters is None:
        parameters = LoopParameters.load(plant_path("tt"))
        parameters.freq_hz = [[value * scale for value in row] for row in parameters.freq_hz]
        parameters._curves.clear()
    if f_ref_hz is not None:
        parameters.f_ref_hz = f_ref_hz
    plant = Plant(dut, parameters)
    await plant.start()
    released = plant.loop.time

    # Write after the reset synchroniser has let go, or the write is lost
    if window is not None:
        await plant.run(20)
        plant.write("WINDOW", window)
    sample = await plant.run(COLD_START_CYCLES, until=lambda s: s.search_fail)
    lanes = any(s.lane_en or s.locked for s in plant.samples)
    failed = sample is not None and sample.search_fail
    await plant.run(500)
    lanes = lanes or any(s.lane_en or s.locked for s in plant.samples)
    dead = plant.samples[-1].vco_dead
    detail = (f"search_fail at {(sample.time_s - released) * 1e6:.1f} us in band {sample.band}"
              if failed else f"no search_fail in {COLD_START_CYCLES} cycles ({sample.state}, band {sample.band})")
    record(name, failed and not lanes and not (live and dead),
           detail + f", vco_dead {int(dead)}, lanes or lock seen: {lanes}")


@guarded("search_fail_bank_fast")
async def search_fail_bank_fast(dut):
    await search_fail_case(dut, "search_fail_bank_fast", 1.2)


@guarded("search_fail_bank_slow")
async def search_fail_bank_slow(dut):
    await search_fail_case(dut, "search_fail_bank_slow", 0.8)


# Put the first count, in band 32, at an edge of the bank's range against the far end of the reference's.
# The bank then misses the target only at its end band, so search_fail must come from the search with
# vco_dead low
def band_32_scale(frequency_hz):
    return frequency_hz / preset_hz(LoopParameters.load(plant_path("tt")), 32)


@guarded("search_fail_reach_fast")
async def search_fail_reach_fast(dut):
    await search_fail_case(dut, "search_fail_reach_fast", band_32_scale(BANK_HIGH_HZ), REF_LOW_HZ, live=True)


@guarded("search_fail_reach_slow")
async def search_fail_reach_slow(dut):
    await search_fail_case(dut, "search_fail_reach_slow", band_32_scale(BANK_LOW_HZ), REF_HIGH_HZ, live=True)


def flat_bank(band_32_hz):
    """The tt plant with every band one flattest step from its neighbours and band 32 at band_32_hz."""
    parameters = LoopParameters.load(plant_path("tt"))
    for band, row in enumerate(parameters.freq_hz):
        scale = band_32_hz * (1 + FLATTEST_STEP) ** (32 - band) / preset_hz(parameters, band)
        parameters.freq_hz[band] = [value * scale for value in row]
    parameters._curves.clear()
    return parameters


# The same edges on the flat bank with the shortest window, W = 256, where the first step of 16 bands
# moves the count least
@guarded("flat_bank_reach_fast")
async def flat_bank_reach_fast(dut):
    await search_fail_case(dut, "flat_bank_reach_fast", 1.0, REF_LOW_HZ, live=True,
                           parameters=flat_bank(BANK_HIGH_HZ), window=16)


@guarded("flat_bank_reach_slow")
async def flat_bank_reach_slow(dut):
    await search_fail_case(dut, "flat_bank_reach_slow", 1.0, REF_HIGH_HZ, live=True,
                           parameters=flat_bank(BANK_LOW_HZ), window=16)


@guarded("registers")
async def registers(dut):
    # Count over W = 256 with two lanes enabled, then read the map back
    parameters = LoopParameters.load(plant_path("tt"))
    plant = Plant(dut, parameters)
    await plant.start()
    await plant.run(20)
    plant.write("WINDOW", 16)
    plant.write("LANE_EN", 0x5)
    plant.write("CTRL", 0x03)
    released = plant.loop.time
    sample = await plant.run(COLD_START_CYCLES, until=lambda s: s.locked)
    problems = []
    if sample is None or not sample.locked:
        record("registers", False, f"no lock with W = 256 ({sample.state})")
    await plant.run(300)
    read = {name: await plant.read(name) for name in ("CTRL", "BAND", "LANE_EN", "WINDOW", "STATUS", "STATE",
                                                      "COUNT_LO", "COUNT_HI")}
    count = read["COUNT_LO"] | read["COUNT_HI"] << 8
    last = plant.samples[-1]
    expected = {"CTRL": 0x03, "BAND": last.band, "LANE_EN": 0x5, "WINDOW": 16, "STATUS": 0x01}
    problems += [f"{name} reads 0x{read[name]:02x}, expected 0x{value:02x}" for name, value in expected.items()
                 if read[name] != value]
    if read["STATE"] & 0x0F != 6:
        problems.append(f"STATE reads 0x{read['STATE']:02x}, not LOCKED")
    if abs(count - 256) > 1:
        problems.append(f"COUNT reads {count}, expected 256 within one")
    if last.lane_en != 0x5:
        problems.append(f"lane_en is 0x{last.lane_en:x} in LOCKED")

    # Clamp an out-of-range window and clear nothing with a zero write to STATUS
    plant.write("WINDOW", 200)
    plant.write("STATUS", 0x00)
    await plant.run(8)
    window = await plant.read("WINDOW")
    if window != 128:
        problems.append(f"WINDOW written 200 reads {window}, expected the 128 limit")
    record("registers", not problems, "; ".join(problems) if problems else
           f"locked at {(sample.time_s - released) * 1e6:.1f} us with W = 256, COUNT {count}, "
           f"every register read back")
