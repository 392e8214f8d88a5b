#!/usr/bin/env python3
import math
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
import loop  # noqa: E402
import loop_linear  # noqa: E402
import measure  # noqa: E402
import ring_fit  # noqa: E402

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

# PRE-ROLL SCHEDULE
PRESET_SPACING = 2.5e-9               # reference period while the logic takes its presets, ring stopped
Q_LOW, Q_HIGH = 1.5, 4.5              # fine-2 positions of the segments, the same fraction in both
FIRST_DCLK = 20                       # dclk edges from the fifth reference edge to segment 1 (the swallow counter's first fb may take 62 ring cycles)
SEGMENT_DCLK = 5                      # dclk edges a segment after that
SEGMENTS = 4
SETTLE = 6e-9                         # left out of a segment's window after its codes change
RING_SETTLE = 30e-9                   # left out after the ring's start
KVP_OFFSET = 0.05                     # vp - vrep of the two K_vp points
KVP_GRID = 100                        # their time steps a period: the grid's bias cancels in K_vp

say, figure, BenchError = loop.say, loop.figure, loop.BenchError


def trim_code(n, band):
    """The pump code that the logic's table gives for N and the placed band."""
    text = (ROOT / "rtl" / "pump_trim_table.svh").read_text()
    for codes, row_n, hi, lo in re.findall(r"((?:6'd\d+,?\s*)+)//\s*N = (\d+), bands (\d+)\.\.(\d+)", text):
        if int(row_n) == n and int(lo) <= band <= int(hi):
            values = [int(v) for v in re.findall(r"6'd(\d+)", codes)]
            return values[int(hi) - band]
    raise BenchError(f"no trim code for N {n}, band {band} in rtl/pump_trim_table.svh")


def start_codes(env, vrep):
    """The band that the logic's band search places for 800 MHz (of the two bands whose fine middles
    bracket it, the nearer) and a fine-1 count near 800 MHz in it, from quick points, which place
    codes only: the ends of the coarse range, the bands near the target and the fine-1 span of the
    band taken, one ngspice session each. The count is one load above the quick points' own: they
    read the ring slower than the pre-roll does (at tt their line put 800 MHz at fine-1 41.4, the
    pre-roll near 42.5), and a count one below theirs left 800 MHz outside the counts it measures."""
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


def run(mode):
    wall0 = time.time()
    env = loop.environment()
    kit = loop.loop_kit_cells(env)
    vrep = ring_fit.vrep_at(env["header"], env["netlist"], str(env["dir"] / "vrep"))
    c, k = start_codes(env, vrep)
    trim = trim_code(N, c)
    say(f"quick points: band {c}, fine-1 about {k}, pump code {trim}")
    tstep = 1 / F_T / GRID

    kvp = kvp_at(env, c, k, int(Q_LOW), vrep)
    figure("kvp800_mhz_per_v", kvp / 1e6)

    # PRE-ROLL
    pre = pre_roll(env, kit, c, k, trim, tstep, kvp)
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
    step = STEP if mode == "step" else 0.0
    edges = loop.ref_edges(t5 - pre["ref_delay"], step, at=PUMP_LEAD + STEP_EDGE, spacing=PRESET_SPACING)
    t_track = t5 + PUMP_LEAD * T_REF
    tstop = t_track + (CYCLES + 1.5) * T_REF
    vvp = loop.compile_logic(env, dict(coarse=c, f1=k1, f2q=q), trim,
                             extra=(("LOCKED", 1), ("TRACE", 1), ("CLK_OUT", 1), ("PUMP_LEAD", PUMP_LEAD)))
    log = loop.ngspice(loop.loop_deck(env, kit, vvp, edges, tstop, tstep), f"{mode}_main", env, timeout_min=60)
    w = loop.read_wave(env)
    t, vdd = w["time"], env["vdd"]
    half = vdd / 2
    t_ref = loop.rising(t, w["v(ref)"], half)
    t_fb = loop.rising(t, w["v(fb)"], half)
    t_ring = loop.rising(t, w["v(xpll.osc)"], half)
    t_ref = t_ref[(t_ref > t5 - 0.5 * T_REF) & (t_ref < tstop - 2e-9)]
    everything = loop.fb_ref_gaps(t_ref, t_fb)
    for r, g in everything:
        say(f"edge {r * 1e9:9.3f} ns  fb - ref {g * 1e12:8.1f} ps{'  (TRACK)' if r > t_track - 1e-9 else ''}")
    gaps = everything[everything[:, 0] > t_track - 1e-9]
    if len(gaps) < CYCLES:
        raise BenchError(f"only {len(gaps)} reference edges in TRACK in the main run")
    figure("pump_on_error_ps", float(np.max(np.abs(everything[:PUMP_LEAD, 1]))) * 1e12)
    figure("start_error_ps", float(np.max(np.abs(gaps[:START_EDGES, 1]))) * 1e12)
    window = t > tstop - CYCLES * T_REF
    figure("vp_mean_mv", float(np.mean(w["v(vp)"][window] - w["v(vrep)"][window])) * 1e3)

    if mode == "cycles":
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
    else:
        t_step = edges[5 + PUMP_LEAD + STEP_EDGE] - 0.5 * T_REF
        after = t > t_step
        vp_mean = float(np.mean(w["v(vp)"][after] - w["v(vrep)"][after]))
        trace = accumulator_trace(log, edges)
        before = [a for ts, a, _ in trace if ts < t_step]
        later = [a for ts, a, _ in trace if ts > t_step]
        if not before or not later:
            raise BenchError("no accumulator trace around the step (loop_top TRACE)")
        moved = (later[-1] - before[-1]) / 2 ** FB_BITS
        lates = [lt for ts, _, lt in trace if ts > t_step]
        say(f"after the step: mean vp - vrep {vp_mean * 1e3:.2f} mV, accumulator moved {moved:+.5f} fine-2 LSB, "
            f"late {lates}")
        figure("vp_step_mean_mv", vp_mean * 1e3)
        figure("acc_moved_lsb", moved)
        figure("correction_sign", 1 if (vp_mean > 0 and moved < 0) else 0)

        # the loop model from the same state: in lock, fb lagging by the transistors' gap at the step
        pump = loop.measure_pump(env, kit)
        e_tr = gaps[gaps[:, 0] > t_step, 1]
        if len(e_tr) < 3:
            raise BenchError("too few reference edges after the step")
        p = loop.model_params(pump, {"kvp": kvp, "lsb2_hz": fine["step2"] * F_T ** 2})
        _, e_mod, _ = loop_linear.step_response(N, trim, p, step=e_tr[0], cycles=len(e_tr), nonlinear=True)
        e_mod = np.asarray(e_mod)[:len(e_tr)]
        say("model fb - ref: " + " ".join(f"{x * 1e12:.1f}" for x in e_mod))
        figure("model_error_pct", float(np.max(np.abs(e_tr - e_mod)) / STEP * 100))
    figure("sim_time_us", (pre["t_stop"] + tstop) * 1e6)
    figure("wall_min", (time.time() - wall0) / 60)
    figure("cpu_min", cost.minutes()[1])


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in ("cycles", "step"):
        raise BenchError("usage: cycles.py cycles|step")
    run(mode)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dco_meas.DcoSimError, measure.MeasureError) as error:
        print(f"bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
