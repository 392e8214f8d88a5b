#!/usr/bin/env python3
"""ridpll closed-loop benches: `model` and `settle` (one script, signoff/ridpll.toml), and `full`.

    python3 bench/loop.py model     block measurements at the corner, the fitted loop model
    python3 bench/loop.py settle    the settling run: ring and dividers as a phase model fitted at the
                                    corner (model/ring_model.sp), pump, PFD, detector and bias on
                                    transistors, the logic in d_cosim (Icarus)
    python3 bench/loop.py full      the whole transistor loop at N = 32 (bench/lock_full.toml, over an
                                    hour a corner, outside CI)

Each runs inside signoff's run folder ($SIGNOFF_DIR) with the corner's model header ($SIGNOFF_HEADER)
and the leaf cells ($SIGNOFF_NETLIST). Each bench measures the ring's points it uses in its own folder:
the fit near 800 MHz (bench/ring_fit.py fit_loop) as one staircase of precise points at period/100
(bench/dco_meas.py), placed by one quick session.

Block measurements (schematic, this corner):
  pump   vrep, R, and the up/dn current of every pump code 8..63 (vp held at vrep)
  ring   the fit near 800 MHz: vp over vrep -100..+100 mV, the fine-2 step, the fine-1 steps next to
         the target. model adds the supply pushing and the next band's step and takes K_vp at other N
         by the f^2 law; settle adds the dividers' delays on transistors
Model (model/loop_linear.py): the pump code for each N, the closed-loop -3 dB bandwidth and phase
margin over N = 16..32. lock_time_us: the longest time from reset's release to lock over N = 16..32,
the logic (rtl/) in Icarus around the block models (model/run_start.py) with this corner's period law
and pump line (the fit with its point in the next slower band for the coarse step, the pump's
currents at codes 16 and 63). With the same row at N = 32: supply_step_max_mv, the largest step
on the ring's supply after lock that both signs ride without a cycle slip or lol (a bisection of the loop
model over 5..80 mV to 1 mV), and prop_hold_fine1_steps, the frequency offset in fine-1 steps that the
proportional path alone holds with fb 300 ps off.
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
Whole transistor loop (N = 32): the start is found in the loop's own deck as the ten-cycle runs find
theirs (bench/cycles.py: quick points, K_vp there, a pre-roll of four segments at the main run's step
and loads). The logic enters TRACK at the top of its gear with the ring on frequency and fb STEP_PS
behind ref, and the run goes on for 100 reference cycles of TRACK at period/50, writing its waveform
every 10 cycles, so a run stopped from outside keeps what it reached (and exits non-zero). Figures:
  start_error_ps  largest |t_fb - t_ref| at the two edges placed on fb's; start_lag_ps at the next
  lock_error_ps, lock_out, lock_rise_us (from TRACK), trend_ps_per_cycle, lol_out, wander_ps as above
  spur_dbc, f_locked_mhz   the ring's reference spur and frequency over the last 20 cycles
  power_mw, vp_minus_vrep_mv   over the last 10 cycles
  track_time_us, sim_time_us (the pre-roll's and the main run's)
All print wall_min and cpu_min: the bench's wall minutes and the CPU minutes of it and its ngspice runs.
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

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import cost  # noqa: E402
import dco_meas  # noqa: E402
import slots  # noqa: E402
import measure  # noqa: E402
import ring_fit  # noqa: E402
from ring_fit import VP_OFFSETS, ring_period_ns  # noqa: E402,F401
import crossing_loop  # noqa: E402
import loop_linear  # noqa: E402
import fit_table  # noqa: E402
import run_start  # noqa: E402
import trim_table  # noqa: E402

STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
F_REF = 25e6
N_LOOP = 32
STEP_PS = 400.0            # the loop starts with fb this much behind ref
LOCK_WINDOW = 10           # reference cycles at the end over which lock_error_ps is taken
M, F1, F2 = dco_meas.M_BITS, dco_meas.N_F1, dco_meas.N_F2


class BenchError(RuntimeError):
    pass


def say(text):
    """A log line (no '=' in it: signoff reads 'name = value' lines as figures)."""
    print(text.replace("=", ":"), flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------ set-up
def environment():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"missing environment {missing}: run through signoff")
    env = {k.lower()[8:]: os.environ[k] for k in need}
    env["vdd"] = dco_meas.header_vdd(env["header"])
    env["dir"] = pathlib.Path(env["dir"])
    return env


def kit_cells(env, texts):
    """The kit cells that the decks instantiate, copied out of the kit's library (it is slow to parse whole)."""
    names = sorted(set(n.lower() for t in texts for n in re.findall(r"sky130_fd_sc_hd__\w+", t)))
    lib = STDCELLS.read_text()
    out = ["* kit cells used by the closed-loop decks, copied from sky130_fd_sc_hd.spice"]
    for n in names:
        m = re.search(r"^\.subckt\s+" + n + r"\s.*?^\.ends", lib, re.M | re.S | re.I)
        if not m:
            raise BenchError(f"kit cell {n} not in {STDCELLS}")
        out.append(m.group(0))
    path = env["dir"] / "kit_cells.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def loop_kit_cells(env):
    """The kit cells of the closed-loop decks: those in the leaf cells, the parents and the benches' loads."""
    texts = [pathlib.Path(env["netlist"]).read_text(), (ROOT / "cells" / "dco.sp").read_text(),
             (ROOT / "cells" / "ridpll_analog.sp").read_text(),
             "sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_16 "
             "sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__inv_1"]
    return kit_cells(env, texts)


def ngspice(deck, name, env, timeout_min=40):
    path = env["dir"] / f"{name}.sp"
    path.write_text(deck)
    log = env["dir"] / f"{name}.log"
    try:
        with slots.slot():
            run = subprocess.run(["ngspice", "-b", str(path)], cwd=env["dir"], capture_output=True, text=True,
                                 timeout=timeout_min * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice {name} ran over {timeout_min} minutes")
    out = run.stdout + run.stderr
    log.write_text(out)
    bad = re.search(r"(?im)^.*(error|singular matrix|timestep too small|simulation\(s\) aborted).*$", out)
    if run.returncode != 0 or bad:
        raise BenchError(f"ngspice {name} failed (exit {run.returncode}): {bad.group(0) if bad else ''} (log {log})")
    return out


def values(out, prefix):
    """Lines 'prefix k v1 v2 ...' printed by echo, as {k: [floats]}."""
    got = {}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == prefix:
            got[parts[1]] = [float(x) for x in parts[2:]]
    return got


# ------------------------------------------------------------------ pump at this corner
def measure_pump(env, kit):
    """vrep, R and the up/dn current of codes 8..63, vp held at vrep (+-0 mV) by a source."""
    vdd = env["vdd"]
    codes = list(range(8, 64))
    lines = []
    for c in codes:
        bits = [(c >> i) & 1 for i in range(6)]
        for kind, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            for i, b in enumerate(bits):
                lines.append(f"alter @vt{i}[dc] = {vdd * b}")
            lines.append(f"alter @vu[dc] = {vdd * up}")
            lines.append(f"alter @vd[dc] = {vdd * dn}")
            lines.append("op")
            lines.append(f"let i_{kind}{c} = -i(vfrc)")
            lines.append(f"echo {kind} {c} $&i_{kind}{c}")
    deck = f"""* pump at this corner: vrep, R, up/dn current per code
.include {env['header']}
.include {env['netlist']}
.include {kit}
Vdd vdd 0 {{vdd}}
Vdl vdl 0 {{vdd}}
Xb bvdd 0 vdd nbias pbias ntail bias
Vbb bvdd 0 {{vdd}}
Ven sen 0 {{vdd}}
Vu su 0 0
Vd sd 0 0
{chr(10).join(f'Vt{i} st{i} 0 0' for i in range(6))}
Xben sen 0 0 vdl vdl en sky130_fd_sc_hd__buf_1
Xbu su 0 0 vdl vdl up sky130_fd_sc_hd__buf_1
Xbd sd 0 0 vdl vdl dn sky130_fd_sc_hd__buf_1
{chr(10).join(f'Xbt{i} st{i} 0 0 vdl vdl t{i} sky130_fd_sc_hd__buf_1' for i in range(6))}
Xcp vdd 0 up dn en t0 t1 t2 t3 t4 t5 nbias pbias vp vrep ntail cp
* vp held at vrep by a follower of vrep's own value: a 0 V source from a copy node that the
* control section sets to the measured vrep (two passes below)
Vfrc vp vfix 0
Vfix vfix 0 0.9
.control
set num_threads=1
op
let vr = v(vrep)
let vr5 = v(vrep) + 0.05
set vrv = "$&vr"
set vr5v = "$&vr5"
echo vrep0 0 $vrv
alter @vfix[dc] = $vrv
op
let ir = -i(vfrc)
echo izero 0 $&ir
{chr(10).join(l for l in lines)}
alter @vfix[dc] = $vr5v
alter @vu[dc] = 0
alter @vd[dc] = 0
op
let ir5 = -i(vfrc)
echo ir50 0 $&ir5
.endc
.end
"""
    out = ngspice(deck, "pump", env, timeout_min=10)
    vrep = values(out, "vrep0")["0"][0]
    i0 = values(out, "izero")["0"][0]
    i50 = values(out, "ir50")["0"][0]
    up = {int(k): abs(v[0] - i0) for k, v in values(out, "up").items()}
    dn = {int(k): abs(v[0] - i0) for k, v in values(out, "dn").items()}
    if len(up) != len(codes) or len(dn) != len(codes):
        raise BenchError("pump bench gave no current for some codes")
    r = 0.05 / (i0 - i50) if abs(i0 - i50) > 1e-9 else float("nan")
    # the ripple pole: a 10 fC kick into vp (pump on, up = dn = 0), then vp's decay to vrep. The kick
    # lifts vp about 33 mV, inside the clamp's quiet range: 50 fC (170 mV) turned the clamp's followers
    # on and read R up to 15 % low at ff
    kick = f"""* pump at this corner: vp's decay after a charge kick (R || Cr to vrep)
.include {env['header']}
.include {env['netlist']}
.include {kit}
Vdd vdd 0 {{vdd}}
Vdl vdl 0 {{vdd}}
Vbb bvdd 0 {{vdd}}
Xb bvdd 0 vdd nbias pbias ntail bias
Ven sen 0 {{vdd}}
Xben sen 0 0 vdl vdl en sky130_fd_sc_hd__buf_1
Xbu 0 0 0 vdl vdl up sky130_fd_sc_hd__buf_1
Xbd 0 0 0 vdl vdl dn sky130_fd_sc_hd__buf_1
Xbt 0 0 0 vdl vdl t0 sky130_fd_sc_hd__buf_1
Xcp vdd 0 up dn en t0 t0 t0 t0 t0 t0 nbias pbias vp vrep ntail cp
Ikick 0 vp PULSE(0 10u 20n 10p 10p 1n 1)
.options method=trap
.control
set num_threads=1
tran 20p 320n 0 20p
let dv = v(vp) - v(vrep)
meas tran dv0 find dv at=19n
meas tran dvpk max dv from=20n to=30n
let dvrel = dv - dv0
meas tran area integ dvrel from=20n to=320n
let lvl = dvpk - dv0
let l37 = dv0 + lvl * 0.3679
meas tran t37 when dv=l37 fall=1 from=21n
echo kick 0 $&dv0 $&dvpk $&area $&t37
.endc
.end
"""
    out = ngspice(kick, "pump_kick", env, timeout_min=10)
    dv0, dvpk, area, t37 = values(out, "kick")["0"]
    tau = t37 - 21e-9 + 0.5e-9
    r_eff = area / 10e-15
    return {"vrep": vrep, "r": abs(r), "up": up, "dn": dn, "tau": tau, "r_eff": r_eff, "cr": tau / r_eff}


# ------------------------------------------------------------------ DCO at this corner
# The ring points of each bench (bench/ring_fit.py fit_loop) at period/100 (ring_fit.LOOP_GRID). The
# same nine levels at tt read K_vp 39.30 / 41.16 / 41.74 MHz/V and the mean fine-1 step 5.85 / 6.15 /
# 6.10 ps at period/50 / 100 / 200, for 455 / 769 / 1192 CPU-seconds, one ngspice run each on a
# loaded machine. At period/50 the ring's period also scatters from one period to the next by up to
# 0.9 MHz rms on some levels (0.1 at period/100), which at ff read the fine-2 step 36 % low
# (doc/blocks/model.md, "Cost of the model and settling benches"). The model takes the pushing and
# the next band's step besides; the settling run's supply is a fixed source, so it takes neither,
# and the own fine-1 steps at k and k + 1.
FIT_PARTS = {"model": dict(fine1=(2,), supply=True, band_step=True, grid=ring_fit.LOOP_GRID),
             "settle": dict(fine1=(1, 2), supply=False, band_step=False, grid=ring_fit.LOOP_GRID)}


def ring_at(env, f_target, bench):
    """The ring fitted near f_target at this corner for a bench of FIT_PARTS (bench/ring_fit.py), at
    vp about the vrep of the bias and pump's operating point, measured here."""
    vrep = ring_fit.vrep_at(env["header"], env["netlist"], str(env["dir"] / "vrep"))
    return ring_fit.fit_loop(env["header"], env["netlist"], str(env["dir"] / "ring_fit"), env["vdd"], vrep,
                             f_target, log=say, **FIT_PARTS[bench])


def dco_from_fit(fit, f_target):
    """The figures the model takes from the fit: code, K_vp, the fine steps. The fit's
    centre lies within a fine-1 step or two of f_target, and K_vp is carried there by the f^2 law that
    the model applies over N."""
    return {"coarse": fit["coarse"], "f1": fit["k"], "f2": 3, "f_hz": fit["f_centre"], "i_a": fit["i_centre"],
            "kvp": fit["kvp"] * (f_target / fit["f_centre"]) ** 2,
            "lsb2_hz": fit["step2_ns"] * 1e-9 * f_target ** 2, "td2": fit["step1_ns"] * 1e-9,
            "td3": fit["step2_ns"] * 1e-9}


# ------------------------------------------------------------------ the model at this corner
def model_params(pump, dco800):
    table = {c: 0.5 * (pump["up"][c] + pump["dn"][c]) for c in pump["up"]}
    # The trim aims f_c at 0.8..1.6 MHz: the sampled loop's -3 dB bandwidth is about 1.25 f_c, so this
    # window centres the bandwidth rows (doc/failures/model_bandwidth_ratio.md).
    return {"r": pump["r_eff"], "cr": pump["cr"], "icp_table": table, "kvp800": dco800["kvp"],
            "lsb800": dco800["lsb2_hz"], "f_ref": F_REF, "fc_window": (0.8e6, 1.6e6)}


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


def lock_times(env, pump, fit):
    """Lock from reset's release over N = 16..32: the logic (rtl/) in Icarus around the block models
    (model/run_start.py) with this corner's row."""
    row = corner_row(env, pump, fit)
    say("corner row: " + " ".join(f"{k} {row[k]:.6g}" for k in fit_table.COLUMNS[1:]))
    image = run_start.build(str(env["dir"]))
    times = {}
    cpu0 = cost.minutes()[1]
    for n in range(16, 33):
        times[n] = run_start.lock_from_reset(row, n, image=image)
        say(f"model N {n}: lock from reset {times[n]:.2f} us")
    say(f"model: {len(times)} runs from reset in Icarus, {(cost.minutes()[1] - cpu0) * 60:.1f} CPU-s")
    missed = [n for n, t in times.items() if math.isnan(t)]
    figure("coarse_step_800_mhz", row["coarse_step_800_mhz"])
    if missed:
        # printed as the run's length, a bound that fails the row, never a time that was not seen
        say(f"model: lock did not rise within {run_start.LIMIT_US:.0f} us at N {missed}")
        figure("lock_time_us", run_start.LIMIT_US)
    else:
        figure("lock_time_us", max(times.values()))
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


# ------------------------------------------------------------------ the transistor loop
T0_REF = 20e-9             # first reference rising edge
T_RST = 10e-9              # rst_n released
T_REF = 1.0 / F_REF
T_PRE = 20e-9              # reference period while the logic takes its presets


def compile_logic(env, codes, trim, extra=()):
    """The control logic and the bench's preset wrapper, for d_cosim (Icarus); extra: more of
    loop_top's parameters as (name, value) pairs."""
    vvp = env["dir"] / "loop_top.vvp"
    p = codes
    args = ["iverilog", "-g2012", "-s", "loop_top", "-o", str(vvp),
            "-P", f"loop_top.M={M}", "-P", f"loop_top.F1={F1}", "-P", f"loop_top.F2={F2}",
            "-P", f"loop_top.COARSE={p['coarse']}", "-P", f"loop_top.FINE1={p['f1']}",
            "-P", f"loop_top.F2Q={int(round(p['f2q'] * 4096))}", "-P", f"loop_top.TRIM={trim}",
            "-P", f"loop_top.P={N_LOOP // 2}", "-P", f"loop_top.S={N_LOOP % 2}"]
    for name, value in extra:
        args += ["-P", f"loop_top.{name}={value}"]
    args += ["-f", "rtl/files.f", "bench/loop_top.sv"]
    run = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError("iverilog failed: " + run.stdout + run.stderr)
    return vvp


def ref_edges(t5, step=0.0, at=2, spacing=T_PRE):
    """Reference rising edges: five from T0_REF, `spacing` apart while the logic leaves reset and takes
    its presets (the DCO starts at the fourth), then from t5 on at the nominal period, with the edges
    from the `at`-th after t5 on moved `step` earlier: the loop meets a phase step of `step` (fb
    lagging) there."""
    edges = [T0_REF + k * spacing for k in range(5)]
    k = 0
    while True:
        e = t5 + k * T_REF - (step if k >= at else 0.0)
        edges.append(e)
        k += 1
        if e > 20e-6:
            return edges


def comb_pwl(edges, tstop, half=0.8e-9, step=100e-12):
    """Corners of a 0 V source every `step` within `half` of each edge: time points for ngspice."""
    times = [0.0]
    k = int(round(half / step))
    for e in edges:
        for j in range(-k, k + 1):
            t = e + j * step
            if times[-1] < t < tstop:
                times.append(t)
    return " ".join(f"{t:.6e} 0" for t in times)


def ref_pwl(edges, vdd, tstop, tr=100e-12):
    pts = [(0.0, 0.0)]
    for i, e in enumerate(edges):
        if e - tr / 2 > tstop:
            break
        nxt = edges[i + 1] if i + 1 < len(edges) else e + T_REF
        fall = e + 0.5 * (nxt - e)
        pts += [(e - tr / 2, 0.0), (e + tr / 2, vdd), (fall - tr / 2, vdd), (fall + tr / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def transient_lines(tstep, tstop, vectors, parts=()):
    """The transient and its waveform file loop.txt. With parts (times in s), the run pauses at each
    to write the vectors so far, so a run stopped from outside keeps what it reached. Each write goes
    to another name and is then renamed, so loop.txt is always whole."""
    options = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    tran = f"tran {tstep:.3e} {tstop:.4e} 0 {tstep:.3e}"
    if not parts:
        return [tran, "rusage all"] + options + [f"wrdata loop.txt {vectors}"]
    lines = list(options)
    for i, t in enumerate(list(parts) + [tstop]):
        if i:
            lines.append("delete all")
        if t < tstop:
            lines.append(f"stop when time > {t:.6e}")
        lines.append(tran if i == 0 else "resume")
        lines += [f"wrdata loop_part.txt {vectors}", "shell mv loop_part.txt loop.txt",
                  f"echo loop part {i + 1} of {len(parts) + 1} written"]
    return lines + ["rusage all"]


def loop_deck(env, kit, vvp, edges, tstop, tstep, parts=()):
    vdd = env["vdd"]
    sel = [f"sel{i}" for i in range(M)]
    f1 = [f"f1_{i}" for i in range(F1)]
    f2 = [f"f2_{i}" for i in range(F2)]
    trim = [f"trim{i}" for i in range(6)]
    pc = [f"P{i}" for i in range(5)]
    pd = [f"pdiv{i}" for i in range(3)]
    # d_cosim's output ports in order, each top bit first (loop_top.sv)
    f1_nodes = f1[::-1] if F1 > 32 else ["f1h_unused"] + f1[::-1]
    outs = sel[::-1] + f1_nodes + f2[::-1] + trim[::-1] + ["pump_en", "dco_en"] + pc[::-1] + ["S"] + \
        pd[::-1] + ["oen", "lock", "lol", "cal_fail"]
    douts = ["d_" + n for n in outs]
    ports = (["vdd", "vss", "ref", "bias_en", "pump_en", "dco_en"] + sel + f1 + f2 + trim + pc + ["S"] + pd +
             ["oen", "clk_out", "fb", "late", "dclk", "vp", "vrep", "wdclk"])

    vectors = "v(ref) v(fb) v(xpll.osc) v(vp) v(vrep) v(lock) v(lol) v(pump_en) v(clk_out) i(vdd)"

    def wrap(words, n=14):
        return "\n".join("+ " + " ".join(words[i:i + n]) for i in range(0, len(words), n))

    return f"""* ridpll closed loop on transistors, N = {N_LOOP}, corner {env['corner']}
.include {env['header']}
.include {env['netlist']}
.include {kit}
.include {ROOT / 'cells' / 'dco.sp'}
.include {ROOT / 'cells' / 'ridpll_analog.sp'}
* bypass: devices whose terminals did not move are not re-evaluated (0.01 % on the ring's frequency,
* about a fifth less time); KLU: a third of the time of the default solver on this 9,600-equation
* matrix (transient only: no .noise here)
.options method=trap bypass=1 klu
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vio vio 0 {{vdd}}
* reference: an edge source through the kit's clock buffer (its own supply, outside the IP's power)
Vrefs refs 0 PWL({ref_pwl(edges, vdd, tstop)})
Xrefb refs vss vss vio vio ref sky130_fd_sc_hd__clkbuf_4
Vbias_en bias_en 0 {{vdd}}
Vrst rstn 0 PWL(0 0 {T_RST:.3e} 0 {T_RST + 0.1e-9:.4e} {vdd})
* the logic: rtl/ridpll_ctrl in Icarus through d_cosim, presets by bench/loop_top.sv
aadc [wdclk ref dclk rstn late fb] [d_wdclk d_ref d_dclk d_rst d_late d_fb] adcb
.model adcb adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p
acosim [d_wdclk d_ref d_dclk d_rst d_late d_fb] [{' '.join(douts)}] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{pathlib.Path(vvp).name}"]
adac [{' '.join(douts)}] [{' '.join(outs)}] dacb
.model dacb dac_bridge out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=100p t_fall=100p
* the IP's analog part: every block as transistors
Xpll {' '.join(ports[:6])}
{wrap(ports[6:])} ridpll_analog
* loads: clk_out drives a kit clkbuf_16 and 100 fF; fb, late, dclk and wdclk drive the logic's flops
Xld_out clk_out vss vss vio vio clk_buf sky130_fd_sc_hd__clkbuf_16
Cld_out clk_out vss 100f
Xld_fb fb vss vss vss vio vio nc_fb sky130_fd_sc_hd__dfxtp_1
Xld_late ref_n late vss vss vio vio nc_late sky130_fd_sc_hd__dfxtp_1
Xld_refn ref vss vss vio vio ref_n sky130_fd_sc_hd__inv_1
Xld_dclk dclk vss vss vio vio nc_dclk sky130_fd_sc_hd__clkbuf_1
Xld_wdclk wdclk vss vss vss vio vio nc_wdclk sky130_fd_sc_hd__dfxtp_1
* the watchdog oscillator has no enable: a steady supply leaves it at its operating point unless one
* ring node starts low
.ic v(xpll.xwd.r0)=0
.control
set num_threads=1
* keep ngspice's default truncation tolerance (7), which XSPICE devices would cut to 1: the d_cosim
* events are breakpoints of their own, and the analog part keeps its usual time-step control
set xtrtol=7
save time {vectors}
{chr(10).join(transient_lines(tstep, tstop, vectors, parts))}
.endc
.end
"""


def read_wave(env, name="loop.txt"):
    path = env["dir"] / name
    if not path.exists():
        raise BenchError(f"no waveform {path}")
    with open(path) as fh:
        head = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    cols = {h: data[:, i] for i, h in enumerate(head)}
    return cols


def rising(t, v, level):
    """Times where v rises through level (linear interpolation)."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def fb_ref_gaps(t_ref, t_fb):
    """For each reference edge, t_fb - t_ref of the nearest feedback edge."""
    out = []
    for r in t_ref:
        j = np.argmin(np.abs(t_fb - r))
        out.append((r, t_fb[j] - r))
    return np.array(out)


def sinusoid_amplitude(t, x, f):
    """Least-squares amplitude of the f component of x(t) (after removing a line)."""
    a = np.column_stack([np.ones_like(t), t - t.mean(), np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)])
    c, *_ = np.linalg.lstsq(a, x, rcond=None)
    return math.hypot(c[2], c[3])


def ngspice_in_parts(deck, name, env, on_part, poll_s=20):
    """ngspice on a deck that rewrites loop.txt after each part of its transient (transient_lines);
    on_part(waveform) is called whenever a new one appears. Returns ngspice's exit status, negative
    when a signal stopped it (loop.txt then holds the parts it finished), and its log."""
    path = env["dir"] / f"{name}.sp"
    path.write_text(deck)
    log = env["dir"] / f"{name}.log"
    wave = env["dir"] / "loop.txt"
    wave.unlink(missing_ok=True)      # an earlier run's, in the same folder
    seen = None
    # line-buffered, so the log keeps the logic's trace up to a stop from outside
    with slots.slot(), open(log, "w") as out:
        run = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", str(path)], cwd=env["dir"], stdout=out,
                               stderr=subprocess.STDOUT)
        try:
            while True:
                done = run.poll() is not None
                stamp = wave.stat().st_mtime_ns if wave.exists() else None
                if stamp != seen:
                    seen = stamp
                    on_part(read_wave(env))
                if done:
                    break
                time.sleep(poll_s)
        except BaseException:
            run.kill()
            run.wait()
            raise
    text = log.read_text(errors="replace")
    bad = re.search(r"(?im)^.*(error|singular matrix|timestep too small|simulation\(s\) aborted).*$", text)
    if run.returncode > 0 or bad:
        raise BenchError(f"ngspice {name} failed (exit {run.returncode}): {bad.group(0) if bad else ''} (log {log})")
    return run.returncode, text


def track_trace(log_text, edges):
    """loop_top's trace at each reference edge in TRACK as rows (edge time s, accumulator, late, gear,
    fine-1); its lines count the reference's rising edges from the start (edges: their times)."""
    rows = re.findall(r"loop_top acc (-?\d+) late (\d) at reference edge (\d+) gear (\d+) fine1 (\d+)", log_text)
    out = []
    for acc, late, n, gear, f1 in rows:
        if not 1 <= int(n) <= len(edges):
            raise BenchError(f"loop_top traced reference edge {n}, the deck has {len(edges)}")
        out.append((edges[int(n) - 1], int(acc), int(late), int(gear), int(f1)))
    return out


# ------------------------------------------------------------------ the whole transistor loop
FULL_TRACK_CYCLES = 100    # reference cycles of TRACK (4 us)
FULL_PART_CYCLES = 10      # reference cycles between the waveform's writes
WANDER_WINDOW = 32         # reference cycles at the end over which wander_ps is taken
SPUR_WINDOW = 20           # reference cycles at the end over which the ring's spur and frequency are taken


def run_full(env, kit):
    """The whole loop on transistors at N = 32 from a start found in its own deck, as the ten-cycle
    runs find theirs. Returns False when ngspice was stopped before the end (the figures are then of
    the part it reached)."""
    import cycles

    vdd, half = env["vdd"], env["vdd"] / 2
    f_t = N_LOOP * F_REF

    # START
    vrep = ring_fit.vrep_at(env["header"], env["netlist"], str(env["dir"] / "vrep"))
    c, k = cycles.start_codes(env, vrep)
    trim = cycles.trim_code(N_LOOP, c)
    say(f"quick points: band {c}, fine-1 about {k}, pump code {trim}")
    tstep = 1 / f_t / cycles.GRID
    kvp = cycles.kvp_at(env, c, k, int(cycles.Q_LOW), vrep)
    pre = cycles.pre_roll(env, kit, c, k, trim, tstep, kvp)
    periods = pre["periods"]
    fine = cycles.fine_model(periods, k)
    k1, q, measured = cycles.start_position(fine, k, 1 / f_t)
    shift_before = fine["at"](k1) - fine["at"](k)
    shift_after = fine["at"](k1) + (q - cycles.Q_LOW) * fine["step2"] - periods[0]
    t5 = cycles.main_fb_edge(pre["t_ring"], pre["fb"], pre["take"], shift_before, shift_after)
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
    # turns the pump on at edge 6, and edges 7 on come STEP_PS early: fb starts STEP_PS late.
    edges = ref_edges(t5 - pre["ref_delay"], STEP_PS * 1e-12, at=2, spacing=cycles.PRESET_SPACING)
    t_track = t5 + T_REF
    tstop = t_track + (FULL_TRACK_CYCLES + 0.5) * T_REF
    parts = [t_track + (j + 0.5) * T_REF for j in range(0, FULL_TRACK_CYCLES, FULL_PART_CYCLES)]
    vvp = compile_logic(env, dict(coarse=c, f1=k1, f2q=q), trim, extra=(("TRACE", 1), ("CLK_OUT", 1)))
    shown = [t5 - 0.5 * T_REF]

    def progress(w):
        t = w["time"]
        t_ref = rising(t, w["v(ref)"], half)
        t_fb = rising(t, w["v(fb)"], half)
        new = t_ref[(t_ref > shown[0]) & (t_ref < t[-1] - 0.5 * T_REF)]
        if len(new) and len(t_fb):
            for r, g in fb_ref_gaps(new, t_fb):
                say(f"edge {r * 1e9:9.3f} ns  fb - ref {g * 1e12:8.1f} ps{'  (TRACK)' if r > t_track - 1e-9 else ''}")
            shown[0] = new[-1]
        say(f"reached {t[-1] * 1e6:.3f} of {tstop * 1e6:.3f} us: lock {int(w['v(lock)'][-1] > half)}, "
            f"vp - vrep {(w['v(vp)'][-1] - w['v(vrep)'][-1]) * 1e3:+.1f} mV, {cost.minutes()[0]:.1f} wall-min")

    status, log = ngspice_in_parts(loop_deck(env, kit, vvp, edges, tstop, tstep, parts), "full_main", env, progress)
    w = read_wave(env)
    t = w["time"]
    t_end = float(t[-1])
    if status < 0:
        say(f"ngspice stopped by signal {-status} at {t_end * 1e6:.3f} us of {tstop * 1e6:.3f} us: "
            f"the figures below are of the part it reached")
    elif t_end < tstop - 1e-9:
        raise BenchError(f"the run ended at {t_end * 1e6:.3f} us, not {tstop * 1e6:.3f} us")

    # EDGES AND THE LOGIC'S TRACE
    t_ref = rising(t, w["v(ref)"], half)
    t_fb = rising(t, w["v(fb)"], half)
    t_ref = t_ref[(t_ref > t5 - 0.5 * T_REF) & (t_ref < t_end - 0.5 * T_REF)]
    if len(t_ref) < 3 or abs(t_ref[0] - t5) > 0.25 * T_REF:
        raise BenchError("the run did not reach the reference edge after TRACK's first")
    gaps = fb_ref_gaps(t_ref, t_fb)
    np.savetxt(env["dir"] / "loop_gaps.txt", gaps, header="t_ref_s fb_minus_ref_s")
    trace = track_trace(log, edges)
    say("fb - ref at each reference edge, with the logic's late, gear, fine-1 and accumulator (fine-2 LSB) there")
    for r, g in gaps:
        rows = [row for row in trace if abs(row[0] + pre["ref_delay"] - r) < 1e-9]
        logic = ""
        if rows:
            _, acc, late, gear, f1 = rows[0]
            logic = f"  late {late} gear {gear} fine1 {f1} acc {acc / 2 ** cycles.FB_BITS:.4f}"
        say(f"edge {r * 1e9:9.3f} ns  fb - ref {g * 1e12:8.1f} ps{logic}")

    # FIGURES
    track = t_ref[t_ref > t_track - 1e-9]
    figure("start_error_ps", float(np.max(np.abs(gaps[:2, 1]))) * 1e12)
    figure("start_lag_ps", float(gaps[2, 1]) * 1e12)
    last = measure.edge_gaps(track[-max(LOCK_WINDOW, WANDER_WINDOW):], t_fb, T_REF)
    figure("lock_error_ps", measure.lock_error(last, LOCK_WINDOW) * 1e12)
    figure("trend_ps_per_cycle", measure.trend(last, LOCK_WINDOW) * 1e12)
    figure("wander_ps", measure.rms_error(last, WANDER_WINDOW) * 1e12)
    figure("lock_out", measure.level_at_end(t, w["v(lock)"], half, 2e-9))
    figure("lol_out", measure.level_at_end(t, w["v(lol)"], half, 2e-9))
    after = t > t_track
    rise = measure.first_time_above(t[after], w["v(lock)"][after], half)
    if math.isfinite(rise):
        figure("lock_rise_us", (rise - t_track) * 1e6)
    else:
        say(f"lock did not rise in {(t_end - t_track) * 1e6:.3f} us of TRACK")
    ring = rising(t, w["v(xpll.osc)"], half)
    f_locked, spur = measure.spur_dbc(ring[ring > t_end - SPUR_WINDOW * T_REF], F_REF)
    figure("spur_dbc", spur)
    figure("f_locked_mhz", f_locked / 1e6)
    window = (t_end - LOCK_WINDOW * T_REF, t_end)
    figure("power_mw", measure.mean_between(t, -w["i(vdd)"], *window) * vdd * 1e3)
    figure("vp_minus_vrep_mv", measure.mean_between(t, w["v(vp)"] - w["v(vrep)"], *window) * 1e3)
    figure("track_time_us", (t_end - t_track) * 1e6)
    figure("sim_time_us", (pre["t_stop"] + t_end) * 1e6)
    return status == 0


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


def fill(template, fields):
    """A template's text with its @NAME@ fields filled; a field left over is an error."""
    text = pathlib.Path(template).read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{template}: fields not filled: {sorted(set(left))}")
    return text


def divider_delays(env, kit, f_ring):
    """Delay from the ring's rising edge to fb's and to dclk's, modulo the ring period, and fb's high
    time as a fraction of its period, at N = 32."""
    per = 1.0 / f_ring
    wave = env["dir"] / "divider.txt"
    deck = fill(ROOT / "bench" / "settle_divider.sp", {
        "HEADER": env["header"], "NETLIST": env["netlist"], "KIT_CELLS": kit,
        "HALF": f"{0.5 * per - 60e-12:.6e}", "PERIOD": f"{per:.6e}",
        "TSTEP": f"{per / 40:.4e}", "TSTOP": f"{0.2e-9 + 4.3 * N_LOOP * per:.4e}", "WAVE": wave})
    ngspice(deck, "divider", env, timeout_min=20)
    w = measure.read_columns(wave, ["v(osc)", "v(fb)", "v(dclk)"])
    half = env["vdd"] / 2
    to, _ = measure.crossings(w["time"], w["v(osc)"], half)

    # the counter starts from whatever state the operating point left: skip two fb periods
    settled = to[0] + 2.1 * N_LOOP * per
    out = {}
    for name in ("fb", "dclk"):
        te, _ = measure.crossings(w["time"], w[f"v({name})"], half)
        te = te[te > settled]
        if len(te) < 1:
            raise BenchError(f"the divider gave no {name} edge")
        d = [(e - to[to < e][-1]) for e in te]
        out[name] = float(np.mean(d))
    count = measure.crossings(w["time"], w["v(fb)"], half)[0]
    count = count[count > settled]
    if len(count) < 2:
        raise BenchError("the divider gave fewer than two fb edges to count")
    if abs((count[1] - count[0]) / per - N_LOOP) > 0.5:
        raise BenchError(f"the divider counts {(count[1] - count[0]) / per:.2f} ring periods, not {N_LOOP}")

    falls, _ = measure.crossings(w["time"], w["v(fb)"], half, edge="fall")
    out["fb_duty"] = high_fraction(count, falls)
    return out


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
    outs = sel[::-1] + f1_nodes + f2[::-1] + trim[::-1] + ["pump_en", "dco_en"] + pc[::-1] + ["S"] + \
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


def run_settle(env, kit, pump):
    wall0 = time.time()
    vdd = env["vdd"]
    f_t = N_LOOP * F_REF
    fit = ring_at(env, f_t, "settle")
    figure("kvp800_mhz_per_v", fit["kvp"] / 1e6)
    figure("kvp800_curvature_mhz_per_v2", fit["k2"] / 1e6)
    local = fit["step1_ns"]
    figure("fine1_step_ps", local * 1e3)
    figure("fine2_step_ps", fit["step2_ns"] * 1e3)
    figure("fine2_span_fine1_steps", F2 * fit["step2_ns"] / local)
    figure("dco_power_mw", fit["i_centre"] * vdd * 1e3)
    delays = divider_delays(env, kit, fit["f_centre"])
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
    figure("wall_s", time.time() - wall0)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "settle"
    if mode not in ("model", "settle", "full"):
        raise BenchError("usage: loop.py model|settle|full")
    env = environment()
    kit = loop_kit_cells(env)
    if mode == "full":
        complete = run_full(env, kit)
        cost.print_figures()
        if not complete:
            raise BenchError("ngspice was stopped before the run's end")
        return 0
    pump = measure_pump(env, kit)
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
        run_settle(env, kit, pump)
        cost.print_figures()
        return 0
    # the model's ring points run at a lower priority than the settling run's, which ends CI
    os.environ["DCO_MEAS_NICE"] = "5"
    fit = ring_at(env, N_LOOP * F_REF, "model")
    dco800 = dco_from_fit(fit, N_LOOP * F_REF)
    say(f"dco at {dco800['f_hz'] / 1e6:.2f} MHz: coarse {dco800['coarse']} fine1 {dco800['f1']} fine2 {dco800['f2']}")
    figure("kvp800_mhz_per_v", dco800["kvp"] / 1e6)
    figure("lsb2_800_mhz", dco800["lsb2_hz"] / 1e6)
    run_model(env, pump, dco800)
    run_crossings(env, kit, fit, dco800)
    lock_times(env, pump, fit)
    cost.print_figures()
    return 0


if __name__ == "__main__":
    # bench/cycles.py imports this script as `loop`: this very module then, so one BenchError serves both
    sys.modules.setdefault("loop", sys.modules[__name__])
    try:
        sys.exit(main())
    except (BenchError, dco_meas.DcoSimError, measure.MeasureError, run_start.RunError,
            fit_table.FitError) as error:
        print(f"bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
