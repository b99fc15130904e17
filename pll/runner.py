"""The ngspice runner that every bench shares, and the pool of run slots that keeps the project's ngspice
processes at one a core across every bench that runs at once."""

import contextlib
import fcntl
import os
import shutil
import subprocess
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"


class RunError(RuntimeError):
    pass


# Run slots. signoff hands each bench one core, and a bench runs several ngspice processes in threads, so
# that the sign-off ran two to three of them a core and a chain of runs (the loop bench's) waited its turn at
# every step. Every ngspice run of the project's benches first takes a slot of build/ngspice_slots: at most
# one run a core holds one, and a waiting run takes the first free slot in order of its class, then of its
# arrival, except that class 1 keeps CLASS_1_SLOTS of the slots while it has runs waiting: signoff starts a
# bench's time-out when it starts the bench, and in the clean-clone CI run of 6f8c648, where class 0 went
# first everywhere, the oscillator bench took 4196 s of its 4500 s. Each slot and each waiting place is a
# file locked by its owner, so that the places of a killed bench are found free and removed. What the slots
# gave in that run is in the design notes (run slots for the sign-off's ngspice runs).
SLOTS = ROOT / "build/ngspice_slots"
SLOT_POLL_S = 0.2
CLASS_1_SLOTS = 3
# class 0 runs go first: the loop bench's, whose runs follow one another in the sign-off's longest chain; class 1
# is the rest
_slot_class = {"value": 1}


def set_slot_class(value):
    """Class of this process's ngspice runs in the slot queue: 0 for the loop bench's chain, 1 otherwise."""
    _slot_class["value"] = int(value)


def slot_count():
    return len(os.sched_getaffinity(0))


@contextlib.contextmanager
def _pool_mutex():
    with open(SLOTS / ".mutex", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _live_places():
    """(running, waiting) place names, waiting in queue order; places whose owner is gone are removed.
    Called under the pool's mutex."""
    running, waiting = [], []
    for path in SLOTS.iterdir():
        if path.name.startswith("."):
            continue
        try:
            probe = os.open(path, os.O_RDWR)
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(probe, fcntl.LOCK_EX | fcntl.LOCK_NB)
            path.unlink(missing_ok=True)          # nobody holds it: its owner has ended
            continue
        except BlockingIOError:
            pass
        finally:
            os.close(probe)
        (running if path.name.startswith("run-") else waiting).append(path.name)
    return running, sorted(waiting)


def _next_in_line(running, waiting):
    """The waiting place that takes the next free slot, or None while every slot is held."""
    if len(running) >= slot_count() or not waiting:
        return None
    first_of_1 = next((name for name in waiting if name.startswith("wait-1-")), None)
    held_by_1 = sum(name.startswith("run-1-") for name in running)
    if first_of_1 and held_by_1 < min(CLASS_1_SLOTS, slot_count()):
        return first_of_1
    return waiting[0]


@contextlib.contextmanager
def run_slot():
    """Hold one of the machine's ngspice slots for the body."""
    SLOTS.mkdir(parents=True, exist_ok=True)
    tag = f"{_slot_class['value']}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    place = SLOTS / f"wait-{tag}"
    with _pool_mutex():
        handle = os.open(place, os.O_CREAT | os.O_RDWR)
        fcntl.flock(handle, fcntl.LOCK_EX)
    try:
        while True:
            with _pool_mutex():
                running, waiting = _live_places()
                if _next_in_line(running, waiting) == place.name:
                    taken = SLOTS / f"run-{tag}"
                    os.rename(place, taken)
                    place = taken
                    break
            time.sleep(SLOT_POLL_S)
        yield
    finally:
        with _pool_mutex():
            place.unlink(missing_ok=True)
            os.close(handle)


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


class Clock:
    """CPU seconds of the child processes and wall seconds since the bench started."""

    def __init__(self):
        self.cpu_start = child_cpu()
        self.wall_start = time.time()

    def figures(self, prefix=""):
        return {f"{prefix}cpu_s": child_cpu() - self.cpu_start, f"{prefix}wall_s": time.time() - self.wall_start}


# ngspice recovers from a singular matrix by gmin stepping and only warns, so it is not listed; a run that
# does not recover stops with one of these, and every reader checks that its trace reaches the stop
ABORTS = ("simulation interrupted", "aborted", "timestep too small", "doanalyses",
          "too many iterations", "fatal", "cannot open shared library")


def without_requested_stop(text):
    """The messages with the lines that a deck's own breakpoint (stop when) prints as it ends the run left out:
    the analysis's report of the pause, which with XSPICE devices in the deck reads 'too many iterations
    without convergence', and 'run simulation interrupted', each within four lines of 'condition met'. Any
    other message stays."""
    lines = text.split("\n")
    dropped = set()
    for index, line in enumerate(lines):
        if "condition met: stop" in line.lower():
            for following in range(index + 1, min(index + 5, len(lines))):
                words = lines[following].strip().lower()
                if words.startswith("doanalyses:") or words == "run simulation interrupted":
                    dropped.add(following)
    return "\n".join(line for index, line in enumerate(lines) if index not in dropped)


def run_deck(folder, deck, name):
    """Run a deck that already lies in folder; return its own CPU seconds and the text of its messages.

    The CPU time is the child's own (wait4), so that runs side by side in threads do not count each other.
    A non-zero exit, an abort message or an error line raises RunError.
    """
    log, messages = folder / f"{name}.log", folder / f"{name}.err"
    with run_slot(), open(log, "w") as out, open(messages, "w") as err:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(child.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace") + messages.read_text(errors="replace")
    lowered = without_requested_stop(text).lower()
    found = [word for word in ABORTS if word in lowered]
    if code != 0 or found or "\nerror" in lowered or lowered.startswith("error"):
        reason = f"exit {code}" if code else ", ".join(found) or "an error line"
        raise RunError(f"ngspice failed on {folder / deck} ({reason}); see {log} and {messages}")
    return usage.ru_utime + usage.ru_stime, text


# signoff starts ngspice with these settings (its .spiceinit, HSPICE compatibility mode among them); a design
# run outside signoff takes the same, since without ngbehavior=hsa the ring runs about 1% fast (design notes,
# behavioural model)
SIGNOFF_STARTUP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def use_signoff_startup(folder):
    """Have every later ngspice run of this process start with signoff's settings, from folder/.spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SIGNOFF_STARTUP)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def write_includes(folder, includes):
    """Write the include files ({file name: text}) of a deck into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in includes.items():
        (folder / name).write_text(text)


def run_bench(deck, folder, includes):
    """Run benches/DECK.sp in folder with its includes ({file name: text}); return its CPU seconds and messages.

    The folder is the run's own, because every include has a fixed name; data files of an earlier run there
    are removed first, so that a run that writes nothing is not read from an old one.
    """
    write_includes(folder, includes)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    shutil.copyfile(BENCHES / f"{deck}.sp", folder / f"{deck}.sp")
    return run_deck(folder, f"{deck}.sp", deck)
