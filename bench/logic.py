#!/usr/bin/env python3
"""Logic bench: ridpll_ctrl from reset around the ring, pump, divider and detector models at each corner's
row of model/corner_fits.csv, in Icarus (model/tb_start.sv through model/run_start.py).

Prints one line per case, PASS or FAIL with its figures, then failures, cases and calfail_flagged.
Exits non-zero only when Icarus can't build or run it. LOGIC_WORKERS sets the parallel runs (default
the smaller of 2 and the cores); the results do not depend on it.
"""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import cost

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_table  # noqa: E402
import run_start as rs  # noqa: E402

CORNERS = fit_table.CORNERS
NS = range(16, 33)
LOCK_LIMIT_US = 20.0
F_REF_MHZ = 25.0
T_REF_NS = 40.0
MID1, MID2 = 32, 3                 # fine-1 and fine-2 codes of the band search
MID_BAND = 16                      # its first probe
BIAS, BAND, ACQUIRE, TRACK = (rs.MODES.index(m) for m in ("BIAS", "BAND", "ACQUIRE", "TRACK"))
LOCK, LOL, CAL_FAIL, OEN, PUMP_EN, DIV_EN, DCO_EN = range(1, 8)


def say(text):
    """A log line: signoff reads 'name = value' lines as figures, so none is printed here."""
    print(text.replace("=", ":"), flush=True)


def cycles(us):
    return int(us * F_REF_MHZ) + 1


def shifted(fit, t0_ps=None, td1_ps=None):
    f = dict(fit)
    if t0_ps is not None:
        f["t0_ps"] = t0_ps
    if td1_ps is not None:
        f["td1_ps"] = td1_ps
    return f


def t_target(n):
    return 1e6 / (n * F_REF_MHZ)


# ------------------------------------------------------------------ reading a run
def flags_at(tr, t_ns):
    """The flag line in force at t_ns (lock, lol, cal_fail, oen, pump_en, div_en, dco_en), or zeros."""
    now = (t_ns, 0, 0, 0, 0, 0, 0, 0)
    for f in tr["flags"]:
        if f[0] > t_ns:
            break
        now = f
    return now


def rises(tr, col, after_ns=0.0, before_ns=math.inf):
    """Times (ns) at which the flag column goes from 0 to 1 within (after_ns, before_ns)."""
    out, last = [], 0
    for f in tr["flags"]:
        if f[col] == 1 and last == 0 and after_ns < f[0] < before_ns:
            out.append(f[0])
        last = f[col]
    return out


def falls(tr, col, after_ns=0.0, before_ns=math.inf):
    out, last = [], 0
    for f in tr["flags"]:
        if f[col] == 0 and last == 1 and after_ns < f[0] < before_ns:
            out.append(f[0])
        last = f[col]
    return out


def ever(tr, col, value, after_ns=0.0, before_ns=math.inf):
    """Whether the flag column has the value at any moment within [after_ns, before_ns)."""
    if flags_at(tr, after_ns)[col] == value:
        return True
    return any(f[col] == value for f in tr["flags"] if after_ns <= f[0] < before_ns)


def event(tr, name):
    """Time (ns) of the first disturbance line of that name, or nan."""
    for t, k, _ in tr["events"]:
        if k == name:
            return t
    return math.nan


def mode_entries(tr, mode, after_ns=0.0):
    return [m for m in tr["modes"] if m[2] == mode and m[1] > after_ns]


def err_window(tr, t0_ns, t1_ns):
    """Largest |fb - ref| (ps) of the fb edges within [t0_ns, t1_ns); nan if none."""
    k = (tr["t_ns"] >= t0_ns) & (tr["t_ns"] < t1_ns)
    return float(np.abs(tr["err_ps"][k]).max()) if k.any() else math.nan


def last_err(tr, k=10):
    return float(np.abs(tr["err_ps"][-k:]).max()) if len(tr["err_ps"]) >= k else math.nan


def hygiene(tr):
    """Faults that every run must be free of: a coarse change with the ring running (S2), clk_out or
    oen outside TRACK, a post-divide code that is not one-hot or changes with the gate open."""
    e = tr["end"]
    bad = []
    if e["s2_errors"]:
        bad.append("%d coarse changes with the ring running" % e["s2_errors"])
    if e["oen_outside"] or e["clk_outside"]:
        bad.append("clk_out outside TRACK")
    if e["not_onehot"] or e["pdiv_open"]:
        bad.append("pdiv not one-hot or changed with the gate open")
    return bad


def restart_ok(tr):
    """Design review S3 in the model: fb's first edge after the divider's restart follows a ref edge
    within two ring periods."""
    if not len(tr["err_ps"]):
        return False
    return 0.0 <= tr["err_ps"][0] <= 2.0 * 1e6 / (tr["n"] * F_REF_MHZ)


# ------------------------------------------------------------------ the cases
class Case:
    """A case: its runs (keyword arguments of run_start.run) and a judge over their traces that
    returns (ok, text)."""

    def __init__(self, name, runs, judge):
        self.name, self.runs, self.judge = name, runs, judge


def run_spec(fit, n, high=None, **kw):
    """A run's keyword arguments; high overrides fb's high time in ring cycles, which is otherwise the
    swallow counter's own (P - (P >> 1) prescaler cycles, model/div_model.sv)."""
    kw.setdefault("cycles", cycles(40.0))
    if high is not None:
        kw["extra"] = list(kw.get("extra", ())) + ["+div_high=%d" % high]
    return dict(fit=fit, n=n, **kw)


def slips(tr, after_ns=0.0):
    """Cycle slips after after_ns: consecutive fb edges whose error (wrapped to a reference period)
    jumps by more than half a period."""
    k = tr["t_ns"] >= after_ns
    return int(np.count_nonzero(np.abs(np.diff(tr["err_ps"][k])) > 500.0 * T_REF_NS))


def back_within(tr, t0_ns, limit_ps=100.0):
    """Time (us) from t0_ns after which |fb - ref| stays within limit_ps to the run's end; nan if the
    last edge is still outside."""
    k = tr["t_ns"] >= t0_ns
    e = np.abs(tr["err_ps"][k])
    bad = np.nonzero(e > limit_ps)[0]
    if not len(bad):
        return 0.0
    if bad[-1] + 1 >= len(e):
        return math.nan
    return (tr["t_ns"][k][bad[-1] + 1] - t0_ns) * 1e-3


def judge_lock_every_n(corner):
    def judge(trs):
        worst, misses, other = (0.0, 0), [], []
        for tr in trs:
            n, t = tr["n"], tr["lock_us"]
            bad = hygiene(tr)
            if tr["end"]["lol"] or tr["end"]["cal_fail"]:
                bad.append("lol or cal_fail")
            if not restart_ok(tr):
                bad.append("fb's first edge %.0f ps after ref at the divider's restart" % tr["err_ps"][0]
                           if len(tr["err_ps"]) else "no fb edge")
            if not t <= LOCK_LIMIT_US:
                misses.append("N %d %s" % (n, "%.1f us" % t if t == t else "none by 30 us"))
            elif last_err(tr) > 300.0:
                bad.append("%.0f ps over the last 10 cycles" % last_err(tr))
            if t == t and t > worst[0]:
                worst = (t, n)
            if bad:
                other.append("N %d: %s" % (n, ", ".join(bad)))
        locked = sum(1 for tr in trs if tr["lock_us"] <= LOCK_LIMIT_US)
        text = "from reset at %s, N 16..32: %d of 17 locked within %.0f us" % (corner, locked, LOCK_LIMIT_US)
        if worst[1]:
            text += ", longest lock %.2f us at N %d" % worst
        if misses:
            text += "; over the limit: " + ", ".join(misses)
        if other:
            text += "; " + "; ".join(other)
        return not misses and not other, text
    return judge


def edge_shift(fit, n, side):
    """Ring shift (ps added to T0) that puts N f_ref at the middle between two neighbouring bands'
    fine-middle periods, 5 % of a band step toward the slower (side +1) or the faster (side -1)."""
    mid0 = fit["t0_ps"] + MID1 * fit["td2_ps"] + MID2 * fit["td3_ps"]
    b = int(math.floor((t_target(n) - mid0) / fit["td1_ps"]))
    b = min(max(b, 0), 30)
    return t_target(n) - (mid0 + b * fit["td1_ps"]) - fit["td1_ps"] * (0.5 + 0.05 * side), b


def case_band_edges(corner, fit):
    runs = []
    for n in NS:
        side = 1 if n % 2 == 0 else -1
        dt, b = edge_shift(fit, n, side)
        runs.append(run_spec(shifted(fit, fit["t0_ps"] + dt), n, cycles=cycles(30.0), end_after_lock=20,
                             tag=(b, side)))

    def judge(trs):
        worst, margin, bad = (0.0, 0), 64, []
        for tr in trs:
            n = tr["n"]
            b, _ = tr["tag"]
            acq = mode_entries(tr, ACQUIRE)
            track = mode_entries(tr, TRACK)
            placed = acq[0][3] if acq else -1
            f1 = track[0][4] if track else -1
            problems = hygiene(tr)
            if placed not in (b, b + 1):
                problems.append("band %d placed, brackets %d and %d" % (placed, b, b + 1))
            if not 1 <= f1 <= 62:
                problems.append("TRACK entered at fine-1 %d" % f1)
            else:
                margin = min(margin, f1, 63 - f1)
            if not tr["lock_us"] <= LOCK_LIMIT_US:
                problems.append("lock %s" % ("%.1f us" % tr["lock_us"] if tr["lock_us"] == tr["lock_us"]
                                             else "none by 30 us"))
            elif tr["lock_us"] > worst[0]:
                worst = (tr["lock_us"], n)
            if tr["end"]["lol"] or tr["end"]["cal_fail"]:
                problems.append("lol or cal_fail")
            if problems:
                bad.append("N %d: %s" % (n, ", ".join(problems)))
        text = ("band edges at %s (R5), N 16..32, each target halfway between two bands' fine middles "
                "+-5 %% of a step: fine-1 at TRACK's entry at least %d from its ends" % (corner, margin))
        if worst[1]:
            text += ", longest lock within the limit %.2f us at N %d" % worst
        return not bad, text + ("; " + "; ".join(bad) if bad else "")
    return Case("band_edges_" + corner, runs, judge)


def case_r6(fit):
    # Band 0's fine middle below 800 MHz: the search must judge band 0 at fine-1 0 before it places
    # it. The ss fit on the LVT load puts that middle at 824 MHz, so it runs as it stands (band 0
    # placed, the end probe only if its middle is below the target) and moved to 795 MHz (the ss fit
    # of the regular-pfet load) and to 740 MHz (the review's case).
    mid = fit["t0_ps"] + MID1 * fit["td2_ps"] + MID2 * fit["td3_ps"]
    near = shifted(fit, fit["t0_ps"] + 1e6 / 795.0 - mid)
    slow = shifted(fit, fit["t0_ps"] + 1e6 / 740.0 - mid)
    runs = [run_spec(fit, 32, cycles=cycles(30.0), end_after_lock=20, tag="ss fit"),
            run_spec(near, 32, cycles=cycles(30.0), end_after_lock=20, tag="band 0 middle at 795 MHz"),
            run_spec(slow, 32, cycles=cycles(30.0), end_after_lock=20, tag="band 0 middle at 740 MHz")]

    def judge(trs):
        parts, ok = [], True
        for tr in trs:
            f_mid = 1e6 / (tr["fit"]["t0_ps"] + MID1 * tr["fit"]["td2_ps"] + MID2 * tr["fit"]["td3_ps"])
            acq = mode_entries(tr, ACQUIRE)
            end_probe = any(p[2] == 0 and p[3] == 0 for p in tr["probes"])
            judged = end_probe or f_mid >= 32 * F_REF_MHZ
            good = (judged and acq and acq[0][3] == 0 and not tr["end"]["cal_fail"]
                    and tr["lock_us"] <= LOCK_LIMIT_US and not hygiene(tr))
            ok &= bool(good)
            parts.append("%s (band 0 middle %.1f MHz): band 0 judged at fine-1 0 %s, band %s placed, lock %.2f us"
                         % (tr["tag"], f_mid, "yes" if end_probe else "no", acq[0][3] if acq else "none",
                            tr["lock_us"]))
        return ok, "N 32 on the ss fit (R6): " + "; ".join(parts)
    return Case("r6_ss", runs, judge)


def case_drift(fit, n, steps, rate_lsb):
    """R8: after lock the ring's period drifts `steps` fine-1 steps slower at rate_lsb fine-2 LSBs a
    reference cycle, holds, and drifts back."""
    rate = rate_lsb * fit["td3_ps"] * F_REF_MHZ                 # ps a us
    dur = steps * fit["td2_ps"] / rate
    extra = ["+drift_after_lock=100", "+drift_ps_per_us=%.6f" % rate, "+drift_us=%.3f" % dur,
             "+drift_hold_us=4", "+drift_back=1"]
    total = 100 + cycles(2 * dur + 4.0) + 100
    runs = [run_spec(fit, n, extra=extra, cycles=cycles(30.0) + total, end_after_lock=total)]

    def judge(trs):
        tr = trs[0]
        t0, t1 = event(tr, "drift_start"), event(tr, "drift_end")
        if not (t0 == t0 and t1 == t1):
            return False, "drift across fine-1 steps (R8): the drift did not run (lock %.2f us)" % tr["lock_us"]
        k = (tr["t_ns"] >= t0) & (tr["t_ns"] <= t1 + 2000.0)
        f1 = tr["f1"][k]
        moves = int(np.count_nonzero(np.diff(f1)))
        span = int(f1.max() - f1.min()) if len(f1) else 0
        peak = err_window(tr, t0, t1 + 2000.0)
        lock_low = ever(tr, LOCK, 0, t0, t1 + 2000.0)
        lol = ever(tr, LOL, 1, t0, math.inf)
        ok = (not lol and not lock_low and peak <= 100.0 and span >= steps - 1 and moves <= 2 * span + 2
              and not hygiene(tr))
        return ok, ("drift across fine-1 steps (R8) at %s, N %d: the ring %d fine-1 steps slower and back at "
                    "%.4g LSB a cycle; fine-1 spanned %d codes in %d changes, largest |fb - ref| %.0f ps "
                    "(limit 100), lock %s, lol %s" % (tr["corner"], n, steps, rate_lsb, span, moves, peak,
                                                      "fell" if lock_low else "held", "rose" if lol else "low"))
    return Case("r8_drift", runs, judge)


def case_drift_past(fit, n, rate_lsb):
    """The ring drifts faster than the fine range can follow: fine-1 reaches its end, lol rises, and
    lock is never high with the ring off frequency."""
    dt, b = edge_shift(fit, n, -1)                                # fine-1 lands high in band b
    f = shifted(fit, fit["t0_ps"] + dt)
    rate = -rate_lsb * f["td3_ps"] * F_REF_MHZ
    extra = ["+drift_after_lock=50", "+drift_ps_per_us=%.6f" % rate, "+drift_us=150"]
    runs = [run_spec(f, n, extra=extra, cycles=cycles(30.0) + cycles(150.0) + 100)]

    def judge(trs):
        tr = trs[0]
        t_lol = rises(tr, LOL)
        if not t_lol:
            return False, ("drift past the fine range at %s, N %d: lol never rose (fine-1 ended at %d, lock %.2f us)"
                           % (tr["corner"], n, tr["end"]["f1"], tr["lock_us"]))
        tl = t_lol[0]
        # Lock may stay high while the error grows for as long as lockdet's reversal window (64 cycles);
        # a longer stretch above 300 ps with lock high is a wrong frequency held.
        on = (tr["lock"] == 1) & (np.abs(tr["err_ps"]) > 300.0)
        stretch, run = 0, 0
        for x in on:
            run = run + 1 if x else 0
            stretch = max(stretch, run)
        worst = float(np.abs(tr["err_ps"][tr["lock"] == 1]).max()) if (tr["lock"] == 1).any() else 0.0
        after = tr["t_ns"] > tl + 2 * T_REF_NS
        held = (len(set(tr["f1"][after])) <= 1 and len(set(tr["coarse"][after])) <= 1)
        lock_after = ever(tr, LOCK, 1, tl + 2 * T_REF_NS)
        pump_after = ever(tr, PUMP_EN, 1, tl + 2 * T_REF_NS)
        f1_at = int(tr["f1"][np.searchsorted(tr["t_ns"], tl) - 1])
        ok = stretch <= 64 and held and not lock_after and not pump_after and f1_at in (0, 63)
        return ok, ("drift past the fine range at %s, N %d (%.4g LSB a cycle, faster): lol at %.1f us with fine-1 "
                    "at %d; with lock high |fb - ref| reached %.0f ps, above 300 ps for %d cycles at most "
                    "(lockdet's window 64); after lol codes %s, lock %s, pump %s"
                    % (tr["corner"], n, rate_lsb, (tl - tr["rel"]) * 1e-3, f1_at, worst, stretch,
                       "held" if held else "moved", "rose" if lock_after else "low",
                       "on" if pump_after else "off"))
    return Case("drift_past_range", runs, judge)


def case_reference(fit, high=None):
    stop = [run_spec(fit, 32, high=high, extra=["+ref_stop_after_lock=50", "+ref_stop_ns=4000"],
                     writes=[(1, 150, 1, 2, 0, 0), (1, 250, 0, 2, 0, 1), (1, 255, 1, 2, 0, 0)],
                     end_after_lock=900, cycles=cycles(70.0), tag="stop")]
    extra = [run_spec(fit, 32, high=high, extra=["+ref_extra_after_lock=50"], end_after_lock=250, tag="extra")]

    def judge(trs):
        tr, tx = trs
        ts, tb = event(tr, "ref_stop"), event(tr, "ref_resume")
        if not (ts == ts and tb == tb):
            return False, "reference lost (R10): the reference was never stopped (lock %.2f us)" % tr["lock_us"]
        st = flags_at(tr, ts + 500.0)
        running = int(np.count_nonzero((tr["t_ns"] > ts) & (tr["t_ns"] < tb)))
        k = (tr["t_ns"] > ts) & (tr["t_ns"] < tb + 200 * T_REF_NS)
        held = len(set(tr["f1"][k])) <= 1 and len(set(tr["coarse"][k])) <= 1
        w = [x for x in tr["writes"] if x[2] == 2]
        r = tr["reads"]
        lol_read = len(r) >= 2 and bool(r[0][3] & 2) and not (r[1][3] & 2)
        t_clear = w[0][1] if w else math.inf
        sticky = not ever(tr, LOL, 0, ts + 500.0, t_clear)
        relock = rises(tr, LOCK, t_clear)
        ok = (st[LOCK] == 0 and st[PUMP_EN] == 0 and st[LOL] == 1 and st[OEN] == 1 and running > 50 and held
              and sticky and lol_read and bool(relock) and not hygiene(tr))
        extra_lol = ever(tx, LOL, 1, 0.0)
        extra_ok = not extra_lol and tx["end"]["lock"] == 1 and event(tx, "ref_extra") == event(tx, "ref_extra")
        text = ("reference lost (R10) at tt, N 32: 0.5 us after the stop lock %d, pump %d, lol %d, clk_out %s; "
                "%d fb edges in the 4 us stop, codes %s; lol %s until the status write, read %s; lock again %s; "
                "one extra edge: lol %s, lock %d at the end"
                % (st[LOCK], st[PUMP_EN], st[LOL], "running" if st[OEN] else "gated", running,
                   "held" if held else "moved", "held" if sticky else "fell", "right" if lol_read else "wrong",
                   "%.2f us after the write" % ((relock[0] - t_clear) * 1e-3) if relock else "never",
                   "rose" if extra_lol else "low", tx["end"]["lock"]))
        return ok and extra_ok, text
    return Case("reference_lost", stop + extra, judge)


# lol within this of the reference's last edge: the watchdog's 20 wdclk cycles at 30 MHz, the bottom of
# wdosc's designed range
LOST_LOL_US = 0.7
REF_STOPS = {
    BIAS: ("BIAS", 32, ["+ref_stop_count=12"]),
    BAND: ("a probe's ring stop", 32, ["+ref_stop_count=2"]),
    ACQUIRE: ("ACQUIRE's band move", 24, ["+ref_stop_count=1", "+late_slow_acquire=1"]),
}


def case_reference_state(table, mode):
    """Design review N3: the reference stops while the sequencer holds the ring stopped (in BIAS, after
    a probe of BAND, in a band move of ACQUIRE, where late is held slow until fine-1 pins), 4 us long.
    lol within LOST_LOL_US of the last edge with lock low, the pump off, clk_out gated and the ring
    stopped at its codes; lol held through a status read after the reference is back; a status write
    then recalibrates and lock rises within the lock-time limit."""
    where, n, extra = REF_STOPS[mode]
    writes = [(2, 20, 1, 2, 0, 0), (2, 25, 0, 2, 0, 1)]          # read the status, then clear it
    runs = [run_spec(table[c], n, extra=["+ref_stop_mode=%d" % mode] + extra, writes=writes,
                     cycles=cycles(60.0), end_after_lock=50) for c in CORNERS]

    def judge(trs):
        parts, ok = [], True
        for tr in trs:
            c = tr["corner"]
            stop = [e for e in tr["events"] if e[1] == "ref_stop"]
            tb = event(tr, "ref_resume")
            if not stop or tb != tb or int(stop[0][2]) != mode:
                ok = False
                parts.append("%s: the reference was not stopped in %s" % (c, where))
                continue
            ts = stop[0][0]
            t_last = ts - T_REF_NS / 2
            problems = hygiene(tr)
            t_lol = rises(tr, LOL, t_last)
            flag_us = (t_lol[0] - t_last) * 1e-3 if t_lol else math.inf
            if not flag_us <= LOST_LOL_US:
                problems.append("no lol within %.1f us" % LOST_LOL_US)
            away = flags_at(tr, tb - 1.0)
            if away[LOCK] or away[PUMP_EN] or away[OEN] or not away[LOL]:
                problems.append("away: lock %d, pump %d, clk_out %s, lol %d" % (
                    away[LOCK], away[PUMP_EN], "on" if away[OEN] else "gated", away[LOL]))
            stopped = not ever(tr, DCO_EN, 1, ts, tb)
            moved = [k for k in tr["codes"] if ts < k[0] <= tb]
            if not stopped or moved:
                problems.append("away: the ring %s, %d code changes" % ("ran" if not stopped else "stopped",
                                                                         len(moved)))
            clears = [x for x in tr["writes"] if x[2] == 2]
            t_clear = clears[0][1] if clears else math.inf
            status = [x for x in tr["reads"] if x[2] == 2]
            if not status or not status[0][3] & 2 or (status[0][3] >> 4) & 7 != mode:
                problems.append("status read %s" % (status[0][3] if status else "none"))
            if t_lol and ever(tr, LOL, 0, t_lol[0] + 1.0, t_clear):
                problems.append("lol fell before the status write")
            held = [k for k in tr["codes"] if tb + 3 * T_REF_NS < k[0] < t_clear]
            if held:
                problems.append("%d code changes between the third edge back and the write" % len(held))
            relock = rises(tr, LOCK, t_clear)
            lock_us = (relock[0] - t_clear) * 1e-3 if relock else math.nan
            search = [q for q in tr["probes"] if q[1] > t_clear]
            if not search or search[0][2] != MID_BAND or not lock_us <= LOCK_LIMIT_US:
                problems.append("no new band search from the middle band and lock after the write")
            e = tr["end"]
            if e["lol"] or e["cal_fail"] or not e["lock"]:
                problems.append("at the end lock %d, lol %d, cal_fail %d" % (e["lock"], e["lol"], e["cal_fail"]))
            ok &= not problems
            parts.append("%s (wdosc %.1f MHz): %s, ring %s at band %d; lock %s after the write%s" % (
                c, rs.WDOSC_MHZ[c], "lol %.2f us after the last edge" % flag_us if t_lol else "no lol",
                "stopped" if stopped else "running", away_band(tr, tb),
                "%.2f us" % lock_us if relock else "never", " (" + ", ".join(problems) + ")" if problems else ""))
        return ok, ("reference lost in %s (N3), N %d, stopped 4 us (lol within %.1f us, lock low, pump off, "
                    "clk_out gated, ring and codes held; after it a status read shows lol and a status write "
                    "recalibrates): %s" % (where, trs[0]["n"], LOST_LOL_US, "; ".join(parts)))
    return Case("reference_lost_" + rs.MODES[mode].lower(), runs, judge)


def away_band(tr, t_ns):
    """The coarse code in force at t_ns, from the mode and code traces (-1 before their first line)."""
    lines = sorted([(m[1], m[3]) for m in tr["modes"]] + [(k[0], k[1]) for k in tr["codes"]])
    band = -1
    for t, c in lines:
        if t > t_ns:
            break
        band = c
    return band


PDIV_SEQUENCE = (1, 2, 4, 2, 1, 4)        # from reset's /4: every change between /1, /2 and /4


def case_registers(fit):
    w = [(1, 20, 0, 0, 15, 1), (1, 24, 1, 2, 0, 0), (1, 28, 1, 0, 0, 0),
         (1, 32, 0, 0, 33, 1), (1, 36, 0, 1, 3, 1), (1, 40, 0, 3, 5, 1), (1, 44, 1, 2, 0, 0)]
    w += [(1, 60 + 40 * k, 0, 1, d, 1) for k, d in enumerate(PDIV_SEQUENCE)]
    w += [(1, 300, 1, 2, 0, 0), (1, 320, 0, 0, 24, 300)]
    runs = [run_spec(fit, 32, writes=w, end_after_lock=1300, cycles=cycles(80.0))]

    def judge(trs):
        tr = trs[0]
        r = {x[2]: [] for x in tr["reads"]}
        for x in tr["reads"]:
            r[x[2]].append(x[3])
        problems = []
        status = r.get(2, [])
        if len(status) < 3 or not (status[0] & 9 == 9 and status[1] & 9 == 9 and status[2] & 9 == 1):
            problems.append("status reads %s (want refused and lock, then lock alone)" % status)
        if r.get(0) != [32]:
            problems.append("N read back %s" % r.get(0))
        held_write = [x for x in tr["writes"] if x[2] == 0 and x[3] == 24]
        t_held = held_write[0][1] if held_write else math.inf
        t_lock1 = tr["rel"] + tr["lock_us"] * 1e3
        if ever(tr, LOCK, 0, t_lock1 + 1.0, t_held):
            problems.append("lock fell before the write of N")
        if mode_entries(tr, BAND, t_lock1) and mode_entries(tr, BAND, t_lock1)[0][1] < t_held:
            problems.append("a restart before the write of N")
        wins = [q for q in tr["windows"] if q[0] < t_held]
        want = list(zip((4,) + PDIV_SEQUENCE[:-1], PDIV_SEQUENCE))
        got = [(q[1], q[2]) for q in wins]
        if got != want:
            problems.append("post-divide windows %s" % got)
        f = 32 * F_REF_MHZ * 1e-3                                  # GHz
        short = 1e9
        for q in wins:
            half = min(q[1], q[2]) / f / 2.0
            short = min(short, min(q[3], q[4]) / half)
            if abs(q[5] - q[2] / f) > 0.01 * q[2] / f:
                problems.append("clk_out period %.3f ns after /%d" % (q[5], q[2]))
        if short < 0.95:
            problems.append("a pulse %.2f of the faster setting's half period" % short)
        restarts = mode_entries(tr, BAND, t_lock1)
        relock = rises(tr, LOCK, t_held)
        if len(restarts) != 1:
            problems.append("%d restarts for the held strobe" % len(restarts))
        if not relock or tr["end"]["lock"] != 1:
            problems.append("no lock at N 24")
        problems += hygiene(tr)
        text = ("registers (R11) at tt, N 32 in lock: refused writes (N 15, N 33, post-divide 3, address 3) "
                "flagged with nothing changed; post-divide changes %s with the shortest pulse %.2f of the "
                "faster setting's half period; a strobe held 300 cycles writing N 24 gave %d restart, lock "
                "%s" % (" ".join("/%d-/%d" % x for x in want), short if short < 1e9 else math.nan,
                         len(restarts), "%.2f us after the write" % ((relock[0] - t_held) * 1e-3)
                         if relock else "never"))
        return not problems, text + ("; " + "; ".join(problems) if problems else "")
    return Case("registers", runs, judge)


def case_cal_fail(fit):
    slow = shifted(fit, 1e6 / 720.0 - MID2 * fit["td3_ps"])          # band 0 at fine-1 0: 720 MHz
    td1 = 40.0                                                        # bands too close: 31 x 40 ps
    fast = shifted(fit, 1e6 / 440.0 - 31 * td1 - 63 * fit["td2_ps"] - MID2 * fit["td3_ps"], td1)
    runs = [run_spec(slow, 32, cycles=cycles(30.0), tag="too slow for N 32 (band 0 at fine-1 0: 720 MHz)"),
            run_spec(fast, 16, cycles=cycles(30.0), tag="too fast for N 16 (band 31 at fine-1 63: 440 MHz)")]

    def judge(trs):
        parts, flagged, ok = [], 1, True
        for tr in trs:
            t_cf = rises(tr, CAL_FAIL)
            raised = bool(t_cf) and tr["end"]["cal_fail"] == 1
            flagged &= raised
            stays = (raised and tr["end"]["mode"] == BAND and tr["end"]["t"] - t_cf[0] >= 200 * T_REF_NS
                     and not ever(tr, LOCK, 1, t_cf[0]) and not ever(tr, PUMP_EN, 1, t_cf[0])
                     and not ever(tr, OEN, 1, t_cf[0]) and flags_at(tr, tr["end"]["t"])[DCO_EN] == 1)
            ok &= stays and not hygiene(tr)
            parts.append("%s: cal_fail %s, sequence %s" % (
                tr["tag"], "at %.2f us" % ((t_cf[0] - tr["rel"]) * 1e-3) if t_cf else "never",
                "stopped in BAND with lock low, pump off, clk_out gated, ring running" if stays else "not stopped"))
        return ok, "calibration that can't succeed at tt: " + "; ".join(parts), flagged
    return Case("cal_fail", runs, judge)


def case_gear(corner, fit):
    runs = [run_spec(fit, 32, extra=["+track_step_mhz=%g" % df], cycles=cycles(30.0), tag=df)
            for df in (2.7, -2.7)]

    def judge(trs):
        parts, ok = [], True
        for tr in trs:
            t = tr["rel"] + tr["track_us"] * 1e3
            e5 = err_window(tr, t + 5000.0, t + 10000.0)
            good = e5 < 100.0 and not ever(tr, LOL, 1, 0.0)
            ok &= good
            parts.append("%+.1f MHz: %.0f ps" % (tr["tag"], e5))
        return ok, ("gear (L1) at %s, N 32, ring stepped off frequency at TRACK's entry: largest |fb - ref| "
                    "from 5 to 10 us after it (limit 100 ps) %s" % (corner, ", ".join(parts)))
    return Case("gear_" + corner, runs, judge)


def case_lock_hold(fit):
    runs = [run_spec(fit, 32, extra=["+late_hold_track=64", "+late_hold_after_lock=100", "+late_hold_cycles=64"],
                     end_after_lock=800, cycles=cycles(70.0))]

    def judge(trs):
        tr = trs[0]
        t_tr = tr["rel"] + tr["track_us"] * 1e3
        holds = [t for t, k, _ in tr["events"] if k == "late_hold"]
        frees = [t for t, k, _ in tr["events"] if k == "late_free"]
        if len(holds) < 2 or len(frees) < 2:
            return False, "lock with late held (L2): the holds did not both run (lock %.2f us)" % tr["lock_us"]
        low_first = not ever(tr, LOCK, 1, t_tr, frees[0] + 1.0)
        fell = falls(tr, LOCK, holds[1], frees[1] + 1.0)
        low_end = flags_at(tr, frees[1] + 1.0)[LOCK] == 0
        back = rises(tr, LOCK, frees[1])
        ok = low_first and bool(fell) and low_end and bool(back) and not ever(tr, LOL, 1, 0.0)
        return ok, ("lock with late held (L2) at tt, N 32: late held 64 cycles from TRACK's entry, lock %s; "
                    "held 64 cycles in lock, lock %s and %s at the hold's end; lock again %s"
                    % ("low throughout" if low_first else "rose", "fell %.2f us into it" % (
                        (fell[0] - holds[1]) * 1e-3) if fell else "never fell", "low" if low_end else "high",
                       "%.2f us after it" % ((back[0] - frees[1]) * 1e-3) if back else "never"))
    return Case("lock_late_held", runs, judge)


SUPPLY_BACK_US = 10.0


def case_supply(corner, fit, mvs=(10.0, -10.0, 25.0, -25.0), high=None):
    """Supply steps on the ring after lock (review M5): no cycle slip, back within 100 ps within 10 us,
    lock high again, lol low."""
    runs = [run_spec(fit, 32, high=high, extra=["+vdd_step_after_lock=100", "+vdd_step_mv=%g" % mv],
                     end_after_lock=900, cycles=cycles(80.0), tag=mv) for mv in mvs]

    def judge(trs):
        parts, ok = [], True
        for tr in trs:
            ts = event(tr, "vdd_step")
            if ts != ts:
                ok = False
                parts.append("%+.0f mV: no step (lock %.2f us)" % (tr["tag"], tr["lock_us"]))
                continue
            k = tr["t_ns"] >= ts
            e = np.abs(tr["err_ps"][k])
            back = back_within(tr, ts)
            slipped = slips(tr, ts)
            lol = ever(tr, LOL, 1, 0.0)
            relock = rises(tr, LOCK, ts)
            good = (not lol and slipped == 0 and back <= SUPPLY_BACK_US and tr["end"]["lock"] == 1
                    and (bool(relock) or not ever(tr, LOCK, 0, ts)))
            ok &= good
            parts.append("%+.0f mV: peak %.2f ns, %d slips, %s, lock %s, lol %s" % (
                tr["tag"], e.max() * 1e-3, slipped,
                "within 100 ps from %.2f us" % back if back == back else "not back within 100 ps",
                "again at %.2f us" % ((relock[-1] - ts) * 1e-3) if relock else
                ("held" if tr["end"]["lock"] == 1 else "low at the end"), "rose" if lol else "low"))
        return ok, ("supply step (L6, M5) at %s, N 32, after lock (no slip, within 100 ps within %.0f us, lock "
                    "again, no lol): %s" % (corner, SUPPLY_BACK_US, "; ".join(parts)))
    return Case("supply_step_" + corner, runs, judge)


LEAD_BACK_US = 8.0


def case_lead(fit, high=None):
    """TRACK entered with fb leading by a quarter and by 40 % of a reference period (review M4): the
    loop pulls in without a wrong-way run, back within 100 ps within 8 us of the step, no lol."""
    runs = []
    for n in (16, 32):
        for share in (0.25, 0.40):
            k = int(round(share * T_REF_NS * n * F_REF_MHZ * 1e-3))      # ring cycles
            runs.append(run_spec(fit, n, high=high, extra=["+track_lead=%d" % k], cycles=cycles(40.0),
                                 end_after_lock=100, tag=(share, k)))

    def judge(trs):
        parts, ok = [], True
        for tr in trs:
            share, k = tr["tag"]
            t0 = event(tr, "track_lead")
            if t0 != t0:
                ok = False
                parts.append("N %d: no step (TRACK %.2f us)" % (tr["n"], tr["track_us"]))
                continue
            lead_ps = k * 1e6 / (tr["n"] * F_REF_MHZ)
            kk = tr["t_ns"] > t0
            peak = float(np.abs(tr["err_ps"][kk]).max()) if kk.any() else math.nan
            back = back_within(tr, t0)
            slipped = slips(tr, t0)
            lol = ever(tr, LOL, 1, 0.0)
            good = (not lol and slipped == 0 and back <= LEAD_BACK_US and peak <= lead_ps + 1000.0
                    and tr["end"]["lock"] == 1)
            ok &= good
            parts.append("N %d, %.0f %% (%.2f ns): peak %.2f ns, %d slips, %s, lol %s, lock %d at the end" % (
                tr["n"], 100 * share, lead_ps * 1e-3, peak * 1e-3, slipped,
                "within 100 ps after %.2f us" % back if back == back else "not back within 100 ps",
                "rose" if lol else "low", tr["end"]["lock"]))
        return ok, ("fb leading at TRACK's entry (M4) at tt, fb high %s (peak at most 1 ns over the lead, "
                    "within 100 ps within %.0f us, no lol): %s" % (
                        "as the swallow counter holds it" if high is None else "%d ring cycles" % high, LEAD_BACK_US,
                        "; ".join(parts)))
    return Case("fb_lead", runs, judge)


SLIP_STEP = 0.05                  # the ring's period steps by this share of N T_ref
SLIP_LOL_CYCLES = 64              # lol within this many reference cycles of the step


def case_slip(fit):
    """M6: 100 cycles after lock the ring's period steps 5 % up or down in one reference cycle, beyond
    what the loop can follow: fb slips a cycle every 20 or so, and the second slip before lock is back
    raises lol."""
    n = 32
    runs = []
    for sign in (1, -1):
        dt = sign * SLIP_STEP * t_target(n)
        extra = ["+drift_after_lock=100", "+drift_ps_per_us=%.6f" % (dt / (T_REF_NS * 1e-3)),
                 "+drift_us=%.3f" % (T_REF_NS * 1e-3)]
        runs.append(run_spec(fit, n, extra=extra, end_after_lock=400, tag=sign))

    def judge(trs):
        parts, ok = [], True
        for tr in trs:
            name = "%d %% %s" % (round(SLIP_STEP * 100), "slower" if tr["tag"] > 0 else "faster")
            ts = event(tr, "drift_start")
            if ts != ts:
                ok = False
                parts.append("%s: no step (lock %.2f us)" % (name, tr["lock_us"]))
                continue
            early = ever(tr, LOL, 1, 0.0, ts)
            t_lol = rises(tr, LOL, ts)
            if not t_lol:
                ok = False
                parts.append("%s: lol never rose%s" % (name, ", lol before the step" if early else ""))
                continue
            tl = t_lol[0]
            delay = (tl - ts) / T_REF_NS
            k = np.searchsorted(tr["t_ns"], tl) - 1
            f1_at = int(tr["f1"][k]) if k >= 0 else -1
            after = tr["t_ns"] > tl + 2 * T_REF_NS
            held = len(set(tr["f1"][after])) <= 1 and len(set(tr["coarse"][after])) <= 1
            lock_after = ever(tr, LOCK, 1, tl)
            pump_after = ever(tr, PUMP_EN, 1, tl + 2 * T_REF_NS)
            sticky = not ever(tr, LOL, 0, tl, tr["end"]["t"])
            good = (not early and delay <= SLIP_LOL_CYCLES and 0 < f1_at < 63 and held and not lock_after
                    and not pump_after and sticky and not hygiene(tr))
            ok &= good
            parts.append("%s: lol %.0f cycles (%.2f us) after the step with fine-1 at %d; lock %s, pump %s, "
                         "codes %s, lol %s" % (name, delay, delay * T_REF_NS * 1e-3, f1_at,
                                               "rose" if lock_after else "low", "on" if pump_after else "off",
                                               "held" if held else "moved", "held" if sticky else "fell"))
        return ok, ("cycle slip (M6) at tt, N %d, the ring stepped in lock (lol within %d cycles): %s"
                    % (n, SLIP_LOL_CYCLES, "; ".join(parts)))
    return Case("slip", runs, judge)


def cases(table):
    out = [Case("reset_" + c, [run_spec(table[c], n, cycles=cycles(30.0), end_after_lock=20) for n in NS],
                judge_lock_every_n(c)) for c in CORNERS]
    out += [case_band_edges(c, table[c]) for c in CORNERS]
    out.append(case_r6(table["ss"]))
    out.append(case_drift(table["tt"], 32, 2, 1.0 / 256))
    out.append(case_drift_past(table["tt"], 32, 1.0 / 16))
    out.append(case_reference(table["tt"]))
    out += [case_reference_state(table, m) for m in (BIAS, BAND, ACQUIRE)]
    out.append(case_registers(table["tt"]))
    out.append(case_cal_fail(table["tt"]))
    out += [case_gear(c, table[c]) for c in CORNERS]
    out.append(case_lock_hold(table["tt"]))
    out += [case_supply(c, table[c]) for c in CORNERS]
    out.append(case_lead(table["tt"]))
    out.append(case_slip(table["tt"]))
    return out


# ------------------------------------------------------------------ running
def main():
    import tempfile
    try:
        table = fit_table.read()
    except fit_table.FitError as e:
        print("logic bench: %s" % e, file=sys.stderr)
        return 2
    for c in CORNERS:
        table[c]["corner"] = c
    todo = cases(table)
    workers = int(os.environ.get("LOGIC_WORKERS", min(2, os.cpu_count() or 1)))
    with tempfile.TemporaryDirectory(prefix="ridpll_logic_") as tmp:
        try:
            image = rs.build(tmp)
        except rs.RunError as e:
            print("logic bench: %s" % e, file=sys.stderr)
            return 2

        def one(spec):
            spec = dict(spec)
            fit, n, tag = spec.pop("fit"), spec.pop("n"), spec.pop("tag", None)
            tr = rs.run(fit, n, image=image, **spec)
            tr.update(fit=fit, tag=tag, corner=fit.get("corner", "?"))
            return tr

        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            futures = [[pool.submit(one, s) for s in case.runs] for case in todo]
            failures, flagged, broken = 0, 0, False
            for case, fs in zip(todo, futures):
                try:
                    trs = [f.result() for f in fs]
                    got = case.judge(trs)
                except rs.RunError as e:
                    broken = True
                    got = (False, "%s: a run did not complete (%s)" % (case.name, str(e).splitlines()[0]))
                ok, text = got[0], got[1]
                if case.name == "cal_fail" and len(got) > 2:
                    flagged = got[2]
                failures += not ok
                say("%s %s" % ("PASS" if ok else "FAIL", text))
    print("failures = %d" % failures)
    print("cases = %d" % len(todo))
    print("calfail_flagged = %d" % flagged)
    cost.print_figures()
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
