#!/usr/bin/env python3
"""Run ridpll_ctrl from reset around the block models (model/tb_start.sv) in Icarus, with one corner's
row of model/corner_fits.csv, and give the time from reset's release to lock.

    python3 model/run_start.py --corner ss --n 32
    python3 model/run_start.py --corner tt --all-n      every N = 16..32, and the longest lock time
    python3 model/run_start.py --corner ss --phases [--free]
                      every N with the swallow counter's count started 0, 2, .. 30 ring cycles into its
                      period at the release; --free without the divider's restart input
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import fit_table  # noqa: E402

MODELS = ["dco_model.sv", "div_model.sv", "pfd_cp_model.sv", "bbpd_model.sv", "wdosc_model.sv", "tb_start.sv"]
MODES = ("RESET", "BIAS", "BAND", "TRIM", "ACQUIRE", "TRACK")
F_REF = 25e6
LIMIT_US = 40.0                  # a run from reset ends here if lock has not risen
PHASES = range(0, 32, 2)         # the count's start, ring cycles into its period at the release
# the watchdog oscillator's frequency by corner, MHz: wdosc bench (schematic, commit 53645f4)
WDOSC_MHZ = {"tt": 71.98, "ss": 47.44, "ff": 105.59}


class RunError(RuntimeError):
    pass


def fits(corner, path=fit_table.TABLE):
    """One corner's row of the table, as floats, with its corner's name."""
    return dict(fit_table.read(path)[corner], corner=corner)


def plusargs(fit):
    """The ring, pump and watchdog oscillator models' plusargs for one row of the table. The pump's
    current per code is the straight line through its end codes; the watchdog oscillator runs at its
    corner's frequency (WDOSC_MHZ; tt's for a row of another name)."""
    i_unit = (fit["icp63_ua"] - fit["icp16_ua"]) / 47.0
    i_zero = fit["icp16_ua"] - 16 * i_unit
    return ["+wdosc_mhz=%.2f" % WDOSC_MHZ.get(fit.get("corner"), WDOSC_MHZ["tt"]),"+dco_t0_ps=%.4f" % fit["t0_ps"], "+dco_td1_ps=%.4f" % fit["td1_ps"],
            "+dco_td2_ps=%.5f" % fit["td2_ps"], "+dco_td3_ps=%.5f" % fit["td3_ps"],
            "+dco_kvp800=%.6g" % (fit["kvp_800_mhz_per_v"] * 1e6), "+dco_vrep=%.5f" % fit["vrep_v"],
            "+dco_kvdd800=%.6g" % (fit["pushing_800_mhz_per_v"] * 1e6),
            "+cp_i_unit=%.6g" % (i_unit * 1e-6), "+cp_i_zero=%.6g" % (i_zero * 1e-6),
            "+cp_r=%.6g" % (fit["r_eff_kohm"] * 1e3), "+cp_cr=%.6g" % (fit["cr_ff"] * 1e-15),
            "+cp_vrep=%.5f" % fit["vrep_v"]]


def period_ps(fit, coarse, f1, f2, dt_ps=0.0):
    """The ring model's period at a code, vp at vrep, nominal supply."""
    return fit["t0_ps"] + coarse * fit["td1_ps"] + f1 * fit["td2_ps"] + f2 * fit["td3_ps"] + dt_ps


def rtl_args():
    """rtl/files.f as Icarus arguments: its files, and its include folders as -I, from the root."""
    out = []
    with open(os.path.join(ROOT, "rtl", "files.f")) as f:
        for x in f:
            x = x.strip()
            if not x or x.startswith("#"):
                continue
            if x.startswith("+incdir+"):
                out.append("-I" + os.path.join(ROOT, x[len("+incdir+"):]))
            else:
                out.append(os.path.join(ROOT, x))
    return out


def build(workdir):
    """Compile rtl/files.f with the models and tb_start; returns the vvp image. Raises RunError."""
    out = os.path.join(workdir, "tb_start.vvp")
    cmd = ["iverilog", "-g2012", "-o", out, "-s", "tb_start"] + rtl_args() + [os.path.join(HERE, x) for x in MODELS]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except OSError as e:
        raise RunError("can't run iverilog: %s" % e)
    if r.returncode != 0:
        raise RunError("iverilog failed:\n" + r.stdout + r.stderr)
    return out


def parse(text):
    """tb_start's trace as a dict of lists and arrays; raises RunError without its END line."""
    tr = {"modes": [], "flags": [], "probes": [], "writes": [], "reads": [], "windows": [],
          "events": [], "codes": [], "rel": None, "end": None}
    rows = []
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        k = w[0]
        try:
            if k == "E" and len(w) == 10:
                rows.append([float(x) for x in w[1:]])
            elif k == "M" and len(w) == 7:
                tr["modes"].append((int(w[1]), float(w[2]), int(w[3]), int(w[4]), int(w[5]), int(w[6])))
            elif k == "F" and len(w) == 9:
                tr["flags"].append((float(w[1]),) + tuple(int(x) for x in w[2:]))
            elif k == "P" and len(w) == 5:
                tr["probes"].append((int(w[1]), float(w[2]), int(w[3]), int(w[4])))
            elif k == "K" and len(w) == 4:
                tr["codes"].append((float(w[1]), int(w[2]), int(w[3])))
            elif k == "W" and len(w) == 6:
                tr["writes"].append((int(w[1]), float(w[2]), int(w[3]), int(w[4]), int(w[5])))
            elif k == "R" and len(w) == 5:
                tr["reads"].append((int(w[1]), float(w[2]), int(w[3]), int(w[4])))
            elif k == "Q" and len(w) == 7:
                tr["windows"].append((float(w[1]), int(w[2]), int(w[3]), float(w[4]), float(w[5]),
                                      float(w[6])))
            elif k == "D" and len(w) >= 3:
                tr["events"].append((float(w[1]), w[2], float(w[3]) if len(w) > 3 else 0.0))
            elif k == "REL" and len(w) == 2:
                tr["rel"] = float(w[1])
            elif k == "END" and len(w) == 16:
                names = ("cyc", "t", "lock", "lol", "cal_fail", "mode", "coarse", "f1", "s2_errors",
                         "coarse_changes", "not_onehot", "pdiv_open", "oen_outside", "clk_outside")
                tr["end"] = dict(zip(names, [int(w[1]), float(w[2])] + [int(x) for x in w[3:15]]))
                tr["end"]["why"] = w[15]
        except ValueError:
            raise RunError("garbled trace line: %r" % line)
    if tr["end"] is None or tr["rel"] is None:
        raise RunError("tb_start ended without its summary")
    a = np.array(rows) if rows else np.zeros((0, 9))
    for j, name in enumerate(("t_ns", "err_ps", "vp_mv", "lock", "lol", "f1", "acc", "gear", "coarse")):
        tr[name] = a[:, j] if j < 3 else a[:, j].astype(int)
    tr["lock_us"] = first_us(tr, 1)
    tr["track_us"] = mode_us(tr, "TRACK")
    return tr


def first_us(tr, col, value=1, after_ns=0.0):
    """Time (us from the release) of the first flag line at or after after_ns whose column col
    (1 lock, 2 lol, 3 cal_fail, 4 oen, 5 pump_en, 6 div_en, 7 dco_en) has the value; nan if none."""
    for f in tr["flags"]:
        if f[0] >= after_ns and f[col] == value:
            return (f[0] - tr["rel"]) * 1e-3
    return math.nan


def mode_us(tr, name):
    """Time (us from the release) at which the mode first became name; nan if never."""
    m = MODES.index(name)
    for x in tr["modes"]:
        if x[2] == m:
            return (x[1] - tr["rel"]) * 1e-3
    return math.nan


def run(fit, n, extra=(), writes=None, cycles=1000, end_after_lock=None, image=None, workdir=None):
    """Build (unless image is given) and run tb_start at N with a row of the table; extra are further
    plusargs, writes a list of (base, cycle, op, addr, data, held) for the register port (base 0:
    cycles after the release, 1: after lock first rose; op 0 write, 1 read). Returns parse()'s dict.
    Raises RunError when Icarus fails."""
    with tempfile.TemporaryDirectory(prefix="ridpll_start_") as tmp:
        wd = workdir or tmp
        if image is None:
            image = build(wd)
        args = ["+n=%d" % n, "+cycles=%d" % cycles] + plusargs(fit) + list(extra)
        if end_after_lock is not None:
            args.append("+end_after_lock=%d" % end_after_lock)
        if writes:
            path = os.path.join(tmp, "writes.txt")
            with open(path, "w") as f:
                for w in writes:
                    f.write(" ".join("%d" % x for x in w) + "\n")
            args.append("+writes=%s" % path)
        try:
            r = subprocess.run(["vvp", "-n", image] + args, capture_output=True, text=True)
        except OSError as e:
            raise RunError("can't run vvp: %s" % e)
    if r.returncode != 0:
        raise RunError("vvp failed (%d):\n%s%s" % (r.returncode, r.stdout[-2000:], r.stderr))
    tr = parse(r.stdout)
    tr["n"] = n
    return tr


def lock_from_reset(fit, n, image=None, limit_us=LIMIT_US, extra=()):
    """Time in us from reset's release to lock's first rise, band search, trim and acquisition
    included, for the RTL around the models with one row of the table (fits(corner)); nan if lock does
    not rise within limit_us. Raises RunError when Icarus fails."""
    tr = run(fit, n, extra=extra, cycles=int(limit_us * F_REF * 1e-6) + 1, end_after_lock=0, image=image)
    return tr["lock_us"]


def lock_over_phases(fit, ns, phases, image, restart=True, workers=1, limit_us=LIMIT_US):
    """lock_from_reset at every N of ns with the swallow counter's count started each of phases ring
    cycles into its period at reset's release (model/div_model.sv PHASE); restart False runs a
    divider without the restart input, which counts whatever div_en does. Returns {(n, phase): us}."""
    def one(case):
        n, k = case
        extra = ["+div_phase=%d" % k] + ([] if restart else ["+div_free=1"])
        return case, lock_from_reset(fit, n, image=image, limit_us=limit_us, extra=extra)

    cases = [(n, k) for n in ns for k in phases]
    with ThreadPoolExecutor(max(1, workers)) as pool:
        return dict(pool.map(one, cases))


def phase_summary(times, ns, phases):
    """lock_over_phases' times by N: {n: (shortest, longest, [phases that never locked])} over the
    phases that locked (nan, nan when none did), the runs that never locked, and the longest time,
    LIMIT_US when a run never locked (a bound, never a time that was not seen)."""
    by_n = {}
    for n in ns:
        got = [times[(n, k)] for k in phases]
        locked = [t for t in got if not math.isnan(t)]
        failed = [k for k, t in zip(phases, got) if math.isnan(t)]
        by_n[n] = (min(locked) if locked else math.nan, max(locked) if locked else math.nan, failed)
    misses = sum(len(v[2]) for v in by_n.values())
    worst = LIMIT_US if misses else max(v[1] for v in by_n.values())
    return by_n, misses, worst


def slip_count(tr, after_ns=0.0):
    """Cycle slips after after_ns: consecutive fb edges whose error, wrapped to a reference period,
    jumps by more than half a period."""
    k = tr["t_ns"] >= after_ns
    return int(np.count_nonzero(np.abs(np.diff(tr["err_ps"][k])) > 0.5e12 / F_REF))


def rides_supply_step(fit, mv, image=None, n=32):
    """Whether the loop rides a step of mv millivolts on the ring's supply, 100 cycles after lock, at
    N with one row of the table: no cycle slip and no lol over the 400 cycles after it. Raises
    RunError when Icarus fails or the step did not happen."""
    tr = run(fit, n, extra=["+vdd_step_after_lock=100", "+vdd_step_mv=%g" % mv],
             cycles=int(LIMIT_US * F_REF * 1e-6) + 500, end_after_lock=500, image=image)
    steps = [e[0] for e in tr["events"] if e[1] == "vdd_step"]
    if not steps:
        raise RunError("the supply step of %g mV did not happen (lock %.2f us)" % (mv, tr["lock_us"]))
    lol = any(f[2] for f in tr["flags"])
    return slip_count(tr, steps[0]) == 0 and not lol


def largest_step(rides, lo=5.0, hi=80.0, resolution=1.0):
    """The largest step in [lo, hi] (mV) for which rides(+step) and rides(-step) both hold, by
    bisection from lo, which must ride (else 0.0 is returned), to within resolution; hi if hi rides."""
    if not 0.0 < lo < hi or resolution <= 0.0:
        raise ValueError("need 0 < lo < hi and resolution > 0")

    def both(mv):
        return rides(mv) and rides(-mv)

    if not both(lo):
        return 0.0
    if both(hi):
        return hi
    while hi - lo > resolution:
        mid = 0.5 * (lo + hi)
        if both(mid):
            lo = mid
        else:
            hi = mid
    return lo


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=fit_table.CORNERS)
    ap.add_argument("--n", type=int, default=32)
    ap.add_argument("--all-n", action="store_true")
    ap.add_argument("--table", default=fit_table.TABLE)
    ap.add_argument("--phases", action="store_true")
    ap.add_argument("--free", action="store_true")
    a = ap.parse_args(argv)
    try:
        fit = fits(a.corner, a.table)
    except fit_table.FitError as e:
        print("run_start: %s" % e, file=sys.stderr)
        return 2
    if a.phases:
        return main_phases(fit, a)
    ns = range(16, 33) if a.all_n else [a.n]
    times = []
    with tempfile.TemporaryDirectory(prefix="ridpll_start_") as tmp:
        try:
            image = build(tmp)
            for n in ns:
                tr = run(fit, n, cycles=int(LIMIT_US * F_REF * 1e-6) + 1, end_after_lock=40, image=image)
                last = np.abs(tr["err_ps"][-10:]).max() if len(tr["err_ps"]) >= 10 else math.nan
                band = [m for m in tr["modes"] if m[2] == MODES.index("ACQUIRE")]
                print("N %2d at %s: band %s, trim %d, TRACK at %.2f us, lock at %.2f us, last 10 cycles "
                      "within %.0f ps" % (n, a.corner, band[0][3] if band else "none",
                                          band[0][5] if band else -1, tr["track_us"], tr["lock_us"], last))
                times.append(tr["lock_us"])
        except RunError as e:
            print("run_start: %s" % e, file=sys.stderr)
            return 2
    worst = max(times) if not any(math.isnan(t) for t in times) else math.nan
    print("lock_time_us = %.3f" % worst)
    return 0 if worst == worst else 1


def main_phases(fit, a):
    ns = range(16, 33)
    with tempfile.TemporaryDirectory(prefix="ridpll_start_") as tmp:
        try:
            times = lock_over_phases(fit, ns, PHASES, build(tmp), restart=not a.free,
                                     workers=os.cpu_count() or 1)
        except RunError as e:
            print("run_start: %s" % e, file=sys.stderr)
            return 2
    by_n, misses, worst = phase_summary(times, ns, PHASES)
    for n, (shortest, longest, failed) in by_n.items():
        print("N %2d at %s: lock %.2f..%.2f us over %d phases%s" % (
            n, a.corner, shortest, longest, len(PHASES),
            ", no lock within %.0f us from phases %s" % (LIMIT_US, failed) if failed else ""))
    print("lock_phase_misses = %d" % misses)
    print("lock_time_us = %.3f" % worst)
    return 0 if misses == 0 and worst <= 20.0 else 1


if __name__ == "__main__":
    sys.exit(main())
