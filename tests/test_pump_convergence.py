# Tests of the pump bench's choice of convergence setting

import sys
from pathlib import Path

import pytest

from lisle import spice

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402


def fake_runs(monkeypatch, clean_from):
    """Make every run before the given attempt fall back on the transient operating point."""
    calls = []

    def run_timed(deck, workdir, name, priority=0):
        calls.append(deck)
        log = "Note: Transient op started" if len(calls) <= clean_from else "Initial Transient Solution"
        return log, 0.0, 0.0

    monkeypatch.setattr(spice, "run_timed", run_timed)
    return calls


def test_first_clean_setting_is_kept(monkeypatch, tmp_path):
    print("operating point: third setting runs clean")
    calls = fake_runs(monkeypatch, 2)
    setting = pump.operating_point(lambda value: f"deck {value}", tmp_path, "probe")
    assert setting == pump.TRANSIENT_SETTINGS[2]
    assert calls == [f"deck {value}" for value in pump.TRANSIENT_SETTINGS[:3]]


def test_clean_first_run_keeps_the_default(monkeypatch, tmp_path):
    print("operating point: first run clean")
    fake_runs(monkeypatch, 0)
    assert pump.operating_point(lambda value: f"deck {value}", tmp_path, "probe") == ""


def test_fallback_everywhere_fails(monkeypatch, tmp_path):
    print("operating point: every setting falls back")
    fake_runs(monkeypatch, len(pump.TRANSIENT_SETTINGS))
    with pytest.raises(spice.SimulationError):
        pump.operating_point(lambda value: f"deck {value}", tmp_path, "probe")
