# Repeated ngspice runs

import pytest

from lisle import spice

DECK = """\
retry test
{include}
v1 a 0 1.2
r1 a b 1k
r2 b 0 {value}
.control
op
print v(b)
.endc
.end
"""


# An empty setting includes a file that is not there, which ngspice refuses
def deck(value):
    include = "" if value else ".include nonexistent.spice"
    return DECK.format(include=include, value=value or "1k")


def test_second_setting_runs_and_first_log_is_kept(tmp_path):
    # A resistor of no value is an ngspice error; the second setting is clean
    log, _, _ = spice.run_retried(deck, tmp_path, "divider", ("", "1k"), "test")
    assert "v(b) = 6.000000e-01" in log
    kept = (tmp_path / "divider.attempt0.log").read_text()
    assert "error" in kept.lower()


def test_every_setting_failing_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="every setting"):
        spice.run_retried(deck, tmp_path, "divider", ("", ""), "test")


def test_refused_run_is_repeated(tmp_path):
    def refuse(log):
        return "too high" if "6.000000e-01" in log else None

    log, _, _ = spice.run_retried(deck, tmp_path, "divider", ("1k", "3k"), "test", refuse=refuse)
    assert "v(b) = 9.000000e-01" in log
    assert (tmp_path / "divider.attempt0.log").is_file()


def test_retry_can_stop_the_repeat(tmp_path):
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_retried(deck, tmp_path, "divider", ("", "1k"), "test", retry=lambda error: False)
    assert "every setting" not in str(caught.value)
    assert not (tmp_path / "divider.attempt0.log").exists()
