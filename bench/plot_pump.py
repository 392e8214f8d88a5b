#!/usr/bin/env python3
"""Plots of the pump blocks' design benches (schematic), from the run folders that
bench/blocks.py writes under build/blocks/ (run `python3 bench/blocks.py BLOCK CORNER` first).

    python3 bench/plot_pump.py
    python3 bench/plot_pump.py RUN       the bias plot alone, from a signoff run folder of bench bias

writes doc/blocks/pump_icp.png (pump current per code, tt/ss/ff), pump_clamp.png (clamp
transient, code 63), pump_pfd.png (PFD outputs and vp, tt) and pump_bias_start.png (bias
start-up on a 100 ns supply ramp, tt/ss/ff), and prints the per-code summary of each corner.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "blocks")
OUT = os.path.join(ROOT, "doc", "blocks")
CORNERS = ("tt", "ss", "ff")
COLORS = {"tt": "k", "ss": "tab:blue", "ff": "tab:red"}


def wave(path):
    """wrdata columns: (t, v) pairs; returns t and the list of vectors."""
    d = np.loadtxt(path)
    return d[:, 0], [d[:, 2 * k + 1] for k in range(d.shape[1] // 2)]


def icp():
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.6))
    for c in CORNERS:
        p = os.path.join(RUNS, f"cp_{c}", "cp_table.txt")
        if not os.path.exists(p):
            continue
        d = np.loadtxt(p)
        x = d[np.isclose(d[:, 1], 0.0)]
        a1.plot(x[:, 0], x[:, 2], "-", color=COLORS[c], label=f"up {c}")
        a1.plot(x[:, 0], x[:, 3], "--", color=COLORS[c], label=f"dn {c}")
        for dv, m in ((-0.1, "v"), (0.0, "o"), (0.1, "^")):
            y = d[np.isclose(d[:, 1], dv)]
            mm = (y[:, 2] - y[:, 3]) / (0.5 * (y[:, 2] + y[:, 3])) * 100
            a2.plot(y[:, 0], mm, m, ms=3, color=COLORS[c],
                    label=f"{c} vp=vrep{dv*1e3:+.0f} mV" if c == "tt" or dv == 0 else None)
        st = np.diff(x[:, 2]) / x[:-1, 2] * 100
        print(f"{c}: up {x[0,2]:.1f}..{x[-1,2]:.1f} uA, dn {x[0,3]:.1f}..{x[-1,3]:.1f} uA, "
              f"largest step {st.max():.2f} %")
        for dv in (-0.1, -0.05, 0.0, 0.05, 0.1):
            y = d[np.isclose(d[:, 1], dv)]
            mm = (y[:, 2] - y[:, 3]) / (0.5 * (y[:, 2] + y[:, 3])) * 100
            print(f"   vp = vrep {dv*1e3:+4.0f} mV: (up-dn)/mean {mm.min():+.2f} .. {mm.max():+.2f} %")
    a1.set_xlabel("trim code")
    a1.set_ylabel("pump current (uA)")
    a1.set_title("Icp per code, vp = vrep")
    a1.grid(True, alpha=0.3)
    a1.legend(fontsize=7, ncol=2)
    a2.set_xlabel("trim code")
    a2.set_ylabel("(up - dn) / mean (%)")
    a2.set_title("up/dn mismatch")
    a2.grid(True, alpha=0.3)
    a2.legend(fontsize=6)
    fig.suptitle("cp bench (bench/cp.sp), schematic, tt/ss/ff", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "pump_icp.png"), dpi=90)
    plt.close(fig)


def clamp():
    fig, ax = plt.subplots(figsize=(6.5, 3.4))
    for c in CORNERS:
        p = os.path.join(RUNS, f"cp_{c}", "cp_clamp_wave.txt")
        if not os.path.exists(p):
            continue
        t, (vp, vrep, up, dn) = wave(p)
        ax.plot(t * 1e6, (vp - vrep) * 1e3, color=COLORS[c], label=c)
    ax.axhline(100, color="gray", ls=":")
    ax.axhline(-100, color="gray", ls=":")
    ax.set_xlabel("time (us): up held 0.1..1.1 us, dn held 1.3..2.3 us")
    ax.set_ylabel("vp - vrep (mV)")
    ax.set_title("cp bench (bench/cp.sp), clamp, code 63, schematic", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "pump_clamp.png"), dpi=90)
    plt.close(fig)


def pfd():
    p = os.path.join(RUNS, "pfd_tt", "pfd_wave.txt")
    if not os.path.exists(p):
        return
    t, (ref, fb, upa, dna, upb, dnb, upc, dnc, vpa, vrepa) = wave(p)
    m = (t > 123.5e-9) & (t < 125.5e-9)
    ts = (t[m] - 124e-9) * 1e12
    fig, axs = plt.subplots(4, 1, figsize=(6.5, 6), sharex=True)
    axs[0].plot(ts, ref[m], "k", label="ref")
    axs[0].plot(ts, fb[m], "g", label="fb (in phase)")
    for ax, (u, d, name) in zip(axs[1:3], ((upb, dnb, "ref leads 300 ps"), (upc, dnc, "ref lags 300 ps"))):
        ax.plot(ts, u[m], "b", label="up")
        ax.plot(ts, d[m], "r", label="dn")
        ax.set_title(name, fontsize=8)
    axs[0].plot(ts, upa[m], "b:", label="up (in phase)")
    axs[0].plot(ts, dna[m], "r:", label="dn (in phase)")
    axs[3].plot(ts, (vpa[m] - vrepa[m]) * 1e3, "k")
    axs[3].set_ylabel("vp-vrep (mV)")
    axs[3].set_title("pump (code 40) in lock, in phase", fontsize=8)
    for ax in axs[:3]:
        ax.set_ylabel("V")
        ax.legend(fontsize=6, loc="right")
    for ax in axs:
        ax.grid(True, alpha=0.3)
    axs[3].set_xlabel("time after ref source edge (ps)")
    fig.suptitle("pfd bench (bench/pfd.sp), tt, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "pump_pfd.png"), dpi=90)
    plt.close(fig)


def bias(run=None):
    """Start-up on the 100 ns ramp from bench/bias.sp's bias_start_fast.txt: from build/blocks/bias_CORNER,
    or with run, a signoff run folder, from its spec/bias/CORNER."""
    fig, ax = plt.subplots(figsize=(6.5, 3.2))
    for c in CORNERS:
        p = (os.path.join(run, "spec", "bias", c, "bias_start_fast.txt") if run
             else os.path.join(RUNS, f"bias_{c}", "bias_start_fast.txt"))
        if not os.path.exists(p):
            continue
        t, (vc, iref, itail, _) = wave(p)
        m = t < 0.6e-6
        ax.plot(t[m] * 1e9, -iref[m] * 1e6, color=COLORS[c], label=f"{c} reference (nbias)")
        ax.plot(t[m] * 1e9, -itail[m] * 1e6, color=COLORS[c], ls="--", label=f"{c} beta multiplier (ntail)")
        ax.plot(t[m] * 1e9, vc[m] * 10, color=COLORS[c], ls=":", label=f"{c} vdd x 10")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("uA  /  V x 10")
    ax.set_title("bias bench (bench/bias.sp), 0 -> vdd in 100 ns, schematic", fontsize=9)
    ax.set_ylim(0, 60)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "pump_bias_start.png"), dpi=90)
    plt.close(fig)


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    if len(sys.argv) > 1:
        bias(sys.argv[1])
    else:
        icp()
        clamp()
        pfd()
        bias()
