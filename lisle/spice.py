# ngspice runs for the benches

import os
import resource
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath {kit}/libs.tech/ngspice/models {kit}/libs.ref/sg13g2_stdcell/spice )
osdi '{kit}/libs.tech/ngspice/osdi/psp103.osdi'
osdi '{kit}/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '{kit}/libs.tech/ngspice/osdi/mosvar.osdi'
"""

STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


class _Slots:
    """At most a set number of ngspice processes at once, the highest priority served first."""

    def __init__(self):
        self.condition = threading.Condition()
        self.limit = None
        self.busy = 0
        self.waiting = []

    def acquire(self, priority):
        with self.condition:
            ticket = (-priority, time.monotonic(), threading.get_ident())
            self.waiting.append(ticket)
            while self.limit is not None and (self.busy >= self.limit or min(self.waiting) != ticket):
                self.condition.wait()
            self.waiting.remove(ticket)
            self.busy += 1
            self.condition.notify_all()

    def release(self):
        with self.condition:
            self.busy -= 1
            self.condition.notify_all()


_slots = _Slots()

# Name, wall and CPU seconds of every run in this process
history = []


def limit_processes(count):
    """Run no more than count ngspice processes at once from this Python process."""
    if count < 1:
        raise ValueError(f"need at least one process, not {count}")
    with _slots.condition:
        _slots.limit = count
        _slots.condition.notify_all()


def environment():
    """Header and cell netlist paths, from signoff or from a hand run."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        raise SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set "
                              "(signoff run, or python3 -m lisle.hand)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing {path}")
    return Path(header), Path(netlist), Path(workdir)


def include_lines(*extra):
    """The .include lines that every transistor deck starts with."""
    header, netlist, _ = environment()
    lines = [f".include {header}", f".include {netlist}", f".include {STDCELLS}"]
    lines += [f".include {ROOT / path}" for path in extra]
    return "\n".join(lines)


def write_spiceinit(workdir):
    """Place the run folder's .spiceinit without ever leaving it half written.

    Parallel runs share a folder, and an ngspice that starts while another thread rewrites the file
    reads it empty and loses the PDK's models, so the file is replaced in one rename.
    """
    text = SPICEINIT.format(kit=f"{PDK_ROOT}/ihp-sg13g2")
    target = workdir / ".spiceinit"
    if target.is_file() and target.read_text() == text:
        return
    staging = workdir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    staging.write_text(text)
    os.replace(staging, target)


def run(deck, workdir, name, timeout=3600):
    """Run one deck in batch mode; fail on any ngspice error."""
    return run_timed(deck, workdir, name, timeout)[0]


def run_timed(deck, workdir, name, timeout=3600, priority=0):
    """Run one deck like run() and return its log with the run's wall and CPU seconds.

    Under limit_processes() a run waits for a free slot, and higher priorities go first.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    _slots.acquire(priority)
    started = time.time()
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                                       stderr=subprocess.STDOUT, env=env)

            # Reap the child here, because only wait4 gives the CPU time of this one run while
            # other threads run their own decks
            watchdog = threading.Timer(timeout, process.kill)
            watchdog.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                watchdog.cancel()
            process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        _slots.release()
    wall = time.time() - started
    cpu = usage.ru_utime + usage.ru_stime
    history.append((name, wall, cpu))
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line or "timestep too small" in line.lower()
           or "no such vector" in line.lower() or "could not find" in line.lower()]
    if wall >= timeout:
        bad.insert(0, f"stopped after {timeout} s")
    if process.returncode != 0 or bad:
        raise SimulationError(f"{deck_path}: ngspice failed (exit {process.returncode}): "
                              + "; ".join(bad[:3]))
    return text, wall, cpu


FALLBACK = "Transient op started"


def transient_fallback(log):
    """For run_retried's refuse: the reason to repeat a run whose operating point came from ngspice's
    transient fallback, which ignores .ic and may leave a node far from its start."""
    return "operating point only from the transient fallback" if FALLBACK in log else None


def run_retried(deck, workdir, name, settings, bench, retry=None, refuse=None, timeout=3600, priority=0):
    """Run a deck once for each setting in turn until one runs clean.

    deck(setting) gives the deck's text. A failed attempt's log is kept as NAME.attemptN.log and named
    in the bench's output rather than echoed, so no error of an attempt that was repeated reaches the
    bench's output. refuse(log) may name a reason to treat a clean run as failed, and retry(error)
    may refuse a repeat; the last setting's failure is raised.
    """
    workdir = Path(workdir)
    for attempt, setting in enumerate(settings):
        try:
            log, wall, cpu = run_timed(deck(setting), workdir, name, timeout, priority)
            reason = refuse(log) if refuse is not None else None
            if reason:
                raise SimulationError(f"{workdir / name}.sp: {reason}")
            return log, wall, cpu
        except SimulationError as error:
            if attempt == len(settings) - 1:
                raise SimulationError(f"{name}: failed with every setting ({len(settings)}): {error}") from None
            if retry is not None and not retry(error):
                raise

            kept = workdir / f"{name}.attempt{attempt}.log"
            if (workdir / f"{name}.log").is_file():
                (workdir / f"{name}.log").replace(kept)
            print(f"{bench}: {name} failed with setting {attempt} (log in {kept.name}), "
                  f"again with {settings[attempt + 1]!r}", flush=True)


def read_table(path, names):
    """Read a wrdata file written with 'set wr_singlescale' and 'set wr_vecnames'."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no output table {path}")
    with open(path) as handle:
        head = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path} is empty")
    columns = {}
    for name in names:
        key = name.lower()
        matches = [i for i, h in enumerate(head) if h.lower() == key]
        if not matches:
            raise SimulationError(f"{path} has no column {name} (has {head})")
        columns[name] = data[:, matches[0]]
    return columns


def timed(bench, function):
    """Run a bench's main function and print its wall and CPU time."""
    started = time.time()
    try:
        return function()
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{bench}: time wall {time.time() - started:.0f} s, "
              f"cpu {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
