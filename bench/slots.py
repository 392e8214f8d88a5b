"""A machine-wide limit on the ngspice runs that the benches start, set by memory.

A deck with the ring or the whole loop holds 1.0..1.3 GB once the kit's models are expanded, and
signoff runs up to eight benches at once, each with up to three such runs: the machine's memory ran out
and the kernel killed runs. Every run first takes one of a fixed number of slots (a lock file each, in
the machine's temporary folder); a bench that finds none free waits. Only the count of runs is shared,
never a result.
"""
import contextlib
import fcntl
import os
import random
import tempfile
import time

PER_RUN_GB = 1.5          # a ring or loop deck, with some margin
RESERVE_GB = 4.0          # signoff's own deck benches, Python and the rest of the machine


def total_gb(path="/proc/meminfo"):
    with open(path) as fh:
        for line in fh:
            if line.startswith("MemTotal:"):
                return int(line.split()[1]) / 2 ** 20
    raise RuntimeError(f"no MemTotal in {path}")


def count(total=None):
    total = total_gb() if total is None else total
    return max(1, int((total - RESERVE_GB) // PER_RUN_GB))


@contextlib.contextmanager
def slot(folder=None, slots=None, poll_s=2.0):
    folder = folder or os.path.join(tempfile.gettempdir(), f"ridpll-ngspice-slots-{os.getuid()}")
    os.makedirs(folder, exist_ok=True)
    n = slots or count()
    while True:
        for i in random.sample(range(n), n):
            fh = open(os.path.join(folder, f"{i}.lock"), "a+")
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                fh.close()
                continue
            try:
                yield i
            finally:
                fcntl.flock(fh, fcntl.LOCK_UN)
                fh.close()
            return
        time.sleep(poll_s)
