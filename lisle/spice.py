# ngspice runs for the benches

import fcntl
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


class ConvergenceError(SimulationError):
    """A run whose log shows that ngspice found no operating point or lost its time step: the only end of a
    run that another convergence setting may mend."""


# Lines of an ngspice log that end a run for want of convergence. Stepping warnings alone are not among
# them, because another method may still find the operating point.
CONVERGENCE_FAILURES = ("timestep too small", "operating point could not", "transient op failed",
                        "iteration limit reached")


def slot_folder():
    """Where the lock files of the ngspice pool live: one pool for every bench and corner of a check.

    The Makefile names the folder, so that the faults' copies of the project share the main check's pool.
    """
    return Path(os.environ.get("LISLE_SLOT_DIR") or ROOT / "build" / "slots")


def slot_count():
    """Slots in the pool: the cores this process may use, unless LISLE_SLOT_COUNT sets fewer."""
    cores = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    asked = os.environ.get("LISLE_SLOT_COUNT")
    return max(1, min(cores, int(asked))) if asked else max(1, cores)


class _Pool:
    """At most slot_count() ngspice processes at once over every process that shares the slot folder.

    Slot N is the lock file slot.N, held with flock for the length of one run, so a run that dies frees its
    slot. A waiting run holds a ticket file named by its priority and the time it asked; it may take a free
    slot only while fewer live tickets stand ahead of it than there are free slots, so the highest priority
    goes first and equal priorities go in turn. The pool only schedules: no run reads another's results.
    """

    POLL = 0.2

    def acquire(self, priority):
        folder = slot_folder()
        queue = folder / "queue"
        queue.mkdir(parents=True, exist_ok=True)
        count = slot_count()
        # Higher priority sorts first; the time breaks ties in the order of asking
        name = f"{999999 - int(priority):06d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        ticket = queue / name
        # Locked before it takes its name, so no other run finds it unlocked and takes it for a dead one's
        staging = queue / f".{name}"
        held = os.open(staging, os.O_CREAT | os.O_RDWR, 0o644)
        fcntl.flock(held, fcntl.LOCK_EX)
        os.replace(staging, ticket)
        try:
            while True:
                ahead = self._ahead(queue, ticket)
                free = []
                for number in range(count):
                    handle = os.open(folder / f"slot.{number}", os.O_CREAT | os.O_RDWR, 0o644)
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        os.close(handle)
                        continue
                    free.append(handle)
                    if len(free) > ahead:
                        break
                if len(free) > ahead:
                    taken = free.pop()
                    for handle in free:
                        os.close(handle)
                    return taken
                for handle in free:
                    os.close(handle)
                time.sleep(self.POLL)
        finally:
            ticket.unlink(missing_ok=True)
            os.close(held)

    @staticmethod
    def _ahead(queue, ticket):
        """Live tickets ahead of this one; a ticket whose owner died holds no lock and is removed."""
        ahead = 0
        for other in sorted(queue.iterdir()):
            if other.name.startswith("."):
                continue
            if other.name >= ticket.name:
                break
            try:
                handle = os.open(other, os.O_RDWR)
            except FileNotFoundError:
                continue
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                ahead += 1
            else:
                other.unlink(missing_ok=True)
            finally:
                os.close(handle)
        return ahead

    @staticmethod
    def release(handle):
        os.close(handle)


_pool = _Pool()

# Priorities in the pool. The whole check is set by its longest chain, the loop bench at typical up to its
# 40-cycle run, so that chain goes first; then long runs before short ones.
CRITICAL = 100
LONG = 50
SHORT = 0

# Priorities by run folder and deck name (None for every deck of the folder)
_raised = {}


def prioritise(workdir, priority, names=(None,)):
    """Give the named decks in workdir at least this priority, for runs that another bench's code builds."""
    for name in names:
        _raised[(Path(workdir).resolve(), name)] = priority


def priority_of(workdir, name, priority):
    folder = Path(workdir).resolve()
    return max(priority, _raised.get((folder, name), _raised.get((folder, None), priority)))

# Name, wall and CPU seconds of every run in this process
history = []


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


def run(deck, workdir, name, priority=0):
    """Run one deck in batch mode; fail on any ngspice error."""
    return run_timed(deck, workdir, name, priority)[0]


def failure(text, returncode):
    """The error to raise for a finished run, or None for a clean one.

    A run ends by itself at the end of its simulated time, and no wall-clock limit stops it. A log that shows a
    failure to converge gives a ConvergenceError, even where the deck's later commands then fail for want of
    the run's vectors. Any other end (an error line, a crash, a kill) gives a SimulationError, which no retry
    repeats.
    """
    lines = text.splitlines()
    bad = [line for line in lines
           if line.lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line or "timestep too small" in line.lower()
           or "no such vector" in line.lower() or "could not find" in line.lower()]
    if returncode == 0 and not bad:
        return None
    converging = [line for line in lines if any(key in line.lower() for key in CONVERGENCE_FAILURES)]
    kind = ConvergenceError if converging and returncode >= 0 else SimulationError
    ended = f"killed by signal {-returncode}" if returncode < 0 else f"exit {returncode}"
    shown = converging if kind is ConvergenceError else (bad or ["no error line"])
    return kind, f"ngspice failed ({ended}): " + "; ".join(shown[:3])


def run_timed(deck, workdir, name, priority=0):
    """Run one deck like run() and return its log with the run's wall and CPU seconds.

    The run first takes a slot of the pool shared by every bench of the check; higher priorities go first.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = workdir / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    slot = _pool.acquire(priority_of(workdir, name, priority))
    started = time.time()
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                                       stderr=subprocess.STDOUT, env=env)
            # Reap the child here, because only wait4 gives the CPU time of this one run while
            # other threads run their own decks
            _, status, usage = os.wait4(process.pid, 0)
            returncode = os.waitstatus_to_exitcode(status)
    finally:
        _pool.release(slot)
    wall = time.time() - started
    cpu = usage.ru_utime + usage.ru_stime
    history.append((f"{workdir.name}/{name}", wall, cpu))
    text = log_path.read_text(errors="replace")
    found = failure(text, returncode)
    if found:
        kind, message = found
        raise kind(f"{deck_path}: {message}")
    return text, wall, cpu


FALLBACK = "Transient op started"


def transient_fallback(log):
    """For run_retried's refuse: the reason to repeat a run whose operating point came from ngspice's
    transient fallback, which ignores .ic and may leave a node far from its start. A failed DC operating
    point is a convergence failure, so the repeat is one."""
    return "operating point only from the transient fallback" if FALLBACK in log else None


def run_retried(deck, workdir, name, settings, bench, refuse=None, priority=0):
    """Run a deck once for each convergence setting in turn until one runs clean.

    deck(setting) gives the deck's text. Only a run whose log shows a failure to converge (ConvergenceError),
    or that refuse(log) refuses for its operating point, is repeated with the next setting; any other failure
    is raised at once, naming the run's log. A repeated attempt's log is kept as NAME.attemptN.log and named
    in the bench's output rather than echoed, so no error of an attempt that was repeated reaches the bench's
    output. The last setting's failure is raised.
    """
    workdir = Path(workdir)
    for attempt, setting in enumerate(settings):
        try:
            log, wall, cpu = run_timed(deck(setting), workdir, name, priority)
            reason = refuse(log) if refuse is not None else None
            if reason:
                raise ConvergenceError(f"{workdir / name}.sp: {reason}")
            return log, wall, cpu
        except ConvergenceError as error:
            if attempt == len(settings) - 1:
                raise SimulationError(f"{name}: failed to converge with every setting ({len(settings)}): "
                                      f"{error}") from None
            kept = workdir / f"{name}.attempt{attempt}.log"
            if (workdir / f"{name}.log").is_file():
                (workdir / f"{name}.log").replace(kept)
            print(f"{bench}: {name} failed to converge with setting {attempt} (log in {kept.name}), "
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
    """Run a bench's main function and print its wall time, the CPU time of its child processes and the
    number of ngspice runs; .ci/run adds up the CPU lines of every bench run of the check."""
    started = time.time()
    try:
        return function()
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        for name, wall, cpu in sorted(history, key=lambda run: -run[2]):
            print(f"{bench}: run {name} wall {wall:.0f} s, cpu {cpu:.0f} s", flush=True)
        print(f"{bench}: time wall {time.time() - started:.0f} s, "
              f"cpu {usage.ru_utime + usage.ru_stime:.0f} s, ngspice runs {len(history)}", flush=True)
