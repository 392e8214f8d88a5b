#!/usr/bin/env python3
"""osc: code sweep of the ridpll DCO (cells/dco.sp) at one corner, and the split's power record at tt.

Command bench (signoff/ridpll.toml, bench osc). Reads $SIGNOFF_HEADER (corner models, .param vdd),
$SIGNOFF_NETLIST (the leaf cells dco_line, dco_mux, dco_fine), $SIGNOFF_CORNER and $SIGNOFF_DIR.
Decks: written by bench/dco_meas.py into $SIGNOFF_DIR, each with the kit's hd cells and cells/dco.sp;
codes enter through the kit cells inside cells/dco.sp, en rises through its kit buffer, vp is held at
0.9 V through 45 kOhm with 2 pF, osc drives two kit buf_2 inputs. Schematic, junction areas, wire loads.

Figures (name = value, nothing else in that form):
  fmin_mhz, fmax_mhz              lowest (coarse 31, every fine load engaged) and highest (code 0) frequency
  fine_span_coarse_steps          smallest fine range (fine-1 and fine-2 full) over the coarse bands that
                                  serve 400..800 MHz, in periods of the step to the next band, each band
                                  with its own span (fine_span_spread_pct: how far the spans differ)
  fine2_span_fine1_steps          fine-2 range in fine-1 steps, at the band nearest 800 MHz (fine-1 at 31)
  fmax_top_band_mid_mhz           band 0 at fine mid (fine-1 31, fine-2 3)
  kvp_800_mhz_per_v, kvp_400_mhz_per_v   K_vp from vp = 0.9 -+ 0.05 V at the points nearest 800 / 400 MHz
  code800_coarse, code800_f1, f800_mhz, i800_ma, coarse_step_800_mhz, fine1_step_800_mhz,
  fine2_step_800_mhz              the point nearest 800 MHz and the steps there
  tt only: power_split_mw, power_fewer_coarse_mw, power_more_coarse_mw, split_margin_pct (the chosen
  split m = 5 and its neighbours m = 4, 6, each built from the same unit cells at equal LSB, and equal
  range where the topology allows, see the DCO datasheet, 'The split'), power_dco_800_mw (cells/dco.sp itself).
Exits 1 if any simulation fails.

python3 bench/osc.py --plot [CORNER ...]   runs the sweep at the corners (headers from $HDR_DIR, default
/tmp/hdr) and draws docs/plots/dco_tuning.png.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_meas as dm  # noqa: E402

M_BITS, NF1, NF2 = dm.M_BITS, dm.N_F1, dm.N_F2
NC = 2 ** M_BITS
F_LO, F_HI = 400e6, 800e6
VREP = 0.9


def per(f):
    return 1.0 / f


class Sweep:
    def __init__(self, header, netlist, workdir, workers):
        self.h, self.n, self.d, self.w = header, netlist, workdir, workers
        self.pts = {}
        self.batch = 0

    def run(self, keys, fest):
        """keys: (coarse, f1, f2, vp). fest(key) -> frequency guess."""
        todo = [k for k in dict.fromkeys(keys) if k not in self.pts]
        if not todo:
            return
        self.batch += 1
        rs = dm.measure_many(self.h, self.n, [dict(coarse=c, f1=a, f2=b, vp=v, fest=fest(c, a, b))
                                              for c, a, b, v in todo],
                             self.d, workers=self.w, name=f"osc{self.batch}")
        for k, r in zip(todo, rs):
            self.pts[k] = r

    def f(self, c, a, b, v=VREP):
        return self.pts[(c, a, b, v)]['f_hz']

    def i(self, c, a, b, v=VREP):
        return self.pts[(c, a, b, v)]['i_a']


def sweep(header, netlist, workdir, workers):
    s = Sweep(header, netlist, workdir, workers)
    # 1. a coarse skeleton: the delay is near linear in the code
    sk = [0, 1, 2, 4, 8, 16]
    guess = lambda c, a, b: 1.0 / (2 * (520e-12 + 120e-12 * c + 2.6e-12 * a + 1e-12 * b))   # ss-like: a run too short costs a rerun
    s.run([(c, 0, 0, VREP) for c in sk] + [(0, NF1, 7, VREP), (NC - 1, NF1, 7, VREP)], guess)
    t0 = per(s.f(0, 0, 0)); tl = per(s.f(16, 0, 0))
    step = (tl - per(s.f(1, 0, 0))) / 15
    span = per(s.f(0, NF1, 7)) - t0

    def tpred(c, a=0, b=0):
        for cc in (c, c - 1, c + 1):
            if (cc, 0, 0, VREP) in s.pts:
                base = per(s.f(cc, 0, 0)) + (c - cc) * step
                break
        else:
            base = per(s.f(1, 0, 0)) + (c - 1) * step
        return base + span * (a + b * 0.15) / (NF1 + 1.05)
    fguess = lambda c, a, b: 1.0 / tpred(c, a, b)
    # 2. in one more batch: every band that may serve 400..800 MHz at both fine ends and the band after
    # each, the points nearest 800 and 400 MHz (fine-1 set from the skeleton) with vp -+ 50 mV for K_vp,
    # fine-1 steps and the fine-2 span there, and band 0 at fine mid
    cand = [c for c in range(NC) if 1 / (tpred(c) + span) < F_HI * 1.1 and 1 / tpred(c) > F_LO * 0.9]
    bands = sorted(set(cand) | {c + 1 for c in cand if c + 1 < NC})

    def nearest(ft):
        best = None
        for c in cand:
            lo, hi = tpred(c), tpred(c) + span
            if lo <= 1 / ft <= hi:
                a = int(round((1 / ft - lo) / (hi - lo) * (NF1 + 1.05) - 3 * 0.15))
                a = max(0, min(NF1, a))
                cost = abs(a - NF1 / 2)
                if best is None or cost < best[2]:
                    best = (c, a, cost)
        return best[:2] if best else (cand[0], NF1 // 2)
    c8, a8 = nearest(F_HI)
    c4, a4 = nearest(F_LO)
    a_lo, a_hi = max(0, a8 - 8), min(NF1, a8 + 8)
    # the fine span moves by 10..23 % between bands: it is measured at every candidate band
    keys = ([(c, 0, 0, VREP) for c in bands] + [(c, NF1, 7, VREP) for c in cand]
            + [(c8, a8, 3, VREP), (c8, a8, 3, VREP - 0.05), (c8, a8, 3, VREP + 0.05),
               (c4, a4, 3, VREP), (c4, a4, 3, VREP - 0.05), (c4, a4, 3, VREP + 0.05),
               (c8, a_lo, 0, VREP), (c8, a_hi, 0, VREP), (c8, 31, 0, VREP), (c8, 31, 7, VREP),
               (0, 31, 3, VREP), (c8 + 1, 0, 0, VREP)])
    s.run(keys, fguess)
    spans = [per(s.f(c, NF1, 7)) - per(s.f(c, 0, 0)) for c in cand]
    s.span_spread = (max(spans) - min(spans)) / min(spans)
    serving = [c for c in cand if s.f(c, NF1, 7) <= F_HI and s.f(c, 0, 0) >= F_LO]
    return s, serving, (c8, a8), (c4, a4), (a_lo, a_hi)


def figures(s, serving, p8, p4, alim):
    out = {}
    out['fmin_mhz'] = s.f(NC - 1, NF1, 7) / 1e6
    out['fmax_mhz'] = s.f(0, 0, 0) / 1e6
    ratios = []
    for c in serving:
        if c + 1 < NC:
            span = per(s.f(c, NF1, 7)) - per(s.f(c, 0, 0))
            step = per(s.f(c + 1, 0, 0)) - per(s.f(c, 0, 0))
            ratios.append(span / step)
    out['fine_span_coarse_steps'] = min(ratios) if ratios else 0.0
    out['fine_span_spread_pct'] = s.span_spread * 100
    out['serving_bands'] = len(serving)
    out['serving_band_first'] = serving[0] if serving else -1
    out['serving_band_last'] = serving[-1] if serving else -1
    c8, a8 = p8
    a_lo, a_hi = alim
    td2 = (per(s.f(c8, a_hi, 0)) - per(s.f(c8, a_lo, 0))) / (a_hi - a_lo)
    f2span = per(s.f(c8, 31, 7)) - per(s.f(c8, 31, 0))
    out['fine2_span_fine1_steps'] = f2span / td2
    out['fmax_top_band_mid_mhz'] = s.f(0, 31, 3) / 1e6
    for tag, (c, a) in (('800', p8), ('400', p4)):
        out[f'kvp_{tag}_mhz_per_v'] = (s.f(c, a, 3, VREP + 0.05) - s.f(c, a, 3, VREP - 0.05)) / 0.1 / 1e6
    f8 = s.f(c8, a8, 3)
    out['code800_coarse'] = c8
    out['code800_f1'] = a8
    out['code800_f2'] = 3
    out['f800_mhz'] = f8 / 1e6
    out['i800_ma'] = s.i(c8, a8, 3) * 1e3
    step8 = per(s.f(c8 + 1, 0, 0)) - per(s.f(c8, 0, 0))
    out['coarse_step_800_mhz'] = f8 * f8 * step8 / 1e6
    out['fine1_step_800_mhz'] = f8 * f8 * td2 / 1e6
    out['fine2_step_800_mhz'] = f8 * f8 * f2span / 7 / 1e6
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


def power_at_800(header, netlist, workdir, workers, m, k_inv, nf1, step_guess):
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
    # coarse codes around the guess, fine at mid
    cs = sorted(set(max(0, min(2 ** m - 1, c)) for c in range(step_guess - 1, step_guess + 3)))
    pts = [dict(coarse=c, f1=mid, f2=3, fest=1 / (2 * (620e-12 + 100e-12 * (k_inv + 1) / 2 * c))) for c in cs]
    rs = dm.measure_many(header, net2, pts, workdir, workers=workers, name=f'pw_m{m}', **kw)
    # take the band whose fine-mid frequency is nearest 800 MHz and scale its energy a cycle
    r = min(rs, key=lambda r: abs(r['f_hz'] - F_HI))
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
    workers = dm.workers_from_env()
    try:
        s, serving, p8, p4, alim = sweep(header, netlist, os.path.join(workdir, 'sweep'), workers)
        out = figures(s, serving, p8, p4, alim)
        if corner == 'tt':
            vdd = dm.header_vdd(header)
            out['power_dco_800_mw'] = vdd * out['i800_ma'] * F_HI / (out['f800_mhz'] * 1e6)
            c8 = p8[0]
            pw = {}
            for m, k_inv, nf1, cg in ((M_BITS, 1, NF1, c8), (M_BITS - 1, 3, 2 * NF1 + 1, max(0, c8 // 2)),
                                      (M_BITS + 1, 1, (NF1 - 1) // 2, c8)):
                pw[m], _ = power_at_800(header, netlist, os.path.join(workdir, f'split_m{m}'), workers,
                                        m, k_inv, nf1, cg)
            out['power_split_mw'] = pw[M_BITS]
            out['power_fewer_coarse_mw'] = pw[M_BITS - 1]
            out['power_more_coarse_mw'] = pw[M_BITS + 1]
            out['split_margin_pct'] = (min(pw[M_BITS - 1], pw[M_BITS + 1]) - pw[M_BITS]) / pw[M_BITS] * 100
    except dm.DcoSimError as e:
        sys.stderr.write(f"osc: {e}\n")
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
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
    out = os.path.join(dm.ROOT, 'docs', 'plots', 'dco_tuning.png')
    fig.savefig(out)
    print(f"# wrote {out}")
    return 0


if __name__ == '__main__':
    sys.exit(main())
