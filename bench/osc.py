#!/usr/bin/env python3
"""osc: code sweep of the ridpll DCO (cells/dco.sp) at one corner, and the split's power record at tt.

Command bench (signoff/ridpll.toml, bench osc). Reads $SIGNOFF_HEADER (corner models, .param vdd),
$SIGNOFF_NETLIST (the leaf cells dco_line, dco_mux, dco_fine, and bias and cp for vrep), $SIGNOFF_CORNER
and $SIGNOFF_DIR. Decks: written by bench/dco_meas.py into $SIGNOFF_DIR, each with the kit's hd cells and
cells/dco.sp; codes enter through the kit cells inside cells/dco.sp, en rises through its kit buffer, vp
is held about vrep through the pump's ripple capacitor, osc drives two kit buf_2 inputs.
Schematic, junction areas, wire loads. The bench measures every point it uses, in its own folder.

Quick points (2 + 2 cycles at period/50) only place codes. Every figure comes from precise points,
the levels of staircases (bench/dco_meas.py): 8 settling cycles at the start of each run, 2 after each
step, then 20 measured periods (bench/measure.py, tests/measure), at period/200 for the range top, K_vp
and the steps near 800 MHz (review L3), at period/50 for the range bottom and the fine spans,
differences of hundreds of picoseconds (at most 1.8 ps off a period). vrep is the operating point of
bias and cp at this corner.

Figures (name = value, nothing else in that form):
  vrep_v                          vrep at this corner (the vp about which K_vp is taken)
  fmin_mhz, fmax_mhz              lowest (coarse 31, every fine load engaged) and highest (code 0) frequency
  fine_span_coarse_steps          smallest fine range (fine-1 and fine-2 full) over the coarse bands that
                                  serve 400..800 MHz, in periods of the step to the next band
                                  (fine_span_spread_pct: how far the bands' spans differ)
  fine2_span_fine1_steps          fine-2 range in fine-1 steps, at the point nearest 800 MHz
  kvp_min_mhz_per_v, kvp_max_mhz_per_v
                                  K_vp, a straight line through vp = vrep - 100, - 50, - 25, + 50,
                                  + 100 mV: at the point nearest 800 MHz (the ring fit's centre, which adds vrep
                                  itself), and at fine-1 31, fine-2 3 of the band whose fine mid lies
                                  nearest 400 MHz (every serving band with OSC_KVP_BANDS=all); smallest
                                  and largest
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
Lines starting with '#' give each measured band's K_vp. Exits 1 if any simulation or measure fails.

python3 bench/osc.py --plot [CORNER ...]   runs the sweep at the corners (headers from $HDR_DIR, default
/tmp/hdr) and draws doc/plots/dco_tuning.png.
"""
import os
import sys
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
# Span points: differences of hundreds of ps; a crossing on a period/50 grid is off by up to 18 ps, so the
# mean of 20 periods by at most 1.8 ps (0.5 % of a span). The figures that resolve picoseconds use 200.
SPAN_GRID = 50
# Precise points take their frequency guess from quick points (2 + 2 periods at period/50), lifted by
# how much faster the ring runs at the precise point's grid: a guess 5 % slow fails the grid check.
QUICK_LIFT = {dm.PRECISE_GRID: 1.03, SPAN_GRID: 1.01}


def per(f):
    return 1.0 / f


class Sweep:
    """Points by key (coarse, f1, f2, vp). Quick points only place the codes; every figure comes from
    precise points (bench/dco_meas.py)."""

    def __init__(self, header, netlist, workdir, workers):
        self.h, self.n, self.d, self.w = header, netlist, workdir, workers
        self.quick, self.pts = {}, {}
        self.batch = 0

    def run_quick(self, keys, fest):
        todo = [k for k in dict.fromkeys(keys) if k not in self.quick]
        if not todo:
            return
        self.batch += 1
        rs = dm.measure_many(self.h, self.n, [dict(coarse=c, f1=a, f2=b, vp=v, fest=fest(c, a, b))
                                              for c, a, b, v in todo],
                             self.d, workers=self.w, name=f"quick{self.batch}")
        for k, r in zip(todo, rs):
            self.quick[k] = r

    def guess(self, key, grid):
        """A precise point's frequency guess from the quick point of its code, or of its band's fine
        ends. Quick points read the ring 1..6 % slow against period/200, less against period/50."""
        c, a, b, v = key
        lift = QUICK_LIFT[grid]
        for k in (key, (c, a, b, self.vrep)):
            if k in self.quick:
                return self.quick[k]['f_hz'] * lift
        return self.between(key) * lift

    def between(self, k):
        """A frequency for a code without a quick point: the period interpolated between its band's
        two quick fine ends, else the skeleton's line."""
        c, a, b, _ = k
        ends = [key for key in self.quick if key[0] == c and key[1:3] in ((0, 0), (NF1, 7))]
        lo = next((self.quick[e]['f_hz'] for e in ends if e[1] == 0), None)
        hi = next((self.quick[e]['f_hz'] for e in ends if e[1] == NF1), None)
        if lo and hi:
            x = (a + 0.15 * b) / (NF1 + 1.05)
            return 1.0 / (1.0 / lo + x * (1.0 / hi - 1.0 / lo))
        return self.qf(c, a, b)

    def f(self, c, a, b, v, grid=dm.PRECISE_GRID, vdd=None):
        return self.pts[((c, a, b, v) + ((vdd,) if vdd is not None else ()), grid)]['f_hz']

    def i(self, c, a, b, v, grid=dm.PRECISE_GRID):
        return self.pts[((c, a, b, v), grid)]['i_a']


def sweep(header, netlist, workdir, workers, vrep):
    s = Sweep(header, netlist, workdir, workers)
    s.vdd = dm.header_vdd(header)
    s.vrep = vrep

    # QUICK POINTS
    # a coarse skeleton (the delay is near linear in the code)
    sk = [0, 1, 2, 4, 8, 16]
    guess = lambda c, a, b: 1.0 / (2 * (520e-12 + 120e-12 * c + 2.6e-12 * a + 1e-12 * b))   # ss-like: a run too short costs a rerun
    s.run_quick([(c, 0, 0, vrep) for c in sk] + [(0, NF1, 7, vrep), (NC - 1, NF1, 7, vrep)], guess)
    q = lambda c, a, b: s.quick[(c, a, b, vrep)]['f_hz']
    t0 = per(q(0, 0, 0))
    step = (per(q(16, 0, 0)) - per(q(1, 0, 0))) / 15
    span = per(q(0, NF1, 7)) - t0

    def tpred(c, a=0, b=0):
        for cc in (c, c - 1, c + 1):
            if (cc, 0, 0, vrep) in s.quick:
                base = per(q(cc, 0, 0)) + (c - cc) * step
                break
        else:
            base = per(q(1, 0, 0)) + (c - 1) * step
        return base + span * (a + b * 0.15) / (NF1 + 1.05)
    s.qf = lambda c, a, b: 1.0 / tpred(c, a, b)

    # both fine ends of every band that may serve 400..800 MHz, and the K_vp points' code
    cand = [c for c in range(NC) if 1 / (tpred(c) + span) < F_HI * 1.1 and 1 / tpred(c) > F_LO * 0.9]
    s.run_quick([(c, 0, 0, vrep) for c in cand] + [(c, NF1, 7, vrep) for c in cand] +
                [(c, 31, 3, vrep) for c in cand], s.qf)
    serving = [c for c in cand if q(c, NF1, 7) <= F_HI * 1.03 and q(c, 0, 0) >= F_LO * 0.97]

    # PRECISE POINTS
    # The band c8 and fine-1 count a8 nearest 800 MHz from the ring fit's quick search, then every
    # precise point in one call, so that the staircases share the sessions evenly. At period/200: the
    # centre at (c8, a8, 3) with fine-2 at 0, the five vp offsets and the supply, the fine-1 step over
    # 16 loads and the fine-2 span about it, the range top, and K_vp over the five vp offsets at the
    # band whose fine mid lies nearest 400 MHz. At period/50 (SPAN_GRID): the range bottom and each
    # serving band at both fine ends with the next band's fast end.
    c8, k0, step1 = ring_fit.search_band(header, netlist, os.path.join(workdir, 'search'), vrep, F_HI)
    a8 = min(NF1 - 2, max(1, k0 + ring_fit.QUICK_F1_SHIFT))
    a_lo, a_hi = max(0, a8 - 8), min(NF1, a8 + 8)
    centre = ring_fit.fit_points(c8, a8, vrep, s.vdd, F_HI)[:2 + len(ring_fit.VP_OFFSETS) + 1]
    near = lambda a, b: 1.0 / (1.0 / F_HI + (a - a8) * step1 + (b - 3) * 0.2 * step1)
    keys = {(c8, a_lo, 0, vrep, dm.PRECISE_GRID): near(a_lo, 0),
            (c8, a_hi, 0, vrep, dm.PRECISE_GRID): near(a_hi, 0),
            (c8, a8, 7, vrep, dm.PRECISE_GRID): near(a8, 7),
            (0, 0, 0, vrep, dm.PRECISE_GRID): s.guess((0, 0, 0, vrep), dm.PRECISE_GRID)}
    spans = [(NC - 1, NF1, 7, vrep)]
    for c in sorted(set(serving) | {c8}):
        spans += [(c, 0, 0, vrep), (c, NF1, 7, vrep)] + ([(c + 1, 0, 0, vrep)] if c + 1 < NC else [])
    for k in spans:
        keys[k + (SPAN_GRID,)] = s.guess(k, SPAN_GRID)
    kbands = kvp_bands(serving, lambda c: 2 / (per(q(c, 0, 0)) + per(q(c, NF1, 7))), c8)
    for c in kbands:
        for d in KVP_OFFSETS:
            keys[(c, 31, 3, vrep + d, dm.PRECISE_GRID)] = s.guess((c, 31, 3, vrep), dm.PRECISE_GRID)
    # The range top and the span points take 8 settling periods without the 100 ns warm-up: the ring's
    # slow drift (0.1 % of its period) is far inside their margins, and the warm-up at the range top's
    # period/200 cost more than all of their measured periods.
    absolute = {(0, 0, 0, vrep, dm.PRECISE_GRID)} | {k + (SPAN_GRID,) for k in spans}
    points = centre + [dict(coarse=k[0], f1=k[1], f2=k[2], vp=k[3], vdd=s.vdd, grid=k[4], fest=f,
                            **({'warmup': 0.0} if k in absolute else {}))
                       for k, f in keys.items()]
    res = dm.measure_precise(header, netlist, points, workdir, workers=workers, name='precise')
    s.centre = ring_fit.centre_figures(res[:len(centre)])
    for k, r in zip(keys, res[len(centre):]):
        s.pts[(k[:4], k[4])] = r
    s.pts[((c8, a8, 0, vrep), dm.PRECISE_GRID)] = res[1]
    print(f"# centre: band {c8}, fine-1 {a8} (quick search placed {k0}), {s.centre['f_centre'] / 1e6:.3f} MHz",
          flush=True)
    return s, serving, kbands, (c8, a8), (a_lo, a_hi)


def kvp_bands(serving, f_mid, c8):
    """The bands whose K_vp is measured at fine-1 31, fine-2 3 besides the 800 MHz point's band c8
    (whose K_vp is the centre point's): by default the band whose fine mid lies nearest 400 MHz (five
    precise points a band cost about 15 CPU-minutes, and every band at every corner would take CI past
    its time); OSC_KVP_BANDS=all measures every serving band (make osc-bands)."""
    if os.environ.get('OSC_KVP_BANDS', '') == 'all':
        return [c for c in serving if c != c8]
    return [c for c in {min(serving, key=lambda c: abs(f_mid(c) - F_LO))} if c != c8]


def figures(s, serving, kbands, p8, alim, vrep):
    out = {}
    out['vrep_v'] = vrep
    g = SPAN_GRID
    out['fmin_mhz'] = s.f(NC - 1, NF1, 7, vrep, g) / 1e6
    out['fmax_mhz'] = s.f(0, 0, 0, vrep) / 1e6
    ratios, spans = [], []
    for c in serving:
        if c + 1 < NC:
            span = per(s.f(c, NF1, 7, vrep, g)) - per(s.f(c, 0, 0, vrep, g))
            step = per(s.f(c + 1, 0, 0, vrep, g)) - per(s.f(c, 0, 0, vrep, g))
            ratios.append(span / step)
            spans.append(span)
    if not ratios:
        raise dm.DcoSimError("no band serves 400..800 MHz")
    out['fine_span_coarse_steps'] = min(ratios)
    out['fine_span_spread_pct'] = (max(spans) - min(spans)) / min(spans) * 100
    out['serving_bands'] = len(serving)
    out['serving_band_first'] = serving[0]
    out['serving_band_last'] = serving[-1]
    c8, a8 = p8
    a_lo, a_hi = alim
    td2 = (per(s.f(c8, a_hi, 0, vrep)) - per(s.f(c8, a_lo, 0, vrep))) / (a_hi - a_lo)
    f2span = per(s.f(c8, a8, 7, vrep)) - per(s.f(c8, a8, 0, vrep))
    out['fine2_span_fine1_steps'] = f2span / td2
    # K_vp at each chosen band: a straight line through the five offsets (bench/measure.py)
    kv = {p8[0]: (s.centre['kvp'], float(np.mean(s.centre['kvp_freqs'])))}
    for c in kbands:
        freqs = [s.f(c, 31, 3, vrep + d) for d in KVP_OFFSETS]
        kv[c] = (waveform.kvp(list(KVP_OFFSETS), freqs), float(np.mean(freqs)))
    ks = [k for k, _ in kv.values()]
    out['kvp_min_mhz_per_v'] = min(ks) / 1e6
    out['kvp_max_mhz_per_v'] = max(ks) / 1e6
    # spread after the f^2 law that any delay-based gain follows: K_vp / f^2, largest over smallest
    norm = [k / f ** 2 for k, f in kv.values()]
    out['kvp_norm_spread'] = max(norm) / min(norm) if min(norm) > 0 else float('inf')
    out['kvp_bands'] = len(kv)
    c_lo = max(kv, key=lambda c: per(kv[c][1]))
    c_hi = min(kv, key=lambda c: per(kv[c][1]))
    out['kvp_slowest_band_mhz_per_v'] = kv[c_lo][0] / 1e6
    out['f_slowest_band_mhz'] = kv[c_lo][1] / 1e6
    out['kvp_fastest_band_mhz_per_v'] = kv[c_hi][0] / 1e6
    out['f_fastest_band_mhz'] = kv[c_hi][1] / 1e6
    # K_vp at 800 MHz by the f^2 law from the band whose fine mid lies nearest 800 MHz
    cn = min(kv, key=lambda c: abs(kv[c][1] - F_HI))
    out['kvp_800_mhz_per_v'] = kv[cn][0] / 1e6 * (F_HI / kv[cn][1]) ** 2
    cn4 = min(kv, key=lambda c: abs(kv[c][1] - F_LO))
    out['kvp_400_mhz_per_v'] = kv[cn4][0] / 1e6 * (F_LO / kv[cn4][1]) ** 2
    for c in sorted(kv):
        print(f"# band {c}: at {kv[c][1] / 1e6:.1f} MHz, K_vp {kv[c][0] / 1e6:.2f} MHz/V")
    f8 = s.centre['f_centre']
    out['code800_coarse'] = c8
    out['code800_f1'] = a8
    out['code800_f2'] = 3
    out['f800_mhz'] = f8 / 1e6
    out['i800_ma'] = s.centre['i_centre'] * 1e3
    step8 = per(s.f(c8 + 1, 0, 0, vrep, g)) - per(s.f(c8, 0, 0, vrep, g))
    out['coarse_step_800_mhz'] = f8 * f8 * step8 / 1e6
    out['fine1_step_800_mhz'] = f8 * f8 * td2 / 1e6
    out['fine2_step_800_mhz'] = f8 * f8 * f2span / 7 / 1e6
    # supply pushing at that point, brought to 800 MHz by the f^2 law of a delay-based gain
    out['pushing_800_mhz_per_v'] = s.centre['pushing'] / 1e6 * (F_HI / f8) ** 2
    return out


# ------------------------------------------------------------------ split neighbours (tt)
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


def power_at_800(header, netlist, workdir, workers, m, k_inv, nf1, step_guess, vrep):
    """Oscillator power at 800 MHz: the band that holds 800 MHz with fine-1 near mid, fine-2 at 3;
    energy a cycle from the supply current, times 800 MHz."""
    name = f'ring_m{m}'
    txt, pins = unit_ring(m, k_inv, nf1, name)
    os.makedirs(workdir, exist_ok=True)
    net2 = os.path.join(workdir, f'{name}.spice')
    with open(netlist) as fh:
        base = fh.read()
    with open(net2, 'w') as fh:
        fh.write(base + "\n" + txt)
    lv = ring_levels(m, nf1)
    kw = dict(dco_sp=None, subckt=name, pin_list=pins, levels=lv)
    mid = nf1 // 2
    # coarse codes around the guess, fine at mid: quick points place the band, one precise point
    # (bench/measure.py) gives the energy a cycle
    cs = sorted(set(max(0, min(2 ** m - 1, c)) for c in range(step_guess - 1, step_guess + 3)))
    pts = [dict(coarse=c, f1=mid, f2=3, vp=vrep, fest=1 / (2 * (620e-12 + 100e-12 * (k_inv + 1) / 2 * c)))
           for c in cs]
    rs = dm.measure_many(header, net2, pts, workdir, workers=workers, name=f'pw_m{m}', **kw)
    best = min(rs, key=lambda r: abs(r['f_hz'] - F_HI))
    # no 100 ns warm-up: the ring's slow start drift (0.1 % of f) moves the energy a cycle far less than
    # the split's margin, and the warm-up was nearly three quarters of this point's time (80 of 109 periods)
    r = dm.measure_precise(header, net2, [dict(best, fest=best['f_hz'], warmup=0.0)], workdir, workers=1,
                           name=f'pwp_m{m}', **kw)[0]
    vdd = dm.header_vdd(header)
    e_cycle = vdd * r['i_a'] / r['f_hz']
    return e_cycle * F_HI * 1e3, r


def main():
    if '--plot' in sys.argv:
        return plot(sys.argv[sys.argv.index('--plot') + 1:])
    header = os.environ.get('SIGNOFF_HEADER')
    netlist = os.environ.get('SIGNOFF_NETLIST')
    corner = os.environ.get('SIGNOFF_CORNER', '')
    workdir = os.environ.get('SIGNOFF_DIR', os.path.join(dm.ROOT, 'build', 'osc'))
    if not header or not netlist:
        sys.stderr.write("osc: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set\n")
        return 2
    # Three sessions a corner at a lower priority, beside det and buf's mismatch samples and the
    # settling runs. Five would end ff sooner, but every DCO session holds about 770 MB, and fifteen
    # of them with the settling runs' fits and the samples would pass the machine's 23 GB.
    # OSC_WORKERS and DCO_MEAS_NICE override both for a run on its own.
    workers = int(os.environ.get('OSC_WORKERS', max(1, min(3, ((os.cpu_count() or 1) + 1) // 3))))
    os.environ.setdefault('DCO_MEAS_NICE', '10')
    try:
        vrep = ring_fit.vrep_at(header, netlist, os.path.join(workdir, 'vrep'))
        s, serving, kbands, p8, alim = sweep(header, netlist, os.path.join(workdir, 'sweep'), workers, vrep)
        out = figures(s, serving, kbands, p8, alim, vrep)
        if corner == 'tt':
            # the split's three rings, one ngspice session each, at the 800 MHz band
            c8 = p8[0]
            rings = ((M_BITS, 1, NF1, c8), (M_BITS - 1, 3, 2 * NF1 + 1, max(0, c8 // 2)),
                     (M_BITS + 1, 1, (NF1 - 1) // 2, c8))
            with ThreadPoolExecutor(max_workers=workers) as ex:
                done = list(ex.map(lambda r: power_at_800(header, netlist, os.path.join(workdir, f'split_m{r[0]}'),
                                                          1, r[0], r[1], r[2], r[3], vrep), rings))
            vdd = dm.header_vdd(header)
            out['power_dco_800_mw'] = vdd * out['i800_ma'] * F_HI / (out['f800_mhz'] * 1e6)
            pw = {r[0]: d[0] for r, d in zip(rings, done)}
            out['power_split_mw'] = pw[M_BITS]
            out['power_fewer_coarse_mw'] = pw[M_BITS - 1]
            out['power_more_coarse_mw'] = pw[M_BITS + 1]
            out['split_margin_pct'] = (min(pw[M_BITS - 1], pw[M_BITS + 1]) - pw[M_BITS]) / pw[M_BITS] * 100
    except dm.DcoSimError as e:
        sys.stderr.write(f"osc: {e}\n")
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    cost.print_figures()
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
