#!/usr/bin/env python3
"""Figures of the loop model for doc/blocks/model.md (all from the model; none from transistors).

  python3 model/plots.py            writes doc/plots/loop_bode.png, loop_trim.png, loop_step.png,
                                    loop_wander.png

Each figure's title names this command and says that it comes from the model.
"""
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import loop_linear as L  # noqa: E402
import run_loop  # noqa: E402

OUT = os.path.join(os.path.dirname(HERE), "doc", "plots")
SRC = "model: python3 model/plots.py"


def bode(p):
    f = np.logspace(4, math.log10(12.4e6), 800)
    fig, ax = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for n, col in ((16, "C0"), (24, "C1"), (32, "C2")):
        code, r, _ = L.trim(n, p)
        i = L.icp(code, p)
        lo = L.open_loop(n, i, f, p)
        h = L.closed_loop(n, i, f, p)
        ax[0].semilogx(f / 1e6, 20 * np.log10(np.abs(lo)), col,
                       label="|L|, N %d code %d" % (n, code))
        ax[0].semilogx(f / 1e6, 20 * np.log10(np.abs(h)), col, ls="--",
                       label="|H|, bw %.2f MHz" % r["bw_MHz"])
        ph = np.degrees(np.unwrap(np.angle(lo)))
        ax[1].semilogx(f / 1e6, ph, col, label="N %d: f_c %.2f MHz, PM %.1f deg" % (n, r["fc_MHz"],
                                                                             r["pm_deg"]))
    ax[0].axhline(-3, color="k", lw=0.5)
    ax[0].axvspan(1.0, 2.0, color="g", alpha=0.1)
    ax[0].set_ylim(-40, 40)
    ax[0].set_ylabel("dB")
    ax[0].legend(fontsize=7, ncol=2)
    ax[1].axhline(-180 + 55, color="r", lw=0.5)
    ax[1].set_ylabel("phase of L, deg")
    ax[1].set_xlabel("MHz")
    ax[1].legend(fontsize=7)
    ax[0].set_title("Open and closed loop after trim, z-domain (%s)" % SRC, fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "loop_bode.png"), dpi=90)


def trim_plot(p):
    ns = list(range(16, 33))
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    for label, q in (("f_c window 0.75..1.2 MHz (architecture)", p),
                     ("f_c window 0.8..1.6 MHz (recommended)", dict(p, fc_window=(0.8e6, 1.6e6)))):
        codes, bw, lo, hi = [], [], [], []
        for n in ns:
            code, r, _ = L.trim(n, q)
            codes.append(code)
            bw.append(r["bw_MHz"])
            s = [x["bw_MHz"] for x in L.spread(n, code, q, icpr=(0.75, 1.25), kv=(1.0,))]
            lo.append(min(s))
            hi.append(max(s))
        ax[0].plot(ns, codes, "o-", ms=3, label=label)
        line = ax[1].plot(ns, bw, "o-", ms=3, label=label)[0]
        ax[1].fill_between(ns, lo, hi, color=line.get_color(), alpha=0.2)
    ax[0].set_xlabel("N")
    ax[0].set_ylabel("pump code")
    ax[0].legend(fontsize=7)
    ax[1].axhspan(1.0, 2.0, color="g", alpha=0.08)
    ax[1].set_xlabel("N")
    ax[1].set_ylabel("-3 dB bandwidth, MHz")
    ax[1].set_title("band: untrimmed Icp*R x0.75..x1.25", fontsize=8)
    ax[1].legend(fontsize=7)
    fig.suptitle("Pump trim over N (%s)" % SRC, fontsize=8)
    fig.tight_layout(rect=(0, 0, 1, 0.95))
    fig.savefig(os.path.join(OUT, "loop_trim.png"), dpi=90)


def step(p):
    n, step_ps, cyc = 32, 400.0, 80
    code, _, _ = L.trim(n, p)
    fig, ax = plt.subplots(figsize=(7, 3.8))
    k, e, _ = L.step_response(n, code, p, step=step_ps * 1e-12, cycles=cyc)
    ax.plot(k, e * 1e12, label="linear z-domain model")
    k, e, _ = L.step_response(n, code, p, step=step_ps * 1e-12, cycles=cyc, nonlinear=True)
    ax.plot(k, e * 1e12, label="per-cycle model: sign detector, clamp, exact RC")
    for fb, ki, lab in ((12, 4, "K_i 2^-10"), (8, 16, "K_i 2^-4 (RTL default)")):
        tr = run_loop.run(n, step_ps, cyc, {"FB": fb, "KI": ki}, loop_params=p)
        ax.plot(np.arange(len(tr["err_ps"])), tr["err_ps"], ".", ms=3,
                label="Icarus: models + ridpll_ctrl, %s (trim %d)" % (lab, tr["trim"]))
    ax.axhspan(-300, 300, color="g", alpha=0.06)
    ax.set_xlabel("reference cycle")
    ax.set_ylabel("fb - ref, ps")
    ax.legend(fontsize=7)
    ax.set_title("400 ps phase step at N = 32 from TRACK (%s)" % SRC, fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "loop_step.png"), dpi=90)


def wander(p):
    n = 32
    code, _, _ = L.trim(n, p)
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6))
    kis = [2.0 ** -x for x in range(2, 13)]
    rms = []
    for ki in kis:
        _, e, _ = L.step_response(n, code, dict(p, k_i=ki), step=0.0, cycles=4000, nonlinear=True)
        rms.append(np.std(e[-2000:]) * 1e12)
    ax[0].loglog(kis, rms, "o-")
    ax[0].axhline(1.2, color="r", lw=0.5)
    ax[0].set_xlabel("K_i, fine-2 LSB a cycle")
    ax[0].set_ylabel("bang-bang limit cycle, ps rms (no noise)")
    lsb = L.lsb_hz(n, p)
    for gear, lab in ((None, "K_i 2^-10 throughout"), ((2.0 ** -4, 64), "K_i 2^-4 for 64 cycles, then 2^-10")):
        k, e, _ = L.step_response(n, code, p, step=0.0, cycles=1200, nonlinear=True, df=2 * lsb,
                                  ki_gear=gear)
        ax[1].plot(k, e * 1e12, label=lab)
    ax[1].axhspan(-300, 300, color="g", alpha=0.06)
    ax[1].set_xlabel("reference cycle")
    ax[1].set_ylabel("fb - ref, ps")
    ax[1].legend(fontsize=7)
    ax[1].set_title("TRACK entry, ring 2 fine-2 LSB slow (vp clamp limits the pump)",
                    fontsize=8)
    fig.suptitle("Integral path at N = 32 (%s)" % SRC, fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "loop_wander.png"), dpi=90)


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    P = L.params()
    bode(P)
    trim_plot(P)
    step(P)
    wander(P)
    print("wrote loop_bode.png loop_trim.png loop_step.png loop_wander.png in doc/plots")
