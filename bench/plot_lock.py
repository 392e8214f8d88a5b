#!/usr/bin/env python3
"""Plot a closed-loop run: fb - ref at each reference edge, vp - vrep, and lock.

    python3 bench/plot_lock.py RUN_FOLDER OUT.png

RUN_FOLDER is a run folder of the settling run (bench/model_bench.py: settle_gaps.txt and its last
settle_main*.txt) or of the whole transistor loop (bench/loop.py full: loop_gaps.txt and loop.txt).
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, out):
    folder = pathlib.Path(folder)
    if (folder / "settle_gaps.txt").exists():
        gaps = np.loadtxt(folder / "settle_gaps.txt")
        wave_file = sorted(folder.glob("settle_main*.txt"))[-1]
        title = "settling run: oscillator and dividers behavioural,\npump, PFD, detector and bias on transistors"
    else:
        gaps = np.loadtxt(folder / "loop_gaps.txt")
        wave_file = folder / "loop.txt"
        title = "closed loop,\nevery analog block on transistors"
    with open(wave_file) as fh:
        head = fh.readline().split()
    wave = np.loadtxt(wave_file, skiprows=1)
    col = {h: wave[:, i] for i, h in enumerate(head)}
    t = col["time"] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    ax[0].plot(gaps[:, 0] * 1e6, gaps[:, 1] * 1e12, "o-", ms=3)
    ax[0].axhspan(-300, 300, color="0.9")
    ax[0].set_ylabel("fb - ref (ps)")
    ax[1].plot(t, (col["v(vp)"] - col["v(vrep)"]) * 1e3, lw=0.6)
    ax[1].set_ylabel("vp - vrep (mV)")
    ax[2].plot(t, col["v(lock)"], lw=0.8)
    ax[2].set_ylabel("lock (V)")
    ax[2].set_xlabel("time (us)")
    corner = folder.name
    fig.suptitle(f"ridpll {title} (schematic), N = 32, {corner}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
