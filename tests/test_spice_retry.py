# Repeated ngspice runs: only a logged failure to converge is repeated, and the ngspice pool

import threading
import time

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

# Log lines of ngspice 45 as they stand in the benches' kept attempt logs
TIMESTEP = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: cause unrecorded."
NO_POINT = "Error: The operating point could not be simulated successfully."
MEASURE = "Error: measure  tper  (TRIG/TARG) : failed!"


@pytest.fixture(autouse=True)
def own_pool(tmp_path, monkeypatch):
    monkeypatch.setenv("LISLE_SLOT_DIR", str(tmp_path / "slots"))


# An empty setting includes a file that is not there, which ngspice refuses: no convergence failure
def deck(value):
    include = "" if value else ".include nonexistent.spice"
    return DECK.format(include=include, value=value or "1k")


def test_clean_run_reads_its_output(tmp_path):
    log, _, _ = spice.run_retried(deck, tmp_path, "divider", ("1k",), "test")
    assert "v(b) = 6.000000e-01" in log


def test_an_error_that_is_no_convergence_failure_is_not_repeated(tmp_path, capsys):
    with pytest.raises(spice.SimulationError) as caught:
        spice.run_retried(deck, tmp_path, "divider", ("", "1k"), "test")
    assert not isinstance(caught.value, spice.ConvergenceError)
    assert "divider.sp" in str(caught.value)
    assert not (tmp_path / "divider.attempt0.log").exists()
    assert "again with" not in capsys.readouterr().out


def test_a_convergence_failure_is_repeated_and_its_log_kept(tmp_path, monkeypatch):
    calls = []
    real = spice.run_timed

    def first_fails(text, workdir, name, priority=0):
        calls.append(text)
        if len(calls) == 1:
            (workdir / f"{name}.log").write_text(TIMESTEP)
            raise spice.ConvergenceError(f"{name}: ngspice failed (exit 1): {TIMESTEP}")
        return real(text, workdir, name, priority)

    monkeypatch.setattr(spice, "run_timed", first_fails)
    log, _, _ = spice.run_retried(deck, tmp_path, "divider", ("1k", "3k"), "test")
    assert "v(b) = 9.000000e-01" in log
    assert "Timestep too small" in (tmp_path / "divider.attempt0.log").read_text()


def test_every_setting_failing_to_converge_raises(tmp_path, monkeypatch):
    def never(text, workdir, name, priority=0):
        raise spice.ConvergenceError(NO_POINT)

    monkeypatch.setattr(spice, "run_timed", never)
    with pytest.raises(spice.SimulationError, match="every setting"):
        spice.run_retried(deck, tmp_path, "divider", ("1k", "3k"), "test")


def test_refused_operating_point_is_repeated(tmp_path):
    def refuse(log):
        return "too high" if "6.000000e-01" in log else None

    log, _, _ = spice.run_retried(deck, tmp_path, "divider", ("1k", "3k"), "test", refuse=refuse)
    assert "v(b) = 9.000000e-01" in log
    assert (tmp_path / "divider.attempt0.log").is_file()


@pytest.mark.parametrize("text, code, kind", [
    (f"Circuit: x\n{TIMESTEP}\nsimulation(s) aborted\n", 1, spice.ConvergenceError),
    (f"Warning: gmin stepping failed\nWarning: source stepping failed\n{NO_POINT}\n", 1, spice.ConvergenceError),
    (f"{MEASURE}\n", 1, spice.SimulationError),
    (f"Warning: gmin stepping failed\n{MEASURE}\n", 1, spice.SimulationError),
    (f"{NO_POINT}\nError: no such vector time\nError: incomplete or empty netlist\n", 1, spice.ConvergenceError),
    ("Circuit: x\n", -9, spice.SimulationError),
    ("Circuit: x\n", 1, spice.SimulationError),
    ("Error: no such vector v(out)\n", 0, spice.SimulationError),
])
def test_failure_kinds(text, code, kind):
    found = spice.failure(text, code)
    assert found is not None and found[0] is kind


def test_a_killed_run_is_never_a_convergence_failure():
    kind, message = spice.failure(f"{TIMESTEP}\n", -9)
    assert kind is spice.SimulationError and "killed by signal 9" in message


def test_clean_log_is_no_failure():
    assert spice.failure("Circuit: x\nNo. of Data Rows : 3\n", 0) is None


def test_pool_holds_its_count_and_serves_priority_first(tmp_path, monkeypatch):
    monkeypatch.setenv("LISLE_SLOT_COUNT", "1")
    pool = spice._Pool()
    first = pool.acquire(0)
    order, running, most = [], [0], [0]
    lock = threading.Lock()

    def worker(priority):
        handle = pool.acquire(priority)
        with lock:
            order.append(priority)
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        pool.release(handle)

    threads = [threading.Thread(target=worker, args=(priority,)) for priority in (1, 5, 3)]
    for thread in threads:
        thread.start()
        time.sleep(0.05)
    pool.release(first)
    for thread in threads:
        thread.join()
    assert most[0] == 1
    assert order == [5, 3, 1]
    assert not any(path for path in (tmp_path / "slots" / "queue").iterdir())


def test_pool_drops_a_dead_ticket(tmp_path, monkeypatch):
    monkeypatch.setenv("LISLE_SLOT_COUNT", "1")
    queue = tmp_path / "slots" / "queue"
    queue.mkdir(parents=True)
    (queue / "000000-00000000000000000001-1-1").write_text("")
    handle = spice._Pool().acquire(0)
    spice._Pool.release(handle)
    assert list(queue.iterdir()) == []
