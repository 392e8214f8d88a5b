# Control logic (closed-loop part): ridpll_pkg, ridpll_ctrl, integ, sdm, lockdet

Synthesisable SystemVerilog in `rtl/`, one module a file, each with `timescale 1ns/1ps` (the closed-loop
bench runs the top in ngspice's d_cosim with Icarus). File list in order: `rtl/files.f` (ridpll_pkg,
lockdet, integ, sdm, ridpll_ctrl). This part of the logic acts in the closed loop: the integral path,
its ΣΔ, lock detection and the resets. The sequencer, band search, pump trim, watchdog and register
block are not built (architecture, "Sequencer, modes and faults"); nothing in the logic moves the mode
out of RESET, and a bench wrapper presets the state it needs.

## The split: ridpll_pkg

The IP's DCO split and the integral path's constants stand in one place, `rtl/ridpll_pkg.sv`. Every
module takes its defaults from it; the benches take it through the defaults or name `ridpll_pkg::`, and
the model reads it with `model/ip_split.py` (`ip_split()` returns the five values as a dict and raises
ValueError if one is missing or is not a decimal number).

| name | value | meaning |
|---|---|---|
| M | 5 | coarse bits (32 bands) |
| F1 | 63 | fine-1 loads (thermometer) |
| F2 | 7 | fine-2 loads (thermometer) |
| F1_IN_F2 | 5 | one fine-1 step in whole fine-2 LSBs: seven fine-2 loads span 1.38 fine-1 steps at tt (`osc`), so one step is 5.07 LSBs |
| RUN | 16 | equal decisions of `late` that double the integral step (allowed 8..16; see the gear) |

## Clocks

| domain | clock | blocks |
|---|---|---|
| reference | `refclk`, 25 MHz, rising edge (falling edge for `late` and lockdet's synchroniser) | ridpll_ctrl registers, integ, lockdet |
| DCO | `dclk` = f_dco / 4, 100..200 MHz in TRACK | sdm, its reset synchroniser |
| feedback | `fb`, 25 MHz | one toggle flop in lockdet |

## Top: ridpll_ctrl

| parameter | default | meaning |
|---|---|---|
| M, F1, F2 | 5, 63, 7 (package) | DCO split |
| FB | 12 | accumulator fraction bits |
| KI | 4 | tracking step in fraction LSBs (2^-10 fine-2 LSB) |
| KI_START | 1 << (FB − 3) = 512 | step at TRACK's entry (2^-3 LSB); KI times a power of two, below 2^FB |
| F1_IN_F2 | 5 (package) | hand-off shift, whole fine-2 LSBs; 1..F2 − 2 |
| RUN | 16 (package) | equal decisions that double the step; 8..16 |
| LOCK_N | 32 | quiet cycles before lock |

An instance that sets only M, F1 and F2 gets the other values above. FB = 12 and KI = 4 are the loop
model's tracking step ("Model: an integral step of 1/16 LSB wanders 21 ps rms", Fix). Elaboration fails
on a KI_START that is not KI times a power of two below 2^FB, on F1_IN_F2 outside 1..F2 − 2 and on RUN
outside 8..16.

| port | dir | width | meaning |
|---|---|---|---|
| refclk, dclk, rst_n | in | 1 | reference, f_dco / 4, reset (active low, asynchronous) |
| late | in | 1 | bang-bang detector: 1 = fb lags ref |
| fb | in | 1 | feedback divider output |
| coarse | out | M | band, binary; larger = slower |
| fine1 | out | F1 | thermometer, bit i = load i engaged (slower) |
| fine2 | out | F2 | thermometer, F2 equal loads |
| trim | out | 6 | pump code (16..63 used) |
| pump_en, dco_en, oen | out | 1 | enables, registered decodes of the mode |
| pcnt, scnt | out | 5, 1 | P and S of the swallow counter, N = 2P + S |
| pdiv | out | 3 | one-hot post-divide: bit 0 = ÷1, bit 1 = ÷2, bit 2 = ÷4 |
| lock, lol, cal_fail | out | 1 | lock, loss of lock (sticky), calibration failed (held at 0) |

State held here (reference domain): `mode_q` (enum `mode_t`: MODE_RESET, MODE_BIAS, MODE_BAND,
MODE_TRIM, MODE_ACQUIRE, MODE_TRACK), `band_q`, `trim_q`, `pcnt_q`, `scnt_q`, `pdiv_q`, `cal_fail_q`;
they hold their values until a sequencer writes them. `late` is registered on refclk's falling edge
(`late_q`), after the sense amp has resolved; integ and lockdet both take `late_q`. The enables:

| mode | pump_en | dco_en | oen |
|---|---|---|---|
| RESET, BIAS | 0 | 0 | 0 |
| BAND, TRIM | 0 | 1 | 0 |
| ACQUIRE | 1 | 1 | 0 |
| TRACK | 1 | 1 | 1 |

The DCO also runs in BAND and TRIM because the band search and the trim count dclk there; the pump
closes the loop in ACQUIRE and TRACK only. `lol` (from integ) holds the codes and forces lock low; it
leaves the pump and the output as they are.

### Reset

`rst_n` clears every flop at once (no clock needed) and is released through a two-flop synchroniser in
each clock domain (`rref_q` on refclk, `rdclk_q` on dclk). With dclk stopped, the dclk domain stays in
reset, and fine2 keeps its reset value, until dclk runs. The feedback domain has one toggle flop, reset
by the reference-domain reset: only changes of its level are used, so a release that is asynchronous to
fb can delay lock by one cycle at most.

| output | after reset |
|---|---|
| mode (internal) | MODE_RESET |
| coarse | 2^(M-1) = 16 (middle band) |
| fine1 | (F1+1)/2 = 32 loads engaged |
| fine2 | (F2-1)/2 = 3 loads engaged, accumulator 3.0 |
| trim | 32 (geometric middle of the used codes 16..63) |
| pcnt, scnt | 16, 0 (N = 32) |
| pdiv | 3'b100 (÷4, the slowest clock) |
| pump_en, dco_en, oen, lock, lol, cal_fail | 0 |

### Preset names (for a bench wrapper, after reset has released)

Assign between reference edges (for example at refclk's falling edge), by hierarchical assignment from
the wrapper, with the instance of ridpll_ctrl called `dut` here:

| name | type | meaning |
|---|---|---|
| `dut.mode_q` | `mode_t` | an enum label: `dut.mode_q = dut.MODE_TRACK;` (Icarus accepts the hierarchical label; a plain number needs a cast) |
| `dut.band_q` | `logic [M-1:0]` | coarse band |
| `dut.trim_q` | `logic [5:0]` | pump code |
| `dut.pcnt_q`, `dut.scnt_q` | `logic [4:0]`, `logic` | P and S (N = 2P + S) |
| `dut.pdiv_q` | `logic [2:0]` | one-hot post-divide |
| `dut.u_integ.f1_q` | `logic [5:0]` (`$clog2(F1+1)`) | fine-1 loads engaged, 0..F1; the `fine1` thermometer follows at the next refclk edge |
| `dut.u_integ.acc_q` | `logic [14:0]` (`$clog2(F2)+FB`) | accumulator int.frac in fine-2 LSBs, int in 0..F2−1: `(int << 12) + frac`; sent to sdm at the next refclk edge, fine2 follows 3..4 dclk cycles later |
| `dut.u_integ.gear_q` | `logic [2:0]` | the gear: step = KI << gear_q, 0..G with G = log2(KI_START/KI) = 7. Outside TRACK it returns to G at every edge, so preset it with `mode_q = MODE_TRACK` (or later) |
| `dut.u_integ.run_q` | `logic [3:0]` (`$clog2(RUN)`) | equal decisions since the last reversal or doubling; 0 outside TRACK |
| `dut.u_lockdet.cnt_q` | `logic [5:0]` | quiet-cycle count, if a run must start already counted |

A bench that starts the ring already running (the loop model's `tb_loop`) also presets the copies that
otherwise follow a cycle or a clock-domain crossing later, so that every code agrees at the first edge:

| name | type | meaning |
|---|---|---|
| `dut.u_integ.fine1_q` | `logic [F1-1:0]` | fine-1 thermometer, bits 0..f1_q−1 set |
| `dut.u_integ.xfer_q` | `logic [14:0]` | holding register of the crossing, = `acc_q` (if it differs, integ sends `acc_q` at the next refclk edge) |
| `dut.u_sdm.int_q`, `dut.u_sdm.frac_q` | `logic [2:0]`, `logic [11:0]` | the value sdm dithers on, = `acc_q >> FB` and `acc_q[FB-1:0]` |
| `dut.u_sdm.ph_q` | `logic [11:0]` | the ΣΔ's phase accumulator (0 is as good as any) |
| `dut.u_sdm.fine2_q` | `logic [F2-1:0]` | fine-2 thermometer, bits 0..int_q−1 set |
| `dut.rdclk_q` | `logic [1:0]` | dclk-domain reset synchroniser; `2'b11` = released |
| `dut.late_q` | `logic` | `late` taken at the last falling edge of refclk |
| `dut.pump_en_q`, `dut.dco_en_q`, `dut.oen_q` | `logic` | the registered enables (else they follow `mode_q` at the next refclk edge) |

Starting in TRACK: reset, wait for the release (3 refclk edges), preset the codes and
`mode_q = MODE_TRACK`; the step starts at KI_START, as it does on every entry to TRACK.

## integ (reference domain)

- ACQUIRE: fine1 moves one thermometer step a cycle: `late` (fb lags, DCO slow) removes a load
  (faster), early adds one; it stops at 0 and F1. fine2 is held at (F2−1)/2 (accumulator 3.0).
- TRACK: fine1 is frozen. The accumulator int.frac (int 0..F2−1, FB fraction bits) adds −step when
  late, +step when early, each cycle. When it would leave [0, F2), fine1 steps once toward that end
  (one more load at the top, one fewer at the bottom) and the accumulator shifts back by F1_IN_F2 whole
  LSBs. It lands F2 − F1_IN_F2 ≥ 2 LSBs from the far end, so the hand-off back needs a real drift of two
  LSBs: no ping-pong (design review R8). At a hand-off the code jumps by |r − F1_IN_F2| fine-2 LSBs,
  r being the true fine-1 step: 0.07 at tt (r = 5.07), 0.19 at ss (5.19), 1.86 at ff (6.86).
- Gear of the step. step = KI << `gear_q`, always KI times a power of two, made by a shift. Outside
  TRACK `gear_q` is held at G and the run count at 0, so every entry to TRACK starts at KI_START.
  In TRACK, each decision either reverses `late` (it differs from the previous TRACK decision; the
  first decision in TRACK has none to differ from) or extends the run of equal decisions:

  | event | step | run count |
  |---|---|---|
  | reversal | halves, not below KI | restarts at 1 (the reversal is the run's first decision) |
  | RUN-th equal decision of a run | doubles, not above KI_START | restarts at 0 |
  | other equal decision | kept | + 1 |

  The edge of a reversal or a doubling already takes the new step. The halving bisects a frequency
  error; the doubling reopens the step on a residual error, a drift or a supply step that the
  proportional path would otherwise hold as a standing phase error (design review L1). From KI the
  step is back at KI_START after 7 × RUN = 112 equal decisions (4.5 µs). RUN = 16 is above the runs of
  the loop's own limit cycle (11..14 decisions at N = 16..32 in the loop model); RUN = 8 doubled inside
  it and held the step at the top (docs/failures/logic_gear_run_8.md). A hand-off leaves the gear as it
  is; lol holds it.
- If fine1 would step past 0 or F1 in TRACK, `lol` rises (sticky until reset) and fine1, the
  accumulator and the gear hold in every mode until reset.
- Other modes: fine1 and the accumulator hold.
- `fine1` is a registered thermometer (no decode glitch reaches the DCO); `f1_step` tells lockdet.

## sdm (dclk domain) and the crossing

First-order ΣΔ: each dclk cycle the fraction is added to an FB-bit phase accumulator and the carry is
the dither bit; `fine2 = therm(int + carry)`, registered. Over K cycles the mean of fine2 is
int + frac/2^FB within 1/K.

Crossing: toggle handshake, not Gray code (the accumulator moves by a step of many LSBs). integ loads a
holding register (`u_integ.xfer_q`) with the new accumulator and flips `xfer_tog` on the same refclk
edge, whenever the new value differs from the last one sent. sdm passes the flag through two flops and
takes the whole holding register when the synchronised level differs from the last one taken, 2..3 dclk
cycles after the toggle. The holding register is then still for a reference period, so no bit is caught
changing as long as 3 dclk periods < 40 ns, dclk ≥ 75 MHz. The accumulator changes every cycle only in
TRACK, where dclk ≥ 100 MHz; in every other mode the holding register is still, whatever dclk is.

Latency of the integral path: `late` is taken at refclk's falling edge (T/2 after ref's edge), the
accumulator and holding register move at the next rising edge (T after), sdm takes the value 2..3 dclk
cycles later and fine2 moves one dclk cycle after that: T + 3..4 dclk in all (55..60 ns at 800 MHz,
70..80 ns at 400 MHz).

## lockdet (reference domain)

| parameter | default | meaning |
|---|---|---|
| LOCK_N | 32 | consecutive quiet cycles before lock |
| REV_WINDOW | 64 | lock needs a reversal of `late` within this many cycles |

| port | dir | meaning |
|---|---|---|
| clk, rst_n | in | refclk, reference-domain reset |
| fb | in | feedback divider output |
| track | in | mode is TRACK and lol is low |
| late | in | `late_q` of the top |
| f1_step | in | fine1 changed at the last edge (integ) |
| step_low | in | integ's step is 4 KI or less (gear ≤ 2) |
| step_high | in | integ's step is KI_START / 4 or more (gear ≥ G − 2) |
| lock | out | registered |

A toggle flop clocked by fb flips once per fb edge; its level is synchronised by two flops on refclk's
falling edge (in lock fb's edge sits beside ref's rising edge, so the falling edge keeps 20 ns from it).
One change per cycle = one fb edge; none = no edge or two.

Lock means phase lock (design review L2), read from the integral path's gear: the step comes down only
by reversals of `late` and reopens after every RUN equal decisions, so it is low only while `late` keeps
reversing. A cycle is quiet when it saw one fb edge, fine1 did not step, the step is geared down
(`step_low`, five reversals from the entry step) and `late` reversed within the last 64 cycles, so a
standing phase error never counts. Lock rises at the 32nd consecutive quiet cycle in TRACK. It falls on
a cycle with no fb edge or two, when the step reopens (`step_high`), after 64 cycles without a
reversal, on leaving TRACK, or on lol; it holds across a fine-1 hand-off. A fixed 8-cycle reversal
window missed lock in a settled noiseless loop (docs/failures/logic_lock_drops_in_lock.md).

## The loop model with this logic

`python3 model/run_loop.py` builds tb_loop with the package's split (model/ip_split.py) and runs the
ring model at the oscillator bench's tt steps (docs/blocks/model.md). `--df-mhz D` makes the ring
D MHz slower than its codes, so that the logic enters TRACK at the right code for a nominal ring, as
after ACQUIRE; `+gear=G` starts the gear at G instead of the top. N = 32, 250 cycles (10 µs), no
detector noise:

| start | below 100 ps from | last 10 cycles | lock at |
|---|---|---|---|
| ring 2.7 MHz slow, fb +400 ps | 1.44 µs | 3 ps | 6.00 µs |
| ring 2.7 MHz fast, fb −400 ps | 1.12 µs | 2 ps | 5.12 µs |

These are the settling case of design review L1 (`tests/model/test_loop_settling.py`). `--all-n`
(N = 16..32, ±400 ps, on frequency, 200 cycles): every run ends within 5 ps and locks at 3.8..5.3 µs.

## Size

Generic synthesis (`synth`, `dfflibmap`, `abc` on the sky130hd tt Liberty, unplaced), each module as its
own top, at the defaults: integ 5111 µm² (110 flip-flops: the 63-bit fine-1 register, the accumulator,
the holding register, the gear and the run count), sdm 1519 µm² (37), lockdet 647 µm² (17). The top
itself synthesises to no cells (101 port bits, the IP's widths): nothing moves `mode_q` from its reset
value yet, so Yosys folds every code to its constant.

For the flow's constraints: refclk 40 ns and dclk 5 ns are asynchronous to each other (the crossing
is the handshake above); `fb` clocks one flop whose output is synchronised; the paths from refclk's
falling-edge flops (`late_q`, lockdet's synchroniser) to rising-edge flops have half a period.

## Tests

Unit benches (Icarus, self-checking) in `tests/rtl/`, run with `bash tests/rtl/run.sh`, which also
runs `verilator --lint-only -Wall` at the IP's split and at M = 4 / F1 = 127 and M = 6 / F1 = 31, and
`yosys -p "read_slang -f rtl/files.f; synth -top ridpll_ctrl"` (no warning). Result: `99 passed,
0 failed`. `make rtl-test` runs it and then `python3 -m unittest discover -s tests/model -t .`
(12 tests: the package reader, the loop model's settling cases and its supply-step cases).

- `tb_integ_sdm.sv` (55 checks, at the defaults): reset values; acquisition steps and ends; hold with
  preset codes and the gear at KI_START outside TRACK; the gear: the first TRACK step is KI_START, a run
  of RUN equal decisions at the top stays there and restarts the run, seven reversals halve it from 512 to
  4, 20 more stay at KI, then ((G + 1) × RUN equal decisions) it doubles after each RUN, 4 to 512, and no
  further; a reversal at a run of RUN − 1 halves and restarts the run, the run's RUN-th decision
  doubles, another full run doubles again; it returns to KI_START and a cleared run on leaving TRACK;
  tracking subtracts KI when late and adds it when early; the crossing; hand-off at both ends at
  KI_START and at KI (fine1 ±1, acc shifted by 5 LSBs), each with no further step under 60 cycles of
  alternating decisions; a bang-bang frequency model with ±0.5 LSB detector noise drifting 5 fine-1
  steps down and up in 32768 cycles, with r = 5.19, 5.07, 6.86 (ss, tt, ff) and 4.6 fine-2 LSBs: the
  step count within what the accumulator's range allows, no reversal, code jump beyond the edge's own
  step ≤ |r − 5|; a target parked at a hand-off point with ±1 LSB noise steps fine1 at most once in
  4000 cycles; lol at both ends with codes held; mean of fine2 over 2560 dclk cycles equals int + frac
  for five values at dclk = 200 and 100 MHz.
- `tb_lockdet.sv` (24 checks): no count outside TRACK; `late` held for 64 cycles in TRACK with one fb
  edge a cycle: no count, no lock; alternating `late`: lock at the 32nd quiet cycle; held over runs of
  8 and of 48 equal decisions; falls within 64 cycles of the last reversal when `late` is held; falls
  at once when the step reopens; no count while the step is not geared down; held while the step lies
  between its two flags; dropped by a missing or an extra fb edge and by leaving TRACK, and back after
  32 quiet cycles each time; held across a fine1 step, which restarts the count before lock; held with
  ±2 ns of fb jitter; no lock with fb 5 % fast or slow.
- `tb_top.sv` (16 checks): reset values at the IP's split; the preset names reach the outputs; enables
  per mode; the crossing in the top; with a random `late`, lock rises only once the step has geared down,
  after 32 quiet cycles, and stays high over 100 cycles; `late` held: lock drops
  within 64 cycles and the step reopens to KI_START; acquisition; lol (sticky, lock low).

Reset test: `python3 bench/reset.py` (also `signoff sim signoff/ridpll.toml reset`), which compiles
`rtl/files.f` with `bench/reset_tb.sv` in Icarus. Four instances, each from unknown flops at time 0:
the IP's split with both clocks running, the IP's split with dclk and fb stopped through reset and
started 23 reference cycles after the release, M = 4 / F1 = 127 running, M = 6 / F1 = 31 with dclk
stopped. Each checks every output bit at the assertion, and at every edge of both clocks for 20
reference cycles after the release and the synchronisers' latency; then presets a TRACK state, runs 200
cycles, freezes both clocks, asserts rst_n and checks the outputs at once, and checks again after a
second release. Result: `unknown_outputs = 0`, `reset_value_errors = 0`, `cases = 10`. The planted
fault `tests/faults/sdm_fine2_no_reset.patch` (fine2's register left out of the reset) gives 28 unknown
output bits.

## Open

- **Lock drops in a settled loop.** With the loop settled within 5 ps, lock fell 1 to 4 times in
  800 cycles at N = 32 (loop model, ±400 ps starts, detector noise 0, 2 and 6 ps rms: locked 62..66,
  76..81 and 91..95 % of the time after it first rose). The accumulator sits near a whole LSB (the
  model's codes put the right value at 3.0; a real ring passes there as it drifts), so the first-order
  ΣΔ's carry comes once in hundreds of dclk cycles; each lone carry moves the phase about 5 ps (4 ring
  periods of one fine-2 load), and while the proportional path pulls it back the decisions run one way
  for 9 or more cycles, beyond the 8-cycle reversal window. What to weigh: a window sized from the
  loop's recovery, a window on the phase error's size (the other form that L2 allows), or a ΣΔ whose
  lone carries are broken up (second order, or a dithered LSB).
- **Hand-off at ff.** F1_IN_F2 = 5 is tt's nearest whole value; at ff (r = 6.86) each hand-off jumps
  the code by 1.86 LSBs and leaves the accumulator 0.14 LSB from the far end after the loop has
  recovered. The unit bench's drift and parked cases pass at r = 6.86, but the loop model has not been
  run with the ff steps.
- The gear reopening after a supply step (design review L6) has no model case: tb_loop has no
  disturbance during a run.
- Sequencer (BIAS timing, BAND, TRIM, ACQUIRE → TRACK hand-off and its band moves, 256-cycle limit and
  cal_fail), band search with fcount, pump trim table, dclk watchdog (R10), register block and the
  post-divide gating (R11) are not built. `cal_fail` is a register held at 0; `lol` is cleared by reset
  only.
