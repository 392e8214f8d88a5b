"""Measure the ridpll DCO (cells/dco.sp) at given codes, vp and supply: frequency and supply current.

Importable by other benches. Each call writes plain ngspice decks that include a corner header, the
subcircuits of the bench's netlist that the ring uses, the kit cells they need (buf_1, buf_2, inv_1,
copied out of the kit's hd library: parsing the whole library costs ~40 s) and the parent cells/dco.sp.
Every point a bench asks for is simulated by that call, in the bench's own folder.

    import dco_meas as dm
    rs = dm.measure_precise(header, netlist, [dict(coarse=1, f1=46, f2=3, vp=0.9, fest=8e8), ...],
                            workdir, workers=3)        # r['f_hz'], r['i_a'] for each point, in order
    rs = dm.measure_many(header, netlist, points, workdir, workers=2)    # quick points: codes only

A session runs its points as a staircase: one transient in which the code pins, vp and the supply step
from one point's levels to the next, with 50 ps edges. The ring settles once at the start of the run;
each later level waits a few periods after its step, then its periods are measured. Quick points
settle 2 periods and measure 2 at period/50, and only place codes. Precise points settle 8 periods
at the start and after a step that leaves the ring drifting, 2 after any other step, and measure 20,
every crossing between points at period/grid
(bench/measure.py; grid = 200 unless given). fest is a guess of a point's frequency that sets its
level's length and the time step; a level that gives no period is run again in a new staircase with
the frequency it showed, and raises DcoSimError if it still gives none.

The code pins enter through the kit buffers inside cells/dco.sp; en rises through its buffer at
0.1 ns; osc drives the prescaler and the output buffer (psc, outbuf: the bench's netlist must hold
them) and the 5 fF wire, as in the IP. vp reaches the ring through 2 kOhm and the pump's 0.3 pF ripple capacitor (see deck_text).

Resident keeps one ngspice process open and runs staircase after staircase on it, each as its own
transient, so that the kit's models are expanded once (the osc bench).

Other helpers: pins() (the parent's pin list after vdd vss), dco_levels(point) (pin levels at a point),
header_vdd(header), workers_from_env() (OSC_WORKERS, default 2, at most the cores).
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cost
import measure as waveform
import slots

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'model'))
import ip_split  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DCO_SP = os.path.join(ROOT, 'cells', 'dco.sp')
STDCELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                        'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
_SPLIT = ip_split.ip_split()
M_BITS, N_F1, N_F2 = _SPLIT['M'], _SPLIT['F1'], _SPLIT['F2']   # the IP's split, from rtl/ridpll_pkg.sv
# bucket: the levels of one session lie within this frequency ratio (its step is its fastest level's)
QUICK = dict(settle=2, warmup=0.0, transition=2, count=2, grid=50, check=False, bucket=2.5)
# A started ring keeps drifting for over 140 ns (about 0.04 % from 20 to 140 ns at tt, 800 MHz), as the
# floating inner nodes of the idle fine-1 loads and of the mux's NAND stacks charge from their
# operating-point values; a wait of 100 ns did not end it. Levels therefore wait 8 periods after the
# start and after any step that is not gentle(), and a bench that takes a slope over levels orders them
# so that a linear drift cancels (balanced()).
PRECISE = dict(settle=8, warmup=0.0, transition=2, count=20, grid=200, check=True, bucket=1.15)
PRECISE_SETTLE, PRECISE_COUNT, PRECISE_GRID = PRECISE['settle'], PRECISE['count'], PRECISE['grid']
# a level that gave no period runs again at the frequency it showed, unless that lies beyond this ratio
# of its first guess (a ring still carrying a second edge shows about twice its frequency)
RETRY_NEAR = 1.33
EDGE = 50e-12            # rise and fall of every step of the staircase
LENGTH_MARGIN = 1.04     # a level lasts this much longer than its guessed periods


LOADS = ('psc', 'outbuf')   # the ring's next stages in the IP, which every deck puts on osc


class DcoSimError(RuntimeError):
    pass


def ngspice_command(path):
    """ngspice in batch mode, at the niceness that the calling bench set in DCO_MEAS_NICE. Priority
    changes when a session runs against the others, never what it computes."""
    nice = int(os.environ.get('DCO_MEAS_NICE', '0'))
    return (['nice', '-n', str(nice)] if nice else []) + ['ngspice', '-b', path]


def pins(m_bits=M_BITS, n_f1=N_F1, n_f2=N_F2):
    return (['en', 'vp'] + [f'sel{i}' for i in range(m_bits)] + [f'f1_{i}' for i in range(n_f1)]
            + [f'f2_{i}' for i in range(n_f2)])


def header_vdd(header):
    m = re.search(r'^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)', open(header).read(), re.M | re.I)
    if not m:
        raise DcoSimError(f"no .param vdd in {header}")
    return float(m.group(1))


def std_subset(workdir, names=('sky130_fd_sc_hd__buf_1', 'sky130_fd_sc_hd__buf_2', 'sky130_fd_sc_hd__inv_1',
                                'sky130_fd_sc_hd__inv_2', 'sky130_fd_sc_hd__clkbuf_1', 'sky130_fd_sc_hd__clkbuf_16')):
    """The kit cells that the decks use, copied out of the kit's library (parsing all of it costs ~40 s)."""
    txt = open(STDCELLS).read()
    out = []
    for n in names:
        m = re.search(r'^\.subckt\s+' + n + r'\s.*?^\.ends', txt, re.M | re.S | re.I)
        out.append(m.group(0))
    path = os.path.join(workdir, 'stdcells_used.spice')
    with open(path, 'w') as fh:
        fh.write("* kit cells used by the DCO decks, copied from sky130_fd_sc_hd.spice\n" + "\n".join(out) + "\n")
    return path


def _masters(text):
    """The subcircuit names that a netlist's instances (x lines) call."""
    joined = re.sub(r'\n\+', ' ', text)
    out = []
    for line in joined.splitlines():
        if line[:1] in 'xX':
            words = [w for w in line.split()[1:] if '=' not in w]
            if words:
                out.append(words[-1].lower())
    return out


def ring_cells(netlist, workdir, roots):
    """The subcircuits of the bench's netlist that `roots` reach, in the netlist's order, written to
    workdir/ring_cells.spice. The benches' netlists hold different cells; the decks include only what the
    ring uses, so that a point's deck reads the same in every bench."""
    txt = open(netlist).read()
    blocks = {m.group(1).lower(): m for m in
              re.finditer(r'^\.subckt\s+(\S+).*?^\.ends\b[^\n]*', txt, re.M | re.S | re.I)}
    need, todo = set(), [r.lower() for r in roots]
    while todo:
        n = todo.pop()
        if n in blocks and n not in need:
            need.add(n)
            todo += _masters(blocks[n].group(0))
    kept = sorted((blocks[n] for n in need), key=lambda m: m.start())
    path = os.path.join(workdir, 'ring_cells.spice')
    text = "* the subcircuits of the bench's netlist that the ring uses (bench/dco_meas.py)\n"
    with open(path, 'w') as fh:
        fh.write(text + "\n".join(m.group(0) for m in kept) + "\n")
    return path


def _ring_roots(dco_sp=DCO_SP, subckt='dco', **_):
    roots = [subckt] + list(LOADS)
    if dco_sp:
        roots += _masters(open(dco_sp).read())
    return roots


def dco_levels(p, m_bits=M_BITS, n_f1=N_F1, n_f2=N_F2):
    """Pin levels of cells/dco.sp at a point: binary coarse, thermometer f1 and f2 (active high)."""
    lv = {f'sel{i}': bool(p['coarse'] >> i & 1) for i in range(m_bits)}
    lv.update({f'f1_{i}': i < p['f1'] for i in range(n_f1)})
    lv.update({f'f2_{i}': i < p['f2'] for i in range(n_f2)})
    return lv


def _corners(steps, edge=EDGE):
    """The corners of a PWL waveform from (time, value) steps: the first value from time 0, each change
    ramped over `edge` from its time."""
    pts = [(0.0, steps[0][1])]
    for t, v in steps[1:]:
        if v != pts[-1][1]:
            pts += [(t, pts[-1][1]), (t + edge, v)]
    return pts


def _points(corners):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in corners)


def _pwl(steps, edge=EDGE):
    """A PWL source text from (time, value) steps (a constant if the value never changes)."""
    pts = _corners(steps, edge)
    if len(pts) == 1:
        return f"{pts[0][1]:.6g}"
    return "pwl(" + _points(pts) + ")"


def gentle(prev, p):
    """True if the ring goes from level prev to level p without a slow drift: the same band and supply,
    and fine loads only engaged (vp may change). Loads that fall idle and supply steps leave the ring
    drifting for tens of nanoseconds, like a start."""
    return (prev['coarse'] == p['coarse'] and prev.get('vdd') == p.get('vdd') and prev['f1'] <= p['f1']
            and prev['f2'] <= p['f2'])


def lead(mode, k, points):
    """Periods that level k of a staircase waits before its measured periods: the start-up settling
    (mode's start periods, else its settle periods, and at least its warm-up time) for the first level,
    the settle periods after a step that is not gentle(), the transition after one that is. A point
    may carry its own warm-up."""
    p = points[k]
    if k and gentle(points[k - 1], p):
        return mode['transition']
    warmup = p.get('warmup', mode['warmup'])
    if k == 0:
        return max(mode.get('start', mode['settle']), int(np.ceil(warmup * p['fest'])))
    return max(mode['settle'] if mode['check'] else mode['transition'], int(np.ceil(warmup * p['fest'])))


def balanced(values):
    """The order of values (indices) that makes a straight line fitted over them blind to a linear drift
    in time: the smallest |sum (x_i - mean)(i - mean_i)| over every order, the first value kept first."""
    import itertools
    x = np.asarray(values, dtype=float)
    if len(x) > 8:
        raise ValueError("balanced() orders at most 8 levels")
    best, cost_best = None, None
    for rest in itertools.permutations(range(1, len(x))):
        order = (0,) + rest
        cov = abs(float(np.dot(x[list(order)] - x.mean(), np.arange(len(x)) - (len(x) - 1) / 2)))
        if cost_best is None or cov < cost_best - 1e-15:
            best, cost_best = list(order), cov
    return best


def staircase(points, mode):
    """The level times of a staircase: for each point, (begin, end) in seconds. The first level holds
    the enable's rise and the start-up settling, every other level its transition; each then holds
    count + 1.2 periods of its guessed frequency (and the mode's spare periods), all LENGTH_MARGIN longer."""
    spans, t = [], 0.0
    for k, p in enumerate(points):
        length = (lead(mode, k, points) + p.get('count', mode['count']) + 1.2 + mode.get('spare', 0.0)) \
            * LENGTH_MARGIN / p['fest'] \
            + (0.3e-9 if k == 0 else 0.0)
        spans.append((t, t + length))
        t += length
    return spans


def sources(points, vdd, mode=PRECISE, pin_list=None, levels=dco_levels):
    """The staircase's sources by name as (time, value) steps: the supply (vdd) and the loads' own
    supply (vld), en (rising at 0.1 ns), every code pin (v + pin) and vp (vvp)."""
    pin_list = pin_list or pins()
    begin = [b for b, _ in staircase(points, mode)]
    supply = [p.get('vdd', vdd) for p in points]
    src = {'vdd': list(zip(begin, supply)), 'ven': [(0.0, 0.0), (0.1e-9, supply[0])]}
    for q in pin_list:
        if q not in ('en', 'vp'):
            src['v' + q] = [(b, s if levels(p)[q] else 0.0) for b, s, p in zip(begin, supply, points)]
    src['vvp'] = [(b, p['vp']) for b, p in zip(begin, points)]
    src['vld'] = src['vdd']
    return src


def circuit_text(header, netlist, std, source_text, dco_sp=DCO_SP, subckt='dco', pin_list=None):
    """The deck's circuit without its title and control: the ring, its loads as in the IP and the
    sources (source_text(name) gives each source's value: a PWL text or a constant)."""
    pin_list = pin_list or pins()
    src = [f"Vdd vdd 0 {source_text('vdd')}", f"Ven en 0 {source_text('ven')}"]
    src += [f"V{q} {q} 0 {source_text('v' + q)}" for q in pin_list if q not in ('en', 'vp')]
    src.append(f"Vvp vps 0 {source_text('vvp')}")
    return f""".include {header}
.include {netlist}
.include {std}
{'.include ' + dco_sp if dco_sp else ''}
Vss vss 0 0
{chr(10).join(src)}
* vp as the loop loads it: the pump's 0.3 pF ripple capacitor on the MOS capacitor's gate. The pump's
* 100 kOhm would take 30 ns to settle a vp step, so the staircase drives it through 2 kOhm (0.6 ns): a
* 50 mV step is within 1 mV after two periods at 800 MHz, and 2 kOhm is still three times the
* capacitor's impedance there, so the ring's edges see nearly the same ripple.
Rvp vps vp 2k
Cvp vp 0 0.3p
Xdut vdd vss {" ".join(pin_list)} osc {subckt}
* osc loaded as in the IP (cells/ridpll_analog.sp): the prescaler, the output buffer and the 5 fF wire.
* The loads run from their own source at the same supply, so that i(vdd) is the ring's current alone.
* The prescaler divides by 2 (mc low, as the swallow counter holds it at N = 32) into a clock inverter
* like the counter's; the output buffer runs at divide-by-1 into a kit clkbuf_16 and 100 fF, as in TRACK.
Vld vld 0 {source_text('vld')}
Xpsc vld vss osc vss p dclk psc
Xld_p p vss vss vld vld nc_p sky130_fd_sc_hd__inv_2
Xld_dclk dclk vss vss vld vld nc_dclk sky130_fd_sc_hd__clkbuf_1
Xout vld vss osc vld vss vss vld clk_out outbuf
Xld_out clk_out vss vss vld vld nc_out sky130_fd_sc_hd__clkbuf_16
Cld_out clk_out vss 100f
Cw_osc osc vss 5f
Cw_p p vss 3f
Cw_dclk dclk vss 5f
.options method=trap klu
"""


def deck_text(header, netlist, points, vdd, std, mode=PRECISE, dco_sp=DCO_SP, subckt='dco', pin_list=None,
              levels=dco_levels, title='dco staircase', wave='stair.txt', grid=None):
    """One deck, one transient: the points as the levels of a staircase.
    A point is a dict: coarse (binary), f1 (0..63 engaged, thermometer), f2 (0..7), vp, fest, and
    optionally vdd (its own supply, which the code pins' high level follows).
    pin_list: the subcircuit's pins between vss and osc (default: those of cells/dco.sp);
    levels(point): {pin: bool} for every code pin (pins other than en and vp)."""
    grid = grid or mode['grid']
    spans = staircase(points, mode)
    src = sources(points, vdd, mode, pin_list, levels)
    step = min(1.0 / p['fest'] for p in points) / grid
    return f"""* {title}
{circuit_text(header, netlist, std, lambda name: _pwl(src[name]), dco_sp, subckt, pin_list)}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* only the measured vectors are kept: a staircase holding every node took 1.25 GB a run
save v(osc) i(vdd)
tran {step:.4g} {spans[-1][1]:.4g} 0 {step:.4g}
wrdata {wave} v(osc) i(vdd)
.endc
.end
"""


def read_levels(wave, points, vdd, mode=PRECISE, grid=None, spread=None):
    """Each level's frequency and mean supply current from a staircase's waveform, in the points'
    order, or the MeasureError that kept a level from giving one. Each level is measured from the
    crossing that ends its wait (lead). spread: how far the measured periods may lie apart, as a share
    of their mean (a ring that carries a second edge for a while after a band change runs irregularly)."""
    grid = grid or mode['grid']
    cols = waveform.read_columns(wave, ['v(osc)', 'i(vdd)'])
    t, v, i = cols['time'], cols['v(osc)'], cols['i(vdd)']
    out = []
    for k, (p, (begin, end)) in enumerate(zip(points, staircase(points, mode))):
        threshold = p.get('vdd', vdd) / 2
        wait = lead(mode, k, points)
        try:
            tc, _ = waveform.crossings(t, v, threshold)
            after = tc[(tc > begin + (EDGE if k else 0.0)) & (tc <= end)]
            if len(after) <= wait:
                raise waveform.MeasureError(f"level {k}: {len(after)} rising crossings, {wait + 1} needed to settle")
            per, t0, t1 = waveform.level_period(t, v, threshold, after[wait], end, count=p.get('count', mode['count']),
                                                grid=grid if mode['check'] else 1.0)
            i_a = -waveform.mean_between(t, i, t0, t1)
            periods = np.diff(tc[(tc >= t0) & (tc <= t1)])
            if spread is not None and np.ptp(periods) > spread * per:
                raise waveform.MeasureError(f"level {k}: periods {np.min(periods):.4g}..{np.max(periods):.4g} s, "
                                            f"more than {spread:.0%} apart")
        except waveform.MeasureError as error:
            out.append(error)
            continue
        out.append(dict({q: x for q, x in p.items() if q not in ('grid', 'seq', 'count')}, f_hz=1.0 / per, i_a=i_a,
                        t_begin=t0, t_end=t1))
    return out


def _observed(wave, points, vdd, mode, k):
    """A better frequency guess for a level that gave no period: from the crossings it did give."""
    try:
        cols = waveform.read_columns(wave, ['v(osc)'])
        begin, end = staircase(points, mode)[k]
        tc, _ = waveform.crossings(cols['time'], cols['v(osc)'], points[k].get('vdd', vdd) / 2)
        tc = tc[(tc > begin) & (tc <= end)]
        if len(tc) >= 4:
            return 1.0 / float(np.median(np.diff(tc[2:])))
    except waveform.MeasureError:
        pass
    return points[k]['fest'] / 2.5


def _run_staircase(header, netlist, points, workdir, name, mode, grid=None, **kw):
    vdd = header_vdd(header)
    std = std_subset(workdir)
    path = os.path.join(workdir, name + '.sp')
    wave = name + '.txt'
    with open(path, 'w') as fh:
        fh.write(deck_text(header, netlist, points, vdd, std, mode=mode, wave=wave, grid=grid, **kw))
    with slots.slot():
        r = cost.run(ngspice_command(path), cost.label_of(workdir, name), cwd=workdir)
    out = r.stdout + r.stderr
    with open(path[:-3] + '.log', 'w') as fh:
        fh.write(out)
    if r.returncode != 0 or re.search(r'(?im)^\s*error|simulation\(s\) aborted|timestep too small', out):
        raise DcoSimError(f"ngspice failed on {path} (see its log)")
    wave = os.path.join(workdir, wave)
    try:
        res = read_levels(wave, points, vdd, mode, grid)
    except waveform.MeasureError as error:
        raise DcoSimError(f"{path}: {error}")
    return [r if isinstance(r, dict) else (r, _observed(wave, points, vdd, mode, k)) for k, r in enumerate(res)]


def bucket(mode, p):
    """The frequency ratio that one session may span. At period/50 the ring itself runs 2..8 % slow, and
    the more so the longer the step, so a precise level coarser than PRECISE_GRID gets a session of
    its own frequency and runs at its own period/grid, as the separate decks did."""
    return mode['bucket'] if not mode['check'] or p['grid'] >= PRECISE_GRID else 1.0


def plan_sessions(points, workers, mode=PRECISE):
    """The sessions (lists of indices into points) that measure the points. The points are sorted by
    grid and guessed frequency and cut where the grid changes or the frequency falls by more than the
    mode's bucket, since a session's time step is its fastest level's period/grid. Each run is cut again
    so that no session costs much more than the whole over `workers`. The costliest sessions come first."""
    order = sorted(range(len(points)), key=lambda i: (points[i]['grid'], -points[i]['fest']))
    runs = []
    for i in order:
        head = points[runs[-1][0]] if runs else None
        if head and head['grid'] == points[i]['grid'] and head['fest'] <= points[i]['fest'] * bucket(mode, head):
            runs[-1].append(i)
        else:
            runs.append([i])

    def cost(run):
        head = points[run[0]]
        levels = [points[i] for i in run]
        return head['grid'] * sum(head['fest'] / q['fest'] * (lead(mode, j, levels) + mode['count'])
                                  for j, q in enumerate(levels))
    share = sum(cost(run) for run in runs) / max(1, workers)
    sessions = []
    for run in runs:
        n = max(1, min(len(run), int(np.ceil(cost(run) / share - 0.25))))
        size, extra = divmod(len(run), n)
        at = 0
        for j in range(n):
            sessions.append(run[at:at + size + (1 if j < extra else 0)])
            at += size + (1 if j < extra else 0)
    # in each session the supply, the band and the fine loads rise, so that most steps are gentle(); a
    # point's seq, where given, comes first (a bench's own order, as balanced() gives it)
    order = lambda i: (points[i].get('seq', 0), points[i].get('vdd', 0.0), points[i]['coarse'], points[i]['f1'],
                       points[i]['f2'], points[i]['vp'])
    sessions = [sorted(run, key=order) for run in sessions]
    return sorted(sessions, key=cost, reverse=True)


def _measure(header, netlist, points, workdir, workers, name, mode, grid=None, **kw):
    """Points as staircases (plan_sessions), at most `workers` sessions at a time. A point may carry
    its own grid. Levels that gave no period run again with the frequency they showed (three rounds)."""
    os.makedirs(workdir, exist_ok=True)
    grid = grid or mode['grid']
    pts = [dict(dict(vp=0.9, fest=6e8, grid=grid), **p) for p in points]
    net = ring_cells(netlist, workdir, _ring_roots(**kw))
    out = [None] * len(pts)
    for attempt in range(3):
        todo = [i for i in range(len(pts)) if not isinstance(out[i], dict)]
        if not todo:
            break
        runs = [[todo[j] for j in run] for run in plan_sessions([pts[i] for i in todo], workers, mode)]

        def job(j):
            return _run_staircase(header, net, [pts[i] for i in runs[j]], workdir, f"{name}_a{attempt}_s{j}",
                                  mode, pts[runs[j][0]]['grid'], **kw)
        with ThreadPoolExecutor(max_workers=max(1, min(workers, len(runs)))) as ex:
            results = list(ex.map(job, range(len(runs))))
        for run, res in zip(runs, results):
            for i, r in zip(run, res):
                out[i] = r
                # A level runs again at the frequency it showed. The quick points' guesses can lie
                # far off (the slowest band at ss runs 30 % below its guess), so no ratio bounds it.
                if not isinstance(r, dict):
                    pts[i]['fest'] = r[1]
    bad = [(pts[i], out[i][0]) for i in range(len(pts)) if not isinstance(out[i], dict)]
    if bad:
        raise DcoSimError(f"no period at {bad[0][0]}: {bad[0][1]} (see {workdir})")
    return out


def measure_many(header, netlist, points, workdir, workers=1, name='dco', **kw):
    """Quick points: dicts with coarse, f1, f2 and optional vp (0.9), fest (frequency guess, Hz).
    Returns the points with f_hz and i_a added, in order. They place codes and give no figure."""
    return _measure(header, netlist, points, workdir, workers, name, QUICK, **kw)


def measure_precise(header, netlist, points, workdir, workers=1, name='dcop', grid=None, **kw):
    """Frequency and supply current at each point from PRECISE_COUNT periods, every crossing
    interpolated between points at period/grid (grid = 200 unless given). A point may set its own
    supply (vdd)."""
    return _measure(header, netlist, points, workdir, workers, name, PRECISE, grid, **kw)


def measure(header, netlist, coarse, f1, f2, vp=0.9, workdir='.', fest=6e8, kvp=False, vrep=0.9, **kw):
    """Frequency (f_hz) and supply current (i_a) at one precise point; with kvp, also kvp_hz_per_v
    from vp = vrep -+ 50 mV (the point itself is then measured at vp = vrep)."""
    if kvp:
        pts = [dict(coarse=coarse, f1=f1, f2=f2, vp=v, fest=fest) for v in (vrep - 0.05, vrep, vrep + 0.05)]
        lo, mid, hi = measure_precise(header, netlist, pts, workdir, **kw)
        mid['kvp_hz_per_v'] = (hi['f_hz'] - lo['f_hz']) / 0.1
        return mid
    return measure_precise(header, netlist, [dict(coarse=coarse, f1=f1, f2=f2, vp=vp, fest=fest)], workdir, **kw)[0]


class Resident:
    """One ngspice process that holds the ring's deck and runs staircases on it, one transient each.
    The kit's models are expanded once a process (about 35 s), not once a staircase: between
    transients only the PWL sources change (alter), and each transient starts from its own operating
    point with en low. The process holds a machine-wide slot (bench/slots.py) while it lives.

        with dm.Resident(header, netlist, workdir, 'span') as s:
            rs = s.measure(points, mode=dm.PRECISE, grid=50)     # as measure_precise, in this process
    """

    def __init__(self, header, netlist, workdir, name, dco_sp=DCO_SP, subckt='dco', pin_list=None,
                 levels=dco_levels):
        self.dir, self.name = os.path.join(workdir, name), name
        os.makedirs(self.dir, exist_ok=True)
        workdir = self.dir
        self.vdd = header_vdd(header)
        self.pin_list, self.levels = pin_list or pins(), levels
        self.runs = 0
        std = std_subset(workdir)
        net = ring_cells(netlist, workdir, _ring_roots(dco_sp=dco_sp, subckt=subckt))
        placeholder = sources([dict(coarse=0, f1=0, f2=0, vp=self.vdd / 2, fest=1e9)], self.vdd,
                              pin_list=self.pin_list, levels=levels)
        self.names = list(placeholder)
        deck = os.path.join(workdir, name + '.sp')
        with open(deck, 'w') as fh:
            fh.write(f"* {name}: ring session (bench/dco_meas.py)\n"
                     + circuit_text(header, net, std, lambda n: "pwl(" + _points(_corners(placeholder[n]) + [(1e-9, placeholder[n][-1][1])]) + ")",
                                    dco_sp, subckt, self.pin_list)
                     + ".end\n")
        self.log = open(os.path.join(workdir, name + '.log'), 'w')
        self._slot = slots.slot()
        self._slot.__enter__()
        nice = int(os.environ.get('DCO_MEAS_NICE', '0'))
        self.started = time.time()
        self.proc = subprocess.Popen((['nice', '-n', str(nice)] if nice else []) + ['ngspice', '-p', deck],
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     text=True, bufsize=1, cwd=workdir)
        try:
            out = self._send(['set num_threads=1', 'set wr_singlescale', 'set wr_vecnames', 'option numdgt=12',
                              'save v(osc) i(vdd)'])
            if re.search(r'(?im)^\s*error', out):
                raise DcoSimError(f"session {name}: ngspice could not read {deck} (see {self.log.name})")
        except DcoSimError:
            self.close()
            raise

    def _send(self, commands):
        """Sends commands and returns what ngspice printed for them, up to its echo of an end mark."""
        self.runs += 1
        mark = f"@@ {self.name} {self.runs}"
        try:
            self.proc.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise DcoSimError(f"session {self.name}: ngspice has ended (see {self.log.name})")
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                raise DcoSimError(f"session {self.name}: ngspice ended before {commands[:1]} finished "
                                  f"(see {self.log.name})")
            # the progress lines that an interactive transient prints are left out of the log
            if line.startswith(' Reference value'):
                continue
            self.log.write(line)
            if line.strip() == mark:
                self.log.write(f"* {time.time() - self.started:.1f} s after the session's start, "
                               f"{self.cpu():.1f} CPU-seconds\n")
                self.log.flush()
                return "".join(out)
            out.append(line)

    def cpu(self):
        """The session's CPU seconds so far (from /proc; 0 where that can't be read)."""
        try:
            with open(f"/proc/{self.proc.pid}/stat") as fh:
                fields = fh.read().rsplit(')', 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK')
        except (OSError, IndexError, ValueError):
            return 0.0

    def run(self, points, mode=PRECISE, grid=None, step=None, check=None, near=RETRY_NEAR):
        """One staircase as one transient, at time step `step` (default: the fastest level's period/grid).
        Returns what read_levels gives, a level without a period as (error, observed frequency).
        check: the grid that each measured crossing's step must meet (default: grid). near: how far a
        level may run from its guess (None: any)."""
        grid = grid or mode['grid']
        pts = [dict(dict(vp=0.9, fest=6e8), **p) for p in points]
        spans = staircase(pts, mode)
        src = sources(pts, self.vdd, mode, self.pin_list, self.levels)
        step = step or min(1.0 / p['fest'] for p in pts) / grid
        wave = f"{self.name}_{self.runs + 1}.txt"
        end = spans[-1][1] + 1e-9
        commands = [f"alter @{n}[pwl] = [ {_points(_corners(src[n]) + [(end, src[n][-1][1])])} ]" for n in self.names]
        commands += [f"tran {step:.4g} {spans[-1][1]:.4g} 0 {step:.4g}", f"wrdata {wave} v(osc) i(vdd)", "destroy all"]
        out = self._send(commands)
        if re.search(r'(?im)^\s*error|simulation\(s\) aborted|timestep too small', out):
            raise DcoSimError(f"session {self.name}: ngspice failed on transient {self.runs} (see {self.log.name})")
        wave = os.path.join(self.dir, wave)
        try:
            res = read_levels(wave, pts, self.vdd, mode, check or grid, spread=0.02 if mode['check'] else None)
        except waveform.MeasureError as error:
            raise DcoSimError(f"session {self.name}, transient {self.runs}: {error}")
        out = []
        for k, (p, r) in enumerate(zip(pts, res)):
            if isinstance(r, dict) and near and not 1 / near < r['f_hz'] / p['fest'] < near:
                # a level far from its guess is taken for a ring that still carries a second edge
                out.append((waveform.MeasureError(f"level {k}: {r['f_hz']:.4g} Hz against a guess of "
                                                  f"{p['fest']:.4g} Hz"), p['fest']))
            elif isinstance(r, dict):
                out.append(r)
            else:
                out.append((r, _observed(wave, pts, self.vdd, mode, k)))
        return out

    def measure(self, points, mode=PRECISE, grid=None, step=None, check=None, near=RETRY_NEAR):
        """The points as one staircase; levels that gave no period run again, with the frequency they
        showed, in a staircase of their own (three rounds). Raises DcoSimError if one still gives none."""
        pts = [dict(p) for p in points]
        first = [p['fest'] for p in pts]
        out = [None] * len(pts)
        for _ in range(3):
            todo = [i for i in range(len(pts)) if not isinstance(out[i], dict)]
            if not todo:
                break
            again = [pts[i] for i in todo]
            if todo[0] != 0 and 'warmup' in pts[0]:
                again[0] = dict(again[0], warmup=pts[0]['warmup'])
            for i, r in zip(todo, self.run(again, mode, grid, step, check, near)):
                out[i] = r
                # A level runs again at the frequency it showed, unless that lies far from its first
                # guess: a ring still carrying a second edge shows about twice its frequency.
                if not isinstance(r, dict):
                    pts[i]['fest'] = r[1] if near is None or 1 / near < r[1] / first[i] < near else first[i]
        bad = [i for i in range(len(pts)) if not isinstance(out[i], dict)]
        if bad:
            raise DcoSimError(f"session {self.name}: no period at {pts[bad[0]]}: {out[bad[0]][0]}")
        return out

    def close(self):
        if not cost.exited(self.proc):
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except (BrokenPipeError, OSError):
                pass
        cost.wait(self.proc, cost.label_of(self.dir, self.name))
        self.log.close()
        if self._slot:
            self._slot.__exit__(None, None, None)
            self._slot = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def workers_from_env():
    n = os.cpu_count() or 1
    return max(1, min(int(os.environ.get('OSC_WORKERS', '2')), n))
