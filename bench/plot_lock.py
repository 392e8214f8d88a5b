#!/usr/bin/env python3
"""Plot the closed-loop transistor run: fb - ref at each reference edge, vp - vrep, and lock.

    python3 bench/plot_lock.py RUN_FOLDER OUT.png

RUN_FOLDER is the loop bench's run folder (build/signoff/ridpll.sim.loop/spec/loop/CORNER), which holds
loop.txt (waveforms of the main run) and loop_gaps.txt (fb - ref per reference edge).
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, out):
    folder = pathlib.Path(folder)
    gaps = np.loadtxt(folder / "loop_gaps.txt")
    with open(folder / "loop.txt") as fh:
        head = fh.readline().split()
    wave = np.loadtxt(folder / "loop.txt", skiprows=1)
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
    fig.suptitle(f"ridpll closed loop on transistors (schematic), N = 32, {corner}: bench/loop.py loop", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
