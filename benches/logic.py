#!/usr/bin/env python3
# Logic bench: reset test and cases around the sampled model

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/pll_ctrl.sv"
TESTS = ROOT / "tests/logic"
LOCK_ERROR_LIMIT_S = 20e-12

CASES = ["cold_start_tt", "cold_start_ss_hot", "cold_start_ff_cold", "beyond_reach", "beyond_reach_window",
         "drift_after_lock",
         "vco_dead_power_up", "vco_stopped_locked", "divider_free_run_power_up", "divider_free_run_locked",
         "divider_free_run_tt_245", "divider_free_run_tt_250", "divider_free_run_tt_255",
         "divider_free_run_ff_cold_255",
         "ref_stopped_mid_window", "ref_restart_phases",
         "warm_up_ff_cold", "carry_ff_cold", "search_fail_bank_fast", "search_fail_bank_slow",
         "search_fail_reach_fast", "search_fail_reach_slow", "flat_bank_reach_fast", "flat_bank_reach_slow",
         "registers", "vco_stopped_locked_manual", "divider_free_run_tt_255_w2048"]

# Cases that the logic does not pass yet, kept as listed misses of this bench (failure note: free-running
# divider inside the bank's range near 255 MHz). They test the logic's own reaction, which no plant changes.
LOGIC_ONLY = ["vco_stopped_locked_manual", "divider_free_run_tt_255_w2048"]

# The model bench runs the cases on the plant that it measured at its corner, one cold start among them
MODEL_COLD_START = "cold_start_measured"
MODEL_CASES = [MODEL_COLD_START] + [name for name in CASES if not name.startswith("cold_start_")
                                    and name not in LOGIC_ONLY]


class BenchFailure(RuntimeError):
    pass


def workdir_default():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")


def need(tool):
    if shutil.which(tool) is None:
        raise BenchFailure(f"{tool} not found")


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, flags=re.M)
    if len(found) != 1:
        raise BenchFailure(f"reset test printed {len(found)} lines of {name}")
    return int(found[0])


def reset_test(workdir):
    """Icarus reset test: unknown output bits after reset, and wrong reset values."""
    need("iverilog")
    need("vvp")
    image = workdir / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(TESTS / "reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchFailure(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (workdir / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchFailure(f"vvp failed with exit {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith("reset_tb:"):
            print(f"logic: {line}", flush=True)
    return figure(run.stdout, "reset_unknowns"), figure(run.stdout, "reset_value_errors")


def runner(workdir):
    from cocotb_tools.runner import get_runner

    need("iverilog")
    simulator = get_runner("icarus")
    simulator.build(sources=[RTL], hdl_toplevel="pll_ctrl", build_dir=workdir / "sim_build",
                    timescale=("1ns", "1ps"), log_file=workdir / "build.log")
    return simulator


def run_cases(workdir, cases, extra_env=None):
    """Run cocotb cases; returns the records they wrote, by name."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / "cases.jsonl"
    results.unlink(missing_ok=True)
    (workdir / "results.xml").unlink(missing_ok=True)
    simulator = runner(workdir)
    env = {"LOGIC_RESULTS": str(results), "PYTHONPATH": os.pathsep.join([str(TESTS), str(ROOT)])}
    env.update(extra_env or {})
    simulator.test(test_module="cases", hdl_toplevel="pll_ctrl", testcase=cases, test_dir=TESTS,
                   build_dir=workdir / "sim_build", extra_env=env, results_xml=str(workdir / "results.xml"),
                   log_file=workdir / "cases.log", seed=1)
    # A simulator that died leaves cases out of its results, and that is a crash, not a miss
    xml = workdir / "results.xml"
    finished = set(re.findall(r'<testcase[^>]*\bname="([^"]+)"', xml.read_text())) if xml.is_file() else set()
    if not set(cases) <= finished:
        raise BenchFailure(f"the simulation ended before {sorted(set(cases) - finished)} ran "
                           f"(see {workdir / 'cases.log'})")
    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            entry = json.loads(line)
            records[entry["case"]] = entry
    return records


def main():
    started = time.time()
    workdir = workdir_default()
    workdir.mkdir(parents=True, exist_ok=True)
    print(f"logic: work folder {workdir}", flush=True)

    print("logic: reset test in Icarus", flush=True)
    unknowns, value_errors = reset_test(workdir)
    misses = []
    if value_errors:
        misses.append(("reset_values", f"{value_errors} checks found wrong reset values"))

    print(f"logic: {len(CASES)} cases around the sampled model", flush=True)
    for name in CASES:
        entry = run_cases(workdir / name, [name]).get(name)
        if entry is None:
            misses.append((name, f"no result recorded (see {workdir / name / 'cases.log'})"))
            print(f"logic: {name}: no result", flush=True)
            continue
        print(f"logic: {name}: {'pass' if entry['passed'] else 'miss'}: {entry['detail']}", flush=True)
        if not entry["passed"]:
            misses.append((name, entry["detail"]))

    for name, detail in misses:
        print(f"logic: listed miss: {name}: {detail}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: time wall {time.time() - started:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s, "
          "ngspice runs 0", flush=True)
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {len(misses)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
