#!/usr/bin/env python3
"""ridpll model bench (`model` in signoff/ridpll.toml): the blocks measured at the corner, the fitted loop
model, the crossings, the lock from reset and the settling run, in one script.

    python3 bench/model_bench.py model    everything below, as CI runs it
    python3 bench/model_bench.py settle   the blocks the settling run needs, and the settling run alone
                                          (bench/settle.toml, `make`)

It runs inside signoff's run folder ($SIGNOFF_DIR) with the corner's model header ($SIGNOFF_HEADER) and
the leaf cells ($SIGNOFF_NETLIST), and measures every point it uses there, every run. The pump, the ring's
fit near 800 MHz (bench/ring_fit.py fit_loop: two staircases of precise points at period/100 at once,
placed by one quick session) and the dividers' delays run at once; then the settling run, the crossings and the model's
runs in Icarus run side by side, since none waits on another.

Block measurements (schematic, this corner):
  pump   vrep, R, and the up/dn current of every pump code 8..63 (vp held at vrep)
  ring   the fit near 800 MHz: vp over vrep -100..+100 mV, the fine-2 step, the own steps of the
         fine-1 loads next to the target, the supply pushing and the next band's step; K_vp at other N
         by the f^2 law
  divider  the prescaler's and swallow counter's delays from the ring's edge to fb and dclk, fb's
         high time, and the counter's restart on div_en (div_restart, div_restart_periods), on
         transistors at 800 MHz
Model (model/loop_linear.py): the pump code for each N, the closed-loop -3 dB bandwidth and phase
margin over N = 16..32. lock_time_us: the longest time from reset's release to lock over N = 16..32,
each with the swallow counter's count started 0, 2, .. 30 ring cycles into its period at the release,
the logic (rtl/) in Icarus around the block models (model/run_start.py) with this corner's period law
and pump line (the fit with its point in the next slower band for the coarse step, the pump's
currents at codes 16 and 63), and the divider's restart only where the divider deck found it on
transistors; lock_phase_misses: how many of those 272 runs never raised lock. With the same row at
N = 32: supply_step_max_mv, the largest step on the ring's supply after lock that both signs ride
without a cycle slip or lol (a bisection of the loop model over 5..80 mV to 1 mV), and
prop_hold_fine1_steps, the frequency offset in fine-1 steps that the proportional path alone holds
with fb 300 ps off.
Crossings (ss and ff only, doc/crossings.md): the corner's header with the temperature, the supply or
the kit's res and cap files moved, in this bench's own decks. At each crossing the pump again, and
where the crossing moves what the ring sees, the ring's probe and K_vp at 800 MHz from the start and
five vp levels about that crossing's vrep with fine-2 at its top; then bandwidth and phase margin over
N = 16..32 with the logic's table code (rtl/pump_trim_table.svh) for each band that the band search
may place there on the crossing's period law. Figures NAME_bw_min_mhz, NAME_bw_max_mhz, NAME_pm_min_deg,
NAME_kvp_ratio (K_vp at the crossing over the corner's) and the pump's, each crossing's conditions on a
'#' line before them.
Settling run (N = 32, 800 MHz, bench/settle.sp): bench/loop_top.sv presets BAND (ring running, pump
off, vp at vrep) and then TRACK, which the integral path enters at the top of its gear; the ring
starts a fine-1 step or more slow and fb 300..500 ps behind ref where the pump starts. It runs 10 us,
or 20 us if the error's trend over the last 10 cycles is not flat or lock is low. Figures:
  lock_error_ps   largest |t_fb - t_ref| over the last 10 reference cycles
  settle_peak_error_ps   largest |t_fb - t_ref| from the edge where the pump starts to the end
  lock_out        1 if the lock output is high over the last 2 ns, else 0
  start_error_ps, start_freq_error_mhz   the phase and frequency error where the pump starts
  trend_ps_per_cycle, lock_rise_us, lol_out, f_end_mhz, vp_minus_vrep_mv
  wander_ps       rms of fb - ref over the last 32 cycles: deterministic wander of a noiseless run
                  (sigma-delta and bang-bang), never random jitter
  sim_time_us, wall_s, and the fitted block figures.
It prints wall_min and cpu_min (the bench's wall minutes, and the CPU minutes of it and its ngspice runs),
and before them each part's CPU minutes on '# cost:' lines.
Exit status is non-zero when a simulation fails or a figure can't be measured.
"""
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import cost  # noqa: E402
import dco_meas  # noqa: E402
import measure  # noqa: E402
import ring_fit  # noqa: E402
from ring_fit import VP_OFFSETS, ring_period_ns  # noqa: E402,F401
import crossing_loop  # noqa: E402
import loop_linear  # noqa: E402
import fit_table  # noqa: E402
import run_start  # noqa: E402
import trim_table  # noqa: E402

from loop_common import (F1, F2, F_REF, LOCK_WINDOW, M, N_LOOP, T_REF, T_RST, BenchError, comb_pwl,  # noqa: E402
                         compile_logic, environment, figure, fill, loop_kit_cells, measure_pump, model_params,
                         ngspice, ref_pwl, say)


# ------------------------------------------------------------------ DCO at this corner
# The ring points of each bench (bench/ring_fit.py fit_loop) at period/100 (ring_fit.LOOP_GRID). The
# same nine levels at tt read K_vp 39.30 / 41.16 / 41.74 MHz/V and the mean fine-1 step 5.85 / 6.15 /
# 6.10 ps at period/50 / 100 / 200, for 455 / 769 / 1192 CPU-seconds, one ngspice run each on a
# loaded machine. At period/50 the ring's period also scatters from one period to the next by up to
# 0.9 MHz rms on some levels (0.1 at period/100), which at ff read the fine-2 step 36 % low
# (doc/blocks/model.md, "Cost of the model and settling benches"). The model takes the pushing and
# the next band's step, the settling run the own steps of the fine-1 loads at k and k + 1: one fit
# serves both.
FIT = dict(fine1=(1, 2), supply=True, band_step=True, grid=ring_fit.LOOP_GRID)


def ring_at(env, f_target):
    """The ring fitted near f_target at this corner (bench/ring_fit.py), at vp about the vrep of the
    bias and pump's operating point, measured here."""
    vrep = ring_fit.vrep_at(env["header"], env["netlist"], str(env["dir"] / "vrep"))
    return ring_fit.fit_loop(env["header"], env["netlist"], str(env["dir"] / "ring_fit"), env["vdd"], vrep,
                             f_target, log=say, **FIT)


def dco_from_fit(fit, f_target):
    """The figures the model takes from the fit: code, K_vp, the fine steps. The fit's
    centre lies within a fine-1 step or two of f_target, and K_vp is carried there by the f^2 law that
    the model applies over N."""
    return {"coarse": fit["coarse"], "f1": fit["k"], "f2": 3, "f_hz": fit["f_centre"], "i_a": fit["i_centre"],
            "kvp": fit["kvp"] * (f_target / fit["f_centre"]) ** 2,
            "lsb2_hz": fit["step2_ns"] * 1e-9 * f_target ** 2, "td2": fit["step1_ns"] * 1e-9,
            "td3": fit["step2_ns"] * 1e-9}


def run_model(env, pump, dco800):
    """Trim, bandwidth and margin over N = 16..32 with K_vp measured at 800 MHz and carried to the
    other N by the f^2 law of a delay load: the osc bench finds K_vp / f^2 within 8 % over its bands
    at every corner, and two-point fits at 400 and 800 MHz gave exponents of 1.86..1.90, so the law
    reads K_vp at 400 MHz up to 9 % low and the bandwidth at N = 16 low by as much."""
    p = model_params(pump, dco800)
    p["kvp800"], p["kvp_exp"] = dco800["kvp"], 2.0
    bws, pms = [], []
    for n in range(16, 33):
        code, figs, ok = loop_linear.trim(n, p)
        bws.append(figs["bw_MHz"] * 1e6)
        pms.append(figs["pm_deg"])
        say(f"model N {n}: code {code} f_c {figs['fc_MHz']:.3f} MHz bw {figs['bw_MHz']:.3f} MHz pm {figs['pm_deg']:.1f} deg ok {ok}")
    figure("bw_min_mhz", min(bws) / 1e6)
    figure("bw_max_mhz", max(bws) / 1e6)
    figure("pm_min_deg", min(pms))
    figure("kvp400_mhz_per_v", dco800["kvp"] / 4 / 1e6)
    return p


def corner_row(env, pump, fit):
    """The period law and pump line of model/corner_fits.csv, from this corner's own points: the fit
    near 800 MHz (period, fine-1 and fine-2 steps, K_vp and pushing, brought to 800 MHz by the f^2
    law), the coarse step from the fit's point at the same fine codes in the next band, and the pump's
    currents at codes 16 and 63."""
    f_t = N_LOOP * F_REF
    c, k = fit["coarse"], fit["k"]
    f0 = fit["f_centre"]
    td1 = abs(1 / fit["other_band_hz"] - 1 / f0)
    dco = dco_from_fit(fit, f_t)
    td2, td3 = dco["td2"], dco["td3"]
    t0 = 1 / f0 - c * td1 - k * td2 - 3 * td3
    to_800 = (f_t / f0) ** 2
    osc = {"vrep_v": fit["vrep"], "f800_mhz": f0 / 1e6, "code800_coarse": c, "code800_f1": k, "code800_f2": 3,
           "coarse_step_800_mhz": td1 * f0 ** 2 / 1e6, "fine1_step_800_mhz": td2 * f0 ** 2 / 1e6,
           "fine2_step_800_mhz": td3 * f0 ** 2 / 1e6, "kvp_800_mhz_per_v": fit["kvp"] * to_800 / 1e6,
           "pushing_800_mhz_per_v": fit["pushing"] * to_800 / 1e6,
           "fmax_mhz": 1e-6 / t0, "fmin_mhz": 1e-6 / (t0 + (2 ** M - 1) * td1 + F1 * td2 + F2 * td3)}
    model = {"r_eff_kohm": pump["r_eff"] / 1e3, "cr_ff": pump["cr"] * 1e15,
             "icp16_ua": 0.5 * (pump["up"][16] + pump["dn"][16]) * 1e6,
             "icp63_ua": 0.5 * (pump["up"][63] + pump["dn"][63]) * 1e6}
    return fit_table.row(env["corner"], osc, model)


def lock_times(env, pump, fit, restart):
    """Lock from reset's release over N = 16..32 with the swallow counter's count started at each of
    run_start.PHASES ring cycles into its period at the release: the logic (rtl/) in Icarus around the
    block models (model/run_start.py) with this corner's row, and the divider's restart as the
    divider deck found it on transistors."""
    row = corner_row(env, pump, fit)
    say("corner row: " + " ".join(f"{k} {row[k]:.6g}" for k in fit_table.COLUMNS[1:]))
    image = run_start.build(str(env["dir"]))
    cpu0 = cost.minutes()[1]
    phases, ns = run_start.PHASES, range(16, 33)
    times = run_start.lock_over_phases(row, ns, phases, image, restart=restart,
                                       workers=max(1, min(4, (os.cpu_count() or 2) // 2)))
    by_n, misses, worst = run_start.phase_summary(times, ns, phases)
    for n, (shortest, longest, failed) in by_n.items():
        say(f"model N {n}: lock from reset {shortest:.2f}..{longest:.2f} us over {len(phases)} start phases"
            + (f", no lock within {run_start.LIMIT_US:.0f} us from phases {failed}" if failed else ""))
    say(f"model: {len(times)} runs from reset in Icarus ({'with' if restart else 'without'} the divider's "
        f"restart), {(cost.minutes()[1] - cpu0) * 60:.1f} CPU-s")
    figure("coarse_step_800_mhz", row["coarse_step_800_mhz"])
    figure("lock_phase_misses", misses)
    figure("lock_time_us", worst)
    supply_step_max(row, image)
    prop_hold(row)


def supply_step_max(row, image):
    """The largest supply step after lock at N = 32 that the loop model rides at this corner's row."""
    runs, cpu0 = [], cost.minutes()[1]

    def rides(mv):
        ok = run_start.rides_supply_step(row, mv, image=image)
        runs.append(mv)
        say(f"model supply step {mv:+.2f} mV: {'rides' if ok else 'slips or raises lol'}")
        return ok

    largest = run_start.largest_step(rides)
    say(f"model: {len(runs)} supply-step runs in Icarus, {(cost.minutes()[1] - cpu0) * 60:.1f} CPU-s")
    figure("supply_step_max_mv", largest)


def prop_hold(row, err=300e-12):
    """The frequency offset, in fine-1 steps at 800 MHz, that the proportional path holds with fb err
    off at N = 32, at the pump code that the trim gives this corner's row there."""
    p = trim_table.loop_params(row)
    code, _, _ = loop_linear.trim(N_LOOP, p)
    hold = loop_linear.prop_hold_hz(N_LOOP, code, p, err=err)
    say(f"model: at code {code} the proportional path holds {hold / 1e6:.3f} MHz with fb {err * 1e12:.0f} ps off")
    figure("prop_hold_fine1_steps", hold / (row["fine1_step_800_mhz"] * 1e6))


# ------------------------------------------------------------------ the corner's crossings
# The crossings of doc/crossings.md that a corner reaches by moving its temperature, supply or res and
# cap, and nothing else: ss cold and ss with res and cap low, ff hot at the low supply and ff with res
# and cap high. Each is run in this bench's own decks on the corner's header with those lines changed.
CROSSINGS = {"ss": (("ss_cold", dict(temp=-40)), ("ss_rc_low", dict(rescap="low"))),
             "ff": (("ff_hot", dict(vdd=1.71, temp=125)), ("ff_rc_high", dict(rescap="high")))}


def crossing_header(env, name, temp=None, vdd=None, rescap=None):
    """The corner's header with a crossing's temperature, supply, or the kit's res and cap files of
    the other end in place of the corner's, written to the crossing's folder. Returns its path and
    the conditions it states, as text."""
    try:
        text = blocks.moved_header(pathlib.Path(env["header"]).read_text(), temp=temp, vdd=vdd, rescap=rescap)
    except ValueError as error:
        raise BenchError(f"{env['header']}: {error}, so {name} can't be set")
    folder = (env["dir"] / name).resolve()
    folder.mkdir(exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f"* {name}: the corner's header with its conditions moved\n" + text)
    return path, header_state(text)


def header_state(text):
    """Process, supply, temperature and res and cap that a header sets, as text."""
    found = {}
    for key, pattern in (("process", r"parameters_fet_(\w+?)\.spice"), ("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"),
                         ("temp", r"^\.temp\s+(\S+)"), ("res", r"parameters_res_(\w+?)\.spice"),
                         ("cap", r"parameters_cap_(\w+?)\.spice")):
        m = re.search(pattern, text, re.M)
        if not m:
            raise BenchError(f"the header sets no {key}")
        found[key] = m.group(1)
    rc = (f"res and cap {found['res']}" if found["res"] == found["cap"]
          else f"res {found['res']}, cap {found['cap']}")
    return f"{found['process']}, {float(found['vdd']):.2f} V, {float(found['temp']):g} C, {rc}"


def ring_holds_rc(env):
    """True when a cell of the ring holds a resistor or capacitor device of the kit."""
    folder = env["dir"] / "ring_cells"
    folder.mkdir(exist_ok=True)
    cells = dco_meas.ring_cells(env["netlist"], str(folder), dco_meas._ring_roots())
    return bool(re.search(r"sky130_fd_pr__(res|cap)_", pathlib.Path(cells).read_text(), re.I))


def period_law(f_hz, coarse, f1, td1_s, td2_s, td3_s):
    """The ring's period law through one point (coarse, f1, fine-2 3) in model/corner_fits.csv's
    columns (fit_table.period_law), in ps."""
    return fit_table.period_law(1e12 / f_hz, (coarse, f1, 3), (td1_s * 1e12, td2_s * 1e12, td3_s * 1e12))


def corner_law(fit):
    """The period law of the corner's own fit: its coarse step from the next band's point."""
    f0 = fit["f_centre"]
    return period_law(f0, fit["coarse"], fit["k"], abs(1 / fit["other_band_hz"] - 1 / f0),
                      fit["step1_ns"] * 1e-9, fit["step2_ns"] * 1e-9)


def crossing_ring(env, f_target):
    """K_vp, the fine-2 step and the period law at a crossing: the corner fit's probe and its start and
    five vp levels about this crossing's vrep, with fine-2 at its top (ring_fit.fit_loop without
    fine-1 levels, supply or band step). The coarse step comes from the probe's bands at fine-1 mid,
    the fine-1 step from its span band."""
    vrep = ring_fit.vrep_at(str(env["header"]), env["netlist"], str(env["dir"] / "vrep"))
    fit = ring_fit.fit_loop(str(env["header"]), env["netlist"], str(env["dir"] / "ring_fit"), env["vdd"], vrep,
                            f_target, fine1=(), supply=False, band_step=False, grid=ring_fit.LOOP_GRID, log=say)
    mids = fit["law"]["mid_ns"]
    c, b = fit["coarse"], ring_fit.other_band(fit["coarse"])
    td1 = abs(mids[b] - mids[c]) if b < len(mids) else mids[-1] - mids[-2]
    fit["period_law"] = period_law(fit["f_centre"], c, fit["k"], td1 * 1e-9, fit["step1_ns"] * 1e-9,
                                   fit["step2_ns"] * 1e-9)
    return fit


def placed_bands(law, n):
    """The bands that the logic's band search may place at N on this period law (trim_table.placed)."""
    bands = trim_table.placed(law, n, 2 ** M, F1)
    if not bands:
        raise BenchError(f"no band reaches N {n} on the period law {law}: a calibration fail")
    return bands


def run_crossings(env, kit, fit, dco800):
    """At each crossing of this corner: the pump (its codes' currents, R and Cr), and the ring where
    the crossing moves what the ring sees; then bandwidth and phase margin over N = 16..32 with the
    logic's table code for the band placed there, and K_vp at 800 MHz against the corner's."""
    crossings = CROSSINGS.get(env["corner"])
    if not crossings:
        return
    f_t = N_LOOP * F_REF
    rc_in_ring = ring_holds_rc(env)
    for name, moved in crossings:
        header, state = crossing_header(env, name, **moved)
        cross = dict(env, header=str(header), vdd=dco_meas.header_vdd(str(header)), dir=header.parent)
        own_ring = "temp" in moved or "vdd" in moved or rc_in_ring
        print(f"# {name}: {state}, set in this bench's own decks ({header.relative_to(env['dir'].resolve())}); "
              f"{'pump and ring measured there' if own_ring else 'pump measured there, the ring is the corner fit (it holds no resistor or capacitor)'}",
              flush=True)
        pump = measure_pump(cross, kit)
        icp63 = 0.5 * (pump["up"][63] + pump["dn"][63])
        figure(f"{name}_vrep_v", pump["vrep"])
        figure(f"{name}_r_eff_kohm", pump["r_eff"] / 1e3)
        figure(f"{name}_cr_ff", pump["cr"] * 1e15)
        figure(f"{name}_icp16_ua", pump["up"][16] * 1e6)
        figure(f"{name}_icp63_ua", pump["up"][63] * 1e6)
        figure(f"{name}_icp63_r_v", icp63 * pump["r_eff"])
        if own_ring:
            ring = crossing_ring(cross, f_t)
            law = ring["period_law"]
            dco = dco_from_fit(ring, f_t)
            figure(f"{name}_band800", ring["coarse"])
            figure(f"{name}_kvp800_mhz_per_v", dco["kvp"] / 1e6)
            try:
                figure(f"{name}_kvp_ratio", crossing_loop.kvp_ratio(dco["kvp"], dco800["kvp"]))
            except ValueError as error:
                raise BenchError(f"{name}: {error}")
        else:
            law, dco = corner_law(fit), dco800
        p = model_params(pump, dco)
        p["kvp_exp"] = 2.0
        try:
            rows = crossing_loop.over_n(p, lambda n: placed_bands(law, n), trim_table.table_code)
            worst = crossing_loop.worst(rows)
        except (ValueError, trim_table.TrimError) as error:
            raise BenchError(f"{name}: {error}")
        for r in rows:
            say(f"{name} N {r['N']}: band {r['band']} code {r['code']} f_c {r['fc_MHz']:.3f} MHz "
                f"bw {r['bw_MHz']:.3f} MHz pm {r['pm_deg']:.1f} deg")
        for key, value in worst.items():
            figure(f"{name}_{key}", value)


# ------------------------------------------------------------------ the settling run
SETTLE_LAG = 400e-12       # fb behind ref at the edge where the pump closes the loop
SETTLE_T0 = 20e-9          # first reference edge; they come every T_REF from here
SETTLE_TRACK_EDGE = 6      # the reference edge (from 0) at which pump_en rises (loop_top's presets)
SETTLE_DCO_EDGE = 3        # the reference edge at which dco_en rises
SETTLE_FLAT = 10e-12       # s a cycle: flat when the trend moves the error under a third of 300 ps in 10 cycles
SETTLE_RUNS_US = (10.0, 20.0)   # simulated lengths tried in turn until the error is flat and lock high
# The logic sees dclk at the first time point past its edge (adc_bridge), so the largest step is its
# latency: at 2 ns the loop did not settle (tt, 4 us), at 1 ns it does.
SETTLE_TMAX = "1n"


RUN_AT = 12.3             # ring periods from the divider deck's start to run's rise
RESTART_MAX = 5.0         # ring periods from run's rise to fb's first: 2 to an edge of p, one more
                          # at a set-up miss, and the dividers' delay


def divider_delays(env, kit, f_ring):
    """Delay from the ring's rising edge to fb's and to dclk's, modulo the ring period, fb's high time
    as a fraction of its period, at N = 32, and the swallow counter's restart: with run low fb stays
    low, and from run's rise it comes within RESTART_MAX ring periods with a first period of N."""
    per = 1.0 / f_ring
    wave = env["dir"] / "divider.txt"
    t_run = RUN_AT * per
    deck = fill(ROOT / "bench" / "settle_divider.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "KIT_CELLS": kit,
        "HALF": f"{0.5 * per - 60e-12:.6e}", "PERIOD": f"{per:.6e}",
        "TRUN": f"{t_run:.6e}", "TRUN_END": f"{t_run + 60e-12:.6e}",
        "TSTEP": f"{per / 40:.4e}", "TSTOP": f"{t_run + 4.3 * N_LOOP * per:.4e}", "WAVE": wave})
    ngspice(deck, "divider", env, timeout_min=20)
    w = measure.read_columns(wave, ["v(osc)", "v(fb)", "v(dclk)", "v(run)"])
    half = env["vdd"] / 2
    to, _ = measure.crossings(w["time"], w["v(osc)"], half)
    rises = measure.crossings(w["time"], w["v(fb)"], half)[0]
    t_go = measure.crossings(w["time"], w["v(run)"], half)[0]
    if len(t_go) != 1:
        raise BenchError(f"run crossed half the supply {len(t_go)} times, not once")

    # the restart: nothing while run is low (once 8 ring periods have passed, which the hold needs from
    # whatever state the operating point left), then fb's first rise and its first period
    low = measure.mean_between(w["time"], w["v(fb)"], 8 * per, t_go[0]) < 0.1 * half
    held, first, first_period, restart = restart_figures(rises, t_go[0], per, N_LOOP, 8 * per, low)
    say(f"divider restart: fb {'low' if held else 'not held low'} while run is low, first rise {first:.2f} ring "
        f"periods after run's, first period {first_period:.2f}")
    figure("div_restart", 1 if restart else 0)
    figure("div_restart_periods", first)

    settled = t_go[0] + 2.1 * N_LOOP * per
    out = {"restart": restart}
    for name in ("fb", "dclk"):
        te, _ = measure.crossings(w["time"], w[f"v({name})"], half)
        te = te[te > settled]
        if len(te) < 1:
            raise BenchError(f"the divider gave no {name} edge")
        d = [(e - to[to < e][-1]) for e in te]
        out[name] = float(np.mean(d))
    count = rises[rises > settled]
    if len(count) < 2:
        raise BenchError("the divider gave fewer than two fb edges to count")
    if abs((count[1] - count[0]) / per - N_LOOP) > 0.5:
        raise BenchError(f"the divider counts {(count[1] - count[0]) / per:.2f} ring periods, not {N_LOOP}")

    falls, _ = measure.crossings(w["time"], w["v(fb)"], half, edge="fall")
    out["fb_duty"] = high_fraction(count, falls)
    return out


def restart_figures(rises, t_run, per, n, t_from, low):
    """The swallow counter's restart from fb's rising edges: held (no rise from t_from to run's rise
    at t_run, and low, fb's level there, true), fb's first rise after t_run in ring periods per, its
    first period in ring periods, and whether the restart is right: held, the first rise within
    RESTART_MAX ring periods and the first period N (n) within half a period."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)) or not per > 0 or not t_from < t_run:
        raise BenchError("the restart's edges or times are not numbers in order")
    after = rises[rises > t_run]
    if len(after) < 2:
        raise BenchError("the divider gave fewer than two fb edges after run's rise")
    held = bool(low) and not np.any((rises > t_from) & (rises < t_run))
    first = float((after[0] - t_run) / per)
    first_period = float((after[1] - after[0]) / per)
    return held, first, first_period, held and 0.0 < first <= RESTART_MAX and abs(first_period - n) < 0.5


def high_fraction(rises, falls):
    """Mean high time over the mean period, pairing each fall with the rise just before it."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if len(rises) < 2:
        raise BenchError(f"{len(rises)} rising edges, two needed for a period")
    highs = [f - rises[rises < f][-1] for f in falls if np.any(rises < f)]
    if not highs:
        raise BenchError("no falling edge after a rising edge")
    duty = float(np.mean(highs) / np.mean(np.diff(rises)))
    if not 0.0 < duty < 1.0:
        raise BenchError(f"high for {duty:.3f} of the period")
    return duty


def ring_model_text(fit, d_fb, fb_duty, vdd, n):
    f1_pins = [f"f1_{i}" for i in range(F1)]
    f2_pins = [f"f2_{i}" for i in range(F2)]
    wrap = lambda words: "\n+ ".join(" ".join(words[i:i + 16]) for i in range(0, len(words), 16))
    f1_terms = "\n+ ".join(f"+ {s:.6e} * v({p}, vss) / {vdd}" for p, s in zip(f1_pins, fit["steps_ns"]))
    f2_terms = "\n+ ".join(f"+ {fit['step2_ns']:.6e} * v({p}, vss) / {vdd}" for p in f2_pins)
    fnom = n * F_REF

    # tanh edges of about 30 ps at the divided outputs; fb's window cos(x - pi duty) > cos(pi duty)
    # has slope sin(pi duty) at its edges, so its gain is divided by that
    centre = math.pi * fb_duty
    return fill(ROOT / "model" / "ring_model.sp", {
        "F1_PINS": wrap(f1_pins), "F2_PINS": wrap(f2_pins), "T_BASE": f"{fit['t_base_ns']:.9e}",
        "F1_TERMS": f1_terms, "F2_TERMS": f2_terms,
        "K1": f"{fit['k1'] / 1e9:.6e}", "K2": f"{fit['k2'] / 1e9:.6e}", "VREP": f"{fit['vrep']:.6f}",
        "XFIT": f"{max(abs(d) for d in VP_OFFSETS):.4f}",
        "S_HI": f"{max(0.0, fit['k1'] + 2 * fit['k2'] * max(VP_OFFSETS)) / 1e9:.6e}",
        "S_LO": f"{max(0.0, fit['k1'] + 2 * fit['k2'] * min(VP_OFFSETS)) / 1e9:.6e}",
        "VDD0": f"{vdd}", "FNOM": f"{fnom / 1e9:.9f}",
        "FNOM_HZ": f"{fnom:.6e}", "DIV_DELAY": f"{d_fb:.6e}", "N": n,
        "FB_CENTRE": f"{centre:.9f}", "FB_LEVEL": f"{math.cos(centre):.9f}",
        "SHARP_FB": f"{2.2 * n / (2 * math.pi * fnom * 30e-12) / math.sin(centre):.1f}",
        "SHARP_DCLK": f"{2.2 * 4 / (2 * math.pi * fnom * 30e-12):.1f}"})


def cosim_nets():
    """d_cosim's output nets in order (loop_top.sv: each port top bit first) and the deck's names."""
    sel = [f"sel{i}" for i in range(M)]
    f1 = [f"f1_{i}" for i in range(F1)]
    f2 = [f"f2_{i}" for i in range(F2)]
    trim = [f"trim{i}" for i in range(6)]
    pc = [f"P{i}" for i in range(5)]
    pd = [f"pdiv{i}" for i in range(3)]
    f1_nodes = f1[::-1] if F1 > 32 else ["f1h_unused"] + f1[::-1]
    outs = sel[::-1] + f1_nodes + f2[::-1] + trim[::-1] + ["pump_en", "dco_en", "div_en"] + pc[::-1] + ["S"] + \
        pd[::-1] + ["oen", "lock", "lol", "cal_fail"]
    return outs, ["d_" + n for n in outs]


def settle_deck(env, kit, vvp, ring_file, ph0, tstop, wave):
    vdd = env["vdd"]
    outs, douts = cosim_nets()
    edges = [SETTLE_T0 + j * T_REF for j in range(int(tstop / T_REF) + 2)]
    wrap = lambda words: "\n+ ".join(" ".join(words[i:i + 16]) for i in range(0, len(words), 16))
    deck = fill(ROOT / "bench" / "settle.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "KIT_CELLS": kit, "RING_MODEL": ring_file,
        "T_RST": f"{T_RST:.3e}", "T_RST_END": f"{T_RST + 0.1e-9:.4e}", "REF_PWL": ref_pwl(edges, vdd, tstop),
        "BRK_PWL": comb_pwl(edges, tstop),
        "VHALF": f"{vdd / 2:.4f}", "VDD": f"{vdd:.4f}", "VVP": pathlib.Path(vvp).name,
        "DIGITAL_OUTS": " ".join(douts), "ANALOG_OUTS": " ".join(outs),
        "F1_NETS": wrap([f"f1_{i}" for i in range(F1)]), "F2_NETS": wrap([f"f2_{i}" for i in range(F2)]),
        "TSTEP": "20p", "TSTOP": f"{tstop:.4e}", "TMAX": SETTLE_TMAX, "WAVE": wave, "PH0": f"{ph0:.9f}"})
    return deck


def settle_run(env, kit, vvp, ring_file, ph0, tstop, name):
    wave = env["dir"] / f"{name}.txt"
    deck = settle_deck(env, kit, vvp, ring_file, ph0, tstop, wave)
    ngspice(deck, name, env, timeout_min=40)
    return measure.read_columns(wave, ["v(ref)", "v(fb)", "v(vp)", "v(vrep)", "v(lock)", "v(lol)",
                                       "v(xring.freq)", "v(xring.ph)"])


def run_settle(env, kit, pump, fit, delays):
    """The settling run from the corner's pump, ring fit and divider delays."""
    wall0 = time.time()
    vdd = env["vdd"]
    f_t = N_LOOP * F_REF
    local = fit["step1_ns"]
    figure("kvp_fit_mhz_per_v", fit["kvp"] / 1e6)
    figure("kvp800_curvature_mhz_per_v2", fit["k2"] / 1e6)
    figure("fine1_step_ps", local * 1e3)
    figure("fine2_step_ps", fit["step2_ns"] * 1e3)
    figure("fine2_span_fine1_steps", F2 * fit["step2_ns"] / local)
    figure("dco_power_mw", fit["i_centre"] * vdd * 1e3)
    figure("div_fb_delay_ps", delays["fb"] * 1e12)
    figure("div_dclk_delay_ps", delays["dclk"] * 1e12)
    figure("div_fb_duty", delays["fb_duty"])
    p = model_params(pump, {"kvp": fit["kvp"], "lsb2_hz": fit["step2_ns"] * 1e-9 * f_t ** 2})
    code, figs, ok = loop_linear.trim(N_LOOP, p)
    figure("pump_code", code)
    # the fine-1 count nearest the target with fine-2 at its middle, and the start one fine-1 step
    # or more slower, as an acquisition that ended a step off would leave it
    f_of = lambda f1: 1e9 / ring_period_ns(fit, f1, 3)
    k_near = min(range(F1 + 1), key=lambda j: abs(f_of(j) - f_t))
    step1 = f_of(k_near) - f_of(k_near + 1)
    k_start = next(j for j in range(k_near + 1, F1 + 1) if f_t - f_of(j) >= step1)
    f_start = f_of(k_start)
    say(f"settle: band {fit['coarse']}, fine1 {k_near} nearest {f_t / 1e6:.0f} MHz ({f_of(k_near) / 1e6:.3f}), "
        f"start at fine1 {k_start} ({f_start / 1e6:.3f} MHz), pump code {code} (model f_c {figs['fc_MHz']:.3f} MHz, "
        f"bw {figs['bw_MHz']:.3f} MHz, pm {figs['pm_deg']:.1f} deg)")
    figure("start_freq_error_mhz", (f_start - f_t) / 1e6)
    ring_file = env["dir"] / "ring_model_fitted.sp"
    ring_file.write_text(ring_model_text(fit, delays["fb"], delays["fb_duty"], vdd, N_LOOP))
    vvp = compile_logic(env, dict(coarse=fit["coarse"], f1=k_start, f2q=3.0), code)
    # phase at the start: the ring runs from dco_en's edge; put fb SETTLE_LAG behind the reference
    # edge at which the pump starts, then correct by what a short run shows
    t_en = SETTLE_T0 + SETTLE_DCO_EDGE * T_REF + 0.13e-9
    t_track = SETTLE_T0 + SETTLE_TRACK_EDGE * T_REF
    phase_at = lambda ph0, t: ph0 + f_start * (t - t_en) - f_t * delays["fb"]
    ph0 = -phase_at(0.0, t_track + SETTLE_LAG) % N_LOOP
    for attempt in range(3):
        w = settle_run(env, kit, vvp, ring_file, ph0, t_track + 2e-9, f"settle_pre{attempt}")
        tr, _ = measure.crossings(w["time"], w["v(ref)"], vdd / 2)
        tf, _ = measure.crossings(w["time"], w["v(fb)"], vdd / 2)
        gap = measure.edge_gaps(tr[-1:], tf, T_REF)[0, 1]
        say(f"settle: start run {attempt}: fb - ref {gap * 1e12:.1f} ps at the edge where the pump starts")
        if abs(gap - SETTLE_LAG) < 10e-12:
            break
        ph0 = (ph0 + (gap - SETTLE_LAG) * f_start) % N_LOOP
    figure("start_error_ps", gap * 1e12)
    for run, length in enumerate(SETTLE_RUNS_US):
        tstop = t_track + length * 1e-6
        w = settle_run(env, kit, vvp, ring_file, ph0, tstop, f"settle_main{run}")
        t = w["time"]
        tr, _ = measure.crossings(t, w["v(ref)"], vdd / 2)
        tf, _ = measure.crossings(t, w["v(fb)"], vdd / 2)
        tr = tr[(tr > t_track - 0.5 * T_REF) & (tr < tstop - 2e-9)]
        gaps = measure.edge_gaps(tr, tf, T_REF)
        lock_out = measure.level_at_end(t, w["v(lock)"], vdd / 2, 2e-9)
        drift = measure.trend(gaps, LOCK_WINDOW)
        if lock_out and abs(drift) <= SETTLE_FLAT:
            break
        say(f"settle: after {length} us lock {lock_out}, trend {drift * 1e12:.2f} ps a cycle: longer run")
    np.savetxt(env["dir"] / "settle_gaps.txt", gaps, header="t_ref_s fb_minus_ref_s")
    for r, g in gaps[::max(1, len(gaps) // 40)]:
        say(f"edge {r * 1e9:9.3f} ns  fb - ref {g * 1e12:8.1f} ps")
    figure("lock_error_ps", measure.lock_error(gaps, LOCK_WINDOW) * 1e12)
    figure("settle_peak_error_ps", measure.lock_error(gaps, len(gaps)) * 1e12)
    figure("lock_out", lock_out)
    figure("trend_ps_per_cycle", drift * 1e12)
    rise = measure.first_time_above(t, w["v(lock)"], vdd / 2)
    figure("lock_rise_us", (rise - t_track) * 1e6 if math.isfinite(rise) else -1)
    figure("lol_out", 1 if w["v(lol)"][-1] > vdd / 2 else 0)
    figure("wander_ps", float(np.sqrt(np.mean(gaps[-32:, 1] ** 2))) * 1e12)
    sel = t > tstop - LOCK_WINDOW * T_REF
    figure("f_end_mhz", float(np.mean(w["v(xring.freq)"][sel])) * 1e3)
    figure("vp_minus_vrep_mv", float(np.mean(w["v(vp)"][sel] - w["v(vrep)"][sel])) * 1e3)
    figure("sim_time_us", tstop * 1e6)
    figure("settle_wall_min", (time.time() - wall0) / 60)


def run(env, mode):
    """The pump, the ring fit and the dividers at once; then the settling run beside the crossings and
    the model's runs in Icarus (mode model), or alone (mode settle)."""
    kit = loop_kit_cells(env)
    f_t = N_LOOP * F_REF
    with ThreadPoolExecutor(3) as pool:
        pump_job = pool.submit(measure_pump, env, kit)
        fit_job = pool.submit(ring_at, env, f_t)
        divider_job = pool.submit(divider_delays, env, kit, f_t)
        pump, fit, delays = pump_job.result(), fit_job.result(), divider_job.result()
    say(f"pump: vrep {pump['vrep']:.4f} V, R {pump['r'] / 1e3:.1f} kOhm, Icp(16) {pump['up'][16] * 1e6:.1f}/"
        f"{pump['dn'][16] * 1e6:.1f} uA, Icp(63) {pump['up'][63] * 1e6:.1f}/{pump['dn'][63] * 1e6:.1f} uA")
    figure("vrep_v", pump["vrep"])
    figure("r_kohm", pump["r"] / 1e3)
    figure("r_eff_kohm", pump["r_eff"] / 1e3)
    figure("cr_ff", pump["cr"] * 1e15)
    figure("icp8_ua", pump["up"][8] * 1e6)
    figure("icp16_ua", pump["up"][16] * 1e6)
    figure("icp63_ua", pump["up"][63] * 1e6)
    if mode == "settle":
        run_settle(env, kit, pump, fit, delays)
        return
    dco800 = dco_from_fit(fit, f_t)
    say(f"dco at {dco800['f_hz'] / 1e6:.2f} MHz: coarse {dco800['coarse']} fine1 {dco800['f1']} fine2 {dco800['f2']}")
    figure("kvp800_mhz_per_v", dco800["kvp"] / 1e6)
    figure("lsb2_800_mhz", dco800["lsb2_hz"] / 1e6)
    run_model(env, pump, dco800)
    with ThreadPoolExecutor(3) as pool:
        jobs = [pool.submit(run_settle, env, kit, pump, fit, delays),
                pool.submit(run_crossings, env, kit, fit, dco800),
                pool.submit(lock_times, env, pump, fit, delays["restart"])]
    for job in jobs:
        job.result()


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "model"
    if mode not in ("model", "settle"):
        raise BenchError("usage: model_bench.py model|settle")
    run(environment(), mode)
    cost.print_figures()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, dco_meas.DcoSimError, measure.MeasureError, run_start.RunError,
            fit_table.FitError) as error:
        print(f"bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
