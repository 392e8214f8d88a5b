#!/usr/bin/env python3
"""Run the closed loop of the real-number models around ridpll_ctrl (model/tb_loop.sv) in Icarus.

The loop starts in TRACK at N with the codes that put the ring model on N * f_ref, the pump code
that loop_linear.trim() picks, and a phase error; the runner prints the lock time, the final error
(largest |fb - ref| over the last 10 reference cycles) and how the phase error settled. It exits
non-zero when Icarus fails to build or run the bench, or when the run ends without its summary line.

  python3 model/run_loop.py                    N = 32, +400 ps, 200 cycles
  python3 model/run_loop.py --n 16 --phase-ps -300 --cycles 400 --df-lsb 1.5
  python3 model/run_loop.py --all-n --fb 12 --ki 4     every N = 16..32, +-400 ps
  python3 model/run_loop.py --df-mhz 2.7 --cycles 600 --vdd-step-mv 10 --vdd-step-cycle 200
                                               the ring's supply +10 mV at ref edge 200

API:
  dco_defaults()                    the ring model's parameters (mirrors dco_model.sv's defaults)
  codes_for(n, dco, m, f1, f2, fb)  (coarse, fine1 count, acc as int.frac integer) for f = N f_ref
  build(workdir, params)            compile; returns the vvp image path (raises on failure)
  run(n, phase_ps, cycles, ...)     build and run; returns a dict: trace arrays and summary
  summary(trace, tol_ps, last)      lock time, final error, settling cycles of a parsed trace
  supply_step(trace, tol_ps, last)  the loop's answer to the supply step: peak error, recovery time,
                                    lock before, whether lock dropped and rose again, lol
"""
import argparse
import math
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import loop_linear  # noqa: E402
from ip_split import ip_split  # noqa: E402
import run_start  # noqa: E402

MODELS = ["dco_model.sv", "div_model.sv", "pfd_cp_model.sv", "bbpd_model.sv", "wdosc_model.sv", "tb_loop.sv"]

# The tb's build parameters: the IP's split (rtl/ridpll_pkg.sv), fraction bits and K_i.
_SPLIT = ip_split()
BUILD = dict(_SPLIT, FB=12, KI=4)


def dco_defaults():
    """dco_model.sv's default parameters (ps, Hz/V, V)."""
    return {"t0_ps": 813.708, "td1_ps": 157.3, "td2_ps": 5.91, "td3_ps": 1.164, "kvp800": 60e6,
            "vrep": 0.9, "kvdd800": 608e6, "vdd0": 1.8}


def lsb_hz(n, dco, f_ref=25e6):
    """One fine-2 LSB of the ring model in Hz at N f_ref (a fixed period step T_D3)."""
    return (n * f_ref) ** 2 * dco["td3_ps"] * 1e-12


def codes_for(n, dco, m, f1, f2, fb, f_ref=25e6):
    """Codes that put the ring model on N f_ref with vp = vrep: the band whose fine-1 count needed
    (with fine2 at its middle) is nearest fine-1's middle, then fine1, then the accumulator
    int.frac (FB fraction bits) that is left, kept inside 0..F2-1."""
    t_t = 1e12 / (n * f_ref)
    mid2 = (f2 - 1) // 2
    best = None
    for c in range(2 ** m):
        need = (t_t - dco["t0_ps"] - c * dco["td1_ps"] - mid2 * dco["td3_ps"]) / dco["td2_ps"]
        k1 = int(round(need))
        if k1 < 0 or k1 > f1:
            continue
        acc = (t_t - dco["t0_ps"] - c * dco["td1_ps"] - k1 * dco["td2_ps"]) / dco["td3_ps"]
        score = abs(k1 - (f1 + 1) / 2)
        if 0 <= acc < f2 - 1 and (best is None or score < best[0]):
            best = (score, c, k1, int(round(acc * 2 ** fb)))
    if best is None:
        raise ValueError("no code reaches N = %d on this ring model" % n)
    return best[1], best[2], best[3]


def build(workdir, params=None):
    """Compile the RTL (rtl/files.f) and the models; returns the vvp image. Raises on failure."""
    b = dict(BUILD)
    b.update(params or {})
    rtl = run_start.rtl_args()
    out = os.path.join(workdir, "tb_loop.vvp")
    cmd = ["iverilog", "-g2012", "-o", out, "-s", "tb_loop"]
    cmd += ["-Ptb_loop.%s=%d" % (k, v) for k, v in b.items()]
    cmd += rtl + [os.path.join(HERE, x) for x in MODELS]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + r.stdout + r.stderr)
    return out


def parse(text):
    """Trace lines of tb_loop into arrays; returns dict or raises if the summary is missing."""
    rows, end, step = [], None, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "E" and len(w) == 9:
            rows.append([float(x) for x in w[1:]])
        elif w[0] == "V" and len(w) == 3:
            step = (float(w[1]), float(w[2]))
        elif w[0] == "END":
            end = [int(x) for x in w[1:]]
    if end is None or not rows:
        raise RuntimeError("tb_loop ended without its summary")
    a = np.array(rows)
    return {"t_ns": a[:, 0], "err_ps": a[:, 1], "vp_mV": a[:, 2], "lock": a[:, 3].astype(int),
            "lol": a[:, 4].astype(int), "f1": a[:, 5].astype(int), "acc": a[:, 6].astype(int),
            "gear": a[:, 7].astype(int),
            "lock_end": end[0], "lol_end": end[1], "cal_fail_end": end[2], "cycles": end[3],
            "vdd_step": step}


def settled_from(err_abs, tol):
    """Index of the first edge after which |err| stays within tol (len(err_abs) if it never does)."""
    bad = np.nonzero(err_abs > tol)[0]
    return int(bad[-1]) + 1 if len(bad) else 0


def summary(tr, tol_ps=300.0, last=10, fine_ps=30.0):
    """Lock time (ns from the first fb edge), final error (largest |err| over the last `last`
    edges), and the edge after which |err| stays within tol_ps and within fine_ps."""
    e = np.abs(tr["err_ps"])
    t0 = tr["t_ns"][0]
    on = np.nonzero(tr["lock"] == 1)[0]
    settle = lambda tol: settled_from(e, tol)
    return {
        "lock_time_ns": float(tr["t_ns"][on[0]] - t0) if len(on) else float("nan"),
        "final_err_ps": float(np.max(e[-last:])),
        "rms_last_ps": float(np.sqrt(np.mean(tr["err_ps"][-last:] ** 2))),
        "settle_cycles": settle(tol_ps),
        "settle_fine_cycles": settle(fine_ps),
        "settle_100ps_ns": float(tr["t_ns"][settle(100.0)] - t0) if settle(100.0) < len(e)
        else float("nan"),
        "lock_end": tr["lock_end"], "lol_end": tr["lol_end"],
    }


def supply_step(tr, tol_ps=100.0, last=10, fine_ps=30.0):
    """The loop's answer to the ring's supply step (tb_loop's V line): the largest |err| over the
    `last` edges before it, the peak error after it (signed), the time from the step until |err|
    stays within tol_ps and within fine_ps (nan if it never does before the run ends), lock on the
    edge before the step, whether lock fell after it and when it rose again, and whether lol rose
    at any edge of the run. Raises if the run shows no step."""
    if tr["vdd_step"] is None:
        raise RuntimeError("the run shows no supply step")
    t_s, mv = tr["vdd_step"]
    t, e, lock = tr["t_ns"], np.abs(tr["err_ps"]), tr["lock"]
    k0 = int(np.searchsorted(t, t_s))          # first fb edge at or after the step
    if k0 < last or k0 >= len(t):
        raise RuntimeError("the supply step at %.1f ns leaves too few edges around it" % t_s)
    after = e[k0:]
    kp = k0 + int(np.argmax(after))

    def recover(tol):
        k = k0 + settled_from(after, tol)
        return float(t[k] - t_s) if k < len(t) else float("nan")
    drops = np.nonzero(lock[k0:] == 0)[0]
    dropped = len(drops) > 0                   # low at some edge after the step (or still low)
    fell_ns = float(t[k0 + drops[0]] - t_s) if dropped else float("nan")
    rose_ns = float("nan")
    if dropped and k0 + drops[-1] + 1 < len(t):
        rose_ns = float(t[k0 + drops[-1] + 1] - t_s)
    return {"step_mv": mv, "step_t_ns": t_s, "step_pre_err_ps": float(e[k0 - last:k0].max()),
            "step_peak_err_ps": float(tr["err_ps"][kp]), "step_peak_after_ns": float(t[kp] - t_s),
            "step_recover_ns": recover(tol_ps), "step_recover_fine_ns": recover(fine_ps),
            "step_lock_before": int(lock[k0 - 1]), "step_lock_dropped": bool(dropped),
            "step_lock_fell_ns": fell_ns, "step_lock_rose_ns": rose_ns,
            "lol_any": int(tr["lol"].max())}


def run(n=32, phase_ps=400.0, cycles=200, build_params=None, plusargs=None, df_lsb=0.0,
        loop_params=None, workdir=None, image=None, df_mhz=0.0, vdd_step_mv=0.0, vdd_step_cycle=0):
    """Build (unless an image from build() is given) and run tb_loop at N; returns parse() +
    summary() + the codes used. df_lsb starts the accumulator that many fine-2 LSBs above the
    right code; df_mhz makes the ring model that many MHz slower than its codes say (its T0 moves),
    so the logic starts at the right code for a nominal ring, as after ACQUIRE. vdd_step_mv steps
    the ring's supply by that many mV at reference edge vdd_step_cycle; then supply_step() is added
    (and the run raises if the step did not happen)."""
    b = dict(BUILD)
    b.update(build_params or {})
    dco = dco_defaults()
    lp = loop_linear.params(dict({"lsb800": lsb_hz(32, dco)}, **(loop_params or {})))
    code, _, _ = loop_linear.trim(n, lp)
    coarse, k1, acc = codes_for(n, dco, b["M"], b["F1"], b["F2"], b["FB"], lp["f_ref"])
    acc_start = acc + int(round(df_lsb * 2 ** b["FB"]))     # DCO slow by df_lsb fine-2 LSB
    f_t = n * lp["f_ref"]
    t0_ps = dco["t0_ps"] + 1e12 / (f_t - df_mhz * 1e6) - 1e12 / f_t
    p, s = n // 2, n % 2
    args = ["+coarse=%d" % coarse, "+f1=%d" % k1, "+acc=%d" % acc_start, "+trim=%d" % code,
            "+p=%d" % p, "+s=%d" % s, "+phase_ps=%g" % phase_ps, "+cycles=%d" % cycles,
            "+fref_mhz=%g" % (lp["f_ref"] / 1e6), "+dco_t0_ps=%.4f" % t0_ps] + list(plusargs or [])

    # The pump model takes the first +cp_r= it finds: the caller's, else the loop model's, whose code this is.
    args += ["+cp_r=%g" % lp["r"], "+cp_cr=%g" % lp["cr"], "+cp_i_unit=%g" % lp["i_unit"]]
    if vdd_step_mv != 0.0:
        args += ["+vdd_step_mv=%g" % vdd_step_mv, "+vdd_step_cycle=%d" % vdd_step_cycle]
    with tempfile.TemporaryDirectory(prefix="ridpll_loop_") as tmp:
        if image is None:
            image = build(workdir or tmp, b)
        r = subprocess.run(["vvp", "-n", image] + args, capture_output=True, text=True)
    if r.returncode != 0 or "TIMEOUT" in r.stdout:
        raise RuntimeError("vvp failed (%d):\n%s%s" % (r.returncode, r.stdout[-2000:], r.stderr))
    tr = parse(r.stdout)
    tr.update(summary(tr))
    if vdd_step_mv != 0.0:
        if tr["vdd_step"] is None:
            raise RuntimeError("the supply step at ref edge %d did not happen in %d cycles"
                               % (vdd_step_cycle, tr["cycles"]))
        tr.update(supply_step(tr))
    tr.update({"N": n, "trim": code, "coarse": coarse, "f1_start": k1, "acc_start": acc_start,
               "acc_right": acc, "build": b, "df_lsb": df_lsb, "df_mhz": df_mhz,
               "lsb_mhz": lsb_hz(n, dco, lp["f_ref"]) / 1e6})
    return tr


def all_n(a, plus):
    """One run per N and sign of the phase step; exit status 1 if any does not settle."""
    bp = {"FB": a.fb, "KI": a.ki, "RUN": a.run}
    with tempfile.TemporaryDirectory(prefix="ridpll_loop_") as tmp:
        try:
            image = build(tmp, dict(BUILD, **bp))
        except RuntimeError as ex:
            print("run_loop: %s" % ex, file=sys.stderr)
            return 2
        return _all_n(a, plus, bp, image)


def _all_n(a, plus, bp, image):
    bad = 0
    print("%4s %8s %5s %6s %14s %14s %12s %10s %6s" % ("N", "phase", "trim", "coarse",
          "lock_time_ns", "final_err_ps", "settle_300", "settle_30", "lock"))
    for n in range(16, 33):
        for sign in (1, -1):
            try:
                tr = run(n, sign * a.phase_ps, a.cycles, bp, plus, a.df_lsb, image=image,
                         df_mhz=a.df_mhz)
            except (RuntimeError, ValueError) as ex:
                print("run_loop: N %d: %s" % (n, ex), file=sys.stderr)
                return 2
            ok = tr["lock_end"] == 1 and tr["final_err_ps"] <= 300.0
            bad += not ok
            print("%4d %8.0f %5d %6d %14.1f %14.1f %12d %10d %6d%s" % (
                n, sign * a.phase_ps, tr["trim"], tr["coarse"], tr["lock_time_ns"],
                tr["final_err_ps"], tr["settle_cycles"], tr["settle_fine_cycles"], tr["lock_end"],
                "" if ok else "  NOT SETTLED"))
    print("runs_not_settled = %d" % bad)
    return 1 if bad else 0


def print_supply_step(tr):
    """The supply step's figures, as the command line and the model case print them."""
    print("supply step %+.1f mV at ref edge (t %.1f ns): lock before %d, largest |err| over the 10 "
          "edges before %.1f ps" % (tr["step_mv"], tr["step_t_ns"], tr["step_lock_before"],
                                    tr["step_pre_err_ps"]))
    print("  peak_err_ps = %+.1f   (%.0f ns after the step)" % (tr["step_peak_err_ps"],
                                                               tr["step_peak_after_ns"]))
    print("  recover_100ps_ns = %.1f   recover_30ps_ns = %.1f   (from the step; |err| stays within)"
          % (tr["step_recover_ns"], tr["step_recover_fine_ns"]))
    if tr["step_lock_dropped"]:
        rose = tr["step_lock_rose_ns"]
        print("  lock %s %.1f ns after the step; %s   lol rose: %s" % (
            "dropped:" if tr["step_lock_before"] else "low before the step, low at",
            tr["step_lock_fell_ns"], "rose %.1f ns after the step" % rose if rose == rose
            else "not high again", "yes" if tr["lol_any"] else "no"))
    else:
        print("  lock dropped: no   lol rose: %s" % ("yes" if tr["lol_any"] else "no"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--n", type=int, default=32)
    ap.add_argument("--phase-ps", type=float, default=400.0)
    ap.add_argument("--cycles", type=int, default=200)
    ap.add_argument("--df-lsb", type=float, default=0.0, help="start with the ring slow by this "
                    "many fine-2 LSB (a frequency step for the integral path)")
    ap.add_argument("--fb", type=int, default=BUILD["FB"], help="accumulator fraction bits")
    ap.add_argument("--ki", type=int, default=BUILD["KI"], help="K_i in fraction LSBs")
    ap.add_argument("--run", type=int, default=BUILD["RUN"], help="equal decisions that double the "
                    "integral step (8..16)")
    ap.add_argument("--df-mhz", type=float, default=0.0, help="make the ring model slower than its "
                    "codes by this many MHz (the codes start right for a nominal ring)")
    ap.add_argument("--vdd-step-mv", type=float, default=0.0, help="step the ring's supply by this "
                    "many mV (pushing K_vdd800 = 608 MHz/V, +dco_kvdd800=)")
    ap.add_argument("--vdd-step-cycle", type=int, default=200, help="the reference edge after the "
                    "start at which the supply steps")
    ap.add_argument("--trace", action="store_true", help="print every edge")
    ap.add_argument("--all-n", action="store_true", help="run every N = 16..32 with +-phase and "
                    "print one line each")
    ap.add_argument("plusargs", nargs="*", help="model plusargs, e.g. +cp_r=40e3")
    a = ap.parse_args(argv)
    plus = [x if x.startswith("+") else "+" + x for x in a.plusargs]
    if a.all_n:
        return all_n(a, plus)
    try:
        tr = run(a.n, a.phase_ps, a.cycles, {"FB": a.fb, "KI": a.ki, "RUN": a.run}, plus, a.df_lsb,
                 df_mhz=a.df_mhz, vdd_step_mv=a.vdd_step_mv, vdd_step_cycle=a.vdd_step_cycle)
    except (RuntimeError, ValueError) as ex:
        print("run_loop: %s" % ex, file=sys.stderr)
        return 2
    if a.trace:
        for i in range(len(tr["t_ns"])):
            print("%4d %10.3f ns %8.1f ps %8.2f mV lock %d" % (i, tr["t_ns"][i], tr["err_ps"][i],
                                                             tr["vp_mV"][i], tr["lock"][i]))
    b = tr["build"]
    print("tb_loop (real-number models around ridpll_ctrl, Icarus): N %d, start %+.0f ps, %d cycles"
          % (a.n, a.phase_ps, tr["cycles"]))
    print("start off frequency: ring slow by %.3f MHz, accumulator %+.3f LSB (LSB %.3f MHz)"
          % (tr["df_mhz"], tr["df_lsb"], tr["lsb_mhz"]))
    print("codes: coarse %d fine1 %d acc %d/%d (right %d/%d) trim %d; K_i %d/2^%d LSB, RUN %d"
          % (tr["coarse"], tr["f1_start"], tr["acc_start"], 2 ** b["FB"], tr["acc_right"],
             2 ** b["FB"], tr["trim"], b["KI"], b["FB"], b["RUN"]))
    print("lock_time_ns = %.1f" % tr["lock_time_ns"])
    print("final_err_ps = %.1f   (largest |fb - ref| over the last 10 cycles)" % tr["final_err_ps"])
    print("rms_last_ps = %.1f" % tr["rms_last_ps"])
    print("settle_300ps_cycles = %d" % tr["settle_cycles"])
    print("settle_30ps_cycles = %d" % tr["settle_fine_cycles"])
    print("settle_100ps_ns = %.1f   (from the first fb edge; |err| < 100 ps from there on)"
          % tr["settle_100ps_ns"])
    print("lock_end = %d  lol_end = %d" % (tr["lock_end"], tr["lol_end"]))
    print("settling of |err| (ps), every 10th edge: " +
          " ".join("%.0f" % abs(x) for x in tr["err_ps"][::10]))
    ok = tr["lock_end"] == 1 and tr["final_err_ps"] <= 300.0
    if a.vdd_step_mv != 0.0:
        print_supply_step(tr)
        ok = ok and tr["lol_any"] == 0
    print("settled: %s" % ("yes" if ok else "NO"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
