"""The ring's figures near one target frequency, for the osc, model and settling benches.

    import ring_fit
    vrep = ring_fit.vrep_at(header, netlist, workdir)
    fit = ring_fit.fit_ring(header, netlist, workdir, vdd, vrep, 800e6, workers=3)

vrep_at: the operating point of the bias and the pump with the pump off (vp = vrep).
search_band: the band and fine-1 count nearest the target from quick points (codes only).
fit_ring: precise points (bench/measure.py) at that code, as the levels of staircases
(bench/dco_meas.py): the period, the fine-2 step (fine-2 from 3 loads to none), the gain of vp over
vrep -100..+100 mV, the supply pushing (vdd +20 mV), and the own steps of the fine-1 loads k - 1, k
and k + 1 from the counts k - 1 .. k + 2. Each bench that needs the fit runs it in its own folder.
centre_figures: the figures of the centre point alone, for a bench that does not use the fine-1 steps.
"""
import math
import os
import re
import subprocess

import numpy as np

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
Xb vdd 0 vdd nbias pbias bias
Xcp vdd 0 0 0 0 0 0 0 0 vdd 0 nbias pbias vp vrep cp
.control
set num_threads=1
op
print v(vrep) v(vp)
.endc
.end
""")
    r = subprocess.run(['ngspice', '-b', deck], capture_output=True, text=True, cwd=workdir)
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
    """The fit's precise points at band c around fine-1 count k, in the order fit_ring reads them."""
    centre = dict(coarse=c, f1=k, f2=3, vp=vrep, vdd=vdd, fest=f_target)
    pts = [centre, dict(centre, f2=0)]
    pts += [dict(centre, vp=vrep + d) for d in VP_OFFSETS]
    pts += [dict(centre, vdd=vdd + VDD_OFFSET)]
    pts += [dict(centre, f1=j) for j in (k - 1, k + 1, k + 2)]
    return pts


def fit_ring(header, netlist, workdir, vdd, vrep, f_target, workers=3, log=print):
    """The ring model at this corner near f_target (see the module's text). Raises DcoSimError when a
    point can't be measured or a load does not slow the ring."""
    quick = {}
    c, k0, _ = search_band(header, netlist, os.path.join(workdir, 'search'), vrep, f_target, quick)
    k = min(F1 - 2, max(1, k0 + QUICK_F1_SHIFT))
    res = dco_meas.measure_precise(header, netlist, fit_points(c, k, vrep, vdd, f_target), workdir,
                                   workers=workers, name="fit")
    return fit_from(res, c, k, k0, vrep, quick, log)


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


def fit_from(res, c, k, k0, vrep, quick, log=print):
    """The fit's dict from the results of fit_points(c, k, ...), in that order."""
    per = lambda r: 1e9 / r["f_hz"]                       # ns
    centre = centre_figures(res)
    step2 = centre["step2_ns"]
    t_k = {r["f1"]: per(r) for r in [res[0]] + res[-3:]}
    steps = {j: t_k[j + 1] - t_k[j] for j in range(k - 1, k + 2)}   # load j engaged: f1 = j -> j + 1
    if min(steps.values()) <= 0:
        raise dco_meas.DcoSimError(f"a fine-1 load does not slow the ring: steps {steps} ns")
    even = np.mean([v for j, v in steps.items() if j % 2 == 0])
    odd = np.mean([v for j, v in steps.items() if j % 2 == 1])
    all_steps = [steps.get(j, even if j % 2 == 0 else odd) for j in range(F1)]
    t_base = t_k[k] - sum(all_steps[:k]) - 3 * step2
    log(f"ring fit: band {c}, fine-1 window {k - 1}..{k + 2} (quick search placed {k0}), "
        f"f at {k}: {res[0]['f_hz'] / 1e6:.3f} MHz")
    return {"coarse": c, "k": k, "f_centre": centre["f_centre"], "i_centre": centre["i_centre"], "t_base_ns": t_base,
            "steps_ns": all_steps, "step1_ns": float(np.mean(list(steps.values()))),  # loads k - 1 .. k + 1
            "step2_ns": step2, "kvp": centre["kvp"], "k1": centre["k1"], "k2": centre["k2"],
            "pushing": centre["pushing"], "vrep": vrep, "kvp_freqs": centre["kvp_freqs"],
            "kvp_offsets": centre["kvp_offsets"], "bands_quick_hz": quick}


def ring_period_ns(fit, f1, f2):
    return fit["t_base_ns"] + sum(fit["steps_ns"][:f1]) + f2 * fit["step2_ns"]
