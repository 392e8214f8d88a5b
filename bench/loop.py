#!/usr/bin/env python3
"""ridpll loop bench (`loop` in signoff/ridpll.toml): ten reference cycles with every analog block on
transistors, started in lock, unstepped and stepped from one start, and their difference against the
model; `python3 bench/loop.py full` is the whole transistor loop (bench/lock_full.toml, outside CI)."""
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import cost  # noqa: E402
import dco_meas  # noqa: E402
import loop_common as loop  # noqa: E402
import loop_linear  # noqa: E402
import measure  # noqa: E402
import ring_fit  # noqa: E402
import trim_table  # noqa: E402

N = loop.N_LOOP
F_T = N * loop.F_REF
T_REF = loop.T_REF
GRID = 50                 # time steps a ring period, the pre-roll's and the main run's alike
STEP = 200e-12            # the phase step of `step`: fb lags this much from STEP_EDGE on
STEP_EDGE = 3             # reference edges in TRACK before the step
PUMP_LEAD = 1             # reference edges with the pump on before TRACK (loop_top PUMP_LEAD): the pump enables quietly
CYCLES = 10
START_EDGES = 3           # reference edges over which start_error_ps is taken
FB_BITS = 12              # fraction bits of the accumulator (rtl/integ.sv FB)
PAIR_MATCH = 1.5e-12      # largest gap of the two runs of `step` before the step, and of their edges' pairing

# PRE-ROLL SCHEDULE
PRESET_SPACING = 2.5e-9               # reference period while the logic takes its presets, ring stopped
Q_LOW, Q_HIGH = 1.5, 4.5              # fine-2 positions of the segments, the same fraction in both
FIRST_DCLK = 20                       # dclk edges from the fifth reference edge to segment 1
SEGMENT_DCLK = 5                      # dclk edges a segment after that
SEGMENTS = 4
SETTLE = 6e-9                         # left out of a segment's window after its codes change
RING_SETTLE = 30e-9                   # left out after the ring's start
KVP_OFFSET = 0.05                     # vp - vrep of the two K_vp points
KVP_GRID = 100                        # their time steps a period: the grid's bias cancels in K_vp

say, figure, BenchError = loop.say, loop.figure, loop.BenchError


def trim_code(n, band):
    """The pump code that the logic's table gives for N and the placed band."""
    try:
        return trim_table.table_code(n, band)
    except trim_table.TrimError as error:
        raise BenchError(str(error))


def start_codes(env, vrep):
    """The band that the logic's band search places for 800 MHz (of the two bands whose fine middles
    bracket it, the nearer) and a fine-1 count near 800 MHz in it, from quick points, which place
    codes only: the ends of the coarse range, the bands near the target and the fine-1 span of the
    band taken, one ngspice session each. The DCO deck loads osc as the loop does, yet the count is
    one load above the quick points' own: they read the ring slower than the pre-roll does (at tt
    their line put 800 MHz at fine-1 41.4, the pre-roll near 42.5), and a count one below theirs left
    800 MHz outside the counts the pre-roll measures."""
    mid1, mid2, top = loop.F1 // 2 + 1, 3, 2 ** loop.M - 1
    workdir = str(env["dir"] / "codes")

    def quick(points, name):
        points = [dict(dict(vp=vrep, fest=F_T), **p) for p in points]
        return dco_meas.measure_many(env["header"], env["netlist"], points, workdir, workers=1, name=name)

    ends = quick([dict(coarse=0, f1=mid1, f2=mid2), dict(coarse=top, f1=mid1, f2=mid2, fest=F_T / 5)], "ends")
    t0, t1 = 1 / ends[0]["f_hz"], 1 / ends[1]["f_hz"]
    guess = int(math.floor((1 / F_T - t0) / ((t1 - t0) / top)))
    near = sorted(set(min(top, max(0, guess + d)) for d in (-1, 0, 1, 2)))
    bands = {r["coarse"]: r["f_hz"] for r in quick([dict(coarse=c, f1=mid1, f2=mid2) for c in near], "bands")}
    above = [c for c in bands if bands[c] >= F_T]
    c = max(above) if above else max(bands, key=bands.get)
    if c + 1 in bands and F_T - bands[c + 1] < bands[c] - F_T:
        c += 1
    low, high = quick([dict(coarse=c, f1=0, f2=mid2), dict(coarse=c, f1=loop.F1, f2=mid2)], "fine1")
    step1 = (1 / high["f_hz"] - 1 / low["f_hz"]) / loop.F1
    if step1 <= 0:
        raise BenchError(f"the fine-1 loads do not slow the ring in band {c}")
    k = int(round((1 / F_T - 1 / low["f_hz"]) / step1))
    return c, min(loop.F1 - 2, max(2, k + 1))


# ------------------------------------------------------------------ measurements on the pre-roll
def at_vrep(period, vp_offset, kvp):
    """A period measured with vp off vrep by vp_offset, brought to vp = vrep by K_vp (Hz/V)."""
    return 1.0 / (1.0 / period - kvp * vp_offset)


def segment_period(t_ring, t0, t1, least=10, spread=None):
    """The ring's mean period between t0 and t1: the slope of its rising edges' times against their
    count (a line through every edge, so a crossing's interpolation error weighs little). spread, a
    list, receives the rms of the edges about that line."""
    edges = t_ring[(t_ring > t0) & (t_ring < t1)]
    if len(edges) < least:
        raise BenchError(f"{len(edges)} ring edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns, need {least}")
    index = np.arange(len(edges))
    line = np.polyfit(index, edges, 1)
    if spread is not None:
        spread.append(float(np.std(edges - np.polyval(line, index))))
    return float(line[0])


def fine_model(periods, k):
    """Fine steps from the segments' periods (s) with clk_out running: segments 0 and 1 at fine-1 k and
    fine-2 Q_LOW and Q_HIGH, 2 and 3 at k - 1 and k + 1. Returns the step of one fine-2 load and the
    period at Q_LOW for each fine-1 count (measured at k - 1 .. k + 1, outside by the mean step)."""
    t1, t2, t3, t4 = periods[0:4]
    step2 = (t2 - t1) / (Q_HIGH - Q_LOW)
    below, above = t1 - t3, t4 - t1
    if step2 <= 0 or below <= 0 or above <= 0:
        raise BenchError(f"a fine load does not slow the ring in the pre-roll: fine-2 {step2 * 1e12:.3f} ps, "
                         f"fine-1 {below * 1e12:.3f} and {above * 1e12:.3f} ps")
    mean = 0.5 * (below + above)

    def at(f1):
        if f1 <= k - 1:
            return t3 - (k - 1 - f1) * mean
        if f1 >= k + 1:
            return t4 + (f1 - k - 1) * mean
        return t1

    return {"step2": step2, "step1": mean, "step1_below": below, "step1_above": above, "at": at}


def start_position(fine, k, t_target, f1_max=loop.F1, q_max=loop.F2 - 0.001):
    """Fine-1 count and fine-2 position (integer and fraction) for a ring period t_target. A measured
    count (k - 1 .. k + 1) is taken when fine-2 lands in 0.5..F2 - 0.5 there; of those, the one that puts
    fine-2 nearest its middle. Otherwise the nearest count outside, extrapolated by the mean step."""
    middle = loop.F2 / 2
    position = lambda f1: Q_LOW + (t_target - fine["at"](f1)) / fine["step2"]
    measured = [f1 for f1 in (k - 1, k, k + 1) if 0 <= f1 <= f1_max and 0.5 <= position(f1) <= loop.F2 - 0.5]
    if measured:
        f1 = min(measured, key=lambda j: abs(position(j) - middle))
    else:
        f1 = min(range(f1_max + 1), key=lambda j: abs(position(j) - middle))
    return f1, min(q_max, max(0.0, position(f1))), f1 in measured


def main_fb_edge(t_ring, fb_edge, t_take, shift_before, shift_after):
    """Where fb's edge in the pre-roll comes in the main run. Both runs count the same ring edges to it;
    every ring period is shift_before longer in the main run up to the edge at which fine-2 changes
    (one dclk period after the sigma-delta takes its preset at t_take), and shift_after longer from
    there on."""
    before = np.nonzero(t_ring < fb_edge)[0]
    taken = np.nonzero(t_ring >= t_take + 4 / F_T)[0]
    if len(before) == 0 or len(taken) == 0:
        raise BenchError("fb's edge or fine-2's take lies outside the pre-roll's ring edges")
    i_fb, i_take = int(before[-1]), int(taken[0])
    if i_take > i_fb:
        raise BenchError("fine-2 took its preset after fb's first edge in the pre-roll")
    return fb_edge + i_take * shift_before + (i_fb - i_take) * shift_after


def buffer_delay(sources, outputs, spread=20e-12):
    """Delay from the reference source's edges to ref's (the kit clock buffer between them): each
    source edge pairs with the first output edge after it; the delays must agree within spread."""
    delays = []
    for e in sources:
        later = outputs[outputs > e]
        if len(later) == 0:
            raise BenchError(f"no ref edge after the source's edge at {e * 1e9:.3f} ns")
        delays.append(float(later[0] - e))
    if max(delays) - min(delays) > spread or not 0 < np.mean(delays) < 1e-9:
        raise BenchError(f"the reference buffer's delays {[round(d * 1e12, 1) for d in delays]} ps disagree")
    return float(np.mean(delays))


def log_times(log_text, pattern):
    """Times (s) of loop_top's lines that match pattern (its last group: ns)."""
    return [float(m[-1] if isinstance(m, tuple) else m) * 1e-9 for m in re.findall(pattern, log_text)]


def counts_per_period(t_ring, t_fb):
    """Ring rising edges in each feedback period (between consecutive fb rising edges)."""
    return [int(np.count_nonzero((t_ring > a) & (t_ring <= b))) for a, b in zip(t_fb[:-1], t_fb[1:])]


def accumulator_trace(log_text, edges):
    """(time s, accumulator, late) at each reference edge in TRACK, from loop_top's trace lines, which
    count the reference's rising edges from the start (edges: their times in the deck)."""
    rows = re.findall(r"loop_top acc (-?\d+) late (\d) at reference edge (\d+)", log_text)
    out = []
    for a, lt, n in rows:
        if not 1 <= int(n) <= len(edges):
            raise BenchError(f"loop_top traced reference edge {n}, the deck has {len(edges)}")
        out.append((edges[int(n) - 1], int(a), int(lt)))
    return out


# ------------------------------------------------------------------ the step as a difference of two runs
def step_difference(stepped, unstepped, t_step, step=STEP, match=PAIR_MATCH):
    """The step response edge by edge, d(k) = e_stepped(k) - e_unstepped(k), from the (reference edge,
    fb - ref) rows of two runs from one start, the stepped run's reference edges `step` earlier from
    t_step on. Before t_step the runs must agree within match: their largest gap there is returned
    with d."""
    stepped, unstepped = np.asarray(stepped, dtype=float), np.asarray(unstepped, dtype=float)
    if stepped.ndim != 2 or unstepped.ndim != 2 or stepped.shape[1:] != (2,) or unstepped.shape[1:] != (2,):
        raise BenchError("the runs' edge rows are not (reference edge, fb - ref) pairs")
    if not (np.all(np.isfinite(stepped)) and np.all(np.isfinite(unstepped))):
        raise BenchError("an edge row of the two runs is not a number")
    before_s, before_u = stepped[stepped[:, 0] < t_step], unstepped[unstepped[:, 0] < t_step]
    after_s, after_u = stepped[stepped[:, 0] > t_step], unstepped[unstepped[:, 0] > t_step]
    if len(before_s) == 0 or len(before_s) != len(before_u):
        raise BenchError(f"{len(before_s)} and {len(before_u)} reference edges before the step in the stepped "
                         f"and unstepped runs")
    if np.max(np.abs(before_s[:, 0] - before_u[:, 0])) > match:
        raise BenchError("the two runs' reference edges before the step do not coincide")
    gap = float(np.max(np.abs(before_s[:, 1] - before_u[:, 1])))
    if gap > match:
        raise BenchError(f"the stepped and unstepped runs differ by {gap * 1e12:.2f} ps before the step, "
                         f"more than {match * 1e12:.1f}: they are not the same run there")
    n = min(len(after_s), len(after_u))
    if n < 3 or abs(len(after_s) - len(after_u)) > 1:
        raise BenchError(f"{len(after_s)} and {len(after_u)} reference edges after the step in the stepped "
                         f"and unstepped runs")
    moved = after_u[:n, 0] - after_s[:n, 0]
    if np.max(np.abs(moved - step)) > match:
        raise BenchError(f"the stepped run's reference edges after the step lie {np.min(moved) * 1e12:.1f}.."
                         f"{np.max(moved) * 1e12:.1f} ps before the unstepped run's, not {step * 1e12:.0f}")
    return gap, after_s[:n, 1] - after_u[:n, 1]


def accumulator_moves(stepped, unstepped, t_step):
    """How far the integral path's accumulator moved (fine-2 LSB) from its last value before the step
    to the last reference edge that both runs traced after it, in the stepped and the unstepped run
    (traces of accumulator_trace). Before the step the two traces must be the same."""
    before_s = [a for t, a, _ in stepped if t < t_step]
    before_u = [a for t, a, _ in unstepped if t < t_step]
    after_s = [a for t, a, _ in stepped if t > t_step]
    after_u = [a for t, a, _ in unstepped if t > t_step]
    if not before_s or not after_s or not after_u:
        raise BenchError("no accumulator trace around the step (loop_top TRACE)")
    if before_s != before_u:
        raise BenchError("the stepped and unstepped runs' accumulators differ before the step")
    n = min(len(after_s), len(after_u))
    return (after_s[n - 1] - before_s[-1]) / 2 ** FB_BITS, (after_u[n - 1] - before_u[-1]) / 2 ** FB_BITS


def correction_sign(vp_stepped, vp_unstepped, moved_stepped, moved_unstepped):
    """1 when the step, against the unstepped run, raises the mean of vp - vrep after it (the pump
    speeds the ring) and the stepped run's accumulator moves down (fewer fine loads: a faster ring) at
    least as far as the unstepped run's; 0 otherwise. The detector is bang-bang, so where the
    unstepped run already decided late at every edge both runs move the accumulator alike; the
    stepped run's own move must then still be toward a faster ring."""
    values = (vp_stepped, vp_unstepped, moved_stepped, moved_unstepped)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise BenchError(f"the correction's inputs {values} are not all numbers")
    pump = vp_stepped > vp_unstepped
    integral = moved_stepped < 0 and moved_stepped <= moved_unstepped
    return 1 if pump and integral else 0


def model_error_pct(difference, model, step=STEP):
    """Largest |d(k) - m(k)| over the edges after the step, as a share of the step (%)."""
    d, m = np.asarray(difference, dtype=float), np.asarray(model, dtype=float)
    if d.ndim != 1 or d.shape != m.shape or len(d) == 0:
        raise BenchError(f"the step's difference ({d.size} edges) and the model ({m.size}) do not pair")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(m))) or step <= 0:
        raise BenchError("the step's difference or the model is not a number")
    return float(np.max(np.abs(d - m)) / step * 100)


# ------------------------------------------------------------------ the runs
def pre_roll(env, kit, c, k, trim, tstep, kvp):
    """The ring in BAND through the four segments: their periods at vp = vrep, fb's first edge and
    fine-2's take. The ring's loads pull vp off vrep by a few millivolts after each code change and
    R || Cr lets it back over tens of nanoseconds, so each period is corrected by K_vp with the mean
    vp - vrep of its own window."""
    schedule = [(FIRST_DCLK, k, Q_HIGH, 1), (SEGMENT_DCLK, k - 1, Q_LOW, 1), (SEGMENT_DCLK, k + 1, Q_LOW, 1)]
    path = env["dir"] / "segments.txt"
    path.write_text("".join(f"{d} {f1} {int(round(q * 4096))} {oe}\n" for d, f1, q, oe in schedule))
    vvp = loop.compile_logic(env, dict(coarse=c, f1=k, f2q=Q_LOW), trim, extra=(("SEGMENTS", f'"{path}"'), ("CLK_OUT", 1)))
    dco_start = loop.T0_REF + 3 * PRESET_SPACING
    fifth = loop.T0_REF + 4 * PRESET_SPACING
    dclk = 4 / F_T
    t_stop = fifth + (FIRST_DCLK + SEGMENT_DCLK * (SEGMENTS - 1)) * dclk * 1.03
    edges = loop.ref_edges(t_stop + T_REF, spacing=PRESET_SPACING)
    log = loop.ngspice(loop.loop_deck(env, kit, vvp, edges, t_stop, tstep), "pre_roll", env, timeout_min=40)
    kvp = kvp() if callable(kvp) else kvp
    switches = log_times(log, r"loop_top segment \d+ at ([0-9.]+) ns")
    takes = log_times(log, r"loop_top fine-2 takes \d+ at ([0-9.]+) ns")
    takes = [t for t in takes if dco_start < t < fifth + FIRST_DCLK * dclk * 0.8]
    if len(switches) != SEGMENTS - 1 or len(takes) != 1:
        raise BenchError(f"the pre-roll's trace shows {len(switches)} segment switches and {len(takes)} "
                         f"fine-2 takes in BAND, not {SEGMENTS - 1} and 1")
    w = loop.read_wave(env)
    half = env["vdd"] / 2
    t_ring = loop.rising(w["time"], w["v(xpll.osc)"], half)
    t_fb = loop.rising(w["time"], w["v(fb)"], half)
    starts = [max(takes[0], dco_start + RING_SETTLE)] + [s + SETTLE for s in switches]
    ends = [s - 0.5e-9 for s in switches] + [t_stop - 0.5e-9]
    spread = []
    raw = [segment_period(t_ring, a, b, spread=spread) for a, b in zip(starts, ends)]
    vp = w["v(vp)"] - w["v(vrep)"]
    offsets = [measure.mean_between(w["time"], vp, a, b) for a, b in zip(starts, ends)]
    periods = [at_vrep(p, v, kvp) for p, v in zip(raw, offsets)]
    first = t_fb[(t_fb > starts[0]) & (t_fb < ends[0] - 1e-9)]
    if len(first) == 0:
        raise BenchError("no feedback edge in the pre-roll's first segment: the DCO or the dividers did not start")
    return {"periods": periods, "raw": raw, "offsets": offsets, "spread": spread, "fb": float(first[0]),
            "take": takes[0], "t_ring": t_ring, "t_stop": t_stop,
            "ref_delay": buffer_delay(edges[:5], loop.rising(w["time"], w["v(ref)"], half))}


def kvp_at(env, c, f1, f2, vrep):
    """K_vp at the start's codes from two precise DCO points at vrep -+ KVP_OFFSET, in one session."""
    points = [dict(coarse=c, f1=f1, f2=f2, vp=vrep + d, vdd=env["vdd"], fest=F_T) for d in (-KVP_OFFSET, KVP_OFFSET)]
    low, high = dco_meas.measure_precise(env["header"], env["netlist"], points, str(env["dir"] / "kvp"),
                                         workers=1, name="kvp", grid=KVP_GRID)
    kvp = (high["f_hz"] - low["f_hz"]) / (2 * KVP_OFFSET)
    if kvp <= 0:
        raise BenchError(f"K_vp {kvp / 1e6:.2f} MHz/V at the start's codes: vp does not speed the ring")
    return kvp


def find_start(env, kit):
    """The start of both main runs: quick points, K_vp points and the pre-roll, with their figures.
    kit: the decks' kit cells (loop_common.loop_kit_cells), written once for the whole bench."""
    vrep = ring_fit.vrep_at(env["header"], env["netlist"], str(env["dir"] / "vrep"))
    c, k = start_codes(env, vrep)
    trim = trim_code(N, c)
    say(f"quick points: band {c}, fine-1 about {k}, pump code {trim}")
    tstep = 1 / F_T / GRID

    # K_VP AND PRE-ROLL side by side: the pre-roll needs K_vp only once its run has ended
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        kvp_job = pool.submit(kvp_at, env, c, k, int(Q_LOW), vrep)
        pre = pre_roll(env, kit, c, k, trim, tstep, kvp_job.result)
    kvp = kvp_job.result()
    figure("kvp800_mhz_per_v", kvp / 1e6)
    periods = pre["periods"]
    fine = fine_model(periods, k)
    k1, q, measured = start_position(fine, k, 1 / F_T)
    t_main = fine["at"](k1) + (q - Q_LOW) * fine["step2"]
    shift_before = fine["at"](k1) - fine["at"](k)
    shift_after = t_main - periods[0]
    t5 = main_fb_edge(pre["t_ring"], pre["fb"], pre["take"], shift_before, shift_after)
    for i, (p, r, v, e) in enumerate(zip(periods, pre["raw"], pre["offsets"], pre["spread"])):
        say(f"pre-roll segment {i}: {1e-6 / r:.3f} MHz at vp - vrep {v * 1e3:+.2f} mV, {1e-6 / p:.3f} MHz at vrep; "
            f"edges within {e * 1e12:.2f} ps rms of a line")
    say(f"start: band {c}, fine-1 {k} -> {k1} ({'measured' if measured else 'extrapolated'}), fine-2 position "
        f"{q:.4f}, pump code {trim}; fb's first edge {pre['fb'] * 1e9:.3f} ns, in the main run {t5 * 1e9:.3f} ns")
    figure("start_band", c)
    figure("start_fine1", k1)
    figure("start_fine2_position", q)
    figure("trim_code", trim)
    figure("f_preroll_mhz", 1e-6 / periods[0])
    figure("fine1_step_ps", fine["step1"] * 1e12)
    figure("fine2_step_ps", fine["step2"] * 1e12)
    figure("ref_buffer_delay_ps", pre["ref_delay"] * 1e12)

    # MAIN RUN: the reference's edges on fb's from t5, the pump on from there, TRACK as in lock
    t_track = t5 + PUMP_LEAD * T_REF
    vvp = loop.compile_logic(env, dict(coarse=c, f1=k1, f2q=q), trim,
                             extra=(("LOCKED", 1), ("TRACE", 1), ("CLK_OUT", 1), ("PUMP_LEAD", PUMP_LEAD)))
    return {"kit": kit, "trim": trim, "kvp": kvp, "fine": fine, "pre": pre, "t5": t5, "tstep": tstep,
            "t_track": t_track, "tstop": t_track + (CYCLES + 1.5) * T_REF, "vvp": vvp}


def main_edges(start, step):
    return loop.ref_edges(start["t5"] - start["pre"]["ref_delay"], step, at=PUMP_LEAD + STEP_EDGE,
                          spacing=PRESET_SPACING)


def reference_pwl(edges, nominal, vdd, tstop, tr=100e-12):
    """The reference source's corners: rising edges at `edges`, each falling edge half a nominal period
    after its rising edge (nominal: the unstepped run's edges). The stepped deck then differs from the
    unstepped one from the step's rising edge on only; a fall halfway to a moved edge comes early too,
    and the logic, which registers late and fine-1 on the falling edge, moved the ring by up to 20 ps
    before the step (ff)."""
    if len(edges) != len(nominal) or len(edges) < 2:
        raise BenchError(f"{len(edges)} reference edges against {len(nominal)} nominal ones")
    points = [(0.0, 0.0)]
    for i, e in enumerate(edges):
        if e - tr / 2 > tstop:
            break
        half = 0.5 * ((nominal[i + 1] - nominal[i]) if i + 1 < len(nominal) else T_REF)
        fall = e + half
        if not points[-1][0] < e - tr / 2 or fall - tr / 2 <= e + tr / 2:
            raise BenchError(f"the reference edge at {e * 1e9:.3f} ns overlaps its neighbours")
        points += [(e - tr / 2, 0.0), (e + tr / 2, vdd), (fall - tr / 2, vdd), (fall + tr / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def main_deck(env, start, edges, wave, nominal=None):
    """The main run's deck, its waveform written to `wave` in the run folder; with nominal (the
    unstepped run's edges), the reference's falling edges kept half a nominal period after each rise."""
    deck = loop.loop_deck(env, start["kit"], start["vvp"], edges, start["tstop"], start["tstep"])
    if wave != "loop.txt":
        deck, count = re.subn(r"(?m)^wrdata loop\.txt ", f"wrdata {wave} ", deck)
        if count != 1:
            raise BenchError(f"the loop deck writes its waveform {count} times, not once")
    if nominal is not None:
        source = reference_pwl(edges, nominal, env["vdd"], start["tstop"])
        deck, count = re.subn(r"(?m)^Vrefs refs 0 PWL\(.*\)$", lambda _: f"Vrefs refs 0 PWL({source})", deck)
        if count != 1:
            raise BenchError(f"the loop deck has {count} reference sources, not one")
    return deck


def ring_gap(stepped, unstepped, t_until, match=PAIR_MATCH):
    """Largest gap between the two runs' ring edges before t_until (the stepped reference's first
    moved edge): the runs must be the same run there."""
    a = np.asarray(stepped, dtype=float)
    b = np.asarray(unstepped, dtype=float)
    if a.ndim != 1 or b.ndim != 1 or not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise BenchError("the runs' ring edges are not lists of times")
    a, b = a[a < t_until], b[b < t_until]
    n = min(len(a), len(b))
    if n < 10 or abs(len(a) - len(b)) > 1:
        raise BenchError(f"{len(a)} and {len(b)} ring edges before the step in the stepped and unstepped runs")
    gap = float(np.max(np.abs(a[:n] - b[:n])))
    if gap > match:
        first = a[:n][np.argmax(np.abs(a[:n] - b[:n]) > match)]
        raise BenchError(f"the two runs' ring edges part by {gap * 1e12:.2f} ps before the step (from "
                         f"{first * 1e9:.3f} ns on): they are not the same run there")
    return gap


def main_gaps(w, start, vdd, show=True):
    """Every reference edge's fb - ref in a main run, and those in TRACK; prints them (show)."""
    half = vdd / 2
    t_ref = loop.rising(w["time"], w["v(ref)"], half)
    t_fb = loop.rising(w["time"], w["v(fb)"], half)
    t5, t_track = start["t5"], start["t_track"]
    t_ref = t_ref[(t_ref > t5 - 0.5 * T_REF) & (t_ref < start["tstop"] - 2e-9)]
    everything = loop.fb_ref_gaps(t_ref, t_fb)
    for r, g in everything if show else ():
        say(f"edge {r * 1e9:9.3f} ns  fb - ref {g * 1e12:8.1f} ps{'  (TRACK)' if r > t_track - 1e-9 else ''}")
    gaps = everything[everything[:, 0] > t_track - 1e-9]
    if len(gaps) < CYCLES:
        raise BenchError(f"only {len(gaps)} reference edges in TRACK in the main run")
    return everything, gaps


def unstepped_figures(env, start, w):
    """The figures of an unstepped main run from its waveform w: the start's errors, vp, the count,
    the spur, the power and the lock error over the last ten cycles."""
    t_track, tstop = start["t_track"], start["tstop"]
    t, vdd = w["time"], env["vdd"]
    half = vdd / 2
    t_fb = loop.rising(t, w["v(fb)"], half)
    t_ring = loop.rising(t, w["v(xpll.osc)"], half)
    everything, gaps = main_gaps(w, start, env["vdd"], show=False)
    figure("pump_on_error_ps", float(np.max(np.abs(everything[:PUMP_LEAD, 1]))) * 1e12)
    figure("start_error_ps", float(np.max(np.abs(gaps[:START_EDGES, 1]))) * 1e12)
    window = t > tstop - CYCLES * T_REF
    figure("vp_mean_mv", float(np.mean(w["v(vp)"][window] - w["v(vrep)"][window])) * 1e3)

    fb_run = t_fb[t_fb > t_track - 0.5 * T_REF]
    counts = counts_per_period(t_ring, fb_run)
    if len(counts) < CYCLES - 1:
        raise BenchError(f"only {len(counts)} feedback periods in the run")
    say(f"ring periods in each feedback period: {counts}")
    figure("count_error", max(abs(n - N) for n in counts))
    ring = t_ring[t_ring > tstop - CYCLES * T_REF]
    index = np.arange(len(ring))
    line = np.polyfit(index, ring, 1)
    wobble = ring - np.polyval(line, index)
    f0 = 1.0 / line[0]
    amp = loop.sinusoid_amplitude(ring, wobble, loop.F_REF)
    figure("spur_dbc", 20 * math.log10(max(math.pi * f0 * amp, 1e-12)))
    figure("power_mw", float(-np.mean(w["i(vdd)"][window]) * vdd) * 1e3)
    figure("f_locked_mhz", f0 / 1e6)
    figure("lock_error_ps", float(np.max(np.abs(gaps[:, 1]))) * 1e12)


def run_step(env, start, pump_job):
    """The unstepped and the stepped main run from one start, two ngspice runs at once, each with
    its own deck, log and waveform; the step response is their difference, and the unstepped run
    gives the count, the spur and the power. pump_job: the pump's figures, as a future."""
    tstop = start["tstop"]
    edges = {"unstepped": main_edges(start, 0.0), "stepped": main_edges(start, STEP)}
    with concurrent.futures.ThreadPoolExecutor(len(edges)) as pool:
        jobs = {name: pool.submit(loop.ngspice, main_deck(env, start, e, f"step_{name}.txt", edges["unstepped"]),
                                  f"step_{name}", env, 60) for name, e in edges.items()}
        logs = {name: job.result() for name, job in jobs.items()}
    pump = pump_job.result()

    t_step = edges["stepped"][5 + PUMP_LEAD + STEP_EDGE] - 0.5 * T_REF
    runs = {}
    for name in ("unstepped", "stepped"):
        say(f"{name} run:")
        w = loop.read_wave(env, f"step_{name}.txt")
        t = w["time"]
        everything, gaps = main_gaps(w, start, env["vdd"])
        after = t > t_step
        window = t > tstop - CYCLES * T_REF
        runs[name] = {
            "everything": everything, "gaps": gaps, "ring": loop.rising(t, w["v(xpll.osc)"], env["vdd"] / 2),
            "pump_on_error": float(np.max(np.abs(everything[:PUMP_LEAD, 1]))),
            "start_error": float(np.max(np.abs(gaps[:START_EDGES, 1]))),
            "vp_mean": float(np.mean(w["v(vp)"][window] - w["v(vrep)"][window])),
            "vp_step": float(np.mean(w["v(vp)"][after] - w["v(vrep)"][after])),
            "trace": accumulator_trace(logs[name], edges[name]), "wave": w,
        }
    st, un = runs["stepped"], runs["unstepped"]
    figure("stepped_pump_on_error_ps", st["pump_on_error"] * 1e12)
    figure("stepped_start_error_ps", st["start_error"] * 1e12)
    figure("stepped_vp_mean_mv", st["vp_mean"] * 1e3)

    # STEP RESPONSE: the difference of the two runs
    ring = ring_gap(st["ring"], un["ring"], edges["stepped"][5 + PUMP_LEAD + STEP_EDGE] - 50e-12)
    gap, d = step_difference(st["everything"], un["everything"], t_step)
    figure("pre_step_gap_ps", gap * 1e12)
    figure("pre_step_ring_gap_ps", ring * 1e12)
    moved_st, moved_un = accumulator_moves(st["trace"], un["trace"], t_step)
    for name in ("unstepped", "stepped"):
        say(f"{name} run after the step: mean vp - vrep {runs[name]['vp_step'] * 1e3:.2f} mV, "
            f"late {[lt for ts, _, lt in runs[name]['trace'] if ts > t_step]}")
    figure("vp_step_mean_mv", st["vp_step"] * 1e3)
    figure("vp_step_mean_unstepped_mv", un["vp_step"] * 1e3)
    figure("acc_moved_lsb", moved_st)
    figure("acc_moved_unstepped_lsb", moved_un)
    figure("correction_sign", correction_sign(st["vp_step"], un["vp_step"], moved_st, moved_un))

    # the loop model's response to the same step from lock
    p = loop.model_params(pump, {"kvp": start["kvp"], "lsb2_hz": start["fine"]["step2"] * F_T ** 2})
    _, e_mod, _ = loop_linear.step_response(N, start["trim"], p, step=STEP, cycles=len(d), nonlinear=True)
    e_mod = np.asarray(e_mod)[:len(d)]
    e_st = st["everything"][st["everything"][:, 0] > t_step, 1][:len(d)]
    e_un = un["everything"][un["everything"][:, 0] > t_step, 1][:len(d)]
    say("after the step   stepped  unstepped  difference  model (ps)")
    for i, (a, b, x, m) in enumerate(zip(e_st, e_un, d, e_mod)):
        say(f"  edge {i:2d}  {a * 1e12:9.1f}  {b * 1e12:9.1f}  {x * 1e12:9.1f}  {m * 1e12:9.1f}")
    figure("step_diff_first_ps", d[0] * 1e12)
    figure("step_diff_largest_ps", float(d[np.argmax(np.abs(d))]) * 1e12)
    figure("step_diff_last_ps", d[-1] * 1e12)
    _, e_run, _ = loop_linear.step_response(N, start["trim"], p, step=e_st[0], cycles=len(d), nonlinear=True)
    figure("model_error_stepped_run_pct", model_error_pct(e_st, np.asarray(e_run)[:len(d)]))
    figure("model_error_edge", int(np.argmax(np.abs(d - e_mod))))
    figure("model_error_pct", model_error_pct(d, e_mod))

    # the unstepped run's own start errors, vp, count, spur and power
    unstepped_figures(env, start, un["wave"])
    return logs


# ------------------------------------------------------------------ the whole transistor loop
FULL_LAG_PS = 400.0        # fb behind ref where the pump starts
FULL_TRACK_CYCLES = 100    # reference cycles of TRACK (4 us)
FULL_PART_CYCLES = 10      # reference cycles between the waveform's writes
WANDER_WINDOW = 32         # reference cycles at the end over which wander_ps is taken
SPUR_WINDOW = 20           # reference cycles at the end over which the ring's spur and frequency are taken


def run_full(env, kit):
    """The whole loop on transistors at N = 32 from a start found in its own deck, as the ten-cycle
    runs find theirs. Returns False when ngspice was stopped before the end (the figures are then of
    the part it reached)."""

    vdd, half = env["vdd"], env["vdd"] / 2
    f_t = loop.N_LOOP * loop.F_REF

    # START
    vrep = ring_fit.vrep_at(env["header"], env["netlist"], str(env["dir"] / "vrep"))
    c, k = start_codes(env, vrep)
    trim = trim_code(loop.N_LOOP, c)
    say(f"quick points: band {c}, fine-1 about {k}, pump code {trim}")
    tstep = 1 / f_t / GRID
    kvp = kvp_at(env, c, k, int(Q_LOW), vrep)
    pre = pre_roll(env, kit, c, k, trim, tstep, kvp)
    periods = pre["periods"]
    fine = fine_model(periods, k)
    k1, q, measured = start_position(fine, k, 1 / f_t)
    shift_before = fine["at"](k1) - fine["at"](k)
    shift_after = fine["at"](k1) + (q - Q_LOW) * fine["step2"] - periods[0]
    t5 = main_fb_edge(pre["t_ring"], pre["fb"], pre["take"], shift_before, shift_after)
    for i, (per, raw, off) in enumerate(zip(periods, pre["raw"], pre["offsets"])):
        say(f"pre-roll segment {i}: {1e-6 / raw:.3f} MHz at vp - vrep {off * 1e3:+.2f} mV, {1e-6 / per:.3f} MHz at vrep")
    say(f"start: band {c}, fine-1 {k} -> {k1} ({'measured' if measured else 'extrapolated'}), fine-2 position "
        f"{q:.4f}, pump code {trim}; fb's first edge {pre['fb'] * 1e9:.3f} ns, in the main run {t5 * 1e9:.3f} ns")
    figure("kvp800_mhz_per_v", kvp / 1e6)
    figure("start_band", c)
    figure("start_fine1", k1)
    figure("start_fine2_position", q)
    figure("trim_code", trim)
    figure("f_preroll_mhz", 1e-6 / periods[0])
    figure("fine1_step_ps", fine["step1"] * 1e12)
    figure("fine2_step_ps", fine["step2"] * 1e12)
    figure("ref_buffer_delay_ps", pre["ref_delay"] * 1e12)

    # MAIN RUN
    # Reference edges 5 and 6 land on fb's, the logic enters TRACK at the presets' last edge (5) and
    # turns the pump on at edge 6, and edges 7 on come FULL_LAG_PS early: fb starts FULL_LAG_PS late.
    edges = loop.ref_edges(t5 - pre["ref_delay"], FULL_LAG_PS * 1e-12, at=2, spacing=PRESET_SPACING)
    t_track = t5 + loop.T_REF
    tstop = t_track + (FULL_TRACK_CYCLES + 0.5) * loop.T_REF
    parts = [t_track + (j + 0.5) * loop.T_REF for j in range(0, FULL_TRACK_CYCLES, FULL_PART_CYCLES)]
    vvp = loop.compile_logic(env, dict(coarse=c, f1=k1, f2q=q), trim, extra=(("TRACE", 1), ("CLK_OUT", 1)))
    shown = [t5 - 0.5 * loop.T_REF]

    def progress(w):
        t = w["time"]
        t_ref = loop.rising(t, w["v(ref)"], half)
        t_fb = loop.rising(t, w["v(fb)"], half)
        new = t_ref[(t_ref > shown[0]) & (t_ref < t[-1] - 0.5 * loop.T_REF)]
        if len(new) and len(t_fb):
            for r, g in loop.fb_ref_gaps(new, t_fb):
                say(f"edge {r * 1e9:9.3f} ns  fb - ref {g * 1e12:8.1f} ps{'  (TRACK)' if r > t_track - 1e-9 else ''}")
            shown[0] = new[-1]
        say(f"reached {t[-1] * 1e6:.3f} of {tstop * 1e6:.3f} us: lock {int(w['v(lock)'][-1] > half)}, "
            f"vp - vrep {(w['v(vp)'][-1] - w['v(vrep)'][-1]) * 1e3:+.1f} mV, {cost.minutes()[0]:.1f} wall-min")

    status, log = loop.ngspice_in_parts(loop.loop_deck(env, kit, vvp, edges, tstop, tstep, parts), "full_main", env, progress)
    w = loop.read_wave(env)
    t = w["time"]
    t_end = float(t[-1])
    if status < 0:
        say(f"ngspice stopped by signal {-status} at {t_end * 1e6:.3f} us of {tstop * 1e6:.3f} us: "
            f"the figures below are of the part it reached")
    elif t_end < tstop - 1e-9:
        raise BenchError(f"the run ended at {t_end * 1e6:.3f} us, not {tstop * 1e6:.3f} us")

    # EDGES AND THE LOGIC'S TRACE
    t_ref = loop.rising(t, w["v(ref)"], half)
    t_fb = loop.rising(t, w["v(fb)"], half)
    t_ref = t_ref[(t_ref > t5 - 0.5 * loop.T_REF) & (t_ref < t_end - 0.5 * loop.T_REF)]
    if len(t_ref) < 3 or abs(t_ref[0] - t5) > 0.25 * loop.T_REF:
        raise BenchError("the run did not reach the reference edge after TRACK's first")
    gaps = loop.fb_ref_gaps(t_ref, t_fb)
    np.savetxt(env["dir"] / "loop_gaps.txt", gaps, header="t_ref_s fb_minus_ref_s")
    trace = loop.track_trace(log, edges)
    say("fb - ref at each reference edge, with the logic's late, gear, fine-1 and accumulator (fine-2 LSB) there")
    for r, g in gaps:
        rows = [row for row in trace if abs(row[0] + pre["ref_delay"] - r) < 1e-9]
        logic = ""
        if rows:
            _, acc, late, gear, f1 = rows[0]
            logic = f"  late {late} gear {gear} fine1 {f1} acc {acc / 2 ** FB_BITS:.4f}"
        say(f"edge {r * 1e9:9.3f} ns  fb - ref {g * 1e12:8.1f} ps{logic}")

    # FIGURES
    track = t_ref[t_ref > t_track - 1e-9]
    figure("start_error_ps", float(np.max(np.abs(gaps[:2, 1]))) * 1e12)
    figure("start_lag_ps", float(gaps[2, 1]) * 1e12)
    last = measure.edge_gaps(track[-max(loop.LOCK_WINDOW, WANDER_WINDOW):], t_fb, loop.T_REF)
    figure("lock_error_ps", measure.lock_error(last, loop.LOCK_WINDOW) * 1e12)
    figure("trend_ps_per_cycle", measure.trend(last, loop.LOCK_WINDOW) * 1e12)
    figure("wander_ps", measure.rms_error(last, WANDER_WINDOW) * 1e12)
    figure("lock_out", measure.level_at_end(t, w["v(lock)"], half, 2e-9))
    figure("lol_out", measure.level_at_end(t, w["v(lol)"], half, 2e-9))
    after = t > t_track
    rise = measure.first_time_above(t[after], w["v(lock)"][after], half)
    if math.isfinite(rise):
        figure("lock_rise_us", (rise - t_track) * 1e6)
    else:
        say(f"lock did not rise in {(t_end - t_track) * 1e6:.3f} us of TRACK")
    ring = loop.rising(t, w["v(xpll.osc)"], half)
    f_locked, spur = measure.spur_dbc(ring[ring > t_end - SPUR_WINDOW * loop.T_REF], loop.F_REF)
    figure("spur_dbc", spur)
    figure("f_locked_mhz", f_locked / 1e6)
    window = (t_end - loop.LOCK_WINDOW * loop.T_REF, t_end)
    figure("power_mw", measure.mean_between(t, -w["i(vdd)"], *window) * vdd * 1e3)
    figure("vp_minus_vrep_mv", measure.mean_between(t, w["v(vp)"] - w["v(vrep)"], *window) * 1e3)
    figure("track_time_us", (t_end - t_track) * 1e6)
    figure("sim_time_us", (pre["t_stop"] + t_end) * 1e6)
    return status == 0




def run(mode):
    wall0 = time.time()
    env = loop.environment()
    if mode == "full":
        complete = run_full(env, loop.loop_kit_cells(env))
        cost.print_figures()
        if not complete:
            raise BenchError("ngspice was stopped before the run's end")
        return
    # the pump's deck, which only the model's response needs, runs beside the start's search. The kit
    # cells' file is written once, before either starts: a second write could meet the pump's ngspice
    # reading it
    kit = loop.loop_kit_cells(env)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        pump_job = pool.submit(loop.measure_pump, env, kit)
        start = find_start(env, kit)
        run_step(env, start, pump_job)
    figure("sim_time_us", (start["pre"]["t_stop"] + start["tstop"]) * 1e6)
    cost.print_parts()
    figure("wall_min", (time.time() - wall0) / 60)
    figure("cpu_min", cost.minutes()[1])


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode not in ("loop", "full"):
        raise BenchError("usage: loop.py [loop|full]")
    # signoff starts this bench last and its chain of runs is the longest: its runs go first to a free
    # slot (bench/slots.py)
    os.environ.setdefault("RIDPLL_SLOT_PRIORITY", "2")
    run(mode)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dco_meas.DcoSimError, measure.MeasureError) as error:
        print(f"bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
