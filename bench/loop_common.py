"""Closed-loop decks and measures shared by the model bench (bench/model_bench.py) and the loop bench
(bench/loop.py): the run folder, ngspice runs with their cost booked by part, the pump at the corner, the
logic in d_cosim and the transistor loop's deck."""
import math
import os
import pathlib
import re
import subprocess
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

import cost  # noqa: E402
import dco_meas  # noqa: E402
import slots  # noqa: E402

STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
F_REF = 25e6
N_LOOP = 32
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
            run = cost.run(["ngspice", "-b", str(path)], cost.label_of(env["dir"], name), cwd=env["dir"],
                           timeout_s=timeout_min * 60)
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



# ------------------------------------------------------------------ the model at this corner
def model_params(pump, dco800):
    table = {c: 0.5 * (pump["up"][c] + pump["dn"][c]) for c in pump["up"]}
    # The trim aims f_c at 0.8..1.6 MHz: the sampled loop's -3 dB bandwidth is about 1.25 f_c, so this
    # window centres the bandwidth rows (doc/failures/model_bandwidth_ratio.md).
    return {"r": pump["r_eff"], "cr": pump["cr"], "icp_table": table, "kvp800": dco800["kvp"],
            "lsb800": dco800["lsb2_hz"], "f_ref": F_REF, "fc_window": (0.8e6, 1.6e6)}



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
    outs = sel[::-1] + f1_nodes + f2[::-1] + trim[::-1] + ["pump_en", "dco_en", "div_en"] + pc[::-1] + ["S"] + \
        pd[::-1] + ["oen", "lock", "lol", "cal_fail"]
    douts = ["d_" + n for n in outs]
    ports = (["vdd", "vss", "ref", "bias_en", "pump_en", "dco_en", "div_en"] + sel + f1 + f2 + trim + pc + ["S"] + pd +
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
Xpll {' '.join(ports[:7])}
{wrap(ports[7:])} ridpll_analog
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
                done = cost.exited(run)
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
        cost.wait(run, cost.label_of(env["dir"], name))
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



def fill(template, fields):
    """A template's text with its @NAME@ fields filled; a field left over is an error."""
    text = pathlib.Path(template).read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{template}: fields not filled: {sorted(set(left))}")
    return text


