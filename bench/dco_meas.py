"""Measure the ridpll DCO (cells/dco.sp) at given codes and vp: frequency, supply current, K_vp.

Importable by other benches. Each call writes plain ngspice decks that include a corner header, a
netlist holding the leaf cells (dco_line, dco_mux, dco_fine), the kit cells they use (buf_1, buf_2, inv_1,
copied out of the kit's hd library into the work folder: parsing the whole library costs ~40 s) and the
parent cells/dco.sp, runs them and parses them. Several points share one ngspice session (the kit models' expansion costs ~45 s a session): the code
sources are changed with `alter` and each point is its own `tran`.

    import dco_meas as dm
    r = dm.measure(header, netlist, coarse=3, f1=31, f2=3, vp=0.9, workdir='/tmp/x')
    r['f_hz'], r['i_a']                       # frequency, mean supply current of the DCO
    r = dm.measure(..., kvp=True, vrep=0.9)   # adds r['kvp_hz_per_v'] from vp = vrep -+ 50 mV
    rs = dm.measure_many(header, netlist, [dict(coarse=0, f1=0, f2=0, vp=0.9, fest=9e8), ...],
                         workdir, workers=2)          # one ngspice session a worker, alter between points
fest is a guess of the frequency (it sets the run length and the 50 steps a cycle); a point whose run was
too short is rerun longer.

The ring's code pins enter through the kit buffers inside cells/dco.sp; en rises through its buffer at
0.1 ns; vp is held by a source through 100 kOhm with 0.3 pF to vss (the pump's R and ripple capacitor); KLU
(the same figures as the default solver, a fifth faster);
osc drives two kit buf_2 inputs (the prescaler's and the output buffer's input stand-ins) and 2 fF.
The frequency is measured over NCYC cycles after NSETTLE cycles at 50 time steps a cycle.
A simulation or measure that fails raises DcoSimError.

Points are shared between the benches of one signoff run (point_cache below): a point's result is
kept under the hash of the whole deck that makes it, with every included file read in, so the osc,
model and settling benches at a corner simulate a common point once, whichever asks first; a bench
that asks for a point another bench is running waits for it.

Other helpers: pins() (the parent's pin list after vdd vss), dco_levels(point) (pin levels at a point),
header_vdd(header), deck_text(...) (the deck, for a bench that adds its own measures), workers_from_env()
(OSC_WORKERS, default 2, at most the cores).
"""
import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure as waveform

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'model'))
import ip_split  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DCO_SP = os.path.join(ROOT, 'cells', 'dco.sp')
STDCELLS = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                        'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
_SPLIT = ip_split.ip_split()
M_BITS, N_F1, N_F2 = _SPLIT['M'], _SPLIT['F1'], _SPLIT['F2']   # the IP's split, from rtl/ridpll_pkg.sv
NSETTLE, NCYC = 2, 2                    # quick points: code searches only
PRECISE_SETTLE, PRECISE_COUNT = 8, 20   # precise points: every fitted figure
PRECISE_GRID = 200                      # time steps a period (review L3); span points may use 50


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


def std_subset(workdir, names=('sky130_fd_sc_hd__buf_1', 'sky130_fd_sc_hd__buf_2', 'sky130_fd_sc_hd__inv_1')):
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
    roots = [subckt]
    if dco_sp:
        roots += _masters(open(dco_sp).read())
    return roots


# ------------------------------------------------------------------ points shared within a signoff run
_HERE = os.path.dirname(os.path.abspath(__file__))
_DIGESTS = {}


def _digest(path):
    st = os.stat(path)
    k = (path, st.st_mtime_ns, st.st_size)
    if k not in _DIGESTS:
        with open(path, 'rb') as fh:
            _DIGESTS[k] = hashlib.sha256(fh.read()).hexdigest()
    return _DIGESTS[k]


def cache_dir():
    """The folder of shared points: beside the benches' folders of this signoff run
    (SIGNOFF_DIR is .../spec/BENCH/CORNER), which signoff empties when a run starts. Outside signoff
    nothing is shared."""
    sd = os.environ.get('SIGNOFF_DIR')
    if not sd:
        return None
    return os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(sd))), 'ring_points')


def point_key(kind, deck):
    """The hash of a one-point deck with each included file replaced by the hash of its contents,
    and of this file and bench/measure.py, which turn the waveform into the figures."""
    h = hashlib.sha256(kind.encode())
    for src in ('dco_meas.py', 'measure.py'):
        h.update(_digest(os.path.join(_HERE, src)).encode())
    for line in deck.splitlines():
        m = re.match(r'^\.include\s+(\S+)\s*$', line, re.I)
        h.update((f".include {_digest(m.group(1))}" if m else line).encode() + b"\n")
    return h.hexdigest()[:32]


def _shared(kind, points, deck_of, compute):
    """Results of `points` (dicts), each taken from the shared folder when a bench made it before,
    waited for when a bench is making it now, and made by compute(indices) otherwise. A point's
    lock is held by the process that makes it; a process waits only after releasing its own."""
    cdir = cache_dir()
    n = len(points)
    if not cdir:
        return compute(list(range(n)))
    os.makedirs(cdir, exist_ok=True)
    keys = [point_key(kind, deck_of(p)) for p in points]
    out = [None] * n

    def load(i):
        path = os.path.join(cdir, keys[i] + '.json')
        if os.path.exists(path):
            with open(path) as fh:
                out[i] = dict(points[i], **json.load(fh))
        return out[i] is not None

    def store(i, r):
        got = {k: v for k, v in r.items() if k not in points[i] or k == 'fest'}
        tmp = os.path.join(cdir, f"{keys[i]}.{os.getpid()}.tmp")
        with open(tmp, 'w') as fh:
            json.dump(got, fh)
        os.replace(tmp, os.path.join(cdir, keys[i] + '.json'))

    mine, theirs, held = [], [], []
    for i in range(n):
        if load(i):
            continue
        fh = open(os.path.join(cdir, keys[i] + '.lock'), 'a+')
        try:
            fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            fh.close()
            theirs.append(i)
            continue
        if load(i):                       # made between the look and the lock
            fh.close()
            continue
        held.append(fh)
        mine.append(i)
    try:
        if mine:
            for i, r in zip(mine, compute(mine)):
                out[i] = r
                store(i, r)
    finally:
        for fh in held:
            fh.close()
    for i in theirs:
        with open(os.path.join(cdir, keys[i] + '.lock'), 'a+') as fh:
            fcntl.flock(fh, fcntl.LOCK_EX)          # until the other bench is done with it
            if not load(i):                          # it failed there: make it here
                out[i] = compute([i])[0]
                store(i, out[i])
    return out


def dco_levels(p, m_bits=M_BITS, n_f1=N_F1, n_f2=N_F2):
    """Pin levels of cells/dco.sp at a point: binary coarse, thermometer f1 and f2 (active high)."""
    lv = {f'sel{i}': bool(p['coarse'] >> i & 1) for i in range(m_bits)}
    lv.update({f'f1_{i}': i < p['f1'] for i in range(n_f1)})
    lv.update({f'f2_{i}': i < p['f2'] for i in range(n_f2)})
    return lv


def deck_text(header, netlist, points, vdd, std, dco_sp=DCO_SP, subckt='dco', pin_list=None,
              levels=dco_levels, title='dco points', precise=False, wave_prefix='pt', grid=PRECISE_GRID):
    """One deck, one ngspice session, several operating points (alter + tran for each).
    A point is a dict: coarse (binary), f1 (0..63 engaged, thermometer), f2 (0..7), vp, fest.
    pin_list: the subcircuit's pins between vss and osc (default: those of cells/dco.sp);
    levels(point): {pin: bool} for every code pin (pins other than en and vp)."""
    pin_list = pin_list or pins()
    code_pins = [q for q in pin_list if q not in ('en', 'vp')]
    src = ["Ven en 0 pwl(0 0 0.1n 0 0.15n {vdd})"] + [f"V{q} {q} 0 0" for q in code_pins]
    conn = " ".join(pin_list)
    ctl = []
    for k, p in enumerate(points):
        per = 1.0 / p['fest']
        lv = levels(p)
        for q in code_pins:
            ctl.append(f"alter @v{q}[dc] = {vdd if lv[q] else 0.0}")
        ctl.append(f"alter @vvp[dc] = {p['vp']}")
        if precise:
            # every point its own supply (pushing): the code sources follow it
            ctl.append(f"alter @vdd[dc] = {p.get('vdd', vdd)}")
            tstop = (PRECISE_SETTLE + PRECISE_COUNT + 1.5) * per + 0.3e-9
            ctl.append(f"tran {per / grid:.4g} {tstop:.4g} 0 {per / grid:.4g}")
            ctl.append(f"wrdata {wave_prefix}{k}.txt v(osc) i(vdd)")
        else:
            tstop = (NSETTLE + NCYC + 1.0) * per + 0.3e-9
            ctl.append(f"tran {per / 50:.4g} {tstop:.4g} 0 {per / 50:.4g}")
            ctl.append(f"meas tran ta{k} when v(osc)={vdd / 2} rise={NSETTLE}")
            ctl.append(f"meas tran tb{k} when v(osc)={vdd / 2} rise={NSETTLE + NCYC}")
            ctl.append(f"meas tran ia{k} avg i(Vdd) from=ta{k} to=tb{k}")
            ctl.append(f"echo pt{k} $&ta{k} $&tb{k} $&ia{k}")
        ctl.append("destroy all")
    return f"""* {title}
.include {header}
.include {netlist}
.include {std}
{'.include ' + dco_sp if dco_sp else ''}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{chr(10).join(src)}
Vvp vps 0 0.9
* vp as the loop loads it: the pump's R to vrep and its ripple capacitor Cr (cells/cp.sp); the MOS
* capacitor's gate couples the ring's edges into vp, and the gain is measured with that ripple
Rvp vps vp 100k
Cvp vp 0 0.3p
Xdut vdd vss {conn} osc {subckt}
Xld1 osc vss vss vdd vdd ld1 sky130_fd_sc_hd__buf_2
Xld2 osc vss vss vdd vdd ld2 sky130_fd_sc_hd__buf_2
Cw_osc osc vss 2f
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{chr(10).join(ctl)}
.endc
.end
"""


def _run_chunk(header, netlist, points, workdir, name, **kw):
    vdd = header_vdd(header)
    std = std_subset(workdir)
    path = os.path.join(workdir, name + '.sp')
    with open(path, 'w') as fh:
        fh.write(deck_text(header, netlist, points, vdd, std, **kw))
    r = subprocess.run(ngspice_command(path), capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(path[:-3] + '.log', 'w') as fh:
        fh.write(out)
    got = {}
    for k, ta, tb, ia in re.findall(r'^pt(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$', out, re.M):
        got[int(k)] = (float(ta), float(tb), float(ia))
    res = []
    for k, p in enumerate(points):
        if k in got and got[k][1] > got[k][0] > 0:
            ta, tb, ia = got[k]
            res.append(dict(p, f_hz=NCYC / (tb - ta), i_a=-ia))
        else:
            res.append(None)
    return res


def measure_many(header, netlist, points, workdir, workers=1, name='dco', **kw):
    """points: dicts with coarse, f1, f2 and optional vp (0.9), fest (frequency guess, Hz).
    Returns the points with f_hz and i_a added, in order. Points are split over `workers` ngspice
    sessions; a point whose measure failed (ring slower than guessed) is rerun with a longer run."""
    os.makedirs(workdir, exist_ok=True)
    pts = [dict(dict(vp=0.9, fest=6e8), **p) for p in points]
    net = ring_cells(netlist, workdir, _ring_roots(**kw))
    vdd, std = header_vdd(header), std_subset(workdir)
    deck_of = lambda p: deck_text(header, net, [p], vdd, std, **kw)
    return _shared('quick', pts, deck_of, lambda idx: _many(header, net, [pts[i] for i in idx], workdir,
                                                            workers, name, **kw))


def _many(header, netlist, pts, workdir, workers, name, **kw):
    out = [None] * len(pts)
    for attempt in range(3):
        todo = [i for i in range(len(pts)) if out[i] is None]
        if not todo:
            break
        nw = max(1, min(workers, len(todo)))
        chunks = [todo[j::nw] for j in range(nw)]
        def job(j):
            return _run_chunk(header, netlist, [pts[i] for i in chunks[j]], workdir, f"{name}_a{attempt}_w{j}", **kw)
        with ThreadPoolExecutor(max_workers=nw) as ex:
            rs = list(ex.map(job, range(nw)))
        for j, r in enumerate(rs):
            for i, v in zip(chunks[j], r):
                out[i] = v
        for i in todo:
            if out[i] is None:
                pts[i]['fest'] /= 2.5
    if any(v is None for v in out):
        bad = [pts[i] for i in range(len(pts)) if out[i] is None]
        raise DcoSimError(f"simulation failed at {bad[:3]} (see {workdir})")
    return out


def measure(header, netlist, coarse, f1, f2, vp=0.9, workdir='.', fest=6e8, kvp=False, vrep=0.9, **kw):
    """Frequency (f_hz) and supply current (i_a) at one point; with kvp, also kvp_hz_per_v from
    vp = vrep -+ 50 mV (the point itself is then measured at vp = vrep)."""
    if kvp:
        pts = [dict(coarse=coarse, f1=f1, f2=f2, vp=v, fest=fest) for v in (vrep, vrep - 0.05, vrep + 0.05)]
        mid, lo, hi = measure_many(header, netlist, pts, workdir, **kw)
        mid['kvp_hz_per_v'] = (hi['f_hz'] - lo['f_hz']) / 0.1
        return mid
    return measure_many(header, netlist, [dict(coarse=coarse, f1=f1, f2=f2, vp=vp, fest=fest)], workdir, **kw)[0]


def workers_from_env():
    n = os.cpu_count() or 1
    return max(1, min(int(os.environ.get('OSC_WORKERS', '2')), n))


def _run_precise_chunk(header, netlist, points, workdir, name, grid=PRECISE_GRID, **kw):
    vdd = header_vdd(header)
    std = std_subset(workdir)
    path = os.path.join(workdir, name + '.sp')
    prefix = name + '_pt'
    with open(path, 'w') as fh:
        fh.write(deck_text(header, netlist, points, vdd, std, precise=True, wave_prefix=prefix, grid=grid, **kw))
    r = subprocess.run(ngspice_command(path), capture_output=True, text=True, cwd=workdir)
    out = r.stdout + r.stderr
    with open(path[:-3] + '.log', 'w') as fh:
        fh.write(out)
    if r.returncode != 0 or re.search(r'(?im)^\s*error|simulation\(s\) aborted|timestep too small', out):
        raise DcoSimError(f"ngspice failed on {path} (see its log)")
    res = []
    for k, p in enumerate(points):
        wave = os.path.join(workdir, f"{prefix}{k}.txt")
        try:
            cols = waveform.read_columns(wave, ['v(osc)', 'i(vdd)'])
            per = waveform.period(cols['time'], cols['v(osc)'], p.get('vdd', vdd) / 2,
                                 settle=PRECISE_SETTLE, count=PRECISE_COUNT, grid=grid)
        except waveform.MeasureError as error:
            res.append(error)
            continue
        tc, _ = waveform.crossings(cols['time'], cols['v(osc)'], p.get('vdd', vdd) / 2)
        t0, t1 = tc[PRECISE_SETTLE], tc[PRECISE_SETTLE + PRECISE_COUNT]
        try:
            i_a = -waveform.mean_between(cols['time'], cols['i(vdd)'], t0, t1)   # over the measured periods
        except waveform.MeasureError as error:
            res.append(error)
            continue
        res.append(dict(p, f_hz=1.0 / per, i_a=i_a))
    return res


def measure_precise(header, netlist, points, workdir, workers=1, name='dcop', **kw):
    """Frequency and supply current at each point from PRECISE_COUNT periods after PRECISE_SETTLE
    settling cycles, every crossing interpolated between points at period/grid (bench/measure.py;
    grid = 200 unless given).
    A point may set its own supply (vdd). A point whose run was too short or whose grid was too
    coarse for the frequency it reached is rerun with the frequency it showed; a point that still
    gives no period raises DcoSimError."""
    os.makedirs(workdir, exist_ok=True)
    pts = [dict(dict(vp=0.9, fest=6e8), **p) for p in points]
    net = ring_cells(netlist, workdir, _ring_roots(**kw))
    vdd, std = header_vdd(header), std_subset(workdir)
    grid = kw.get('grid', PRECISE_GRID)
    deck_of = lambda p: deck_text(header, net, [p], vdd, std, precise=True, wave_prefix='pt', grid=grid,
                                  **{k: v for k, v in kw.items() if k != 'grid'})
    return _shared('precise', pts, deck_of, lambda idx: _precise(header, net, [pts[i] for i in idx], workdir,
                                                                 workers, name, **kw))


def _precise(header, netlist, pts, workdir, workers, name, **kw):
    out = [None] * len(pts)
    for attempt in range(3):
        todo = [i for i in range(len(pts)) if not isinstance(out[i], dict)]
        if not todo:
            break
        nw = max(1, min(workers, len(todo)))
        chunks = [todo[j::nw] for j in range(nw)]

        def job(j):
            return _run_precise_chunk(header, netlist, [pts[i] for i in chunks[j]], workdir,
                                      f"{name}_a{attempt}_w{j}", **kw)
        with ThreadPoolExecutor(max_workers=nw) as ex:
            rs = list(ex.map(job, range(nw)))
        for j, r in enumerate(rs):
            for i, v in zip(chunks[j], r):
                out[i] = v
        for i in todo:
            if not isinstance(out[i], dict):
                pts[i]['fest'] = _refit_guess(workdir, f"{name}_a{attempt}_w", chunks, i, pts[i])
    bad = [(pts[i], out[i]) for i in range(len(pts)) if not isinstance(out[i], dict)]
    if bad:
        raise DcoSimError(f"no period at {bad[0][0]}: {bad[0][1]} (see {workdir})")
    return out


def _refit_guess(workdir, stem, chunks, i, p):
    """A better frequency guess for a point that gave no period: from the crossings it did give."""
    for j, chunk in enumerate(chunks):
        if i in chunk:
            wave = os.path.join(workdir, f"{stem}{j}_pt{chunk.index(i)}.txt")
            try:
                cols = waveform.read_columns(wave, ['v(osc)'])
                tc, _ = waveform.crossings(cols['time'], cols['v(osc)'], float(np.max(cols['v(osc)'])) / 2)
                if len(tc) >= 4:
                    return 1.0 / float(np.median(np.diff(tc[2:])))
            except waveform.MeasureError:
                pass
    return p['fest'] / 2.5
