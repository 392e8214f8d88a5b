#!/usr/bin/env python3
"""Design-bench runner for the pump blocks (bias, cp, pfd).

    python3 bench/blocks.py BLOCK CORNER [SEED]
    python3 bench/blocks.py BLOCK              as a signoff command bench

BLOCK is bias, cp or pfd; CORNER is tt, ss or ff. With SEED, device mismatch is switched on
(MC_MM_SWITCH=1, .option seed=SEED) and the run folder is BLOCK_CORNER_mmSEED. The runner makes a run folder
build/blocks/BLOCK_CORNER/, writes there

    header.spice    the corner's model header, built from $PDK_ROOT/sky130A/libs.tech/combined
    cells.spice     .include lines for the kit's hd standard cells and the project's cells
    BLOCK.sp        a copy of bench/BLOCK.sp

and runs ngspice in batch mode in that folder (one process, one thread). The deck prints its
figures as `fig name = value` lines; the runner copies them to stdout and exits non-zero if
ngspice fails or prints no figure. bench/bias.sp is a signoff deck (bench bias of
signoff/ridpll.toml), printing `name = value`: the runner adds the two .include lines after its
title and copies those lines too.

Under signoff (BLOCK alone) the run folder is $SIGNOFF_DIR/BLOCK, header.spice includes $SIGNOFF_HEADER,
cells.spice includes the kit's hd cells and $SIGNOFF_NETLIST, and the figures are printed as
`name = value`.

Corners (the same as the project's development headers):
    tt  fet tt, res/cap typical, 1.80 V,   27 C
    ss  fet ss, res/cap high,    1.71 V,  125 C
    ff  fet ff, res/cap low,     1.89 V,  -40 C
"""
import os
import re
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


def moved_header(text, temp=None, vdd=None, rescap=None):
    """A model header with its temperature, its supply or the kit's res and cap files of the other end
    in place of its own. Raises ValueError when a line to change is not there."""
    def swap(pattern, new):
        nonlocal text
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count == 0:
            raise ValueError(f"no line of the header matches {pattern}")

    if temp is not None:
        swap(r"^\.temp\s+\S+[ \t]*$", f".temp {temp}")
    if vdd is not None:
        swap(r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd}")
    if rescap is not None:
        swap(r"parameters_res_\w+?\.spice", f"parameters_res_{rescap}.spice")
        swap(r"parameters_cap_\w+?\.spice", f"parameters_cap_{rescap}.spice")
        swap(r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
             lambda m: f"rescap/res_{rescap}__cap_{rescap}{m.group(1) or ''}.spice")
    return text


def cells():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    hd = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    lines = [f".include {hd}"]
    lines += [f".include {os.path.join(ROOT, 'cells', c + '.sp')}" for c in CELLS]
    return "\n".join(lines) + "\n"


def pump_figures(table):
    """Summary of cp.sp's per-code table (lines "code dv up_ua dn_ua"): the currents at codes 16 and 63
    at vp = vrep, the worst (up - dn)/mean over every code and dv (signed), and the least and largest
    step of the up current between neighbouring codes 16..63 at vp = vrep."""
    rows = {}
    for line in table:
        words = line.split()
        if len(words) != 4:
            raise ValueError(f"pump table: garbled line {line!r}")
        code, dv, up, dn = int(words[0]), float(words[1]), float(words[2]), float(words[3])
        if not (up > 0 and dn > 0):
            raise ValueError(f"pump table: no current at code {code}, dv {dv}: {line!r}")
        rows[(code, round(dv * 1e3))] = (up, dn)
    needed = [(c, 0) for c in range(16, 64)]
    missing = [k for k in needed if k not in rows]
    if missing:
        raise ValueError(f"pump table: no row at code {missing[0][0]}, vp = vrep")
    out = {}
    for c in (16, 63):
        out[f"icp_up_code{c}_ua"], out[f"icp_dn_code{c}_ua"] = rows[(c, 0)]
    out["up_dn_worst_pct"] = max((200 * (u - d) / (u + d) for u, d in rows.values()), key=abs)
    steps = [100 * (rows[(c + 1, 0)][0] / rows[(c, 0)][0] - 1) for c in range(16, 63)]
    out["up_step_least_pct"], out["up_step_largest_pct"] = min(steps), max(steps)
    return out


def signoff_files(block):
    """header.spice and cells.spice of a signoff command bench: its corner header and netlist."""
    hdr, net, run = (os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (hdr and net and run):
        sys.exit("blocks.py: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    hd = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    run = os.path.join(run, block)
    return run, f".include {os.path.abspath(hdr)}\n", f".include {hd}\n.include {os.path.abspath(net)}\n"


def main():
    if len(sys.argv) == 2 and sys.argv[1] in CELLS:
        block = sys.argv[1]
        run, head, cell_lines = signoff_files(block)
        name = None
    elif len(sys.argv) >= 3 and sys.argv[1] in CELLS and sys.argv[2] in CORNERS:
        block, corner = sys.argv[1], sys.argv[2]
        seed = int(sys.argv[3]) if len(sys.argv) > 3 else None
        name = f"{block}_{corner}" if seed is None else f"{block}_{corner}_mm{seed}"
        run = os.path.join(ROOT, "build", "blocks", name)
        head, cell_lines = header(corner, seed), cells()
    else:
        sys.exit(__doc__)
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "header.spice"), "w") as f:
        f.write(head)
    with open(os.path.join(run, "cells.spice"), "w") as f:
        f.write(cell_lines)
    with open(os.path.join(ROOT, "bench", block + ".sp")) as f:
        deck = f.read()
    if ".include header.spice" not in deck:
        # a signoff deck (bench/bias.sp) names no models or cells of its own
        title, rest = deck.split("\n", 1)
        deck = f"{title}\n.include header.spice\n.include cells.spice\n{rest}"
    with open(os.path.join(run, block + ".sp"), "w") as f:
        f.write(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", block + ".sp"], cwd=run, env=env,
                       capture_output=True, text=True)
    with open(os.path.join(run, "ngspice.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    figures = [l.strip() for l in p.stdout.splitlines() if l.startswith("fig ")]
    if block == "bias":
        figures = ["fig " + l.strip() for l in p.stdout.splitlines() if re.match(r"^\w+ = \S+$", l.strip())]
    for l in figures:
        print(l[4:] if name is None else f"{name} {l[4:]}")
    table = [l.strip()[4:] for l in p.stdout.splitlines() if l.startswith("tab ")]
    if table:
        with open(os.path.join(run, block + "_table.txt"), "w") as f:
            f.write("\n".join(table) + "\n")
    failed = [l for l in (p.stdout + p.stderr).splitlines()
              if l.lower().startswith("error") or "failed" in l.lower()]
    if p.returncode != 0 or not figures or failed:
        for l in failed[:10]:
            sys.stderr.write(l + "\n")
        sys.stderr.write(f"{name or block}: ngspice failed, see {run}/ngspice.log\n")
        sys.exit(1)
    if table:
        for key, value in pump_figures(table).items():
            print(f"{key} = {value:.6g}" if name is None else f"{name} {key} = {value:.6g}")


if __name__ == "__main__":
    main()
