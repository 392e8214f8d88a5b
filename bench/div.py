#!/usr/bin/env python3
"""Runner for the divider design deck bench/div.sp (psc + swc of ridpll).

Writes one run folder per case under build/blocks/div/, each with the corner header built here from
$PDK_ROOT/sky130A/libs.tech/combined, the cells (psc, swc) and the input frequency, runs ngspice
there (at most two at once, each single-threaded) and prints a summary:
  ss at 1.1 GHz : N = 16, 17, 31, 32 (setup of mc and of the counter at the fastest clock)
  ff at 0.8 and 0.4 GHz : N = 16, 17, 31, 32 (races at the fast corner, both ends of the band)
  tt at 0.8 GHz : N = 32, power of psc + swc
  ss at 1.3 GHz : N = 17, 32 (margin of the counter)
  and bench/psc_toggle.sp at ss: the prescaler alone, mc held at 0 and at 1, 1.1 to 3 GHz
At every N it prints fb's high time as a fraction of its period and fb's rise after the osc edge, and
the two restarts of bench/div.sp: fb's first rise after run's and its first period.
Exit status is non-zero when any simulation fails, any count is wrong, fb's high time is not
within 40..60 % of its period, fb is high while run holds the counter, its first rise after a
restart comes more than RESTART_MAX osc periods after run's, or its first period is not N.
With --outbuf it runs the output buffer's design deck bench/outbuf_dev.sp instead, at tt, ss and
ff, 800 MHz, and prints its figures (duty at /1, /2, /4, the outbuf's own duty error, power, gating).
With --crossings it runs the crossed corners instead: ss models at 1.71 V and -40 C, ff models at
1.71 V and 125 C, each at 1.1 and 0.4 GHz.
Usage: python3 bench/div.py [--quick | --outbuf | --crossings]   (--quick: the ss 1.1 GHz and ff 0.8 GHz cases)
"""
import os, re, subprocess, sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the first edge of p after run's rise comes within 2 osc periods, one more when run misses its set-up;
# psc and swc add their delays, up to 2 osc periods at 1.3 GHz and ss
RESTART_MAX = 5.0
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMB = f"{PDK}/sky130A/libs.tech/combined"

CORNERS = {  # process, res/cap files, rescap folder name, vdd, temperature
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 1.8, 27),
    "ss": ("ss", "high", "high", "res_high__cap_high", 1.71, 125),
    "ff": ("ff", "low", "low", "res_low__cap_low", 1.89, -40),
    "ss_cold": ("ss", "high", "high", "res_high__cap_high", 1.71, -40),
    "ff_hot": ("ff", "low", "low", "res_low__cap_low", 1.71, 125),
}


def header(corner, seed=1):
    p, r, c, rc, vdd, temp = CORNERS[corner]
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"continuous/parameters_fet_{p}.spice", f"continuous/parameters_res_{r}.spice",
              f"continuous/parameters_cap_{c}.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice",
              "continuous/models_diodes.spice", "continuous/models_resistors.spice",
              "continuous/models_capacitors.spice", f"corners/{p}.spice",
              f"corners/{p}/specialized_cells.spice", f"rescap/{rc}.spice", f"rescap/{rc}__lin.spice"):
        lines.append(f".include {COMB}/{f}")
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(case):
    name, corner, fin, nlist = case
    d = os.path.join(ROOT, "build", "blocks", "div", name)
    os.makedirs(d, exist_ok=True)
    open(os.path.join(d, "header.spice"), "w").write(header(corner))
    cells = "".join(open(os.path.join(ROOT, "cells", f"{c}.sp")).read() for c in ("psc", "swc"))
    open(os.path.join(d, "cells.spice"), "w").write(cells)
    open(os.path.join(d, "params.spice"), "w").write(f".param fin={fin}\n")
    deck = open(os.path.join(ROOT, "bench", "div.sp")).read()
    deck = deck.replace("foreach nn 16 17 31 32", "foreach nn " + " ".join(map(str, nlist)))
    deck = deck.replace("/opt/pdk", PDK)
    open(os.path.join(d, "div.sp"), "w").write(deck)
    r = subprocess.run(["ngspice", "-b", "div.sp"], cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    open(os.path.join(d, "run.log"), "w").write(log)
    figs = re.findall(r"^([nhdrfq]\d+|dclk_ratio|p_uw) = ([-+0-9.eE]+)\s*$", log, re.M)
    return name, corner, fin, nlist, r.returncode, figs


def run_outbuf(corner):
    d = os.path.join(ROOT, "build", "blocks", "outbuf", corner)
    os.makedirs(d, exist_ok=True)
    open(os.path.join(d, "header.spice"), "w").write(header(corner))
    open(os.path.join(d, "cells.spice"), "w").write(open(os.path.join(ROOT, "cells", "outbuf.sp")).read())
    open(os.path.join(d, "params.spice"), "w").write(".param fin=800e6\n")
    deck = open(os.path.join(ROOT, "bench", "outbuf_dev.sp")).read().replace("/opt/pdk", PDK)
    open(os.path.join(d, "outbuf_dev.sp"), "w").write(deck)
    r = subprocess.run(["ngspice", "-b", "outbuf_dev.sp"], cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    open(os.path.join(d, "run.log"), "w").write(log)
    figs = re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)
    try:  # gating: shortest high pulse of clk_out (from its first rise) and its final level
        import numpy as np
        w = np.loadtxt(os.path.join(d, "gate.txt"))
        t, v = w[:, 0], w[:, 3]
        hi = (v > 0.5 * v.max()).astype(int)
        e = np.flatnonzero(np.diff(hi)) + 1
        rises = [k for k in e if hi[k] == 1]
        widths = [t[next(f for f in e if f > k)] - t[k] for k in rises if any(f > k for f in e)]
        figs += [("gate_min_ns", str(min(widths) * 1e9)), ("gate_end_v", str(v[-1]))]
    except (OSError, ValueError, StopIteration):
        pass
    return corner, r.returncode, figs


def main_outbuf():
    bad = 0
    with ThreadPoolExecutor(max_workers=2) as ex:
        for corner, rc, figs in ex.map(run_outbuf, ["tt", "ss", "ff"]):
            print(f"{corner}: " + "  ".join(f"{k} {float(v):.4g}" for k, v in figs))
            names = [k for k, _ in figs]
            if rc != 0 or len(names) != 10:
                bad += 1
                print(f"{corner}: FAILED (ngspice exit {rc}), see build/blocks/outbuf/{corner}/run.log")
    return 1 if bad else 0


def main():
    if "--outbuf" in sys.argv:
        return main_outbuf()
    quick = "--quick" in sys.argv or "--crossings" in sys.argv
    cases = [("ss_1g1", "ss", 1.1e9, [16, 17, 31, 32]), ("ff_0g8", "ff", 0.8e9, [16, 17, 31, 32])]
    if "--crossings" in sys.argv:
        cases = [(f"{c}_{f}", c, fin, [16, 17, 31, 32]) for c in ("ss_cold", "ff_hot")
                 for f, fin in (("1g1", 1.1e9), ("0g4", 0.4e9))]
    if not quick:
        cases += [("ff_0g4", "ff", 0.4e9, [16, 17, 31, 32]), ("tt_0g8", "tt", 0.8e9, [32]),
                  ("ss_0g4", "ss", 0.4e9, [17, 32]),
                  ("ss_1g3", "ss", 1.3e9, [17, 32])]
    bad = 0
    with ThreadPoolExecutor(max_workers=2) as ex:
        for name, corner, fin, nlist, rc, figs in ex.map(run, cases):
            got = {}
            for k, v in figs:
                got.setdefault(k, []).append(float(v))
            ok = rc == 0
            for n in nlist:
                vals = got.get(f"n{n}", [])
                good = len(vals) == 2 and all(abs(v - n) < 0.05 for v in vals)
                high = got.get(f"h{n}", [float("nan")])[0]
                rise = got.get(f"d{n}", [float("nan")])[0]
                half = 0.4 <= high <= 0.6
                firsts, periods = got.get(f"r{n}", []), got.get(f"f{n}", [])
                held = got.get(f"q{n}", [float("nan")])[0]
                restart = (len(firsts) == 2 and len(periods) == 2 and held < 10.0
                           and all(0.0 < r <= RESTART_MAX for r in firsts)
                           and all(abs(f - n) < 0.05 for f in periods))
                ok &= good and half and restart
                print(f"{name}: corner {corner} fin {fin/1e6:.0f} MHz: N {n}: counted "
                      + " ".join(f"{v:.3f}" for v in vals) + ("" if good else "  WRONG")
                      + f", fb high {high:.3f} of its period" + ("" if half else "  OUT OF 40..60 %")
                      + f", fb {rise:.0f} ps after osc; restarts: fb high {held:.0f} ps while held, first fb "
                      + " and ".join(f"{r:.2f}" for r in firsts) + " osc periods after run, first period "
                      + " and ".join(f"{f:.3f}" for f in periods) + ("" if restart else "  WRONG"))
            if "dclk_ratio" in got:
                ok &= abs(got["dclk_ratio"][0] - 4) < 0.01
                print(f"{name}: dclk ratio {got['dclk_ratio'][0]:.3f}")
            if "p_uw" in got:
                print(f"{name}: power of psc and swc at N 32: {got['p_uw'][0]:.0f} uW")
            if not ok:
                bad += 1
                print(f"{name}: FAILED (ngspice exit {rc}), see build/blocks/div/{name}/run.log")
    if not quick:
        d = os.path.join(ROOT, "build", "blocks", "div", "psc_toggle_ss")
        os.makedirs(d, exist_ok=True)
        open(os.path.join(d, "header.spice"), "w").write(header("ss"))
        open(os.path.join(d, "cells.spice"), "w").write(open(os.path.join(ROOT, "cells", "psc.sp")).read())
        deck = open(os.path.join(ROOT, "bench", "psc_toggle.sp")).read().replace("/opt/pdk", PDK)
        open(os.path.join(d, "psc_toggle.sp"), "w").write(deck)
        r = subprocess.run(["ngspice", "-b", "psc_toggle.sp"], cwd=d, capture_output=True, text=True)
        open(os.path.join(d, "run.log"), "w").write(r.stdout + r.stderr)
        res = re.findall(r"^psc_f(\d+) mc(\d) = ([-+0-9.eE]+)\s*$", r.stdout, re.M)
        dcl = dict(re.findall(r"^dclk_f(\d+) = ([-+0-9.eE]+)\s*$", r.stdout, re.M))
        fmax, broken = 0, False
        for f in sorted({int(x[0]) for x in res}):
            ok = all(abs(float(v) - (2 + int(mcv))) < 0.01 for ff, mcv, v in res if int(ff) == f)
            ok &= abs(float(dcl.get(str(f), 0)) - 4) < 0.01
            print(f"psc alone, ss, {f} MHz: /2 /3 /4 " + ("correct" if ok else "WRONG"))
            broken |= not ok
            if not broken:
                fmax = f
        print(f"psc alone at ss divides correctly at every frequency tried up to {fmax} MHz")
        if r.returncode != 0 or len(res) != 10 or fmax < 1100:
            bad += 1
    print("all cases pass" if bad == 0 else f"{bad} case(s) failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
