#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dco_meas as dm  # noqa: E402
import ring_fit  # noqa: E402

NC = 2 ** dm.M_BITS
FULL = (dm.N_F1, dm.N_F2)
TARGETS = (800e6, 400e6)
KVP_STEP = 0.1


class EndsError(RuntimeError):
    pass


def period(points, coarse, fine):
    """Period (s) of a measured point; fine is (0, 0) or FULL."""
    f = points.get((coarse, fine))
    if f is None or not f > 0:
        raise EndsError(f"no frequency at coarse {coarse}, fine {fine}")
    return 1.0 / f


def band_figures(points, coarse):
    """Fine ends (Hz) of a band and its fine span in steps to the next slower band."""
    if not 0 <= coarse < NC - 1:
        raise EndsError(f"band {coarse} has no slower neighbour")
    fast, slow = period(points, coarse, (0, 0)), period(points, coarse, FULL)
    step = period(points, coarse + 1, (0, 0)) - fast
    if step <= 0 or slow <= fast:
        raise EndsError(f"band {coarse}: fine span {slow - fast:.3g} s over a coarse step of {step:.3g} s")
    return 1.0 / fast, 1.0 / slow, (slow - fast) / step


def figures(points, bands):
    """Figures from points {(coarse, fine): f_hz} and {target_hz: coarse}."""
    out = {'fmax_mhz': 1e-6 / period(points, 0, (0, 0)),
           'fmin_mhz': 1e-6 / period(points, NC - 1, FULL)}
    spans = []
    for target, coarse in sorted(bands.items(), reverse=True):
        fast, slow, span = band_figures(points, coarse)
        name = f"band_{target / 1e6:.0f}"
        out[name + '_coarse'] = coarse
        out[name + '_fast_mhz'] = fast / 1e6
        out[name + '_slow_mhz'] = slow / 1e6
        out[name + '_span_coarse_steps'] = span
        spans.append(span)
    if not spans:
        raise EndsError("no band measured")
    out['fine_span_coarse_steps'] = min(spans)
    return out


def kvp_at(f_low, f_high, dv, target):
    """K_vp (Hz/V) from two points dv apart in vp, brought to the target by the f^2 law."""
    if not (f_low > 0 and f_high > 0 and dv > 0):
        raise EndsError(f"K_vp: points {f_low}, {f_high} Hz over {dv} V")
    return (f_high - f_low) / dv * (2 * target / (f_low + f_high)) ** 2


def nearest_band(fast_period, span_period, target):
    """The band whose fine middle lies nearest the target's period, from the linear laws of its
    fast end and span over the coarse code."""
    mid = lambda c: fast_period(c) + span_period(c) / 2
    return min(range(NC - 1), key=lambda c: abs(mid(c) - 1.0 / target))


def main():
    header, netlist = os.environ.get('SIGNOFF_HEADER'), os.environ.get('SIGNOFF_NETLIST')
    workdir = os.environ.get('SIGNOFF_DIR')
    if not (header and netlist and workdir):
        sys.exit("dco_ends: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    # Quick points (2 + 2 cycles at period/50) read the ring a few per cent slow against precise ones.
    # They place the bands and show the range; the span and K_vp near 800 MHz are measured precisely.
    vp = ring_fit.vrep_at(header, netlist, os.path.join(workdir, 'vrep'))
    points = {}

    def run(keys, guess, name):
        todo = [k for k in keys if k not in points]
        pts = [dict(coarse=c, f1=a, f2=b, vp=vp, fest=guess(c, (a, b))) for c, (a, b) in todo]
        for k, r in zip(todo, dm.measure_many(header, netlist, pts, workdir, workers=1, name=name)):
            points[k] = r['f_hz']
            print(f"# coarse {k[0]:2d} fine {k[1][0]:2d}/{k[1][1]} {r['f_hz'] / 1e6:8.1f} MHz", flush=True)

    # BOTH CODE ENDS AT BOTH FINE ENDS
    slow_guess = lambda c, fine: 1.0 / (2 * (520e-12 + 120e-12 * c + 2.6e-12 * fine[0] + 1e-12 * fine[1]))
    run([(0, (0, 0)), (NC - 1, FULL), (0, FULL), (NC - 1, (0, 0))], slow_guess, 'ends')
    t0, t31 = period(points, 0, (0, 0)), period(points, NC - 1, (0, 0))
    s0, s31 = period(points, 0, FULL) - t0, period(points, NC - 1, FULL) - t31
    fast_law = lambda c: t0 + (t31 - t0) * c / (NC - 1)
    span_law = lambda c: s0 + (s31 - s0) * c / (NC - 1)
    law_guess = lambda c, fine: 1.0 / (fast_law(c) + (span_law(c) if fine == FULL else 0.0))

    # BANDS NEAREST THE TARGETS
    # The delay is not quite linear in the code, so a band whose fine range misses its target is
    # replaced by its neighbour towards it, at most twice.
    bands = {}
    for target in TARGETS:
        c = min(nearest_band(fast_law, span_law, target), NC - 2)
        for attempt in range(3):
            run([(c, (0, 0)), (c, FULL), (c + 1, (0, 0))], law_guess, f"band{target / 1e6:.0f}_{attempt}")
            fast, slow = points[(c, (0, 0))], points[(c, FULL)]
            towards = c - 1 if target > fast and c > 0 else c + 1 if target < slow and c < NC - 2 else c
            if towards == c or attempt == 2:
                break
            c = towards
        bands[target] = c

    # PRECISE SPAN AND K_VP NEAR 800 MHZ
    # The quick points' bias differs from band to band, and the band nearest 800 MHz has the largest
    # coarse step, so its span is measured again from 20 periods at period/200. K_vp is taken there
    # at fine-1 31, fine-2 3, vp 50 mV either side of vrep.
    c = bands[TARGETS[0]]
    keys = [(c, (0, 0)), (c, FULL), (c + 1, (0, 0))]
    pts = [dict(coarse=k[0], f1=k[1][0], f2=k[1][1], vp=vp, fest=points[k]) for k in keys]
    mid_guess = 2 / (1 / points[(c, (0, 0))] + 1 / points[(c, FULL)])
    pts += [dict(coarse=c, f1=31, f2=3, vp=vp + dv, fest=mid_guess) for dv in (-KVP_STEP / 2, KVP_STEP / 2)]
    got = [r['f_hz'] for r in dm.measure_precise(header, netlist, pts, workdir, workers=1, name='precise800')]
    fast, slow, span = band_figures(dict(zip(keys, got)), c)

    out = figures(points, bands)
    out.update(band_800_precise_fast_mhz=fast / 1e6, band_800_precise_slow_mhz=slow / 1e6,
               band_800_precise_span_coarse_steps=span,
               kvp_point_mhz=(got[3] + got[4]) / 2e6,
               kvp_800_mhz_per_v=kvp_at(got[3], got[4], KVP_STEP, TARGETS[0]) / 1e6)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


if __name__ == '__main__':
    try:
        main()
    except (dm.DcoSimError, EndsError) as error:
        sys.stderr.write(f"dco_ends: {error}\n")
        sys.exit(1)
