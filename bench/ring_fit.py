"""The ring's figures near one target frequency, for the osc, model and settling benches.

    import ring_fit
    vrep = ring_fit.vrep_at(header, netlist, workdir)
    fit = ring_fit.fit_loop(header, netlist, workdir, vdd, vrep, 800e6, fine1=(1, 2))

vrep_at: the operating point of the bias and the pump with the pump off (vp = vrep).
search_band, fit_points, centre_figures: the osc bench's band search (quick points, codes only) and
the figures of its centre point (the centre, fine-2 at 0, the five vp offsets, the supply).
fit_loop: the model's and the settling run's fit. One quick session places the band and the fine-1
count (place), then two staircases of precise points at once (bench/dco_meas.py, loop_sessions) give
the gain of vp over vrep -100..+100 mV, and the fine-2 step (3 to 6 loads), the own steps of the
fine-1 loads above the count and, when asked, the supply pushing (vdd +20 mV); the next band's step
runs beside them. Each bench that needs the fit
runs it in its own folder.
"""
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cost
import dco_meas
import measure

M, F1, F2 = dco_meas.M_BITS, dco_meas.N_F1, dco_meas.N_F2
VP_OFFSETS = (-0.1, -0.05, -0.025, 0.05, 0.1)     # vp - vrep: five points, 25..100 mV both sides
VDD_OFFSET = 0.02                                  # supply pushing: the centre again 20 mV higher
# Quick points (a period/50 grid) read the period about 0.7 % long at 800 MHz against points at
# period/200 (tt: 777.5 against 782.9 MHz), so the fine-1 count they place lies one to two steps
# below the precise one (tt: 44 against 46); the fit centres its fine-1 window this much higher.
QUICK_F1_SHIFT = 2


def vrep_at(header, netlist, workdir):
    """vrep at this corner: the operating point of the bias and the pump (pump off, vp = vrep)."""
    os.makedirs(workdir, exist_ok=True)
    vdd = dco_meas.header_vdd(header)
    deck = os.path.join(workdir, 'vrep.sp')
    with open(deck, 'w') as fh:
        fh.write(f"""* vrep at this corner: bias and pump, pump off (en = 0: vp = vrep through R)
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Xb vdd 0 vdd nbias pbias ntail bias
Xcp vdd 0 0 0 0 0 0 0 0 vdd 0 nbias pbias vp vrep ntail cp
.control
set num_threads=1
op
print v(vrep) v(vp)
.endc
.end
""")
    r = cost.run(['ngspice', '-b', deck], cost.label_of(workdir, 'vrep'), cwd=workdir)
    out = r.stdout + r.stderr
    with open(deck[:-3] + '.log', 'w') as fh:
        fh.write(out)
    m = re.search(r'^v\(vrep\)\s*=\s*([-+0-9.eE]+)', out, re.M)
    if r.returncode != 0 or not m or re.search(r'(?im)^\s*error', out):
        raise dco_meas.DcoSimError(f"no vrep from {deck} (see its log)")
    v = float(m.group(1))
    if not 0.3 * vdd < v < 0.7 * vdd:
        raise dco_meas.DcoSimError(f"vrep {v} V is outside 0.3..0.7 vdd: the bias or the pump did not start")
    return v


def search_band(header, netlist, workdir, vrep, f_target, bands_out=None):
    """The band and fine-1 count nearest f_target with fine-2 at its middle, and the mean fine-1
    step in seconds, from quick points (short runs that place the codes only; no figure is taken
    from them). bands_out, a dict, receives each probed band's quick frequency at fine mid."""
    mid1, mid2 = F1 // 2 + 1, 3
    meas = lambda pts, name: dco_meas.measure_many(header, netlist,
                                                   [dict(dict(vp=vrep, fest=f_target), **p) for p in pts],
                                                   workdir, workers=2, name=name)
    ends = meas([dict(coarse=0, f1=mid1, f2=mid2), dict(coarse=2 ** M - 1, f1=mid1, f2=mid2, fest=f_target / 5)],
                "bands")
    t0, t1 = 1 / ends[0]["f_hz"], 1 / ends[1]["f_hz"]
    c_est = (1 / f_target - t0) / ((t1 - t0) / (2 ** M - 1))
    near = sorted(set(min(2 ** M - 1, max(0, int(math.floor(c_est)) + d)) for d in (-1, 0, 1, 2)))
    bands = meas([dict(coarse=c, f1=mid1, f2=mid2) for c in near], "bands_near")
    if bands_out is not None:
        bands_out.update({b["coarse"]: b["f_hz"] for b in bands})
    # the slowest band whose fine-mid frequency is still at or above the target (fine-1 then slows it)
    above = [b for b in bands if b["f_hz"] >= f_target]
    c = (max(above, key=lambda b: b["coarse"]) if above else max(bands, key=lambda b: b["f_hz"]))["coarse"]
    span = meas([dict(coarse=c, f1=0, f2=mid2), dict(coarse=c, f1=F1, f2=mid2)], "fine1")
    ta, tb = 1 / span[0]["f_hz"], 1 / span[1]["f_hz"]
    step = (tb - ta) / F1
    k = int(round(min(F1, max(0, (1 / f_target - ta) / step))))
    return c, min(F1 - 2, max(1, k)), step


def fit_points(c, k, vrep, vdd, f_target):
    """The centre's eight precise points at band c, fine-1 count k, in the order centre_figures reads
    them: the centre, fine-2 at 0, the five vp offsets, the supply."""
    centre = dict(coarse=c, f1=k, f2=3, vp=vrep, vdd=vdd, fest=f_target)
    pts = [centre, dict(centre, f2=0)]
    pts += [dict(centre, vp=vrep + d) for d in VP_OFFSETS]
    pts += [dict(centre, vdd=vdd + VDD_OFFSET)]
    return pts


def centre_figures(res, vdd_offset=VDD_OFFSET):
    """The figures of the centre point from the results of the first eight fit_points (centre, fine-2
    at 0, the five vp offsets, the supply): its frequency and current, the fine-2 step, K_vp as a
    straight line and as a parabola over vp - vrep, and the supply pushing."""
    per = lambda r: 1e9 / r["f_hz"]                       # ns
    step2 = (per(res[0]) - per(res[1])) / 3
    if step2 <= 0:
        raise dco_meas.DcoSimError("the fine-2 loads do not slow the ring")
    offsets = [0.0] + list(VP_OFFSETS)
    freqs = [res[0]["f_hz"]] + [r["f_hz"] for r in res[2:2 + len(VP_OFFSETS)]]
    quad = np.polyfit(offsets, freqs, 2)
    return {"f_centre": res[0]["f_hz"], "i_centre": res[0]["i_a"], "step2_ns": step2,
            "kvp": measure.kvp(offsets, freqs), "k1": quad[1], "k2": quad[0],
            "pushing": (res[2 + len(VP_OFFSETS)]["f_hz"] - res[0]["f_hz"]) / vdd_offset,
            "kvp_freqs": freqs, "kvp_offsets": offsets}


# ------------------------------------------------------------------ the loop benches' fit
# Bands probed at fine-1 mid, and the band whose fine-1 top gives the fine-1 step. 800 MHz lies in
# band 0 (ss), 1 (tt) or 3 (ff); band 0 steps to band 1 by 209 ps at tt against 165 ps for the next
# bands, so every band is probed rather than read off a straight line.
PROBE_BANDS = 4
SPAN_BAND = 1
LOOP_GRID = 100
FINE2_TOP = 6              # the fine-2 step is taken from 3 to this many loads engaged


def probe_points(f_target):
    """The quick levels that place the loop benches' code: each probed band at fine-1 mid and then the
    span band at its fine-1 top, fine-2 at 3. The top comes last because loads that fall idle shift
    the ring for tens of nanoseconds (a band's level read after the top ran 11 ps long). Each guess
    lies below the level's own frequency at every corner (ss: 506 MHz at band 3's fine mid), so that
    no level runs short and needs a session again."""
    mid1 = F1 // 2 + 1
    pts = [dict(coarse=b, f1=mid1, f2=3, fest=f_target / (1 + 0.3 * b)) for b in range(PROBE_BANDS)]
    pts.append(dict(coarse=SPAN_BAND, f1=F1, f2=3, fest=f_target / 1.6))
    return [dict(p, seq=i) for i, p in enumerate(pts)]


def place_from(res, f_target):
    """The band c and fine-1 count k nearest f_target at fine-2 3, from the results of probe_points:
    the slowest band whose fine-1 mid is at or above the target, and the count that the mean fine-1
    step of the span band gives within it. Returns (c, k, law); law holds the fine-mid periods and
    the mean step (ns). Raises DcoSimError when the target lies outside the probed bands' reach."""
    mid1 = F1 // 2 + 1
    per = {(r["coarse"], r["f1"]): 1e9 / r["f_hz"] for r in res}
    mids = [per[(b, mid1)] for b in range(PROBE_BANDS)]
    step = (per[(SPAN_BAND, F1)] - mids[SPAN_BAND]) / (F1 - mid1)
    if step <= 0 or any(b <= a for a, b in zip(mids, mids[1:])):
        raise dco_meas.DcoSimError(f"the probe's periods do not rise with the codes: bands {mids} ns, "
                                   f"fine-1 step {step} ns")
    t_target = 1e9 / f_target
    above = [b for b in range(PROBE_BANDS) if mids[b] <= t_target]
    c = max(above) if above else 0
    k = mid1 + (t_target - mids[c]) / step
    # a band whose fine-1 top is still faster than the target cannot hold it: the next slower band
    # does (at tt band 0 reaches only about 808 MHz on the drawn fine stage)
    if k > F1 and c + 1 < PROBE_BANDS:
        c += 1
        k = mid1 + (t_target - mids[c]) / step
    if not 0 <= k <= F1:
        raise dco_meas.DcoSimError(f"{f_target / 1e6:.1f} MHz lies outside band {c}'s fine-1 range "
                                   f"(fine-1 {k:.1f} by the probe)")
    k = int(round(min(F1 - 2, max(1, k))))
    return c, k, {"mid_ns": mids, "step1_ns": step}


def place(header, netlist, workdir, vrep, f_target):
    """The loop benches' code near f_target from one quick session (probe_points, place_from)."""
    pts = [dict(p, vp=vrep) for p in probe_points(f_target)]
    res = dco_meas.measure_many(header, netlist, pts, workdir, workers=1, name="probe")
    return place_from(res, f_target)


def other_band(c):
    """The band beside c whose step the model takes: the next slower one, as the osc bench steps."""
    return c + 1 if c + 1 < 2 ** M else c - 1


def other_band_guess(law, c, f_target):
    """other_band(c)'s frequency at the fit's fine codes, from the probe's band periods."""
    mids = law["mid_ns"]
    b = other_band(c)
    rise = mids[b] - mids[c] if b < len(mids) else (mids[-1] - mids[-2]) * (b - c)
    return 1e9 / (1e9 / f_target + rise)


def other_band_point(law, c, k, vrep, vdd, f_target, grid=LOOP_GRID):
    """The precise point in other_band(c) at the fit's fine codes, at the fit's own time step (period/grid
    of f_target), since the step itself moves a ring's period (period/50 reads the ring 0.7 % slower
    than period/200): its grid is scaled to its frequency. Its guess lies 2.5 % under the probe's
    estimate, so that its level never runs short, yet within the 5 % by which dco_meas lets a
    crossing's step exceed period/grid."""
    fest = 0.975 * other_band_guess(law, c, f_target)
    return dict(coarse=other_band(c), f1=k, f2=3, vp=vrep, vdd=vdd, fest=fest, grid=grid * f_target / fest)


def vp_order(offsets=VP_OFFSETS):
    """The order of the vp offsets in a session: of the orders that balanced() gives with each offset
    first (each blind to a linear drift), the one least tilted by a drift that bends, as a started
    ring's does (tt, period/50: +0.25, +0.15, +0.11 MHz over its first three 30 ns levels, then about
    0.04 MHz a level). Its slope's tilt by that drift is -0.2 % against +1.3 % for balanced() alone."""
    best = None
    for first in range(len(offsets)):
        values = [offsets[first]] + [x for j, x in enumerate(offsets) if j != first]
        order = [values[i] for i in dco_meas.balanced(values)]
        x = np.asarray(order) - np.mean(order)
        at = np.arange(len(x)) - (len(x) - 1) / 2
        tilt = (abs(float(np.dot(x, at ** 2 - np.mean(at ** 2)))), abs(float(np.dot(x, at))))
        if best is None or tilt < best[0]:
            best = (tilt, order)
    return [offsets.index(x) for x in best[1]]


def loop_points(c, k, vrep, vdd, f_target, fine1=(1, 2), supply=False, grid=LOOP_GRID):
    """The loop benches' precise levels at band c, fine-1 count k, in one session's order: the centre
    (fine-2 3, vp at vrep) as the start, the five vp offsets (vp_order()), fine-2 at FINE2_TOP, then
    fine-1 at k + d for each d of fine1, and with supply the last level again 20 mV higher. The start
    level only takes the ring through its start: at tt an offset level read there lay 0.9 MHz below the
    parabola through the later four. Every later step but the supply's engages loads only
    (dco_meas.gentle), so the levels wait 2 periods and no load falls idle to drift anew. Returns
    (roles, points); roles names each level (start, vp, fine2, fine1, supply)."""
    if any(d <= 0 for d in fine1) or k + max(fine1, default=0) > F1:
        raise ValueError(f"fine-1 counts {fine1} above {k} must rise within 0..{F1}")
    centre = dict(coarse=c, f1=k, f2=3, vp=vrep, vdd=vdd, fest=f_target, grid=grid)
    levels = [("start", centre)]
    levels += [("vp", dict(centre, vp=vrep + VP_OFFSETS[i])) for i in vp_order()]
    levels.append(("fine2", dict(centre, f2=FINE2_TOP)))
    levels += [("fine1", dict(centre, f1=k + d, f2=FINE2_TOP)) for d in sorted(fine1)]
    if supply:
        levels.append(("supply", dict(levels[-1][1], vdd=vdd + VDD_OFFSET)))
    return [r for r, _ in levels], [dict(p, seq=i) for i, (_, p) in enumerate(levels)]


def loop_sessions(roles, points):
    """loop_points' levels as two staircases run at once: the start and the five vp levels, and a
    start of its own followed by fine-2 at FINE2_TOP, the fine-1 counts and the supply. Each starts
    the ring at the centre's codes. With the idle fine-1 loads' x drained (nB) the started ring hardly
    drifts: six equal centre levels at tt (period/100, band 1, fine-1 38, extracted dco_fine of
    b939651) read 801.6032, 801.6094, 801.6106, 801.6105, 801.6104 and 801.6118 MHz, 0.006 MHz after
    the start level and within 0.0015 MHz a level after it (0.002 ps in the period; the fine-2 step
    is about 1.1 ps), so the two staircases' levels compare as levels of one.
    Returns two (roles, points) pairs; joined() puts their results back in loop_points' order."""
    cut = roles.index("fine2")
    first = (roles[:cut], points[:cut])
    second = (["start"] + roles[cut:],
              [dict(points[0], seq=0)] + [dict(p, seq=i + 1) for i, p in enumerate(points[cut:])])
    return first, second


def joined(first, second):
    """The two sessions' roles and results as one list, in loop_points' order, without the second
    session's start level."""
    (roles_a, res_a), (roles_b, res_b) = first, second
    return roles_a + roles_b[1:], res_a + res_b[1:]


def loop_fit_from(roles, res, c, k, vrep, law, log=print):
    """The ring model near the target from loop_points' results, as the ring stands after its start
    level: K_vp (measure.kvp over the five offsets) and the parabola over vp - vrep; the centre's
    frequency, the last vp level's brought to vrep by that parabola, and that level's current; the
    fine-2 step from it to FINE2_TOP; the own step of each fine-1 load between the measured counts (a
    load without one takes the mean of its node, which alternates with the count's parity); the base
    period; and the supply pushing when measured. Raises DcoSimError when a level is missing or a
    load does not slow the ring."""
    per = lambda r: 1e9 / r["f_hz"]                       # ns
    got = {role: [r for q, r in zip(roles, res) if q == role] for role in set(roles)}
    missing = [role for role in ("start", "vp", "fine2") if role not in got]
    if len(roles) != len(res):
        missing = ["a result"]
    if missing:
        raise dco_meas.DcoSimError(f"the ring fit lacks its {', '.join(missing)} level")
    offsets = [r["vp"] - vrep for r in got["vp"]]
    freqs = [r["f_hz"] for r in got["vp"]]
    quad = np.polyfit(offsets, freqs, 2)
    last = got["vp"][-1]
    f_centre = last["f_hz"] - (np.polyval(quad, offsets[-1]) - np.polyval(quad, 0.0))
    top = got["fine2"][0]
    step2 = (per(top) - 1e9 / f_centre) / (top["f2"] - 3)
    if step2 <= 0:
        raise dco_meas.DcoSimError("the fine-2 loads do not slow the ring")
    t_k = {k: per(top)}
    t_k.update({r["f1"]: per(r) for r in got.get("fine1", [])})
    counts = sorted(t_k)
    steps = {}
    for a, b in zip(counts, counts[1:]):
        if t_k[b] - t_k[a] <= 0:
            raise dco_meas.DcoSimError(f"fine-1 {a} to {b} does not slow the ring: {t_k} ns")
        for j in range(a, b):
            steps[j] = (t_k[b] - t_k[a]) / (b - a)
    mean = float(np.mean(list(steps.values()))) if steps else law["step1_ns"]
    parity = {p: [v for j, v in steps.items() if j % 2 == p] for p in (0, 1)}
    node = {p: float(np.mean(v)) if v else mean for p, v in parity.items()}
    all_steps = [steps.get(j, node[j % 2]) for j in range(F1)]
    t_base = 1e9 / f_centre - sum(all_steps[:k]) - 3 * step2
    out = {"coarse": c, "k": k, "f_centre": f_centre, "i_centre": last["i_a"], "t_base_ns": t_base,
           "steps_ns": all_steps, "step1_ns": mean, "step2_ns": step2, "kvp": measure.kvp(offsets, freqs),
           "k1": quad[1], "k2": quad[0], "vrep": vrep, "kvp_freqs": freqs, "kvp_offsets": offsets, "law": law}
    if "supply" in got:
        below = got["fine1"][-1] if "fine1" in got else top
        out["pushing"] = (got["supply"][0]["f_hz"] - below["f_hz"]) / VDD_OFFSET
    rise = (f_centre - got["start"][0]["f_hz"]) / 1e6
    log(f"ring fit: band {c}, fine-1 {k} ({', '.join(str(j) for j in counts)} measured at fine-2 "
        f"{FINE2_TOP}), f at {k}: {f_centre / 1e6:.3f} MHz, {rise:+.3f} MHz from the start level")
    return out


def ring_period_ns(fit, f1, f2):
    return fit["t_base_ns"] + sum(fit["steps_ns"][:f1]) + f2 * fit["step2_ns"]


def fit_loop(header, netlist, workdir, vdd, vrep, f_target, fine1=(1, 2), supply=False, band_step=False,
             grid=LOOP_GRID, log=print):
    """The loop benches' ring fit near f_target: place(), then loop_points() in two sessions
    (loop_sessions()) and, with band_step, the centre's codes in other_band() in a session of its own
    at the same grid, all at once. Returns loop_fit_from()'s dict, with other_band_hz when band_step."""
    c, k, law = place(header, netlist, os.path.join(workdir, "probe"), vrep, f_target)
    log(f"ring probe: bands {', '.join(f'{1e3 / t:.1f}' for t in law['mid_ns'])} MHz at fine-1 mid, "
        f"fine-1 step {law['step1_ns'] * 1e3:.3f} ps: band {c}, fine-1 {k}")
    (roles_a, pts_a), (roles_b, pts_b) = loop_sessions(*loop_points(c, k, vrep, vdd, f_target, fine1, supply, grid))
    jobs = [(pts_a, "fit"), (pts_b, "fine")]
    if band_step:
        jobs.append(([other_band_point(law, c, k, vrep, vdd, f_target, grid)], "band"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        res = list(ex.map(lambda job: dco_meas.measure_precise(header, netlist, job[0],
                                                               os.path.join(workdir, job[1]), workers=1,
                                                               name=job[1]), jobs))
    fit = loop_fit_from(*joined((roles_a, res[0]), (roles_b, res[1])), c, k, vrep, law, log)
    if band_step:
        fit["other_band_hz"] = res[2][0]["f_hz"]
    return fit
