import resource
import time

START = time.time()


def minutes():
    """Wall minutes since this module was imported, and CPU minutes of the process and of the children
    it has waited for (every ngspice session)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return (time.time() - START) / 60, cpu / 60


def print_figures():
    wall, cpu = minutes()
    print(f"wall_min = {wall:.6g}")
    print(f"cpu_min = {cpu:.6g}", flush=True)
