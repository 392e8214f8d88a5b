import os
import pathlib
import resource
import subprocess
import tempfile
import threading
import time

START = time.time()
TICK = os.sysconf("SC_CLK_TCK")

_parts = {}
_lock = threading.Lock()


def minutes():
    """Wall minutes since this module was imported, and CPU minutes of the process and of the children
    it has waited for (every ngspice session)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return (time.time() - START) / 60, cpu / 60


def label_of(cwd, name=""):
    """A part's name: the run folder's subfolder that a run works in, or the deck's name in the run
    folder itself."""
    base = os.environ.get("SIGNOFF_DIR")
    try:
        rel = pathlib.Path(cwd).resolve().relative_to(pathlib.Path(base).resolve()) if base else None
    except ValueError:
        rel = None
    words = [w for w in (rel.parts if rel else ()) if w]
    return "/".join(words[:2]) if words else (name or "run folder")


def record(label, cpu_s):
    with _lock:
        part = _parts.setdefault(label, [0.0, 0])
        part[0] += cpu_s
        part[1] += 1


def exited(proc):
    """True once proc has ended, without reaping it (poll() would, and its CPU time would be lost)."""
    if proc.returncode is not None:
        return True
    try:
        return os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None
    except ChildProcessError:
        return proc.poll() is not None


def wait(proc, label, timeout_s=None):
    """Wait for proc and book its CPU time, and that of the children it waited for, under label.
    Returns its exit status. The child is read in /proc while it is a zombie, before it is reaped."""
    expired = threading.Event()

    def stop():
        expired.set()
        proc.kill()

    timer = threading.Timer(timeout_s, stop) if timeout_s else None
    if timer:
        timer.start()
    try:
        os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOWAIT)
        fields = pathlib.Path(f"/proc/{proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
        record(label, sum(int(x) for x in fields[11:15]) / TICK)
    except (ChildProcessError, FileNotFoundError, IndexError, ValueError):
        record(label + " (not read)", 0.0)
    finally:
        if timer:
            timer.cancel()
    code = proc.wait()
    if expired.is_set():
        raise subprocess.TimeoutExpired(proc.args, timeout_s)
    return code


def run(args, label, cwd=None, timeout_s=None):
    """subprocess.run(args, capture_output=True, text=True) with the run's CPU time booked under
    label. Output goes through files, so the child never blocks on a full pipe while it is waited for;
    stdout and stderr stay apart, as capture_output keeps them."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        proc = subprocess.Popen(args, cwd=cwd, stdout=out, stderr=err, text=True)
        code = wait(proc, label, timeout_s)
        out.seek(0)
        err.seek(0)
        return subprocess.CompletedProcess(args, code, out.read(), err.read())


def print_parts():
    """'#' lines with each part's CPU minutes, dearest first, and what no part holds (the script's own
    time, and runs not booked by part)."""
    _, cpu = minutes()
    with _lock:
        parts = sorted(_parts.items(), key=lambda item: -item[1][0])
    booked = sum(p[0] for _, p in parts) / 60
    for label, (seconds, runs) in parts:
        print(f"# cost: {label} {seconds / 60:.2f} CPU-min in {runs} run{'s' if runs != 1 else ''}")
    print(f"# cost: not booked by part (the script, Icarus and the rest) {cpu - booked:.2f} CPU-min", flush=True)


def print_figures(parts=True):
    """wall_min and cpu_min, after the parts' lines unless the bench prints its own (parts=False)."""
    if parts:
        print_parts()
    wall, cpu = minutes()
    print(f"wall_min = {wall:.6g}")
    print(f"cpu_min = {cpu:.6g}", flush=True)
