"""Coarse/fine bit split of the ridpll DCO for least power.

After "A Design Procedure of Digitally Controlled Oscillator for Power Optimization", section II, with the
correction of the design review (finding R2: the three fixed fine-2 bits leave n = l - m - 3):

    T_range = 2((2^m - 1) T_D1 + (2^n - 1) T_D2 + 7 T_D3)
    l = m + n + 3  >  log2(T_range / (2 T_D3))                       (range / LSB relation)
    P = f V^2 {2^m (2 C_inv + 4 C_nand2) + 2^n C_nor2} + const
    m_opt = 1/2 log2(2^(l-3) C_nor2 / (2 C_inv + 4 C_nand2))          (dP/dm = 0 at fixed l)

Range and speed come first: a split is kept only if it reaches 360 MHz at ff and 880 MHz at ss with a
fine span of two coarse steps; among those the least power wins.

Usage:
    python3 model/split.py --header HDR   # runs bench/split_caps.sp at that corner (tt) for the C's
    python3 model/split.py --caps CINV CNAND2 CNOR2   # C's in fF from an earlier run
Prints l, m, n and the table of candidate splits.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STD = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')

# Ring delays (half period, ps) of the built DCO, schematic with junction areas and wire loads, from the
# osc bench (signoff sim signoff/ridpll.toml osc) at ss and ff and from bench/osc_alpha.py at ss; the runs
# are named in the DCO datasheet, 'The split'.
D = dict(
    step_ss=125.0,    # coarse step T_D1 (one forward inverter + one return NAND2), ss, bands 1..16
    step_ff=70.0,     # the same at ff
    light_ss=495.0,   # lightest code at ss (code 0, fine idle): 1010.7 MHz
    light_ff=298.0,   # lightest code at ff: 1676.7 MHz
    span_ss=233.0,    # fine span (fine-1 and fine-2 full) at band 0, ss
    span_ff=137.0,    # the same at ff
    alpha=1.00,       # idle delay of the fine-1 loads / their engaged extra delay (bench/osc_alpha.py, ss)
    t_d3_ss=0.70,     # fine-2 LSB at ss (0.90 MHz at 806 MHz)
    span_ratio=2.0,   # fine span designed in coarse steps
)
F_MIN_FF = 360e6      # design targets of the architecture's range budget
F_MAX_SS = 880e6


def caps_from_sim(header):
    body = open(os.path.join(ROOT, 'bench', 'split_caps.sp')).read().split('\n', 1)[1]
    deck = (f"* split_caps at {header}\n.include {header}\n"
            + "".join(f".include {os.path.join(ROOT, 'cells', c)}\n" for c in ('dco_line.sp', 'dco_mux.sp', 'dco_fine.sp'))
            + f".include {STD}\n" + body)
    with tempfile.TemporaryDirectory() as td:
        p = os.path.join(td, 'split_caps_run.sp')
        open(p, 'w').write(deck)
        r = subprocess.run(['ngspice', '-b', p], capture_output=True, text=True)
    out = r.stdout + r.stderr
    v = dict((k, float(x)) for k, x in re.findall(r'^(c_inv_ff|c_nand2_ff|c_nor2_ff)\s*=\s*([-+0-9.eE]+)', out, re.M))
    if r.returncode != 0 or len(v) != 3:
        sys.stderr.write(out[-3000:])
        raise SystemExit("split_caps failed")
    return v['c_inv_ff'], v['c_nand2_ff'], v['c_nor2_ff']


def range_lsb_bits(d):
    """l from the range / LSB relation. The coarse stage must take the ff ring from its lightest code to
    F_MIN_FF; at ss the same number of steps and the fine span make T_range (x2: a full period)."""
    loop_ff_needed = 0.5e12 / F_MIN_FF
    steps = math.ceil((loop_ff_needed - d['light_ff'] - d['span_ff']) / d['step_ff'])
    t_range = 2 * (steps * d['step_ss'] + d['span_ss'])
    return math.ceil(math.log2(t_range / (2 * d['t_d3_ss']))), steps, t_range


def stage_bits(d, m):
    """n that the stage relations ask for at m: fine span (2^n - 1) T_D2 + 7 T_D3 >= 2 T_D1 with
    7 T_D3 >= 1.5 T_D2 (each stage's range exceeds the step above it, with the design margins)."""
    t_d2_max = 7 * d['t_d3_ss'] / 1.5
    n = 1
    while (2 ** n - 1) * t_d2_max + 7 * d['t_d3_ss'] < d['span_ratio'] * d['step_ss']:
        n += 1
    return n


def candidates(l, cinv, cnand, cnor, d):
    """Each m at equal range and LSB: taps 2^m; a tap holds the odd number of forward inverters that gives
    the range; the fine span follows the step (span_ratio steps), fine-1 has 2^n - 1 loads."""
    _, steps_needed, _ = range_lsb_bits(d)
    base_ss = d['light_ss'] - d['alpha'] * d['span_ss']     # lightest loop without the fine loads' idle delay
    rows = []
    for m in range(3, min(8, l - 3)):
        n = l - m - 3
        taps = 2 ** m
        k = 1                                     # forward inverters a tap (odd: keeps the path polarity)
        while (taps - 1) * (k + 1) / 2 < steps_needed:
            k += 2
        step_ss = d['step_ss'] * (k + 1) / 2      # one inverter + one NAND per unit of (k+1)/2
        span = d['span_ratio'] * step_ss
        t_d2 = (span - 7 * d['t_d3_ss']) / (2 ** n - 1)
        f_ss = 0.5e12 / (base_ss + d['alpha'] * span)
        ok_lsb = 7 * d['t_d3_ss'] >= 1.0 * t_d2   # fine-2 must span a fine-1 step (row limit)
        ok = f_ss >= F_MAX_SS and ok_lsb
        c_sw = taps * (k * cinv + 2 * cnand) + 2 ** n * cnor      # fF switched a cycle, this ring
        c_paper = taps * (2 * cinv + 4 * cnand) + 2 ** n * cnor   # the paper's expression
        rows.append(dict(m=m, n=n, k=k, step_ss=step_ss, t_d2=t_d2, f_ss=f_ss, ok=ok, ok_lsb=ok_lsb,
                         c_sw=c_sw, c_paper=c_paper))
    return rows


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--header')
    ap.add_argument('--caps', nargs=3, type=float)
    a = ap.parse_args()
    if a.caps:
        cinv, cnand, cnor = a.caps
    else:
        hdr = a.header or os.environ.get('SIGNOFF_HEADER')
        if not hdr:
            raise SystemExit("give --header (tt corner) or --caps")
        cinv, cnand, cnor = caps_from_sim(hdr)
    l_range, steps, t_range = range_lsb_bits(D)
    # the coarse step is two gate delays whatever m is, so the coarse stage has more range than l_range
    # counts; the stage relations then set n, and l = m + n + 3 at the least m that reaches the range
    m_min = math.ceil(math.log2(steps + 1))
    l = max(l_range, m_min + stage_bits(D, m_min) + 3)
    m_opt = 0.5 * math.log2(2 ** (l - 3) * cnor / (2 * cinv + 4 * cnand))
    rows = candidates(l, cinv, cnand, cnor, D)
    feas = [r for r in rows if r['ok']]
    best = min(feas, key=lambda r: r['c_sw']) if feas else None
    print(f"# C_inv {cinv:.2f} fF, C_nand2 {cnand:.2f} fF, C_nor2 {cnor:.2f} fF (split_caps)")
    print(f"# coarse steps needed {steps}, T_range {t_range:.0f} ps at ss, LSB {D['t_d3_ss']} ps: l >= {l_range}")
    print(f"# stage relations at m = {m_min}: n = {stage_bits(D, m_min)}, so l = {l}")
    print(f"# m_opt from the corrected formula {m_opt:.2f}")
    print("#  m  n  inv/tap  step_ss  T_D2  7T_D3>=T_D2  f_max_ss  feasible  C_sw(fF)  C_paper(fF)")
    for r in rows:
        print(f"# {r['m']:2d} {r['n']:2d} {r['k']:5d} {r['step_ss']:8.0f} {r['t_d2']:6.2f} {'yes' if r['ok_lsb'] else 'no':>8}"
              f" {r['f_ss'] / 1e6:9.0f}  {'yes' if r['ok'] else 'no':>6}  {r['c_sw']:8.0f}  {r['c_paper']:8.0f}")
    print(f"c_inv_ff = {cinv:.3f}")
    print(f"c_nand2_ff = {cnand:.3f}")
    print(f"c_nor2_ff = {cnor:.3f}")
    print(f"l_range = {l_range}")
    print(f"l = {l}")
    print(f"m_formula = {m_opt:.3f}")
    if best is None:
        print("# no split reaches the range at ss and ff")
        return 1
    print(f"m = {best['m']}")
    print(f"n = {best['n']}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
