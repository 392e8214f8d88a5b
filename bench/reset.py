#!/usr/bin/env python3
"""Reset test of the control logic: compiles the RTL (rtl/files.f) with bench/reset_tb.sv in
Icarus, runs it, and prints its figures:

    unknown_outputs     output bits of ridpll_ctrl that were x or z at any check
    reset_value_errors  output bits that were known but not at the documented reset value
    cases               reset cases that ran

A failed compilation or simulation, or a run that does not print every figure, exits non-zero:
a crash is never a zero. Run from the project's root: python3 bench/reset.py
"""
import os
import re
import subprocess
import sys
import tempfile

import cost

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = ("unknown_outputs", "reset_value_errors", "cases", "noref_lol_us")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def rtl_files():
    with open(os.path.join(ROOT, "rtl", "files.f")) as f:
        names = [ln.strip() for ln in f if ln.strip() and not ln.strip().startswith("//")]
    return ["-I" + os.path.join(ROOT, n[len("+incdir+"):]) if n.startswith("+incdir+") else os.path.join(ROOT, n)
            for n in names]


def fail(what, proc=None):
    sys.stderr.write("reset test failed: %s\n" % what)
    if proc is not None:
        sys.stderr.write(proc.stdout + proc.stderr)
    sys.exit(1)


def main():
    if os.environ.get("SIGNOFF_DIR"):
        run(os.environ["SIGNOFF_DIR"])
    else:
        with tempfile.TemporaryDirectory(prefix="ridpll_reset_") as work:
            run(work)


def run(work):
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "reset_tb.vvp")
    try:
        comp = subprocess.run(
            ["iverilog", "-g2012", "-s", "reset_tb", "-o", vvp]
            + rtl_files() + [os.path.join(ROOT, "bench", "reset_tb.sv")],
            capture_output=True, text=True)
    except OSError as e:
        fail("can't run iverilog: %s" % e)
    if comp.returncode != 0:
        fail("iverilog exited with %d" % comp.returncode, comp)
    try:
        sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=work)
    except OSError as e:
        fail("can't run vvp: %s" % e)
    with open(os.path.join(work, "reset_tb.log"), "w") as f:
        f.write(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        fail("vvp exited with %d" % sim.returncode, sim)
    if "reset test finished" not in sim.stdout:
        fail("the simulation did not reach its end", sim)

    figures = {}
    for line in sim.stdout.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            figures[m.group(1)] = m.group(2)
        elif line.strip():
            sys.stderr.write(line + "\n")     # diagnostics go to stderr, never as figures
    missing = [n for n in FIGURES if n not in figures]
    if missing:
        fail("figures missing: %s" % " ".join(missing), sim)
    for n in FIGURES:
        print("%s = %s" % (n, figures[n]))
    cost.print_figures()


if __name__ == "__main__":
    main()
