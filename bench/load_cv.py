#!/usr/bin/env python3
"""dQ/dvp of the DCO's proportional load (cells/dco_fine.sp, XMcv) at the three corners and the two
crossings: the charge that y gives while it falls from vdd to vdd/2 in 100 ns, at vp 10 mV either side
of 7/18 of vdd (vrep), of vdd/2 and of 0.7 V. Schematic, one ngspice process a corner.

    python3 bench/load_cv.py [DEVICE W]      default pfet_01v8_lvt 2.5; run folder build/load_cv
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402

# name, corner header, temperature, supply
CASES = (("tt", "tt", 27, 1.80), ("ss", "ss", 125, 1.71), ("ss -40 C", "ss", -40, 1.71),
         ("ff", "ff", -40, 1.89), ("ff 125 C 1.71 V", "ff", 125, 1.71))


def deck(header, vdd, device, w, vps):
    steps = "".join(f"alter vg dc = {vp + d}\ntran 0.1n 110n\nmeas tran q integ i(vy) from=10n to=110n\n"
                    f"echo \"Q {k} {d} $&q\"\n" for k, vp in enumerate(vps) for d in (-0.01, 0.01))
    return f"""* proportional load: charge on y against vp
{header}
vdd vdd 0 {vdd}
vg g 0 {vps[0]}
vy y 0 pwl(0 {vdd} 10n {vdd} 110n {vdd / 2})
xm y g y vdd sky130_fd_pr__{device} W={w} L=1 ad={0.29 * w} as={0.29 * w} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}
.options method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-18
.control
set num_threads=1
{steps}.endc
.end
"""


def main():
    device = sys.argv[1] if len(sys.argv) > 1 else "pfet_01v8_lvt"
    w = float(sys.argv[2]) if len(sys.argv) > 2 else 2.5
    workdir = os.path.join(blocks.ROOT, "build", "load_cv")
    os.makedirs(workdir, exist_ok=True)
    print(f"{device} W = {w} L = 1: dQ/dvp (fF) at 7/18 of vdd, vdd/2, 0.7 V")
    for name, corner, temp, vdd in CASES:
        header = blocks.moved_header(blocks.header(corner), temp=temp, vdd=vdd)
        vps = (vdd * 7 / 18, vdd / 2, 0.7)
        path = os.path.join(workdir, f"cv_{corner}_{temp}_{vdd}.sp")
        with open(path, "w") as fh:
            fh.write(deck(header, vdd, device, w, vps))
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir)
        q = {(int(k), float(d)): float(v) for k, d, v in re.findall(r"^Q (\d) (\S+) (\S+)", run.stdout, re.M)}
        if run.returncode != 0 or len(q) != 2 * len(vps):
            sys.stderr.write(f"load_cv: {name}: ngspice failed or printed no charge\n")
            return 1
        c = [abs(q[(k, 0.01)] - q[(k, -0.01)]) / 0.02 * 1e15 for k in range(len(vps))]
        print(f"{name:16s} {c[0]:6.1f} {c[1]:6.1f} {c[2]:6.1f}   (7/18 of vdd = {vps[0]:.3f} V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
