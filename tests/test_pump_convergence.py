# Tests of the pump bench's choice of convergence setting

import sys
from pathlib import Path

import numpy as np
import pytest

from lisle import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402

FALLBACK = "Note: Transient op started\nstart refused 0.5914\n"
CLEAN = "Initial Transient Solution\n"


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """Fake ngspice runs for transient(): the first runs fall back, the later ones write a table."""
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    state = {"decks": [], "primers": 0, "logs": []}

    def swept_primer(workdir, name, title, front_text, pump_text, start):
        state["primers"] += 1
        return f".nodeset v(primed)={start}"

    def run_timed(deck, workdir, name, priority=0):
        state["decks"].append(deck)
        log = state["logs"].pop(0) if state["logs"] else CLEAN
        if log == CLEAN:
            signals = ["time"] + [f"v({s})" for s in ("vctrl", "xlpf.zero", "up", "dn", "ref", "fb", "outp",
                                                      "outn", "xpfd.errd")] + ["i(vsense)", "i(vwsense)"]
            rows = np.zeros((3, len(signals)))
            rows[:, 0] = [0.0, 1e-12, 2e-12]
            np.savetxt(tmp_path / f"{name}.txt", rows, header=" ".join(signals), comments="")
        return log, 0.0, 0.0

    monkeypatch.setattr(pump, "swept_primer", swept_primer)
    monkeypatch.setattr(spice, "run_timed", run_timed)
    return state, tmp_path


def run(tmp_path, name="probe"):
    return pump.transient(pump.Primers(tmp_path), 1.2, name, "test run", "0", "0", 4e-12, 0.7, vco_on=False)


def test_primed_setting_goes_first_and_runs_once(bench):
    print("transient: the primed setting runs clean, one run in all")
    state, tmp_path = bench
    run(tmp_path)
    assert len(state["decks"]) == 1
    assert ".nodeset v(primed)=0.7" in state["decks"][0]
    assert "stop after 2" in state["decks"][0] and "resume" in state["decks"][0]
    assert state["primers"] == 1


def test_fallback_moves_to_the_next_setting(bench):
    print("transient: two fallbacks, then the second setting of the list")
    state, tmp_path = bench
    state["logs"] = [FALLBACK, FALLBACK]
    run(tmp_path)
    assert len(state["decks"]) == 3
    assert pump.CONVERGENCE[1] in state["decks"][2]
    assert ".nodeset v(primed)" not in state["decks"][2]


def test_runs_at_one_level_share_a_primer(bench):
    print("transient: two runs at the same start share one held sweep")
    state, tmp_path = bench
    primers = pump.Primers(tmp_path)
    for name in ("first", "second"):
        pump.transient(primers, 1.2, name, "test run", "0", "0", 4e-12, 0.7, vco_on=False)
    assert state["primers"] == 1
    pump.transient(primers, 1.2, "third", "test run", "0", "0", 4e-12, 0.65, vco_on=False)
    assert state["primers"] == 2


def test_fallback_everywhere_fails(bench):
    print("transient: every setting falls back")
    state, tmp_path = bench
    state["logs"] = [FALLBACK] * len(pump.TRANSIENT_SETTINGS)
    with pytest.raises(spice.SimulationError):
        run(tmp_path)
    assert len(state["decks"]) == len(pump.TRANSIENT_SETTINGS)


def test_refused_start_without_fallback_fails_at_once(bench):
    print("transient: a start away from the .ic with a clean operating point is no convergence failure")
    state, tmp_path = bench
    state["logs"] = ["start refused 0.5914\n"]
    with pytest.raises(spice.SimulationError, match="starts at 0.5914"):
        run(tmp_path)
    assert len(state["decks"]) == 1


def held_and_running(bench):
    """Decks of a run with the VCO off and of one with it running, in that order."""
    state, tmp_path = bench
    run(tmp_path)
    pump.transient(pump.Primers(tmp_path), 1.2, "running", "test run", "0", "0", 4e-12, 0.72, vco_on=True)
    return state["decks"]


def test_switch_holds_the_start_and_the_tank_keeps_its_kick(bench):
    print("transient: VCTRL held by a released switch, no .ic on VCTRL, the tank's .ic only with the VCO on")
    held, running = held_and_running(bench)
    for deck, start in ((held, "0.700000"), (running, "0.720000")):
        assert f"vstart held 0 {start}" in deck
        assert "sstart held vctrl release 0 release_switch" in deck
        assert "v(vctrl)=" not in deck
    assert ".ic" not in held
    assert ".ic v(outp)=0.05 v(outn)=-0.05" in running


def test_transients_take_klu(bench):
    print("transient: KLU in both kinds of deck, the tail's enable high with the VCO off")
    held, running = held_and_running(bench)
    assert ".options method=trap klu" in held and ".options method=trap klu" in running
    assert "vvcoen vco_en_src 0 1.2" in held
    assert "vvcoen vco_en_src 0 0.0" in running


SWEEP_FAILED = """Warning: source stepping failed

Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!

doAnalyses: Too many iterations without convergence

dc simulation(s) aborted
Error: no such vector v(vctrl)
"""


def test_sweeps_stop_at_a_failed_operating_point():
    print("sweeps: no transient fallback, and a stopped sweep is a convergence failure")
    for deck in (pump.ICP_DECK, pump.PRIMER_DECK):
        assert "optran 1 1 1 0 0 0" in deck and "1f 1f" not in deck
    kind, message = spice.failure(SWEEP_FAILED, 0)
    assert kind is spice.ConvergenceError
    assert "operating point could not" in message
