#!/usr/bin/env python3
"""ridpll's ten-cycle runs on transistors: benches `cycles` and `step`.

    python3 bench/cycles.py cycles   ten reference cycles started in lock
    python3 bench/cycles.py step     the same start with fb moved late by a phase step

Every analog block is on transistors (cells/ridpll_analog.sp in bench/loop.py's deck) and the logic
runs in d_cosim. The start is computed at the corner: the band that the logic's search places for 800 MHz and
the fine-1 count nearest it, from quick points (they place codes only), the pump code from the logic's own table for N = 32 and that
band (rtl/pump_trim_table.svh), vp at vrep with the ripple capacitor charged there (the operating
point, pump idle), and fine-2's position from a short run in BAND, the pre-roll, which also gives the
divider's first edge: the reference edges are placed on fb's. The fine steps that place fine-2, and
the K_vp of the step's model, come from the ring fit near 800 MHz (bench/ring_fit.py, precise points). The logic then enters TRACK as in lock
(bench/loop_top.sv with LOCKED: the gear at its bottom, lock high).

Figures (name = value):
  cycles  count_error     largest |ring periods in a feedback period - N| over the run
          spur_dbc        the ring's edge-time modulation at 25 MHz over the ten cycles, as one
                          sideband against the carrier
          power_mw        the IP's analog supply over the ten cycles
  step    correction_sign 1 when vp averages above vrep after the step and the accumulator has moved
                          toward a faster ring (fewer fine-2 loads), else 0
          model_error_pct largest gap between the transistors' and the loop model's fb - ref over the
                          cycles after the step, as a share of the step
  both    f_start_mhz, trim_code, sim_time_us, wall_s and the start's codes
Exit status is non-zero when a simulation fails or a figure can't be measured.
"""
import math
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import dco_meas  # noqa: E402
import loop  # noqa: E402
import loop_linear  # noqa: E402
import measure  # noqa: E402

N = loop.N_LOOP
F_T = N * loop.F_REF
T_REF = loop.T_REF
STEP = 200e-12            # the phase step of `step`: fb lags this much at the seventh reference edge
CYCLES = 10
FB_BITS = 12              # fraction bits of the accumulator (rtl/integ.sv FB)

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
    bracket it, the nearer) and the fine-1 count nearest 800 MHz in it, from quick points, which place
    codes only."""
    c, k, step1 = loop.search_band(env, F_T, vrep, "800")
    hdr, net, wd = env["header"], env["netlist"], str(env["dir"] / "codes")
    quick = lambda pts, name: dco_meas.measure_many(hdr, net, [dict(p, vp=vrep, fest=F_T) for p in pts], wd,
                                                    workers=2, name=name)
    mid1, mid2 = loop.F1 // 2 + 1, 3
    if c + 1 < 2 ** loop.M:
        fast, slow = quick([dict(coarse=c, f1=mid1, f2=mid2), dict(coarse=c + 1, f1=mid1, f2=mid2)], "middles")
        if F_T - slow["f_hz"] < fast["f_hz"] - F_T:
            c += 1
            ends = quick([dict(coarse=c, f1=0, f2=mid2), dict(coarse=c, f1=loop.F1, f2=mid2)], "span")
            ta, tb = 1 / ends[0]["f_hz"], 1 / ends[1]["f_hz"]
            step1 = (tb - ta) / loop.F1
            k = int(round(min(loop.F1 - 2, max(1, (1 / F_T - ta) / step1))))
    return c, k


def fine_position(k, f_band, td3, td2):
    """Fine-1 count and fine-2 position (integer and fraction) for N * f_ref from the pre-roll's ring."""
    q = 3 + (1 / F_T - 1 / f_band) / td3
    if q < 1 or q > 5:
        move = int(round((q - 3) * td3 / td2))
        k = min(loop.F1, max(0, k + move))
        q -= move * td2 / td3
    return k, min(5.999, max(0.0, q))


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


def run(mode):
    wall0 = time.time()
    env = loop.environment()
    kit = loop.loop_kit_cells(env)
    pump = loop.measure_pump(env, kit)
    vdd = env["vdd"]
    # The fine steps and K_vp from the ring fit near 800 MHz (precise points, shared within signoff's
    # run with the osc, model and settling benches). Quick points can't give the fine-2 step: a run
    # whose start took it from them slipped 150 ps early in its first three cycles.
    fit = loop.ring_at(env, F_T)
    vrep = fit["vrep"]
    dco = loop.dco_from_fit(fit, F_T)
    td2, td3, kvp = dco["td2"], dco["td3"], dco["kvp"]
    c, k = start_codes(env, vrep)
    trim = trim_code(N, c)
    tstep = 1 / F_T / 50

    # PRE-ROLL
    codes = dict(coarse=c, f1=k, f2q=3.0)
    f_band, fb_first, dco_start = loop.band_pre_roll(env, kit, codes, trim, tstep, "pre_roll")
    k1, q = fine_position(k, f_band, td3, td2)
    say(f"start: band {c}, fine-1 {k} -> {k1}, fine-2 position {q:.4f}, pump code {trim}; the ring ran "
        f"{f_band / 1e6:.3f} MHz in the pre-roll")
    figure("start_band", c)
    figure("start_fine1", k1)
    figure("start_fine2_position", q)
    figure("trim_code", trim)
    figure("f_preroll_mhz", f_band / 1e6)

    # MAIN RUN: the reference's edges 5 and 6 on fb's, TRACK as in lock; `step` moves edge 7 on earlier
    t5 = dco_start + (fb_first - dco_start) * f_band / F_T
    step = STEP if mode == "step" else 0.0
    edges = loop.ref_edges(t5, step)
    tstop = t5 + (CYCLES + 1.5) * T_REF
    vvp = loop.compile_logic(env, dict(coarse=c, f1=k1, f2q=q), trim, extra=(("LOCKED", 1), ("TRACE", 1)))
    log = loop.ngspice(loop.loop_deck(env, kit, vvp, edges, tstop, tstep), f"{mode}_main", env, timeout_min=60)
    w = loop.read_wave(env)
    t, half = w["time"], vdd / 2
    t_ref = loop.rising(t, w["v(ref)"], half)
    t_fb = loop.rising(t, w["v(fb)"], half)
    t_ring = loop.rising(t, w["v(xpll.osc)"], half)
    t_ref = t_ref[(t_ref > t5 - 0.5 * T_REF) & (t_ref < tstop - 2e-9)]
    gaps = loop.fb_ref_gaps(t_ref, t_fb)
    for r, g in gaps:
        say(f"edge {r * 1e9:9.3f} ns  fb - ref {g * 1e12:8.1f} ps")
    window = t > tstop - CYCLES * T_REF

    if mode == "cycles":
        fb_run = t_fb[t_fb > t5 - 0.5 * T_REF]
        counts = counts_per_period(t_ring, fb_run)
        if len(counts) < CYCLES - 1:
            raise BenchError(f"only {len(counts)} feedback periods in the run")
        say(f"ring periods in each feedback period: {counts}")
        figure("count_error", max(abs(n - N) for n in counts))
        ring = t_ring[t_ring > tstop - CYCLES * T_REF]
        index = np.arange(len(ring))
        fit = np.polyfit(index, ring, 1)
        wobble = ring - np.polyval(fit, index)
        f0 = 1.0 / fit[0]
        amp = loop.sinusoid_amplitude(ring, wobble, loop.F_REF)
        figure("spur_dbc", 20 * math.log10(max(math.pi * f0 * amp, 1e-12)))
        figure("power_mw", float(-np.mean(w["i(vdd)"][window]) * vdd) * 1e3)
        figure("f_locked_mhz", f0 / 1e6)
        figure("lock_error_ps", float(np.max(np.abs(gaps[:, 1]))) * 1e12)
    else:
        t_step = edges[7] - 0.5 * T_REF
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
        figure("vp_mean_mv", vp_mean * 1e3)
        figure("acc_moved_lsb", moved)
        figure("correction_sign", 1 if (vp_mean > 0 and moved < 0) else 0)
        # the loop model from the same start: the transistors' gaps from the step's edge on
        e_tr = gaps[gaps[:, 0] > t_step, 1]
        if len(e_tr) < 3:
            raise BenchError("too few reference edges after the step")
        p = loop.model_params(pump, {"kvp": kvp, "lsb2_hz": td3 * F_T ** 2})
        _, e_mod, _ = loop_linear.step_response(N, trim, p, step=e_tr[0], cycles=len(e_tr), nonlinear=True)
        e_mod = np.asarray(e_mod)[:len(e_tr)]
        say("model fb - ref: " + " ".join(f"{x * 1e12:.1f}" for x in e_mod))
        figure("model_error_pct", float(np.max(np.abs(e_tr - e_mod)) / STEP * 100))
        figure("kvp800_mhz_per_v", kvp / 1e6)
    figure("sim_time_us", tstop * 1e6)
    figure("wall_s", time.time() - wall0)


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
