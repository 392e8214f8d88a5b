# Control logic (closed-loop part): ridpll_ctrl, integ, sdm, lockdet

Synthesisable SystemVerilog in `rtl/`, one module a file, each with `timescale 1ns/1ps` (the closed-loop
bench runs the top in ngspice's d_cosim with Icarus). File list in order: `rtl/files.f`
(lockdet, integ, sdm, ridpll_ctrl). This issue builds the logic that acts in the closed-loop run: the
integral path, its ΣΔ, lock detection and the resets. The sequencer, band search, pump trim, watchdog
and register block come next (architecture, "Sequencer, modes and faults"); until then nothing in the
logic moves the mode out of RESET, and a bench wrapper presets the state it needs.

## Clocks

| domain | clock | blocks |
|---|---|---|
| reference | `refclk`, 25 MHz, rising edge (falling edge for `late` and lockdet's synchroniser) | ridpll_ctrl registers, integ, lockdet |
| DCO | `dclk` = f_dco / 4, 100..200 MHz in TRACK | sdm, its reset synchroniser |
| feedback | `fb`, 25 MHz | one toggle flop in lockdet |

## Top: ridpll_ctrl

```
module ridpll_ctrl #(
  parameter int M = 4, F1 = 15, F2 = 7,        // DCO split: coarse bits, fine-1 loads, fine-2 loads
  parameter int FB = 12,                       // accumulator fraction bits
  parameter int KI = 4,                        // tracking integral step, fraction LSBs (2^-10 fine-2 LSB)
  parameter int KI_START = 1 << (FB - 4),      // step at TRACK's entry (2^-4 LSB = 256 at FB = 12)
  parameter int F1_IN_F2 = 2,                  // one fine-1 step in whole fine-2 LSBs (hand-off)
  parameter int LOCK_N = 32)                   // quiet cycles before lock
 (input  logic refclk, dclk, rst_n, late, fb,
  output logic [M-1:0] coarse, [F1-1:0] fine1, [F2-1:0] fine2, [5:0] trim,
  output logic pump_en, dco_en, [4:0] pcnt, scnt, [2:0] pdiv, oen, lock, lol, cal_fail);
```

The parameters after F2 have defaults; an instance that sets only M, F1 and F2 gets the values
above. FB = 12 and KI = 4 are the loop model's tracking step ("Model: an integral step of 1/16 LSB
wanders 21 ps rms", Fix); KI_START follows FB, so an instance that sets FB alone keeps a 2^-4 LSB
start (at FB = 8 with KI = 16 the gear has no halving left and the step is KI from the start).
KI_START must be KI times a power of two and below 2^FB; elaboration fails otherwise.
`pdiv` is one-hot: bit 0 = ÷1, bit 1 = ÷2, bit 2 = ÷4.

State held here (reference domain): `mode_q` (enum `mode_t`: MODE_RESET, MODE_BIAS, MODE_BAND,
MODE_TRIM, MODE_ACQUIRE, MODE_TRACK), `band_q`, `trim_q`, `pcnt_q`, `scnt_q`, `pdiv_q`, `cal_fail_q`.
They hold their values in this issue; the next issue's blocks write them. `late` is registered on
refclk's falling edge (`late_q`), after the sense amp has resolved (design review, the note on `late`).
The enables are registered decodes of the mode, so each reaches the analog blocks as one edge:

| mode | pump_en | dco_en | oen |
|---|---|---|---|
| RESET, BIAS | 0 | 0 | 0 |
| BAND, TRIM | 0 | 1 | 0 |
| ACQUIRE | 1 | 1 | 0 |
| TRACK | 1 | 1 | 1 |

The DCO also runs in BAND and TRIM because the band search and the trim count dclk there
(architecture, "Sequencer, modes and faults"); the pump closes the loop in ACQUIRE and TRACK only.
`lol` (from integ) holds the codes and forces lock low; it leaves the pump and the output as they are
(the watchdog of the next issue turns the pump off on a lost reference).

### Reset

`rst_n` clears every flop at once (asynchronous assertion, no clock needed) and is released through a
two-flop synchroniser in each clock domain (`rref_q` on refclk, `rdclk_q` on dclk). With dclk stopped,
the dclk domain stays in reset, and fine2 keeps its reset value, until dclk runs. The feedback domain
has one toggle flop, reset by the reference-domain reset: only changes of its level are used, so a
release that is asynchronous to fb can delay lock by one cycle at most.

What reset gives (and what the top holds until a preset or the next issue's sequencer moves it):

| output | after reset |
|---|---|
| mode (internal) | MODE_RESET |
| coarse | 2^(M-1) (middle band) |
| fine1 | (F1+1)/2 loads engaged (8 of 15) |
| fine2 | (F2-1)/2 loads engaged (3 of 7), accumulator 3.0 |
| trim | 32 (geometric middle of the used codes 16..63) |
| pcnt, scnt | 16, 0 (N = 32) |
| pdiv | 3'b100 (÷4, the slowest clock) |
| pump_en, dco_en, oen, lock, lol, cal_fail | 0 |

### Preset names (for a bench wrapper, after reset has released)

Assign between reference edges (for example at refclk's falling edge), by hierarchical assignment from
the wrapper, with the instance of ridpll_ctrl called `dut` here:

| name | type | meaning |
|---|---|---|
| `dut.mode_q` | `mode_t` | assign an enum label: `dut.mode_q = dut.MODE_TRACK;` (Icarus accepts the hierarchical label; a plain number needs a cast) |
| `dut.band_q` | `logic [M-1:0]` | coarse band |
| `dut.trim_q` | `logic [5:0]` | pump code |
| `dut.pcnt_q`, `dut.scnt_q` | `logic [4:0]`, `logic` | P and S (N = 2P + S) |
| `dut.pdiv_q` | `logic [2:0]` | one-hot post-divide |
| `dut.u_integ.f1_q` | `logic [$clog2(F1+1)-1:0]` | fine-1 loads engaged, 0..F1 (a count; the `fine1` thermometer follows at the next refclk edge) |
| `dut.u_integ.acc_q` | `logic [$clog2(F2)+FB-1:0]` | accumulator int.frac in fine-2 LSBs, int in 0..F2-1 (with FB = 12: `(int << 12) + frac`, 15 bits); it is sent to sdm at the next refclk edge, and fine2 follows 3..4 dclk cycles later |
| `dut.u_integ.gear_q` | `logic [GW-1:0]`, GW = $clog2(G+1) (3 at the defaults) | the gear: step = KI << gear_q, G = log2(KI_START/KI) = 6 at TRACK's entry, 0 = tracking step KI (`ki_settled`). Outside TRACK it returns to G at every edge, so preset it together with `mode_q = MODE_TRACK` (or later); 0 starts at KI with lock allowed at once |
| `dut.u_lockdet.cnt_q` | `logic [$clog2(LOCK_N+1)-1:0]` | quiet-cycle count, if a run must start already counted |

A bench that starts the ring already running (the loop model's `tb_loop`) also presets the copies that
otherwise follow a cycle or a clock-domain crossing later, so that every code agrees at the first edge:

| name | type | meaning |
|---|---|---|
| `dut.u_integ.fine1_q` | `logic [F1-1:0]` | fine-1 thermometer, bits 0..f1_q-1 set (else it follows `f1_q` at the next refclk edge) |
| `dut.u_integ.xfer_q` | `logic [$clog2(F2)+FB-1:0]` | holding register of the crossing, = `acc_q` (if it differs, integ sends `acc_q` at the next refclk edge) |
| `dut.u_sdm.int_q` | `logic [$clog2(F2)-1:0]` | integer part that sdm dithers on, = `acc_q >> FB` |
| `dut.u_sdm.frac_q` | `logic [FB-1:0]` | fraction that sdm dithers with, = `acc_q[FB-1:0]` |
| `dut.u_sdm.ph_q` | `logic [FB-1:0]` | the ΣΔ's phase accumulator (0 is as good as any) |
| `dut.u_sdm.fine2_q` | `logic [F2-1:0]` | fine-2 thermometer, bits 0..int_q-1 set (else it follows at the next dclk edge) |
| `dut.rdclk_q` | `logic [1:0]` | dclk-domain reset synchroniser; `2'b11` = released (for a ring started after the release) |
| `dut.late_q` | `logic` | `late` taken at the last falling edge of refclk |
| `dut.pump_en_q`, `dut.dco_en_q`, `dut.oen_q` | `logic` | the registered enables (else they follow `mode_q` at the next refclk edge) |

The enables follow a preset of `mode_q` at the next refclk edge. Starting in TRACK: reset, wait for the
release (3 refclk edges), preset the codes and `mode_q = MODE_TRACK`; the step starts at KI_START, and
lock rises 32 quiet cycles after it has geared down to KI (6 reversals of `late` at the defaults).

## integ (reference domain)

- ACQUIRE: fine1 moves one thermometer step a cycle: `late` (fb lags, DCO slow) removes a load
  (faster), early adds one; it stops at 0 and F1. fine2 is held at (F2-1)/2 (accumulator = 3.0).
- TRACK: fine1 is frozen. The accumulator int.frac (int 0..F2-1, FB fraction bits) adds -step when
  late, +step when early, each cycle; the step is geared (below). When it would leave [0, F2), fine1 steps once toward that end (one more
  load at the top, one fewer at the bottom) and the accumulator shifts back by F1_IN_F2 whole LSBs.
  With F1_IN_F2 ≤ (F2-1)/2 (checked at elaboration) it lands at least F1_IN_F2 LSBs inside the other
  end, so the next hand-off needs a real drift of that size: no ping-pong (design review R8). The code
  jumps by |r − F1_IN_F2| fine-2 LSBs at a hand-off, r being the true fine-1 step in fine-2 LSBs; the
  loop designer sets F1_IN_F2 to the nearest whole r.
- Gear of the step (loop model, "Model: an integral step of 1/16 LSB wanders 21 ps rms"; second
  review, case 4). step = KI << `gear_q`, always KI times a power of two, made by a shift. Outside
  TRACK `gear_q` is held at G = log2(KI_START/KI), so every entry to TRACK starts at KI_START = 2^-4 LSB
  (a 2-LSB frequency error is removed in 32 cycles). In TRACK, a reversal of `late` (a sample that
  differs from the previous TRACK sample; the first sample in TRACK has none to differ from) halves the
  step, down to KI and never below; the edge of the reversal already takes the halved step, so the
  accumulator bisects the frequency error. A run of equal samples keeps the step: while the phase
  still runs one way the step stays large. The worst case needs G reversals: 6 at the defaults
  (256, 128, 64, 32, 16, 8, 4 fraction LSBs). `ki_settled` = (`gear_q` == 0) goes to lockdet, which
  does not count quiet cycles before it. The gear does not reopen inside TRACK (a hand-off leaves it
  as it is) and holds with lol. Three flops: `gear_q`, the previous sample `lp_q`, and `armed_q`
  (`lp_q` holds a TRACK sample).
- If fine1 would step past 0 or F1 in TRACK, `lol` rises (sticky until reset in this issue) and
  fine1 and the accumulator hold in every mode until reset.
- Other modes: fine1 and the accumulator hold. fine1 never changes except as above.
- `fine1` is a registered thermometer (no decode glitch reaches the DCO); `f1_step` tells lockdet.

## sdm (dclk domain) and the crossing

First-order ΣΔ: each dclk cycle the fraction is added to an FB-bit phase accumulator and the carry is
the dither bit; `fine2 = therm(int + carry)`, registered. Over K cycles the mean of fine2 is
int + frac/2^FB within 1/K.

Crossing: toggle handshake, not Gray code (the accumulator moves by a step of many LSBs, not by one). integ loads a
holding register (`u_integ.xfer_q`) with the new accumulator and flips `xfer_tog` on the same refclk
edge, whenever the new value differs from the last one sent (so a preset accumulator is sent too).
sdm passes the flag through two flops and takes the whole holding register when the synchronised level
differs from the last one taken, 2..3 dclk cycles after the toggle. The holding register is then still
for a reference period, so no bit is caught changing as long as 3 dclk periods < 40 ns, dclk ≥ 75 MHz.
The accumulator changes every cycle only in TRACK, where f_dco = N·25 MHz ≥ 400 MHz (dclk ≥ 100 MHz);
in every other mode the holding register is still, whatever dclk is.

Latency of the integral path, for the loop model: `late` is taken at refclk's falling edge (T/2 after
ref's edge), the accumulator and holding register move at the next rising edge (T after), sdm takes the
value 2..3 dclk cycles later and fine2 moves one dclk cycle after that: T + 3..4 dclk in all
(55..60 ns at 800 MHz, 70..80 ns at 400 MHz).

## lockdet (reference domain)

A toggle flop clocked by fb flips once per fb edge. Its level is synchronised by two flops on refclk's
falling edge: in lock fb's edge sits beside ref's rising edge, so sampling on the falling edge keeps
half a period (20 ns) from it. One change per cycle = one fb edge; none = no edge or two. A cycle is
quiet when it saw one fb edge and fine1 did not step. Only in TRACK (and without lol), the count of
consecutive quiet cycles goes up, and only once integ's step has geared down to KI (`ki_settled`);
lock rises at the 32nd and falls at the first cycle that is not quiet, on leaving TRACK, or on lol.
Counting fb edges shows a frequency lock, not a phase lock: with the ring 2 LSB slow at TRACK's entry
the phase runs to 2.5 ns while every cycle stays quiet, and lock rose at 1.3 µs in the loop model
before the hold-off ("Logic: lock rose during the pull-in").

## The gear in the closed loop (loop model)

`python3 model/run_loop.py --fb 12 --ki 4 --cycles 400 [--df-lsb D] [+bb_sigma_ps=S +bb_seed=5]`
(N = 32, fb 400 ps late at TRACK's entry; the model's tb_loop does not set KI_START, so it runs at
the default 2^-4 LSB; lock time counted from the first fb edge in TRACK):

| start | σ of the detector | settled within 30 ps after | lock at | last 10 cycles, largest / rms |
|---|---|---|---|---|
| on frequency | 0, 2, 6 ps | 22 cycles | 4.48, 3.40, 3.00 µs | 8 / 4.0 ps (σ = 0) |
| ring 2 LSB slow | 0, 2, 6 ps | 67 cycles (peak 641 ps) | 5.80, 5.44, 6.16 µs | 8 / 3.9 ps (σ = 0) |
| ring 2 LSB fast | 0, 2, 6 ps | 130 cycles (peak 712 ps) | 7.88, 7.48, 7.52 µs | 0 / 0 ps |

Without the gear (KI = 2^-10 from the start) the slow ring's phase runs to 2.5 ns and is still 1.8 ns
off after 400 cycles, with lock high from 1.3 µs. With the gear every case settles, and lock now comes
after it. In a noiseless loop the runs of equal `late` between reversals last 15..20 cycles, whatever
the step (the step halves as the distance to the right code halves), so the six halvings take about
80 cycles (3.2 µs) even on frequency; detector noise shortens them. This is longer than the 1.3 µs
that the lock-time row gives the hand-off (architecture, "Budgets"): lock after TRACK's entry takes
3.0..7.9 µs against 2.6 µs for hand-off and detect together; the lock-time total still stays below the
20 µs specification in these runs, but the row's share needs the model's review.

## Size

Generic synthesis (`synth`, `dfflibmap`, `abc` on the sky130hd tt Liberty, unplaced), each module as its
own top, at the defaults (FB = 12): integ 3233 µm² (56 flip-flops: the wider accumulator and holding
register, and the gear), sdm 1519 µm² (37), lockdet 418 µm² (11). The top itself synthesises to no
cells today: nothing moves `mode_q` from its reset value yet, so Yosys folds every code to its constant.
The flow has something to time only once the sequencer writes the mode.

For the flow's constraints: refclk 40 ns and dclk 5 ns are asynchronous to each other (the crossing
is the handshake above); `fb` clocks one flop whose output is synchronised; the paths from refclk's
falling-edge flops (`late_q`, lockdet's synchroniser) to rising-edge flops have half a period.

## Tests

Unit benches (Icarus, self-checking) in `tests/rtl/`, run with `bash tests/rtl/run.sh`, which also
runs `verilator --lint-only -Wall` at the default split and at M = 5 / F1 = 7 and M = 3 / F1 = 31, and
`yosys -p "read_slang -f rtl/files.f; synth -top ridpll_ctrl"` (no warning). Result of that command:
`81 passed, 0 failed`.

- `tb_integ_sdm.sv` (48 checks, at the defaults FB = 12, KI = 4, KI_START = 256): reset values;
  acquisition steps and ends; hold with preset codes and the gear at KI_START outside TRACK; the gear:
  the first TRACK step is KI_START even when `late` differs from the last sample outside TRACK, a run
  of equal samples keeps it, each of six reversals halves it (256 to 4) with `ki_settled` exactly at the
  sixth, 20 more reversals stay at KI, it returns to KI_START on leaving TRACK and restarts there on the
  next entry, a preset `gear_q = 0` tracks at KI at once; tracking subtracts KI when late and adds it
  when early; the crossing; hand-off at both ends (fine1 ±1, shift by F1_IN_F2) at KI_START and at KI,
  each with no further step under 60 cycles of alternating late/early; a bang-bang frequency model with
  a fixed-seed ±0.5 LSB detector noise drifting 5 fine-1 steps down and up in 32768 cycles (≤ 0.37 KI
  a cycle), with the true fine-1 step r = 1.6, 2.0 and 2.45 fine-2 LSBs: the step count within what the
  accumulator's range allows, no reversal, code jump beyond the edge's own step ≤ |r − 2|; a target
  parked at a hand-off point with ±1 LSB noise steps fine1 at most once in 4000 cycles; lol at both ends
  with codes held; mean of fine2 over 2560 dclk cycles equals int + frac for five values at dclk = 200
  and 100 MHz. A copy whose hand-off reloads the middle (the R8 fault) fails 10 of these checks; one
  whose gear never halves fails 7; one whose gear does not restart outside TRACK fails 7.
- `tb_lockdet.sv` (16 checks): no count outside TRACK; no count in TRACK while `ki_settled` is low
  (100 quiet cycles); lock at exactly the 32nd quiet cycle after it rises; held 200 cycles; dropped by a
  missing fb edge, an extra fb edge, a fine1 step, leaving TRACK, and again after 32 cycles each time;
  held with ±2 ns of fb jitter around ref's rising edge; no lock with fb 5% fast or slow. A copy that
  synchronises on refclk's rising edge fails the jitter check (and the missing-edge one); a copy that
  ignores `ki_settled` fails 2.
- `tb_top.sv` (13 checks): the preset names above reach the outputs, enables per mode, the crossing in
  the top, after a preset into TRACK with a random `late` the step settles (9 cycles with this seed)
  and lock rises 32 cycles after that and not before, acquisition, lol (sticky, lock low).

Reset test: `cd /work/main && python3 bench/reset.py` (also `signoff sim signoff/ridpll.toml reset`),
which compiles `rtl/files.f` with `bench/reset_tb.sv` in Icarus. Four instances, each from unknown flops
at time 0: the default split with both clocks running, the default split with dclk and fb stopped
through reset and started 23 reference cycles after the release, M = 5 / F1 = 7 running, M = 3 /
F1 = 31 with dclk stopped. Each checks every output bit at the assertion, and at every edge of both
clocks for 20 reference cycles after the release and the synchronisers' latency; then presets a TRACK
state (accumulator 5.0 at FB = 12), runs 200 cycles, freezes both clocks, asserts rst_n and checks the outputs at once, and checks
again after a second release. Result: `unknown_outputs = 0`, `reset_value_errors = 0`, `cases = 10`.
A copy with a synchronous dclk-domain reset synchroniser gives 28 unknown output bits.

## Not in this issue

Sequencer (BIAS timing, BAND, TRIM, ACQUIRE → TRACK hand-off and its band moves, 256-cycle limit and
cal_fail), band search with fcount, pump trim table, dclk watchdog (R10), register block and the
post-divide gating (R11). `cal_fail` is a register held at 0 until then; `lol` is cleared by reset only.
