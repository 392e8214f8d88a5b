#!/usr/bin/env python3
"""osc: code sweep of the ridpll DCO (cells/dco.sp) at one corner, and the split's power record at tt.

Command bench (signoff/ridpll.toml, bench osc). Reads $SIGNOFF_HEADER (corner models, .param vdd),
$SIGNOFF_NETLIST (the leaf cells dco_line, dco_mux, dco_fine, psc and outbuf, and bias and cp for vrep),
$SIGNOFF_CORNER and $SIGNOFF_DIR. The ring is loaded as in the IP (bench/dco_meas.py). Schematic,
junction areas, wire loads. The bench measures every point it uses, in its own folder, in a few ngspice
sessions that each run several staircases (bench/dco_meas.py, Resident), and plans each step from the
levels of the one before: a skeleton of quick levels, then the range ends and the span staircases,
then K_vp and the fine staircase at the point nearest 800 MHz.

Figures (name = value, nothing else in that form):
  vrep_v                          vrep at this corner (the vp about which K_vp is taken)
  fmin_mhz, fmax_mhz              lowest (coarse 31, every fine load engaged) and highest (code 0) frequency
  fine_span_coarse_steps          smallest fine range (fine-1 and fine-2 full) over the coarse bands that
                                  serve 400..800 MHz, in periods of the step to the next band
                                  (fine_span_spread_pct: how far the bands' spans differ)
  fine2_span_fine1_steps          fine-2 range in fine-1 steps, at the point nearest 800 MHz
  kvp_min_mhz_per_v, kvp_max_mhz_per_v
                                  K_vp, a straight line through vp = vrep - 100, - 50, - 25, + 50,
                                  + 100 mV, at the point nearest 800 MHz and at fine-1 31, fine-2 3 of the
                                  band whose fine mid lies nearest 400 MHz (every serving band with
                                  OSC_KVP_BANDS=all); smallest and largest
  kvp_norm_spread                 largest over smallest K_vp / f^2 over those bands; kvp_bands: how many
  kvp_800_mhz_per_v, kvp_400_mhz_per_v   K_vp of the measured point nearest 800 / 400 MHz,
                                  brought to 800 / 400 MHz by the f^2 law
  code800_coarse, code800_f1, f800_mhz, i800_ma, coarse_step_800_mhz, fine1_step_800_mhz,
  fine2_step_800_mhz              the point nearest 800 MHz and the steps there
  pushing_800_mhz_per_v           supply pushing: that point again with vdd 20 mV higher, brought to
                                  800 MHz by the f^2 law
  tt only: power_split_mw, power_fewer_coarse_mw, power_more_coarse_mw, split_margin_pct (the chosen
  split m = 5 and its neighbours m = 4, 6, each built from the same unit cells at equal LSB, and equal
  range where the topology allows, see the DCO datasheet, 'The split'), power_dco_800_mw (cells/dco.sp itself).
  wall_min, cpu_min               the bench's wall minutes and the CPU minutes of it and its ngspice runs
Lines starting with '#' give each measured band's K_vp, the sessions' work and the CPU minutes of
each part ('# cost: PART X CPU-min'). Exits 1 if any simulation or measure fails.

python3 bench/osc.py --plot [CORNER ...]   runs the sweep at the corners (headers from $HDR_DIR, default
/tmp/hdr) and draws doc/plots/dco_tuning.png.
"""
import os
import queue
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cost  # noqa: E402
import dco_meas as dm  # noqa: E402
import ring_fit  # noqa: E402
import measure as waveform  # noqa: E402
import numpy as np  # noqa: E402

M_BITS, NF1, NF2 = dm.M_BITS, dm.N_F1, dm.N_F2
NC = 2 ** M_BITS
F_LO, F_HI = 400e6, 800e6
KVP_OFFSETS = (-0.100, -0.050, -0.025, 0.050, 0.100)   # vp - vrep: five points, 25..100 mV both sides
VDD_OFFSET = 0.020                                     # supply pushing: the centre again 20 mV higher
FINE1_WINDOW = 16                                      # loads over which the fine-1 step is taken

# MEASUREMENT MODES
# skeleton: quick levels that only plan the others. They read the ring 2..8 % slow, so the levels
# planned from them guess their frequency this much faster.
SKELETON = dict(dm.QUICK, grid=25)
SKELETON_LIFT = 1.03
# After its start the ring's period falls by about 0.3 % over 30 ns and then by some 0.04 % over the
# next 100 ns (the floating inner nodes of the idle loads and of the mux settle). The first level of
# every staircase that gives a figure therefore waits 30 ns; what drift remains is far below the
# figures' differences, and K_vp's levels are put in balanced() order against it.
WARMUP = 30e-9
# Range ends: the top at period/50 after 8 settling periods, the bottom (about 150 MHz) at period/100
# after 4, both with 2 measured periods, since a step of period/50 there (130 ps) moves single periods
# by up to 3 %. Both read the ring slow.
ENDS = dict(dm.PRECISE, count=2, grid=50)
BOTTOM = dict(dm.PRECISE, start=4, count=2, grid=100)
# Span levels: one time step for every band, the fastest level's period/50. Each level's own
# period/50 lengthened the slow bands' steps more than their spans, and their ratio read low.
# Two measured periods (one prescaler cycle) after 2 settling periods at a band change; a band change
# can delay the ring's next edge, so each level lasts half a period more.
SPAN = dict(dm.PRECISE, settle=2, transition=2, count=2, grid=50, spare=0.5)
# K_vp: 20 measured periods (design review L3: 20 averaged periods, crossings interpolated), at every
# band with the time step of period/100 at 800 MHz (12.5 ps). Near 400 MHz the band's own period/50
# (50 ps) read the ring 4 % slow and K_vp 30 % high; at ff, whose edges are the fastest, a 25 ps step
# read K_vp near 400 MHz 3.70 MHz/V against 5.88 at 12.5 ps and 5.73 at 6.25 ps
# (doc/failures/osc_kvp400_grid.md). The supply pushing: 10 periods at vrep and 10 at vdd + 20 mV.
KVP = dict(dm.PRECISE, grid=100)
PUSH_COUNT = 10
# The fine staircase at the point nearest 800 MHz, differences of a few picoseconds: period/200 and
# four measured periods. At tt period/100 read the fine-1 step and the fine-2 span within 0.2 % of
# period/200, but ff's faster edges want the finer step, as K_vp's did.
FINE = dict(dm.PRECISE, count=4, grid=200)
# the split rings' energy a cycle, every ring at one grid: four bands in one staircase, the band
# falling from level to level
SPLIT = dict(dm.PRECISE, settle=2, count=4, grid=50)
# The span levels read the ring about 0.3 % slow and the fine-1 law bends a little, so the count
# they place for 800 MHz lies about one load low (tt: 806 MHz at fine-1 42).
FINE1_SHIFT = 1


def per(f):
    return 1.0 / f


def law_guess(c, a=0, b=0):
    """A period a little longer than the ring's at ss, for the skeleton's staircase."""
    return 2 * (540e-12 + 140e-12 * c + 3.7e-12 * a + 1.2e-12 * b)


def fine_period(t0, t1, a, b):
    """A band's period at fine-1 a, fine-2 b from its two fine ends (0, 0) and (NF1, 7)."""
    return t0 + (t1 - t0) * (a + 0.15 * b) / (NF1 + 1.05)


def fine_count(t0, t1, f, b=3):
    return (per(f) - t0) / (t1 - t0) * (NF1 + 1.05) - 0.15 * b


class Ledger:
    """CPU seconds of the bench's ngspice work by part, summed over threads."""

    def __init__(self):
        self.lock = threading.Lock()
        self.parts = {}

    def add(self, part, seconds):
        with self.lock:
            self.parts[part] = self.parts.get(part, 0.0) + seconds

    def print(self):
        for part, seconds in self.parts.items():
            print(f"# cost: {part} {seconds / 60:.2f} CPU-min", flush=True)


LEDGER = Ledger()


class Pool:
    """DCO sessions that take jobs, (part, callable of a session) pairs, in turn, costliest first. Each
    job's CPU seconds go to its part in LEDGER, and what a session spent outside its jobs (reading the
    deck, expanding the kit's models) to 'sessions, outside their staircases'."""

    def __init__(self, header, netlist, workdir, count):
        with ThreadPoolExecutor(max_workers=count) as ex:
            started = [ex.submit(dm.Resident, header, netlist, workdir, f"dco{k}") for k in range(count)]
        self.sessions = [f.result() for f in started if not f.exception()]
        self.spent = {id(s): 0.0 for s in self.sessions}
        if len(self.sessions) < count:
            self.close()
            raise next(f.exception() for f in started if f.exception())
        self.free = queue.Queue()
        for s in self.sessions:
            self.free.put(s)

    def map(self, jobs):
        def run(job):
            part, work = job
            s = self.free.get()
            before = s.cpu()
            try:
                return work(s)
            finally:
                spent = s.cpu() - before
                self.spent[id(s)] += spent
                LEDGER.add(part, spent)
                self.free.put(s)
        with ThreadPoolExecutor(max_workers=len(self.sessions)) as ex:
            return list(ex.map(run, jobs))

    def close(self):
        for s in self.sessions:
            LEDGER.add('sessions, outside their staircases', s.cpu() - self.spent.get(id(s), 0.0))
            s.close()


def point(c, a, b, vp, f, **kw):
    return dict(coarse=c, f1=a, f2=b, vp=vp, fest=f, **kw)


def line(x, xs, ys):
    """y at x on the broken line through (xs, ys), its end pieces extended."""
    j = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    return ys[j] + (x - xs[j]) * (ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j])


def skeleton(session, vrep):
    """Quick levels at bands 1, 5 and 11 and at the slow end of band 1: the period law that plans the
    other staircases. Returns the period of a band's fast end, as a function of the band, and the
    fine span, in seconds. No figure comes from them."""
    # the band falls from level to level: a longer path switched in while an edge runs between the two
    # taps can start a second edge in the ring
    bands = (1, 5, 11)
    keys = [(11, 0, 0), (5, 0, 0), (1, 0, 0), (1, NF1, 7)]
    rs = session.measure([point(c, a, b, vrep, 1 / law_guess(c, a, b)) for c, a, b in keys], SKELETON, near=None)
    t = {k[0]: per(r['f_hz']) for k, r in zip(keys, rs) if k[1] == 0}
    span = per(rs[3]['f_hz']) - t[1]
    if not (t[1] < t[5] < t[11] and span > 0):
        raise dm.DcoSimError(f"the skeleton's periods do not rise with the band: {t}, span {span:.4g} s")
    return (lambda c: line(c, bands, [t[k] for k in bands])), span


def plan_spans(t_fast, span, pieces):
    """The bands that may serve 400..800 MHz, cut into
    `pieces` runs of neighbouring bands of about equal simulated time."""
    # The skeleton reads the ring 2..8 % slow, more in the slow bands: its frequencies are lifted by
    # SKELETON_LIFT, and 5 % more are spared at 400 MHz. A band that turns out to serve all the same is
    # added after the span staircase.
    cand = [c for c in range(NC - 1)
            if SKELETON_LIFT / (t_fast(c) + span) <= F_HI and SKELETON_LIFT / t_fast(c) >= F_LO / 1.05]
    if not cand:
        raise dm.DcoSimError("the skeleton places no band in 400..800 MHz")
    weight = np.cumsum([2 * t_fast(c) + span for c in cand])
    cut = [int(np.searchsorted(weight, weight[-1] * (j + 1) / pieces - 1e-18)) for j in range(pieces)]
    runs, at = [], 0
    for j in cut:
        if j + 1 > at:
            runs.append(cand[at:j + 1])
            at = j + 1
    return cand, runs


def span_levels(bands, t_fast, span, vrep, lift=1.0):
    """One span staircase: each band's fast end and the next band's, rising, then each band's slow end
    (every fine load engaged), falling, so that the fine loads engage once and never fall idle. The
    first level waits WARMUP."""
    fast = [point(c, 0, 0, vrep, lift / t_fast(c)) for c in list(bands) + [bands[-1] + 1]]
    slow = [point(c, NF1, 7, vrep, lift / (t_fast(c) + span)) for c in reversed(bands)]
    fast[0]['warmup'] = WARMUP
    return fast + slow


def kvp_levels(base, vrep, vdd, pushing=False):
    """A K_vp staircase at one code: vp = vrep while the ring warms up (two periods, no figure), the
    five offsets in balanced() order, and with pushing, vrep again and then the supply 20 mV higher."""
    order = dm.balanced([0.0] + list(KVP_OFFSETS))
    levels = [dict(base, vp=vrep + ([0.0] + list(KVP_OFFSETS))[k]) for k in order]
    levels[0].update(warmup=WARMUP, count=2)
    if pushing:
        levels += [dict(base, vp=vrep, count=PUSH_COUNT),
                   dict(base, vp=vrep, vdd=vdd + VDD_OFFSET, fest=base['fest'] * 1.01, count=PUSH_COUNT)]
    return levels


def fine_levels(c8, a8, vrep, guess):
    """The fine staircase: fine-1 at a8 - FINE1_WINDOW (after WARMUP), then at a8, then fine-2 full, the
    loads only engaging. The point nearest 800 MHz, fine-2 at 3, lies between the last two."""
    levels = [point(c8, a, b, vrep, guess(c8, a, b)) for a, b in ((a8 - FINE1_WINDOW, 0), (a8, 0), (a8, 7))]
    levels[0]['warmup'] = WARMUP
    return levels


def sweep(pool, workdir, vrep, vdd, split_start=None):
    """Every DCO level the figures use, in three rounds of staircases on the pool's sessions.
    split_start(c8_guess), if given, is called once the skeleton has placed the 800 MHz band."""

    # SKELETON
    t_fast, span = pool.map([('skeleton', lambda s: skeleton(s, vrep))])[0]
    cand, runs = plan_spans(t_fast, span, 1)
    mid = lambda c: fine_period(t_fast(c), t_fast(c) + span, NF1 // 2 + 1, 3)
    if split_start:
        split_start(max([c for c in cand if mid(c) <= per(F_HI)], default=cand[0]))
    print(f"# skeleton: bands {cand[0]}..{cand[-1]} may serve", flush=True)

    # RANGE ENDS AND SPANS
    # one time step for every span staircase: the fastest span level's period/50
    step = t_fast(cand[0]) / SKELETON_LIFT / SPAN['grid']
    spans = lambda s, r: s.measure(span_levels(r, t_fast, span, vrep), SPAN, step=step,
                                   check=SPAN['grid'] * 0.8)
    jobs = [('spans', lambda s, r=r: spans(s, r)) for r in runs]
    jobs.append(('range top', lambda s: s.measure([point(0, 0, 0, vrep, SKELETON_LIFT / t_fast(0))], ENDS,
                                                  check=ENDS['grid'] * 0.7)))
    jobs.append(('range bottom', lambda s: s.measure([point(NC - 1, NF1, 7, vrep, 1.0 / (t_fast(NC - 1) + span))],
                                                     BOTTOM, check=BOTTOM['grid'] * 0.7)))
    done = pool.map(jobs)
    fmax, fmin = done[-2][0], done[-1][0]
    ends = {}
    for r in [x for rs in done[:-2] for x in rs]:
        ends[(r['coarse'], r['f1'], r['f2'])] = r
    t0 = lambda c: per(ends[(c, 0, 0)]['f_hz'])
    t1 = lambda c: per(ends[(c, NF1, 7)]['f_hz'])

    # The bands that serve: their fine range meets 400..800 MHz, with 2 % to spare for the grid's bias.
    # A band next to the measured ones that may still serve (the skeleton read it too slow or too
    # fast) gets a staircase of its own, at the same time step.
    while True:
        more = []
        if cand[-1] + 1 < NC - 1 and per(t0(cand[-1] + 1)) >= F_LO / 1.02:
            more.append(cand[-1] + 1)
        # the band below the first: its slow end a coarse step (the first band's) faster than the
        # first band's, which is slower than the ring, since the steps grow towards band 0
        if cand[0] > 0 and per(t1(cand[0]) - (t0(cand[0] + 1) - t0(cand[0]))) <= F_HI:
            more.append(cand[0] - 1)
        if not more:
            break
        print(f"# bands {more} added to the span staircases", flush=True)
        for r in pool.map([('spans, added bands', lambda s, c=c: spans(s, [c])) for c in more]):
            for x in r:
                ends[(x['coarse'], x['f1'], x['f2'])] = x
        cand = sorted(set(cand) | set(more))
    serving = [c for c in cand if per(t1(c)) <= F_HI * 1.02 and per(t0(c)) >= F_LO / 1.02]
    if not serving:
        raise dm.DcoSimError("no band serves 400..800 MHz")
    f_mid = lambda c: per(fine_period(t0(c), t1(c), NF1 // 2 + 1, 3))
    # the slowest band whose fine mid is at or above 800 MHz, as the ring fit places it
    above = [c for c in serving if f_mid(c) >= F_HI]
    c8 = max(above) if above else min(serving)
    # a band whose slowest fine-1 code is still above 800 MHz cannot hold it: the next slower band
    # does (at tt band 0 serves only 800..808 MHz once the drawn fine stage slowed the ring)
    if per(fine_period(t0(c8), t1(c8), NF1 - 1, 3)) > F_HI and c8 + 1 in serving:
        c8 += 1
    a8 = int(round(fine_count(t0(c8), t1(c8), F_HI))) + FINE1_SHIFT
    a8 = min(NF1 - 1, max(FINE1_WINDOW, a8))
    kbands = kvp_bands(serving, f_mid, c8)

    # K_VP, PUSHING AND THE FINE STAIRCASE
    guess = lambda c, a, b: per(fine_period(t0(c), t1(c), a, b))
    kv_levels = {c: kvp_levels(point(c, a, 3, vrep, guess(c, a, 3)), vrep, vdd, pushing=c == c8)
                 for c, a in [(c8, a8)] + [(c, 31) for c in kbands]}
    kv_step = per(guess(c8, a8, 3)) / KVP['grid']
    jobs = [(f'K_vp band {c}' + (', pushing' if c == c8 else ''),
             lambda s, c=c: s.measure(kv_levels[c], KVP, step=kv_step)) for c in kv_levels]
    jobs.append(('fine', lambda s: s.measure(fine_levels(c8, a8, vrep, guess), FINE)))
    done = pool.map(jobs)
    kv = {}
    for c, rs in zip(kv_levels, done[:-1]):
        offsets = [r['vp'] - vrep for r in rs[1:1 + len(KVP_OFFSETS)]]
        freqs = [r['f_hz'] for r in rs[1:1 + len(KVP_OFFSETS)]]
        kv[c] = (waveform.kvp(offsets, freqs), float(np.mean(freqs)))
    push = done[0][-2:]
    print(f"# point nearest 800 MHz: band {c8}, fine-1 {a8}", flush=True)
    return dict(ends=ends, fmax=fmax, fmin=fmin, serving=serving, c8=c8, a8=a8, kv=kv, fine=done[-1], push=push)


def kvp_bands(serving, f_mid, c8):
    """The bands whose K_vp is measured at fine-1 31, fine-2 3 besides the 800 MHz point's band c8: by
    default the band whose fine mid lies nearest 400 MHz; OSC_KVP_BANDS=all measures every serving
    band (make osc-bands)."""
    if os.environ.get('OSC_KVP_BANDS', '') == 'all':
        return [c for c in serving if c != c8]
    return [c for c in {min(serving, key=lambda c: abs(f_mid(c) - F_LO))} if c != c8]


def figures(m, vrep):
    out = {}
    out['vrep_v'] = vrep
    out['fmin_mhz'] = m['fmin']['f_hz'] / 1e6
    out['fmax_mhz'] = m['fmax']['f_hz'] / 1e6
    def t(c, a, b):
        if (c, a, b) not in m['ends']:
            raise dm.DcoSimError(f"no span level at coarse {c}, fine-1 {a}, fine-2 {b}")
        return per(m['ends'][(c, a, b)]['f_hz'])
    ratios, spans = [], []
    for c in m['serving']:
        span = t(c, NF1, 7) - t(c, 0, 0)
        step = t(c + 1, 0, 0) - t(c, 0, 0)
        if span <= 0 or step <= 0:
            raise dm.DcoSimError(f"band {c}: the fine loads or the next band do not slow the ring")
        ratios.append(span / step)
        spans.append(span)
        print(f"# band {c}: fine span {span * 1e12:.1f} ps, {ratios[-1]:.3f} coarse steps", flush=True)
    out['fine_span_coarse_steps'] = min(ratios)
    out['fine_span_spread_pct'] = (max(spans) - min(spans)) / min(spans) * 100
    out['serving_bands'] = len(m['serving'])
    out['serving_band_first'] = m['serving'][0]
    out['serving_band_last'] = m['serving'][-1]
    c8, a8 = m['c8'], m['a8']
    if len(m['fine']) != 3 or len(m['push']) != 2:
        raise dm.DcoSimError("the fine or the pushing staircase gave too few levels")
    lo, f0, f7 = m['fine']
    td2 = (per(f0['f_hz']) - per(lo['f_hz'])) / FINE1_WINDOW
    f2span = per(f7['f_hz']) - per(f0['f_hz'])
    if td2 <= 0 or f2span <= 0:
        raise dm.DcoSimError("the fine-1 or fine-2 loads do not slow the ring")
    out['fine2_span_fine1_steps'] = f2span / td2
    kv = m['kv']
    ks = [k for k, _ in kv.values()]
    out['kvp_min_mhz_per_v'] = min(ks) / 1e6
    out['kvp_max_mhz_per_v'] = max(ks) / 1e6
    # spread after the f^2 law that any delay-based gain follows: K_vp / f^2, largest over smallest
    norm = [k / f ** 2 for k, f in kv.values()]
    out['kvp_norm_spread'] = max(norm) / min(norm) if min(norm) > 0 else float('inf')
    out['kvp_bands'] = len(kv)
    cn = min(kv, key=lambda c: abs(kv[c][1] - F_HI))
    out['kvp_800_mhz_per_v'] = kv[cn][0] / 1e6 * (F_HI / kv[cn][1]) ** 2
    cn4 = min(kv, key=lambda c: abs(kv[c][1] - F_LO))
    out['kvp_400_mhz_per_v'] = kv[cn4][0] / 1e6 * (F_LO / kv[cn4][1]) ** 2
    for c in sorted(kv):
        print(f"# band {c}: at {kv[c][1] / 1e6:.1f} MHz, K_vp {kv[c][0] / 1e6:.2f} MHz/V")
    # the point nearest 800 MHz, fine-2 at 3 of its 7 equal loads, between the fine staircase's last two
    f8 = per(per(f0['f_hz']) + 3 / 7 * f2span)
    out['code800_coarse'] = c8
    out['code800_f1'] = a8
    out['code800_f2'] = 3
    out['f800_mhz'] = f8 / 1e6
    out['i800_ma'] = (f0['i_a'] + 3 / 7 * (f7['i_a'] - f0['i_a'])) * 1e3
    step8 = t(c8 + 1, 0, 0) - t(c8, 0, 0)
    out['coarse_step_800_mhz'] = f8 * f8 * step8 / 1e6
    out['fine1_step_800_mhz'] = f8 * f8 * td2 / 1e6
    out['fine2_step_800_mhz'] = f8 * f8 * f2span / 7 / 1e6
    # supply pushing at that point, brought to 800 MHz by the f^2 law of a delay-based gain
    base, high = m['push']
    out['pushing_800_mhz_per_v'] = (high['f_hz'] - base['f_hz']) / VDD_OFFSET / 1e6 * (F_HI / base['f_hz']) ** 2
    return out


# ------------------------------------------------------------------ split neighbours (tt)
# dco_fine is drawn, and the bench's netlist holds it extracted and flat, without the unit cells that
# the split's rings are built from. Every split ring takes those cells from the schematic
# (cells/dco_fine.sp) and the drawn block's wiring lumped on n1 and osc, per load as extracted:
# 24.97 fF over n1's 32 loads and 28.74 fF over osc's 31 + 7 (signoff run signoff/dco_fine.toml on
# 7132658), about 0.78 fF a load. A ring's energy a cycle counts its capacitance, lumped or not.
FINE_SP = os.path.join(dm.ROOT, 'cells', 'dco_fine.sp')
UNIT_CELLS = ('dco_f1', 'dco_f2', 'dco_drv')
WIRE_PER_LOAD_F = 0.78e-15


def unit_cells_text(base):
    """The fine stage's unit cells from cells/dco_fine.sp that `base` (the bench's netlist) lacks."""
    have = {m.group(1).lower() for m in re.finditer(r'^\.subckt\s+(\S+)', base, re.M | re.I)}
    txt = open(FINE_SP).read()
    out = []
    for m in re.finditer(r'^\.subckt\s+(\S+).*?^\.ends\b[^\n]*', txt, re.M | re.S | re.I):
        if m.group(1).lower() in UNIT_CELLS and m.group(1).lower() not in have:
            out.append(m.group(0))
    return "\n".join(out) + "\n" if out else ""


def unit_ring(m, k_inv, nf1, name):
    """A DCO of 2^m taps, k_inv forward inverters a tap, nf1 fine-1 loads and 7 fine-2 loads, built from
    the unit cells of the leaf files (dco_en, dco_tap, dco_lvl0, dco_lvl, dco_drv, dco_f1, dco_f2).
    Pins: vdd vss en vp a0..a(2^m-1) x b0..b(nf1-1) f2_0..f2_6 osc (a one-hot, x the return chain's far
    input, b active-low fine-1)."""
    nt = 2 ** m
    a = [f'a{k}' for k in range(nt)]
    b = [f'b{i}' for i in range(nf1)]
    f2 = [f'f2_{i}' for i in range(7)]
    L = [f"* {name}: m = {m}, {k_inv} forward inverters a tap, {nf1} fine-1 loads (written by bench/osc.py)",
         f".subckt {name} vdd vss en vp {' '.join(a)} x {' '.join(b)} {' '.join(f2)} osc",
         "Xen vdd vss osc en t0 dco_en", "Cw_t0 t0 vss 1.5f ; wire load estimate"]
    for j in range(1, nt + 1):
        prev = f't{j-1}'
        for q in range(k_inv):
            nxt = f't{j}' if q == k_inv - 1 else f't{j}_{q}'
            if j == nt:
                nxt = f'tend_{q}'
            L += [f"Xc{j}_{q} vdd vss {prev} {nxt} dco_tap", f"Cw_{nxt} {nxt} vss 1f ; wire load estimate"]
            prev = nxt
            if j == nt:
                break
    for k in range(nt):
        rin = f'r{k+1}' if k < nt - 1 else 'x'
        ro = 'y' if k == 0 else f'r{k}'
        L.append(f"Xl{k} vdd vss t{k} a{k} {rin} {ro} {'dco_lvl0' if k == 0 else 'dco_lvl'}")
        L.append(f"Cw_{ro} {ro} vss {1.5 if k == 0 else 1}f ; wire load estimate")
    L.append("Xdrv vdd vss y n1 osc vp dco_drv")
    n_osc = nf1 // 2 + 7
    L.append(f"Cw_n1 n1 vss {WIRE_PER_LOAD_F * (nf1 - nf1 // 2) * 1e15:.3g}f ; drawn wiring, per load as extracted")
    L.append(f"Cw_osc osc vss {WIRE_PER_LOAD_F * n_osc * 1e15:.3g}f ; drawn wiring, per load as extracted")
    for i in range(nf1):
        L.append(f"Xf1_{i} vdd vss {'n1' if i % 2 == 0 else 'osc'} b{i} dco_f1")
    for i in range(7):
        L.append(f"Xf2_{i} vdd vss osc f2_{i} dco_f2")
    L.append(f".ends {name}")
    pins = ['en', 'vp'] + a + ['x'] + b + f2
    return "\n".join(L) + "\n", pins


def ring_levels(m, nf1):
    nt = 2 ** m
    def lv(p):
        d = {f'a{k}': p['coarse'] == k for k in range(nt)}
        d['x'] = bool(p['coarse'] & 1)
        d.update({f'b{i}': not (i < p['f1']) for i in range(nf1)})
        d.update({f'f2_{i}': i < p['f2'] for i in range(7)})
        return d
    return lv


def power_at_800(header, netlist, workdir, m, k_inv, nf1, step_guess, vrep):
    """Oscillator power at 800 MHz: the band that holds 800 MHz with fine-1 near mid, fine-2 at 3;
    energy a cycle from the supply current, times 800 MHz. One staircase of four bands about the guess
    (the charge a cycle hardly depends on the grid); the band nearest 800 MHz gives the figure."""
    name = f'ring_m{m}'
    txt, pins = unit_ring(m, k_inv, nf1, name)
    os.makedirs(workdir, exist_ok=True)
    net2 = os.path.join(workdir, f'{name}.spice')
    with open(netlist) as fh:
        base = fh.read()
    with open(net2, 'w') as fh:
        fh.write(base + "\n" + unit_cells_text(base) + txt)
    mid = nf1 // 2
    cs = sorted(set(max(0, min(2 ** m - 1, c)) for c in range(step_guess - 1, step_guess + 3)), reverse=True)
    pts = [point(c, mid, 3, vrep, 1 / (2 * (620e-12 + 100e-12 * (k_inv + 1) / 2 * c))) for c in cs]
    with dm.Resident(header, net2, workdir, name, dco_sp=None, subckt=name, pin_list=pins,
                    levels=ring_levels(m, nf1)) as s:
        try:
            rs = s.measure(pts, SPLIT, check=SPLIT['grid'] * 0.5, near=None)
        finally:
            LEDGER.add(f'split ring m = {m}', s.cpu())
    r = min(rs, key=lambda r: abs(r['f_hz'] - F_HI))
    e_cycle = dm.header_vdd(header) * r['i_a'] / r['f_hz']
    return e_cycle * F_HI * 1e3, r


def split_powers(header, netlist, workdir, c8, vrep):
    """The split's three rings, one session after another, at the band of the 800 MHz point."""
    rings = ((M_BITS, 1, NF1, c8), (M_BITS - 1, 3, 2 * NF1 + 1, max(0, c8 // 2)),
             (M_BITS + 1, 1, (NF1 - 1) // 2, c8))
    return {r[0]: power_at_800(header, netlist, os.path.join(workdir, f'split_m{r[0]}'), *r, vrep)[0]
            for r in rings}


def main():
    if '--plot' in sys.argv:
        return plot(sys.argv[sys.argv.index('--plot') + 1:])
    header = os.environ.get('SIGNOFF_HEADER')
    netlist = os.environ.get('SIGNOFF_NETLIST')
    corner = os.environ.get('SIGNOFF_CORNER', '')
    workdir = os.environ.get('SIGNOFF_DIR', os.path.join(dm.ROOT, 'build', 'osc'))
    split = corner == 'tt'
    if not header or not netlist:
        sys.stderr.write("osc: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set\n")
        return 2
    # Up to three sessions at a lower priority, beside the other benches: every DCO session holds about
    # 770 MB. At tt one of them runs the split's rings. OSC_WORKERS and DCO_MEAS_NICE override both.
    workers = int(os.environ.get('OSC_WORKERS', max(1, min(3, ((os.cpu_count() or 1) + 1) // 3))))
    # The sweep keeps at most two sessions: no round has more than two long staircases, and a third
    # session would expand the kit's models (about a minute of CPU) only to run the two range ends.
    # make osc-bands, with a K_vp staircase for every serving band, takes them all.
    sweep_sessions = max(1, workers - 1) if split else workers
    if os.environ.get('OSC_KVP_BANDS', '') != 'all':
        sweep_sessions = min(sweep_sessions, 2)
    os.environ.setdefault('DCO_MEAS_NICE', '10')
    # signoff starts this bench first, and its sessions hold their slots; a new one waits for the
    # closed-loop benches' waiting runs (bench/slots.py)
    os.environ.setdefault('RIDPLL_SLOT_PRIORITY', '0')
    pool, thread, powers = None, None, {}
    try:
        before = cost.minutes()[1]
        vrep = ring_fit.vrep_at(header, netlist, os.path.join(workdir, 'vrep'))
        LEDGER.add('vrep', (cost.minutes()[1] - before) * 60)
        vdd = dm.header_vdd(header)
        pool = Pool(header, netlist, os.path.join(workdir, 'sweep'), sweep_sessions)

        def start(c8):
            def run():
                try:
                    powers.update(split_powers(header, netlist, workdir, c8, vrep))
                except dm.DcoSimError as error:
                    powers['error'] = error
            nonlocal thread
            thread = threading.Thread(target=run)
            thread.start()
        m = sweep(pool, os.path.join(workdir, 'sweep'), vrep, vdd, start if split else None)
        out = figures(m, vrep)
        if split:
            thread.join()
            if 'error' in powers:
                raise powers['error']
            out['power_dco_800_mw'] = vdd * out['i800_ma'] * F_HI / (out['f800_mhz'] * 1e6)
            out['power_split_mw'] = powers[M_BITS]
            out['power_fewer_coarse_mw'] = powers[M_BITS - 1]
            out['power_more_coarse_mw'] = powers[M_BITS + 1]
            out['split_margin_pct'] = (min(powers[M_BITS - 1], powers[M_BITS + 1]) - powers[M_BITS]) / powers[M_BITS] * 100
    except dm.DcoSimError as e:
        sys.stderr.write(f"osc: {e}\n")
        return 1
    finally:
        if thread:
            thread.join()
        if pool:
            pool.close()
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    LEDGER.print()
    cost.print_figures(parts=False)
    return 0


def plot(corners):
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    corners = corners or ['ss', 'tt', 'ff']
    hdr_dir = os.environ.get('HDR_DIR', '/tmp/hdr')
    net = os.path.join(dm.ROOT, 'build', 'osc_plot', 'cells.spice')
    os.makedirs(os.path.dirname(net), exist_ok=True)
    with open(net, 'w') as fh:
        for c in ('dco_line.sp', 'dco_mux.sp', 'dco_fine.sp'):
            fh.write(open(os.path.join(dm.ROOT, 'cells', c)).read() + "\n")
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    col = dict(ss='tab:blue', tt='tab:green', ff='tab:red')
    for corner in corners:
        hdr = os.path.join(hdr_dir, f'{corner}.spice')
        wd = os.path.join(dm.ROOT, 'build', 'osc_plot', corner)
        codes = [0, 2, 4, 6, 8, 12, 16]
        pts = [dict(coarse=c, f1=a, f2=b, fest=1 / (2 * (520e-12 + 120e-12 * c + (170e-12 if a else 0))))
               for c in codes for a, b in ((0, 0), (NF1, 7))]
        rs = dm.measure_many(hdr, net, pts, wd, workers=dm.workers_from_env(), name='plot')
        lo = [r['f_hz'] / 1e6 for r in rs if r['f1'] == 0]
        hi = [r['f_hz'] / 1e6 for r in rs if r['f1'] == NF1]
        ax.fill_between(codes, hi, lo, color=col.get(corner, 'k'), alpha=0.35, label=f'{corner}: fine span')
        ax.plot(codes, lo, 'o-', color=col.get(corner, 'k'), lw=0.8, ms=2)
    ax.axhspan(400, 800, color='0.85', zorder=0, label='400..800 MHz')
    ax.set_yscale('log')
    ax.set_xlabel('coarse code')
    ax.set_ylabel('f (MHz)')
    ax.set_title('ridpll DCO tuning, schematic (bench/osc.py --plot), vp = 0.9 V', fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, which='both', lw=0.3)
    fig.tight_layout()
    out = os.path.join(dm.ROOT, 'doc', 'plots', 'dco_tuning.png')
    fig.savefig(out)
    print(f"# wrote {out}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
