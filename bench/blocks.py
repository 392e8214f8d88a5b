#!/usr/bin/env python3
"""Design-bench runner for the pump blocks (bias, cp, pfd).

    python3 bench/blocks.py BLOCK CORNER [SEED]

BLOCK is bias, cp or pfd; CORNER is tt, ss or ff. With SEED, device mismatch is switched on
(MC_MM_SWITCH=1, .option seed=SEED) and the run folder is BLOCK_CORNER_mmSEED. The runner makes a run folder
build/blocks/BLOCK_CORNER/, writes there

    header.spice    the corner's model header, built from $PDK_ROOT/sky130A/libs.tech/combined
    cells.spice     .include lines for the kit's hd standard cells and the project's cells
    BLOCK.sp        a copy of bench/BLOCK.sp

and runs ngspice in batch mode in that folder (one process, one thread). The deck prints its
figures as `name = value` lines; the runner copies them to stdout and exits non-zero if
ngspice fails or prints no figure.

Corners (the same as the project's development headers):
    tt  fet tt, res/cap typical, 1.80 V,   27 C
    ss  fet ss, res/cap high,    1.71 V,  125 C
    ff  fet ff, res/cap low,     1.89 V,  -40 C
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CORNERS = {
    # fet, res, cap, rescap file stem, temperature, supply
    "tt": ("tt", "nom", "nom", "res_typical__cap_typical", 27, 1.80),
    "ss": ("ss", "high", "high", "res_high__cap_high", 125, 1.71),
    "ff": ("ff", "low", "low", "res_low__cap_low", -40, 1.89),
}

CELLS = ["bias", "cp", "pfd"]


def header(corner, seed=None):
    """Model header of one corner, as a string; a seed switches device mismatch on."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = os.path.join(pdk, "sky130A", "libs.tech", "combined")
    fet, res, cap, rescap, temp, vdd = CORNERS[corner]
    cont = os.path.join(lib, "continuous")
    lines = [
        f"* {corner}: fet {fet}, res {res}, cap {cap}, {temp} C, {vdd} V",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{fet}.spice",
        f".include {cont}/parameters_res_{res}.spice",
        f".include {cont}/parameters_cap_{cap}.spice",
    ]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{m}.spice")
    lines += [
        f".include {lib}/corners/{fet}.spice",
        f".include {lib}/corners/{fet}/specialized_cells.spice",
        f".include {lib}/rescap/{rescap}.spice",
        f".include {lib}/rescap/{rescap}__lin.spice",
        f".option seed={1 if seed is None else seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def cells():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    hd = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    lines = [f".include {hd}"]
    lines += [f".include {os.path.join(ROOT, 'cells', c + '.sp')}" for c in CELLS]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in CELLS or sys.argv[2] not in CORNERS:
        sys.exit(__doc__)
    block, corner = sys.argv[1], sys.argv[2]
    seed = int(sys.argv[3]) if len(sys.argv) > 3 else None
    name = f"{block}_{corner}" if seed is None else f"{block}_{corner}_mm{seed}"
    run = os.path.join(ROOT, "build", "blocks", name)
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "header.spice"), "w") as f:
        f.write(header(corner, seed))
    with open(os.path.join(run, "cells.spice"), "w") as f:
        f.write(cells())
    with open(os.path.join(ROOT, "bench", block + ".sp")) as f:
        deck = f.read()
    with open(os.path.join(run, block + ".sp"), "w") as f:
        f.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", block + ".sp"], cwd=run, env=env,
                       capture_output=True, text=True)
    with open(os.path.join(run, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    figures = [l.strip() for l in p.stdout.splitlines() if l.startswith("fig ")]
    for l in figures:
        print(f"{name} {l[4:]}")
    table = [l.strip()[4:] for l in p.stdout.splitlines() if l.startswith("tab ")]
    if table:
        with open(os.path.join(run, block + "_table.txt"), "w") as f:
            f.write("\n".join(table) + "\n")
    failed = [l for l in (p.stdout + p.stderr).splitlines()
              if l.lower().startswith("error") or "failed" in l.lower()]
    if p.returncode != 0 or not figures or failed:
        for l in failed[:10]:
            sys.stderr.write(l + "\n")
        sys.stderr.write(f"{name}: ngspice failed, see {run}/ngspice.log\n")
        sys.exit(1)


if __name__ == "__main__":
    main()
