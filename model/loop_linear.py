#!/usr/bin/env python3
"""ridpll loop model in the phase domain, sampled at the reference (z-domain).

The loop, with e[k] = t_fb[k] - t_ref[k] the feedback's lag behind the reference at edge k (s):

  proportional path  PFD -> pump Icp -> R || Cr (to vrep) -> pfet load K_vp -> 1/s -> 1/N
      A pulse of width |e| puts the charge Icp*e on vp; vp relaxes to vrep with tau = R*Cr.
      The DCO gains K_vp * integral(vp dt) = K_vp*Icp*R*e cycles, a fraction (1 - a) of it inside
      the cycle that follows the pulse and a*(1 - a), a^2*(1 - a), ... in the next ones,
      a = exp(-T_ref/tau). As time at the feedback edge this is
          Kpc = K_vp * Icp * R / f_dco          (the share of the error corrected per cycle)
          P(z) = Kpc * (1 - a) / (1 - a z^-1)
  integral path      BBPD -> late registered on ref's falling edge -> accumulator (+-K_i fine-2 LSB)
                     -> sigma-delta -> fine2 (LSB_Hz) -> 1/s -> 1/N
      The detector's output d = +-1 is linearised about zero error with Gaussian input jitter
      sigma_t: E[d] = erf(e / (sqrt(2) sigma_t)) ~ 2 * K_bb * e, K_bb = 1 / (sqrt(2 pi) sigma_t).
      The frequency step lands d_i = max(t_late, n_lat) + dclk_lat * 4 / N reference periods after
      the decision (late taken on the falling edge, t_late = 0.5, inside the n_lat = 1 period before
      the accumulator's rising edge; then 3..4 dclk cycles of the crossing to sdm and fine2's
      register: 1.44 T at N = 32, 1.88 T at N = 16), so with d_i = m + phi the interval j sees
      (1 - phi) of A[j - m] and phi of A[j - m - 1]:
          Kic = 2 * K_bb * K_i * LSB_Hz / f_dco * T_ref   (time per cycle per cycle, per second of e)
          I(z) = Kic * ((1 - phi) z^-m + phi z^-(m+1)) / (1 - z^-1)
  loop               e[k+1] = e[k] - p[k] - i[k] + (t_ref disturbance)
          L(z) = (P(z) + I(z)) / (z - 1),   closed loop t_ref -> t_fb:  H(z) = L / (1 + L)

In the continuous limit (the architecture's Loop budget):
  f_c = Icp * R * K_vp / (2 pi N)                      crossover
  f_z = 2 K_bb K_i LSB_Hz / (2 pi K_vp Icp R)          integral zero, kept <= f_c / 6
  f_p = 1 / (2 pi R Cr)                                ripple pole (12 MHz)
  PM ~ 90 deg - 360 f_c T_ref/2 (the sampled pulse) - atan(f_z/f_c) - (under 1 deg: the ripple
       pole, whose lag falls inside the cycle after the pulse; a continuous-time atan(f_c/f_p) would
       count 5 deg)

K_vp(f) = K_vp800 * (f / 800 MHz)^kvp_exp and LSB_Hz(f) = LSB800 * (f / 800 MHz)^2: a fixed period step
of the pfet load and of one fine-2 load (dT = dF / f^2).

What the model leaves out:
  - noise of any kind (the noise budget is a separate script); the bang-bang gain is a statement about
    the jitter sigma_t it assumes, not a measurement;
  - the position of the pulse inside the cycle (the pulse is taken to start at the reference edge and
    its own width, <= 0.5 ns, is short against T_ref) and the PFD's reset pulse (up and dn cancel);
  - pump up/dn mismatch, leakage and the PFD-to-BBPD zero offset (they move the static error, not the
    dynamics); vp's clamp to vrep +- 100 mV, except in step_response(..., nonlinear=True);
  - the sigma-delta's quantisation (its mean is taken; the crossing's dclk cycles are in d_i);
    the fine-2 to fine-1 hand-off;
  - the divider's and detector's delays (a fixed skew, outside the loop's dynamics);
  - first-order only in df/f: the per-cycle time shift is (cycles gained) / f_dco.
"""
import math
import sys

import numpy as np

# First-cut numbers of the architecture (Loop budget, Blocks and ports); every function takes a dict
# that overrides any of them with measured values.
DEFAULTS = {
    "f_ref": 25e6,        # Hz, reference
    "kvp800": 60e6,       # Hz/V, pfet-load gain at 800 MHz (architecture: cap ~60 MHz/V)
    "kvp_exp": 2.0,       # K_vp ~ f^2 (15 MHz/V at 400 MHz)
    "kvp": None,          # Hz/V: a measured K_vp at this N overrides the f^2 law when given
    "r": 100e3,           # Ohm, res_high_po to vrep (9 units)
    "cr": 0.3e-12,        # F, ripple capacitor (pole 1/(2 pi R Cr) = 5.3 MHz)
    "i_unit": 3e-6,       # A per pump code (codes 8..63: 24..189 uA)
    "icp_table": None,    # measured pump current per code {code: A}, overrides i_unit when given
    "code_min": 8,
    "code_max": 63,
    "vclamp": 0.1,        # V, vp clamp about vrep (nonlinear step response only)
    "lsb800": 1.25e6,     # Hz, one fine-2 LSB at 800 MHz
    "k_i": 2.0 ** -10,    # accumulator step, fine-2 LSB per reference cycle (recommended)
    "sigma_t": 6e-12,     # s rms at the detector input (sets K_bb): the random-jitter budget at ss
    "bb_offset": 0.0,     # s, detector timing offset (nonlinear step response only)
    "bb_noise": 0.0,      # s rms, detector input noise from a fixed seed (nonlinear only; 0: none)
    "t_late": 0.5,        # T_ref, late registered on ref's falling edge (inside n_lat)
    "n_lat": 1,           # T_ref, the accumulator moves at the next rising edge
    "dclk_lat": 3.5,      # dclk cycles (4 / f_dco each) of the crossing to sdm and fine2's register
    "fc_window": (0.75e6, 1.2e6),
    "bw_window": (1.0e6, 2.0e6),
    "pm_min": 55.0,
    "fc_target": 0.95e6,
}


def params(p=None):
    """The defaults, updated with p."""
    q = dict(DEFAULTS)
    if p:
        q.update(p)
    return q


def f_dco(n, p):
    return n * p["f_ref"]


def kvp(n, p):
    """K_vp in Hz/V at f_dco = N f_ref: the measured value if given, else the f^kvp_exp law."""
    if p.get("kvp"):
        return p["kvp"]
    return p["kvp800"] * (f_dco(n, p) / 800e6) ** p["kvp_exp"]


def lsb_hz(n, p):
    """One fine-2 LSB in Hz at f_dco (a fixed period step: dF = f^2 dT)."""
    return p["lsb800"] * (f_dco(n, p) / 800e6) ** 2


def icp(code, p):
    """Pump current in A at a pump code."""
    if p.get("icp_table"):
        return p["icp_table"][code]
    return code * p["i_unit"]


def k_bb(p):
    """Linearised bang-bang gain per second of error, K_bb = 1 / (sqrt(2 pi) sigma_t)."""
    if p["sigma_t"] <= 0:
        return float("inf")
    return 1.0 / (math.sqrt(2 * math.pi) * p["sigma_t"])


def coeffs(n, i_cp, p):
    """Per-cycle coefficients of the sampled loop."""
    f = f_dco(n, p)
    t_ref = 1.0 / p["f_ref"]
    tau = p["r"] * p["cr"]
    d_i = delay_i(n, p)
    m = int(math.floor(d_i))
    return {
        "Kpc": kvp(n, p) * i_cp * p["r"] / f,
        "a": math.exp(-t_ref / tau),
        "Kic": 2 * k_bb(p) * p["k_i"] * lsb_hz(n, p) / f * t_ref,
        "m": m,
        "phi": d_i - m,
        "T": t_ref,
    }


def delay_i(n, p):
    """Decision to fine2 change, in reference periods: d_i = max(t_late, n_lat) + dclk_lat*4/N."""
    return max(p["t_late"], p["n_lat"]) + p["dclk_lat"] * 4.0 * p["f_ref"] / f_dco(n, p)


def fc_formula(n, i_cp, p):
    """f_c = Icp R K_vp / (2 pi N)."""
    return i_cp * p["r"] * kvp(n, p) / (2 * math.pi * n)


def fz_formula(n, i_cp, p):
    """f_z = 2 K_bb K_i LSB_Hz / (2 pi K_vp Icp R)."""
    return 2 * k_bb(p) * p["k_i"] * lsb_hz(n, p) / (2 * math.pi * kvp(n, p) * i_cp * p["r"])


def open_loop(n, i_cp, freq, p=None):
    """L(e^{j 2 pi f T}) at the frequencies freq (Hz, array)."""
    p = params(p)
    c = coeffs(n, i_cp, p)
    z = np.exp(1j * 2 * np.pi * np.asarray(freq, dtype=float) * c["T"])
    zi = 1.0 / z
    prop = c["Kpc"] * (1 - c["a"]) / (1 - c["a"] * zi)
    integ = c["Kic"] * ((1 - c["phi"]) * zi ** c["m"] + c["phi"] * zi ** (c["m"] + 1)) / (1 - zi)
    return (prop + integ) / (z - 1)


def closed_loop(n, i_cp, freq, p=None):
    """H = L / (1 + L): reference time to feedback time."""
    lo = open_loop(n, i_cp, freq, p)
    return lo / (1 + lo)


def _grid(p):
    return np.logspace(3, math.log10(0.5 * p["f_ref"]) - 1e-6, 2000)


def crossover(n, i_cp, p=None):
    """f_c (Hz): first frequency where |L| falls through 1 (log interpolation)."""
    p = params(p)
    f = _grid(p)
    mag = np.abs(open_loop(n, i_cp, f, p))
    k = np.nonzero(mag < 1)[0]
    if len(k) == 0 or k[0] == 0:
        return float("nan")
    j = k[0]
    x0, x1 = math.log(f[j - 1]), math.log(f[j])
    y0, y1 = math.log(mag[j - 1]), math.log(mag[j])
    return math.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))


def phase_margin(n, i_cp, p=None):
    """Phase margin in degrees at f_c."""
    p = params(p)
    fc = crossover(n, i_cp, p)
    if not math.isfinite(fc):
        return float("nan")
    pm = 180.0 + math.degrees(np.angle(open_loop(n, i_cp, [fc], p)[0]))
    return pm - 360.0 if pm > 180.0 else pm


def bandwidth(n, i_cp, p=None):
    """Closed-loop -3 dB bandwidth (Hz): first frequency past the peak where |H| < 1/sqrt(2)."""
    p = params(p)
    f = _grid(p)
    mag = np.abs(closed_loop(n, i_cp, f, p))
    k = np.nonzero(mag < 1 / math.sqrt(2))[0]
    k = k[k > np.argmax(mag)]
    if len(k) == 0:
        return float("nan")
    j = k[0]
    y = 20 * np.log10(mag[j - 1:j + 1]) + 3.0103
    x = np.log(f[j - 1:j + 1])
    return math.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0]))


def peaking_db(n, i_cp, p=None):
    """Closed-loop peaking in dB."""
    p = params(p)
    return float(20 * np.log10(np.max(np.abs(closed_loop(n, i_cp, _grid(p), p)))))


def analyse(n, code, p=None):
    """Every figure of one (N, pump code) point, as a dict."""
    p = params(p)
    i_cp = icp(code, p)
    c = coeffs(n, i_cp, p)
    return {
        "N": n, "code": code, "icp_uA": i_cp * 1e6, "icpR_V": i_cp * p["r"],
        "kvp_MHzV": kvp(n, p) / 1e6, "Kpc": c["Kpc"],
        "fc_formula_MHz": fc_formula(n, i_cp, p) / 1e6,
        "fc_MHz": crossover(n, i_cp, p) / 1e6,
        "fz_kHz": fz_formula(n, i_cp, p) / 1e3,
        "bw_MHz": bandwidth(n, i_cp, p) / 1e6,
        "pm_deg": phase_margin(n, i_cp, p),
        "peak_dB": peaking_db(n, i_cp, p),
        "vp_pk_mV_400ps": i_cp * 400e-12 / p["cr"] * 1e3,
    }


def _margin(r, p):
    """Smallest log distance of f_c and the bandwidth inside their windows (< 0: outside)."""
    lo, hi = p["fc_window"]
    blo, bhi = p["bw_window"]
    fc, bw = r["fc_MHz"] * 1e6, r["bw_MHz"] * 1e6
    if not (math.isfinite(fc) and math.isfinite(bw)):
        return -1e9
    return min(math.log(fc / lo), math.log(hi / fc), math.log(bw / blo), math.log(bhi / bw))


def trim(n, p=None, kvp_measured=None):
    """Pump code for N (and a measured K_vp in Hz/V, if given) that centres f_c and the -3 dB
    bandwidth in their windows with PM >= pm_min. Returns (code, analyse-dict, ok): ok is False when
    no code meets all three; the code returned is then the one nearest to doing so."""
    p = params(p)
    if kvp_measured:
        p["kvp"] = kvp_measured
    best = None
    for code in range(p["code_min"], p["code_max"] + 1):
        r = analyse(n, code, p)
        score = _margin(r, p)
        ok = score >= 0 and r["pm_deg"] >= p["pm_min"]
        key = (ok, score if ok else score - max(0.0, p["pm_min"] - r["pm_deg"]))
        if best is None or key > best[0]:
            best = (key, code, r, ok)
    return best[1], best[2], best[3]


def ki_max(p=None, ns=range(16, 33), ratio=6.0):
    """Largest K_i = 2^-k (fine-2 LSB) that keeps f_z <= f_c / ratio at every N after trim."""
    p = params(p)
    worst = 0.0
    for n in ns:
        code, r, _ = trim(n, p)
        q = dict(p, k_i=1.0)
        worst = max(worst, fz_formula(n, icp(code, p), q) / (r["fc_MHz"] * 1e6 / ratio))
    k = math.ceil(math.log2(worst))
    return 2.0 ** -k


def step_response(n, code, p=None, step=400e-12, cycles=200, nonlinear=False, seed=1, df=0.0,
                  ki_gear=None):
    """Time error e[k] (s) after a phase step: at k = 0 the feedback lags by `step`; the loop starts
    in lock otherwise (vp = vrep, accumulator at its mean), or with the DCO slow by df (Hz), a
    frequency step that the integral path must remove. ki_gear = (K_i, cycles): a larger step for
    the first cycles of tracking. Returns (k, e, vp_end_of_cycle).
    linear: the z-domain equations above. nonlinear: the detector is a sign (with bb_offset and
    Gaussian noise bb_noise from a fixed seed when bb_noise > 0), the pump pulse is integrated exactly
    into R || Cr with vp clamped to +-vclamp, and K_i steps the accumulator."""
    p = params(p)
    i_cp = icp(code, p)
    c = coeffs(n, i_cp, p)
    f = f_dco(n, p)
    T, tau = c["T"], p["r"] * p["cr"]
    kv, lsb = kvp(n, p), lsb_hz(n, p)
    rng = np.random.default_rng(seed)
    e = np.zeros(cycles + 1)
    vp = np.zeros(cycles + 1)
    e[0] = step
    acc = np.zeros(cycles + 1)      # accumulator, fine-2 LSB (integral path's frequency / lsb)
    y = 0.0                         # linear proportional filter state
    v = 0.0                         # nonlinear vp - vrep
    m, phi = c["m"], c["phi"]
    for k in range(cycles):
        ki = ki_gear[0] if ki_gear and k < ki_gear[1] else p["k_i"]
        if nonlinear:
            noise = rng.normal(0.0, p["bb_noise"]) if p["bb_noise"] > 0 else 0.0
            d = 1.0 if e[k] + noise > p["bb_offset"] else -1.0
            acc[k] = (acc[k - 1] if k else 0.0) + ki * d
            area, v = _pulse_area(v, e[k], i_cp, p["r"], tau, p["vclamp"], T)
            prop = kv * area / f
        else:
            acc[k] = (acc[k - 1] if k else 0.0) + ki * 2 * k_bb(p) * e[k]
            y = c["a"] * y + (1 - c["a"]) * c["Kpc"] * e[k]
            prop = y
            v = 0.0
        a0 = acc[k - m] if k - m >= 0 else 0.0
        a1 = acc[k - m - 1] if k - m - 1 >= 0 else 0.0
        integ = lsb * T / f * ((1 - phi) * a0 + phi * a1)
        e[k + 1] = e[k] - prop - integ + df * T / f
        vp[k + 1] = v
    return np.arange(cycles + 1), e, vp


def _pulse_area(v0, e, i_cp, r, tau, vclamp, T):
    """Integral of vp - vrep over one reference period (V s) and its value at the period's end: a
    pulse of width |e| of current sign(e) Icp into R || Cr, then relaxation, vp clamped at +-vclamp."""
    area = 0.0
    v = v0
    w = min(abs(e), T)
    for dur, cur in ((w, math.copysign(i_cp, e)), (T - w, 0.0)):
        if dur <= 0:
            continue
        vinf = cur * r
        vinf_c = max(-vclamp, min(vclamp, vinf))
        # time to reach the clamp, if the exponential aims beyond it
        t_hit = dur
        if abs(vinf) > vclamp and abs(v) < vclamp:
            t_hit = min(dur, tau * math.log((vinf - v) / (vinf - vinf_c)))
        area += vinf * t_hit + (v - vinf) * tau * (1 - math.exp(-t_hit / tau))
        v = vinf + (v - vinf) * math.exp(-t_hit / tau)
        if t_hit < dur:
            v = vinf_c
            area += v * (dur - t_hit)
    return area, v


def prop_hold_hz(n, code, p=None, err=300e-12, cycles=200):
    """The frequency offset (Hz) that the proportional path alone holds with a standing phase error
    err: the pump's pulse of width err each cycle into R || Cr, vp clamped, run to its periodic
    state; the ring gains K_vp times the mean of vp - vrep. Unclamped this is K_vp Icp R err / T."""
    p = params(p)
    if err <= 0 or cycles < 1:
        raise ValueError("need err > 0 and cycles >= 1")
    i_cp = icp(code, p)
    T, tau = 1.0 / p["f_ref"], p["r"] * p["cr"]
    v, area = 0.0, 0.0
    for _ in range(cycles):
        area, v = _pulse_area(v, err, i_cp, p["r"], tau, p["vclamp"], T)
    return kvp(n, p) * area / T


def settling(e, tol=300e-12, last=10):
    """(largest |e| over the last `last` cycles, first cycle after which |e| stays <= tol)."""
    a = np.abs(e)
    tail = float(np.max(a[-last:]))
    bad = np.nonzero(a > tol)[0]
    return tail, (int(bad[-1]) + 1 if len(bad) else 0)


def table(p=None, ns=range(16, 33)):
    """Trim result for every N: list of analyse-dicts with 'ok'."""
    p = params(p)
    rows = []
    for n in ns:
        code, r, ok = trim(n, p)
        r["ok"] = ok
        rows.append(r)
    return rows


def spread(n, code, p=None, icpr=(0.75, 1.25), kv=(0.9, 1.1)):
    """Figures at the corners of an untrimmed spread of Icp*R and K_vp about (N, code)."""
    p = params(p)
    out = []
    for a in icpr:
        for b in kv:
            q = dict(p, r=p["r"] * a, cr=p["cr"] / a, kvp=kvp(n, p) * b)   # R*Cr held (pole tracks Cr)
            r = analyse(n, code, q)
            r["icpR_scale"], r["kvp_scale"] = a, b
            out.append(r)
    return out


def print_table(p=None):
    p = params(p)
    print("ridpll loop model (linear, z-domain at f_ref = %.0f MHz): trim over N" % (p["f_ref"] / 1e6))
    print("K_vp800 %.1f MHz/V (x f^%.1f), R %.1f kOhm, Cr %.3f pF (pole %.1f MHz), unit %.2f uA,"
          % (p["kvp800"] / 1e6, p["kvp_exp"], p["r"] / 1e3, p["cr"] * 1e12,
             1 / (2 * math.pi * p["r"] * p["cr"]) / 1e6, p["i_unit"] * 1e6))
    print("K_i %.6f LSB (2^%.1f), sigma_t %.1f ps -> K_bb %.3g /s, LSB800 %.3f MHz, "
          "integral latency %.2f..%.2f T_ref"
          % (p["k_i"], math.log2(p["k_i"]), p["sigma_t"] * 1e12, k_bb(p), p["lsb800"] / 1e6,
             delay_i(32, p), delay_i(16, p)))
    hdr = ("N", "f_MHz", "code", "Icp_uA", "IcpR_V", "Kvp_MHzV", "Kpc", "fc_eq", "fc_MHz",
           "fz_kHz", "bw_MHz", "bw/fc", "PM_deg", "pk_dB", "ok")
    print(" ".join("%8s" % h for h in hdr))
    rows = table(p)
    for r in rows:
        print(" ".join([
            "%8d" % r["N"], "%8.0f" % (r["N"] * p["f_ref"] / 1e6), "%8d" % r["code"],
            "%8.1f" % r["icp_uA"], "%8.2f" % r["icpR_V"], "%8.1f" % r["kvp_MHzV"], "%8.3f" % r["Kpc"],
            "%8.3f" % r["fc_formula_MHz"], "%8.3f" % r["fc_MHz"], "%8.1f" % r["fz_kHz"],
            "%8.3f" % r["bw_MHz"], "%8.2f" % (r["bw_MHz"] / r["fc_MHz"]), "%8.1f" % r["pm_deg"],
            "%8.2f" % r["peak_dB"], "%8s" % ("yes" if r["ok"] else "NO")]))
    print("bw_min %.3f MHz  bw_max %.3f MHz  pm_min %.1f deg  (all N ok: %s)" % (
        min(r["bw_MHz"] for r in rows), max(r["bw_MHz"] for r in rows),
        min(r["pm_deg"] for r in rows), all(r["ok"] for r in rows)))
    return rows


def print_kvp_trim(p=None, scales=(0.7, 0.85, 1.0, 1.2, 1.4), ns=(16, 20, 24, 28, 32)):
    """Pump code picked for a measured K_vp = scale x the f^2 law, at a few N ('!' = no code fits)."""
    p = params(p)
    print("trim code for a measured K_vp (scale of the f^2 law):")
    print("%8s" % "N" + "".join("%9s" % ("x%.2f" % k) for k in scales))
    for n in ns:
        cells = []
        for k in scales:
            code, r, ok = trim(n, p, kvp_measured=kvp(n, p) * k)
            cells.append("%8d%s" % (code, " " if ok else "!"))
        print("%8d" % n + "".join(cells))


def print_spread(p=None, icpr=(0.75, 1.25), ns=range(16, 33)):
    """Bandwidth and margin at the trimmed code when Icp*R is off by the factors icpr (bias, R)."""
    p = params(p)
    bw, pm = [], []
    for n in ns:
        code, _, _ = trim(n, p)
        for r in spread(n, code, p, icpr=icpr, kv=(1.0,)):
            bw.append(r["bw_MHz"])
            pm.append(r["pm_deg"])
    print("untrimmed Icp*R spread x%.2f..x%.2f at the trimmed codes: bw %.3f..%.3f MHz, pm_min %.1f deg"
          % (icpr[0], icpr[1], min(bw), max(bw), min(pm)))
    return min(bw), max(bw), min(pm)


def parse_sets(items):
    """--set key=value[,value]: numbers, tuples of numbers."""
    out = {}
    for it in items or []:
        k, v = it.split("=", 1)
        if k not in DEFAULTS:
            raise SystemExit("loop_linear: unknown parameter %s" % k)
        vals = [float(x) for x in v.split(",")]
        out[k] = tuple(vals) if len(vals) > 1 else (int(vals[0]) if k in ("code_min", "code_max")
                                                    else vals[0])
    return out


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="ridpll linear loop model: trim table over N")
    ap.add_argument("--set", action="append", metavar="KEY=VALUE",
                    help="override a parameter of DEFAULTS, e.g. --set kvp800=50e6 "
                         "--set fc_window=0.8e6,1.6e6")
    a = ap.parse_args()
    P = parse_sets(a.set)
    rows = print_table(P)
    print()
    print_kvp_trim(P)
    print()
    print_spread(P)
    sys.exit(0 if all(r["ok"] for r in rows) else 1)
