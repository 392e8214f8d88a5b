#!/usr/bin/env python3
"""osc_alpha: the fine-1 load's idle share alpha and the shortest loop of the ridpll DCO, stage by stage.

Review finding R1 asks for both at ss before anything else. Two decks, schematic with junction areas and
wire loads, written into the work folder and run with the header given:

1. alpha. A short ring: dco_en -> dco_lvl0 (tap selected) -> the fine drivers dco_drv -> back, with the
   7 fine-2 loads idle, built three ways: without fine-1 loads, with the 63 dco_f1 loads idle, with them
   all engaged (loads alternate between n1 and osc as in dco_fine). With T the period,
       alpha = (T_idle - T_none) / (T_engaged - T_idle)
   i.e. the delay the loads cost in their lightest state over the delay they can add.
2. Shortest loop. cells/dco.sp at code 0, every fine load idle, vp = 0.9 V: the enable NAND (osc -> t0),
   the mux level 0 (t0 -> y), D1 (y -> n1) and D2 with its loads (n1 -> osc), each the mean of the rising
   and falling edge, and the half period.

    python3 bench/osc_alpha.py [--header HDR] [--netlist CELLS] [--dir WORK]
Defaults: $SIGNOFF_HEADER, $SIGNOFF_NETLIST (else the three leaf files of cells/), $SIGNOFF_DIR.
Prints alpha, t_d2_ps (one fine-1 load's step, half period), the stage delays and loop_ps.
"""
import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_meas as dm  # noqa: E402


def run(path, text):
    with open(path, 'w') as fh:
        fh.write(text)
    r = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(path[:-3] + '.log', 'w') as fh:
        fh.write(out)
    return r.returncode, out


def ring_deck(header, netlist, std, vdd, state):
    nf1 = dm.N_F1
    L = [f"* osc_alpha ring, fine-1 {state}", f".include {header}", f".include {netlist}", f".include {std}",
         "Vdd vdd 0 {vdd}", "Vss vss 0 0",
         "Ven en_s 0 pwl(0 0 0.1n 0 0.15n {vdd})", "Xben en_s vss vss vdd vdd en sky130_fd_sc_hd__buf_1",
         "Vvp vps 0 0.9", "Rvp vps vp 45k", "Cvp vp 0 2p",
         "Xen vdd vss osc en t0 dco_en", "Cw_t0 t0 vss 1.5f ; wire load estimate",
         "Xl0 vdd vss t0 vdd vdd y dco_lvl0", "Cw_y y vss 1.5f ; wire load estimate",
         "Xdrv vdd vss y n1 osc vp dco_drv"]
    if state != 'none':
        b = 'vdd' if state == 'idle' else 'vss'      # dco_f1's b is active low
        for i in range(nf1):
            L.append(f"Xf1_{i} vdd vss {'n1' if i % 2 == 0 else 'osc'} {b} dco_f1")
    for i in range(7):
        L.append(f"Xf2_{i} vdd vss osc vss dco_f2")
    L += ["Xld1 osc vss vss vdd vdd ld1 sky130_fd_sc_hd__buf_2", "Xld2 osc vss vss vdd vdd ld2 sky130_fd_sc_hd__buf_2",
          "Cw_osc osc vss 2f ; wire load estimate",
          ".options method=trap", ".tran 10p 20n 0 10p", ".control", "set num_threads=1", "run",
          f"meas tran ta when v(osc)={vdd / 2} rise=4", f"meas tran tb when v(osc)={vdd / 2} rise=10",
          "let per = (tb - ta) / 6", "print per", ".endc", ".end"]
    return "\n".join(L) + "\n"


def loop_deck(header, netlist, std, vdd):
    pts = dict(coarse=0, f1=0, f2=0, vp=0.9, fest=0.5e9)
    txt = dm.deck_text(header, netlist, [pts], vdd, std, mode=dm.QUICK, title='osc_alpha shortest loop')
    h = vdd / 2
    meas = []
    for n, v in (('osc', 'v(osc)'), ('t0', 'v(xdut.t0)'), ('y', 'v(xdut.y)'), ('n1', 'v(xdut.xfine.n1)')):
        for e in ('rise', 'fall'):
            for k in range(1, 7):
                nm = f"x_{n}_{e[0]}{k}"
                meas += [f"meas tran {nm} when {v}={h} {e}={k}", f"print {nm}"]
    return txt.replace(".endc", "\n".join(meas) + "\n.endc", 1)


def stage_delays(out):
    """From the crossing times: each stage's delay as the time from an edge at its input to the next edge
    at its output, averaged over the rising and falling input edges after the second osc cycle."""
    t = {}
    for n, e, k, v in re.findall(r'^x_(\w+?)_([rf])(\d)\s*=\s*([-+0-9.eE]+)', out, re.M):
        t.setdefault((n, e), []).append(float(v))
    for key in t:
        t[key].sort()

    def after(n, e, t0):
        return min(x for x in t[(n, e)] if x > t0)
    osc_r = t[('osc', 'r')][2]
    out_d = {}
    # osc rises -> t0 falls -> y falls -> n1 rises -> osc falls; then the opposite edges
    a1 = after('t0', 'f', osc_r); b1 = after('y', 'f', a1); c1 = after('n1', 'r', b1); d1 = after('osc', 'f', c1)
    a2 = after('t0', 'r', d1); b2 = after('y', 'r', a2); c2 = after('n1', 'f', b2); d2 = after('osc', 'r', c2)
    out_d['d_nand_ps'] = ((a1 - osc_r) + (a2 - d1)) / 2 * 1e12
    out_d['d_mux_ps'] = ((b1 - a1) + (b2 - a2)) / 2 * 1e12
    out_d['d_drv1_ps'] = ((c1 - b1) + (c2 - b2)) / 2 * 1e12
    out_d['d_drv2_ps'] = ((d1 - c1) + (d2 - c2)) / 2 * 1e12
    out_d['loop_ps'] = (d2 - osc_r) / 2 * 1e12
    return out_d


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--header', default=os.environ.get('SIGNOFF_HEADER'))
    ap.add_argument('--netlist', default=os.environ.get('SIGNOFF_NETLIST'))
    ap.add_argument('--dir', default=os.environ.get('SIGNOFF_DIR', os.path.join(dm.ROOT, 'build', 'osc_alpha')))
    a = ap.parse_args()
    if not a.header:
        sys.stderr.write("osc_alpha: give --header\n")
        return 2
    os.makedirs(a.dir, exist_ok=True)
    net = a.netlist
    if not net:
        net = os.path.join(a.dir, 'cells.spice')
        with open(net, 'w') as fh:
            for c in ('dco_line.sp', 'dco_mux.sp', 'dco_fine.sp'):
                fh.write(open(os.path.join(dm.ROOT, 'cells', c)).read() + "\n")
    vdd = dm.header_vdd(a.header)
    std = dm.std_subset(a.dir)
    per = {}
    for st in ('none', 'idle', 'engaged'):
        rc, out = run(os.path.join(a.dir, f'alpha_{st}.sp'), ring_deck(a.header, net, std, vdd, st))
        m = re.search(r'^per\s*=\s*([-+0-9.eE]+)', out, re.M)
        if rc or not m:
            sys.stderr.write(f"osc_alpha: ring {st} failed\n")
            return 1
        per[st] = float(m.group(1))
    rc, out = run(os.path.join(a.dir, 'loop.sp'), loop_deck(a.header, net, std, vdd))
    try:
        d = stage_delays(out)
    except (KeyError, IndexError, ValueError):
        sys.stderr.write("osc_alpha: loop deck failed\n")
        return 1
    print(f"alpha = {(per['idle'] - per['none']) / (per['engaged'] - per['idle']):.4g}")
    print(f"fine1_idle_ps = {(per['idle'] - per['none']) / 2 * 1e12:.4g}")
    print(f"fine1_span_ps = {(per['engaged'] - per['idle']) / 2 * 1e12:.4g}")
    print(f"t_d2_ps = {(per['engaged'] - per['idle']) / 2 / dm.N_F1 * 1e12:.4g}")
    for k, v in d.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
