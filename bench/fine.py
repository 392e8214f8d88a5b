#!/usr/bin/env python3
"""fine: dco_fine alone, the delay from y to osc at the codes that set its fine steps.

Command bench (signoff/dco_fine.toml, bench fine). Reads $SIGNOFF_HEADER (corner models, .param vdd),
$SIGNOFF_NETLIST (dco_fine, extracted under signoff) and $SIGNOFF_DIR. y is driven through a kit
buffer (sky130_fd_sc_hd__buf_2, the strength of the mux's R0 NAND that drives y in the ring) and its
1.5 fF wire (cells/dco.sp); the code pins enter through the kit cells of cells/dco.sp; vp sits at
vrep (7/18 of vdd) behind the pump's 0.3 pF; osc drives the ring's next stages on their schematics:
the enable NAND with its own loads, the prescaler, the output buffer and the 5 fF wire
(cells/ridpll_analog.sp).

One transient, one ngspice thread: y toggles at 400 MHz while the codes step through four levels,
loads only ever engaged, so no level waits for the idle loads' floating nodes to settle again. The
first level waits 30 ns for them. A level's delay is the time from each of 20 rising and 20 falling
edges of y to the next osc crossing, both crossings interpolated at vdd/2 between points period/200
(12.5 ps) apart; rise and fall added give the level's share of the ring's period. Each step is read at
its code step from straight lines through the delays of the levels on either side, which removes
the slow drift that the idle loads still leave after the warm-up.

Figures (name = value):
  fine1_step_osc_ps, fine1_step_n1_ps  period step of the osc load f1_31 (fine-1 31 to 32) and of the
                                       n1 load f1_32 (fine-1 32 to 33), fine-2 at 0
  fine2_span_ps                        fine-2 0 to 7 at fine-1 33
  fine2_span_fine1_steps               fine2_span_ps over the mean fine-1 step at the middle of its
                                       range, the mean of the two above: the loads alternate between
                                       n1 and osc, whose steps differ, and the osc bench's figure of
                                       the same name also takes the mean step
  fine2_span_larger_steps              fine2_span_ps over the larger of the two
  delay_rise_ps, delay_fall_ps         y to osc at fine-1 32, fine-2 0
  wall_min, cpu_min
Exits 1 if the simulation or a measure fails.
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cost  # noqa: E402
import measure as waveform  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                        'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
KIT_CELLS = ('sky130_fd_sc_hd__buf_1', 'sky130_fd_sc_hd__buf_2', 'sky130_fd_sc_hd__inv_1',
             'sky130_fd_sc_hd__inv_2', 'sky130_fd_sc_hd__clkbuf_1', 'sky130_fd_sc_hd__clkbuf_16')
# the next stages of osc and of the enable NAND's output, on their schematics
LOAD_CELLS = (('dco_line.sp', ('dco_en', 'dco_tap')), ('dco_mux.sp', ('dco_lvl0',)),
              ('psc.sp', ('psc',)), ('outbuf.sp', ('outbuf',)))
N_F1, N_F2 = 63, 7
# y toggles at 400 MHz, the bottom of the ring's range, where every node of the block completes its
# swing at every corner. At 800 MHz the block at ss swung n1 over 0.13..1.59 V only, and its steps read
# 0.6 and 3.2 ps against 5.2 and 10.7 ps at 400 MHz (doc/failures/fine_bench_period.md).
PERIOD = 2.5e-9
STEP = PERIOD / 200      # at tt, within 2 % of period/400
WARMUP = 30e-9           # the idle loads' floating nodes settle for about 30 ns after the start
SETTLE = 2               # periods after a level's code step
COUNT = 20               # measured periods a level
EDGE = 50e-12            # code steps' edges
# (fine-1, fine-2) of each level, in this order
LEVELS = ((31, 0), (32, 0), (33, 0), (33, 7))


class BenchError(RuntimeError):
    pass


def subckts(path, names):
    text = open(path).read()
    out = []
    for name in names:
        m = re.search(r'^\.subckt\s+' + name + r'\s.*?^\.ends\b[^\n]*', text, re.M | re.S | re.I)
        if not m:
            raise BenchError(f"no subcircuit {name} in {path}")
        out.append(m.group(0))
    return out


def level_times():
    """Each level's (begin, first measured edge, end) in seconds."""
    out, t = [], 0.0
    for k in range(len(LEVELS)):
        lead = WARMUP if k == 0 else SETTLE * PERIOD
        begin = t
        first = begin + lead
        t = first + (COUNT + 0.5) * PERIOD
        out.append((begin, first, t))
    return out


def pwl(steps, vdd):
    """A code pin's source from its levels (True = high) at the levels' starts."""
    pts = [(0.0, vdd if steps[0] else 0.0)]
    for (begin, _, _), high in zip(level_times()[1:], steps[1:]):
        v = vdd if high else 0.0
        if v != pts[-1][1]:
            pts += [(begin, pts[-1][1]), (begin + EDGE, v)]
    if len(pts) == 1:
        return f"{pts[0][1]:.6g}"
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in pts) + ")"


def deck(header, netlist, vdd, workdir):
    std = os.path.join(workdir, 'kit_cells.spice')
    with open(std, 'w') as fh:
        fh.write("* kit cells used by the fine bench, copied from sky130_fd_sc_hd.spice\n"
                 + "\n".join(subckts(STDCELLS, KIT_CELLS)) + "\n")
    loads = os.path.join(workdir, 'load_cells.spice')
    with open(loads, 'w') as fh:
        fh.write("* the next stages' schematics, copied from cells/\n"
                 + "\n".join(s for f, names in LOAD_CELLS for s in subckts(os.path.join(ROOT, 'cells', f), names))
                 + "\n")
    end = level_times()[-1][2]
    src = []
    for i in range(N_F1):
        src.append(f"Vf1_{i} f1_{i} 0 {pwl([i < a for a, _ in LEVELS], vdd)}")
        src.append(f"Xb_f1_{i} f1_{i} vss vss vdd vdd f1b_{i} sky130_fd_sc_hd__inv_1")
    for i in range(N_F2):
        src.append(f"Vf2_{i} f2_{i} 0 {pwl([i < b for _, b in LEVELS], vdd)}")
        src.append(f"Xb_f2_{i} f2_{i} vss vss vdd vdd f2b_{i} sky130_fd_sc_hd__buf_1")
    pins = " ".join([f"f1b_{i}" for i in range(N_F1)] + [f"f2b_{i}" for i in range(N_F2)])
    return f"""* fine: dco_fine alone, y driven through a kit buffer, osc loaded as in the ring
.include {header}
.include {netlist}
.include {std}
.include {loads}
Vdd vdd 0 {vdd}
Vss vss 0 0
* y: a kit buffer for the mux's R0, and y's wire
Vin in 0 pulse(0 {vdd} 0.1n 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})
Xdrv in vss vss vdd vdd y sky130_fd_sc_hd__buf_2
Cw_y y vss 1.5f
* codes through the kit cells of cells/dco.sp
{chr(10).join(src)}
* vp at vrep on the pump's ripple capacitor
Vvp vps 0 {7 / 18 * vdd:.6g}
Rvp vps vp 2k
Cvp vp 0 0.3p
Xdut vdd vss y {pins} vp osc dco_fine
* osc as in the ring: the enable NAND (en high) with the first coarse inverter and the mux's level 0
* on its output, the prescaler, the output buffer and the 5 fF wire
Xen vdd vss osc vdd t0 dco_en
Xc1 vdd vss t0 t1 dco_tap
Xl0 vdd vss t0 vdd vdd r0 dco_lvl0
Cw_t0 t0 vss 1.5f
Cw_t1 t1 vss 1f
Xpsc vdd vss osc vss p dclk psc
Xld_p p vss vss vdd vdd nc_p sky130_fd_sc_hd__inv_2
Xld_dclk dclk vss vss vdd vdd nc_dclk sky130_fd_sc_hd__clkbuf_1
Xout vdd vss osc vdd vss vss vdd clk_out outbuf
Xld_out clk_out vss vss vdd vdd nc_out sky130_fd_sc_hd__clkbuf_16
Cld_out clk_out vss 100f
Cw_osc osc vss 5f
Cw_p p vss 3f
Cw_dclk dclk vss 5f
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(y) v(osc)
tran {STEP:.4g} {end:.6g} 0 {STEP:.4g}
wrdata fine.txt v(y) v(osc)
.endc
.end
"""


def header_vdd(header):
    m = re.search(r'^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)', open(header).read(), re.M | re.I)
    if not m:
        raise BenchError(f"no .param vdd in {header}")
    return float(m.group(1))


def level_edges(t, y, osc, vdd, first, end):
    """The level's first COUNT rising and falling edges of y: for each, y's crossing time and the delay
    to the next osc crossing in the same direction (osc follows y)."""
    out = {}
    for edge in ('rise', 'fall'):
        ty, _ = waveform.crossings(t, y, vdd / 2, edge)
        to, _ = waveform.crossings(t, osc, vdd / 2, edge)
        ty = ty[(ty >= first) & (ty < end - PERIOD / 2)]
        if len(ty) < COUNT:
            raise waveform.MeasureError(f"{len(ty)} {edge} edges of y in a level, {COUNT} needed")
        ty = ty[:COUNT]
        idx = np.searchsorted(to, ty)
        if idx[-1] >= len(to):
            raise waveform.MeasureError(f"osc has no {edge} edge after the level's last edge of y")
        d = to[idx] - ty
        if np.any(d <= 0) or np.any(d >= PERIOD):
            raise waveform.MeasureError(f"{edge} delays {d.min():.4g}..{d.max():.4g} s: osc does not follow y")
        out[edge] = (ty, d)
    return out


def at(edges, when):
    """Rise plus fall delay of a level, from a straight line through each edge's delays, at time when."""
    total = 0.0
    for ty, d in edges.values():
        slope, offset = np.polyfit(ty - when, d, 1)
        total += offset
    return total


def main():
    header, netlist = (os.path.abspath(os.environ[k]) for k in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST'))
    workdir = os.path.abspath(os.environ.get('SIGNOFF_DIR', '.'))
    vdd = header_vdd(header)
    path = os.path.join(workdir, 'fine.sp')
    with open(path, 'w') as fh:
        fh.write(deck(header, netlist, vdd, workdir))
    run = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True, cwd=workdir)
    log = run.stdout + run.stderr
    with open(os.path.join(workdir, 'fine.log'), 'w') as fh:
        fh.write(log)
    if run.returncode != 0 or re.search(r'(?im)^\s*error|simulation\(s\) aborted|timestep too small', log):
        raise BenchError(f"ngspice failed on {path} (see fine.log)")
    cols = waveform.read_columns(os.path.join(workdir, 'fine.txt'), ['v(y)', 'v(osc)'])
    spans = level_times()
    edges = [level_edges(cols['time'], cols['v(y)'], cols['v(osc)'], vdd, first, end) for _, first, end in spans]
    for (a, b), e in zip(LEVELS, edges):
        print(f"# fine-1 {a}, fine-2 {b}: rise {np.mean(e['rise'][1]) * 1e12:.3f} ps, "
              f"fall {np.mean(e['fall'][1]) * 1e12:.3f} ps")
    # The idle loads' floating nodes still drift the delay by about 0.01 ps a nanosecond after the
    # warm-up, which the mean of a level would carry into each step. Each step is therefore taken at
    # its code step, between the lines through the levels on either side.
    steps = [at(edges[k + 1], spans[k + 1][0]) - at(edges[k], spans[k + 1][0]) for k in range(len(LEVELS) - 1)]
    step_osc, step_n1, span = steps
    if min(steps) <= 0:
        raise BenchError("a fine-1 or fine-2 load does not slow the block")
    print(f"fine1_step_osc_ps = {step_osc * 1e12:.6g}")
    print(f"fine1_step_n1_ps = {step_n1 * 1e12:.6g}")
    print(f"fine2_span_ps = {span * 1e12:.6g}")
    print(f"fine2_span_fine1_steps = {2 * span / (step_osc + step_n1):.6g}")
    print(f"fine2_span_larger_steps = {span / max(step_osc, step_n1):.6g}")
    print(f"delay_rise_ps = {np.mean(edges[1]['rise'][1]) * 1e12:.6g}")
    print(f"delay_fall_ps = {np.mean(edges[1]['fall'][1]) * 1e12:.6g}")
    cost.print_figures()


if __name__ == '__main__':
    try:
        main()
    except (BenchError, waveform.MeasureError, OSError, KeyError) as error:
        print(f"fine: {error}", file=sys.stderr)
        sys.exit(1)
