"""A machine-wide limit on the ngspice runs that the benches start, set by memory.

A deck with the ring or the whole loop holds 1.0..1.3 GB once the kit's models are expanded, and
signoff runs up to eight benches at once, each with up to three such runs: the machine's memory ran out
and the kernel killed runs. Every run first takes one of a fixed number of slots (a lock file each, in
the machine's temporary folder); a bench that finds none free waits. Only the count of runs is shared,
never a result.

Runs wait by their bench's priority (RIDPLL_SLOT_PRIORITY, default 1; the loop bench sets 2 and the
osc bench 0). signoff starts the loop bench last, after the slots are taken, and its chain of runs
is the longest, so its runs go first. A run waits while a run of higher priority waits: each waiting run leaves a marker file
(wait-PRIORITY-PID-N) in the folder until it holds a slot, and a marker whose process has gone is
removed by the next run that reads it.
"""
import contextlib
import fcntl
import itertools
import os
import random
import tempfile
import threading
import time

PER_RUN_GB = 1.5          # a ring or loop deck, with some margin
RESERVE_GB = 4.0          # signoff's own deck benches, Python and the rest of the machine
DEFAULT_PRIORITY = 1
_serial = itertools.count()
_serial_lock = threading.Lock()


def total_gb(path="/proc/meminfo"):
    with open(path) as fh:
        for line in fh:
            if line.startswith("MemTotal:"):
                return int(line.split()[1]) / 2 ** 20
    raise RuntimeError(f"no MemTotal in {path}")


def count(total=None):
    total = total_gb() if total is None else total
    return max(1, int((total - RESERVE_GB) // PER_RUN_GB))


def priority():
    return int(os.environ.get("RIDPLL_SLOT_PRIORITY", DEFAULT_PRIORITY))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def higher_waiting(folder, prio):
    """True while a live run of a priority above prio waits for a slot; stale markers are removed."""
    for name in os.listdir(folder):
        parts = name.split("-")
        if len(parts) != 4 or parts[0] != "wait":
            continue
        try:
            p, pid = int(parts[1]), int(parts[2])
        except ValueError:
            continue
        if not _alive(pid):
            try:
                os.unlink(os.path.join(folder, name))
            except FileNotFoundError:
                pass
            continue
        if p > prio:
            return True
    return False


def _try_lock(folder, n):
    for i in random.sample(range(n), n):
        fh = open(os.path.join(folder, f"{i}.lock"), "a+")
        try:
            fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            fh.close()
            continue
        return i, fh
    return None, None


@contextlib.contextmanager
def slot(folder=None, slots=None, poll_s=2.0, prio=None):
    folder = folder or os.path.join(tempfile.gettempdir(), f"ridpll-ngspice-slots-{os.getuid()}")
    os.makedirs(folder, exist_ok=True)
    n = slots or count()
    prio = priority() if prio is None else prio
    with _serial_lock:
        marker = os.path.join(folder, f"wait-{prio}-{os.getpid()}-{next(_serial)}")
    i, fh = (None, None) if higher_waiting(folder, prio) else _try_lock(folder, n)
    if fh is None:
        open(marker, "w").close()
        try:
            while fh is None:
                time.sleep(poll_s)
                if not higher_waiting(folder, prio):
                    i, fh = _try_lock(folder, n)
        finally:
            os.unlink(marker)
    try:
        yield i
    finally:
        fcntl.flock(fh, fcntl.LOCK_UN)
        fh.close()
