# Control logic: ridpll_ctrl and its blocks

Synthesisable SystemVerilog in `rtl/`, one module a file, each with `timescale 1ns/1ps` (the closed-loop
bench runs the top in ngspice's d_cosim with Icarus). File list in order: `rtl/files.f` (ridpll_pkg,
lockdet, integ, sdm, fcount, watchdog, regs, pump_trim, band_search, acquire, ridpll_ctrl). Its first
line, `+incdir+rtl`, is for the trim table that pump_trim includes (`rtl/pump_trim_table.svh`); the
scripts that read the list pass it to Icarus as `-I`.

From reset the logic brings the loop up by itself. It waits for the bias, places the ring's band by a
binary search on a dclk count, sets the pump code from a table, acquires on fine-1 and hands over to
the integral path on fine-2, where lock is judged. A register port synchronous to the reference sets
N and the post-divide and reads the status. A watchdog drops lock and turns the pump off when the
reference stops, and lol also rises when fb slips cycles or lock stays lost. The watchdog counts on
its own clock, wdclk from the always-on watchdog oscillator (doc/blocks/wdosc.md), so it flags a
reference lost in any mode, those that stop the ring included, and one that never comes. The
sequence follows the architecture ("Sequencer, modes and faults", "Locking technique") with the fixes
of the design reviews of the plan (R5, R6, R8, R10, R11; S2, S3, S5; M6, M7; N3).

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
| RUN | 16 | equal decisions of `late` that reopen the integral step and start a surge (allowed 8..16; see the gear) |
| REOPEN | 3 | the surge starts from KI_START / 2^REOPEN at least (2^-6 LSB) |
| SURGE | 4 | gear positions above KI_START: the top step is 2 fine-2 LSBs a cycle |
| SPAN | 8 | steps a surge takes at its top |
| KP | 8 | proportional term on the applied codes, in steps of the present gear |

## Clocks and crossings

| domain | clock | blocks |
|---|---|---|
| reference | `refclk`, 25 MHz, rising edge (falling edge for `late`, lockdet's synchroniser and fine1 in TRACK) | ridpll_ctrl's registers, regs, band_search, pump_trim (combinational), acquire, integ, lockdet, the watchdog's toggle and acknowledgement |
| DCO | `dclk` = f_dco / 4: 100..200 MHz in TRACK, up to about 420 MHz in BAND (top band at ff); stopped whenever the sequencer stops the ring | fcount, sdm, the reset synchroniser |
| watchdog | `wdclk` from wdosc, always running: 47.4..105.6 MHz over ss..ff (schematic), designed for 30..150 MHz | the watchdog's synchronisers and counter, the reset synchroniser |
| fcount's upper bits | `j_q[1]` of fcount, dclk / 4 | fcount's upper eight bits |
| feedback | `fb`, 25 MHz | one toggle flop in lockdet |

The dclk domain is kept shallow for BAND's rates: fcount runs only two flops at dclk (a Johnson
prescaler, one gate each) and counts the rest at dclk / 4; sdm's adder is still outside TRACK, where its fraction is 0 (the band
search and the acquisition load the accumulator at 3.0).

| crossing | from, to | how |
|---|---|---|
| accumulator to sdm | reference, dclk | toggle handshake, the holding register still a reference period (sdm below) |
| fcount's gate | reference, dclk | a level from one flop, two flops; opening and closing pass the same synchroniser |
| fcount's count | dclk, reference | quasi-static: read only when the gate has been closed two refclk cycles, differences of two readings only |
| reference toggle | reference, wdclk | a toggle flop on refclk, two flops and a third holding the last level |
| lost | wdclk, reference | a level, two flops (`seen`); held in wdclk until acknowledged |
| acknowledgement | reference, wdclk | a level, two flops |
| lost to lock and pump_en | wdclk, outputs | one AND each: with the reference stopped nothing else can move them |
| rst_n to dco_en | reset input, output | one OR with the reference domain's synchroniser: the ring runs from the release until that domain leaves reset |
| fb edges | feedback, reference | toggle flop, two flops on refclk's falling edge (lockdet below) |
| register port | reference | synchronous to refclk, no synchroniser |

## Top: ridpll_ctrl

| parameter | default | meaning |
|---|---|---|
| M, F1, F2 | 5, 63, 7 (package) | DCO split |
| FB | 12 | accumulator fraction bits |
| KI | 4 | tracking step in fraction LSBs (2^-10 fine-2 LSB) |
| KI_START | 1 << (FB − 3) = 512 | step at TRACK's entry (2^-3 LSB); KI times a power of two, below 2^FB |
| F1_IN_F2 | 5 (package) | hand-off shift, whole fine-2 LSBs; 1..F2 − 2 |
| RUN | 16 (package) | equal decisions that reopen the step; 8..16 |
| LOCK_N | 32 | quiet cycles before lock |
| LOW_LIMIT | 2048 | cycles of lock low in TRACK, after it had risen, that raise lol (81.92 µs) |
| BIAS_CYCLES | 25 | length of BIAS in refclk cycles (1 µs) |

An instance that sets only M, F1 and F2 gets the other values above. FB = 12 and KI = 4 are the loop
model's tracking step ("Model: an integral step of 1/16 LSB wanders 21 ps rms", Fix). Elaboration fails
on a KI_START that is not KI times a power of two below 2^FB, on F1_IN_F2 outside 1..F2 − 2 and on RUN
outside 8..16.

| port | dir | width | meaning |
|---|---|---|---|
| refclk, dclk, rst_n | in | 1 | reference, f_dco / 4, reset (active low, asynchronous) |
| wdclk | in | 1 | the watchdog oscillator's clock, running in every mode |
| late | in | 1 | bang-bang detector: 1 = fb lags ref |
| fb | in | 1 | feedback divider output |
| reg_we | in | 1 | register write strobe: one write on each rising edge, however long it is held |
| reg_addr | in | 2 | register address |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | read data, registered: the register addressed at the last refclk edge |
| coarse | out | M | band, binary; larger = slower |
| fine1 | out | F1 | thermometer, bit i = load i engaged (slower) |
| fine2 | out | F2 | thermometer, F2 equal loads |
| trim | out | 6 | pump code (8..63 used) |
| pump_en, dco_en | out | 1 | pump and ring enables; dco_en is also high from reset's release until the reference domain leaves reset |
| div_en | out | 1 | 0 holds the swallow counter at P with fb low; rises on a refclk edge in ACQUIRE, and fb's first rise follows at the divider's first prescaler edge |
| pcnt, scnt | out | 5, 1 | P and S of the swallow counter, N = 2P + S |
| pdiv | out | 3 | one-hot post-divide: bit 0 = ÷1, bit 1 = ÷2, bit 2 = ÷4 |
| oen | out | 1 | clk_out enable |
| lock, lol, cal_fail | out | 1 | lock, loss of lock (sticky until a write; its sources are under "Loss of lock"), calibration failed |

The register port, P, S, pdiv and every enable are refclk registers; `lock` and `pump_en` are also
masked by the watchdog's wdclk flag, and `dco_en` is also raised by the ring start (Reset below). `div_en`
reaches the swallow counter's run pin through a kit buffer (cells/ridpll_analog.sp), which holds the
counter while it is low and restarts it at its rise (doc/blocks/divider.md).

### Modes and the sequence

| mode | what runs | dco_en | pump_en | div_en | oen | leaves on |
|---|---|---|---|---|---|---|
| RESET | until the reference domain leaves reset, then one cycle | 1 (the ring start) | 0 | 0 | 0 | always |
| BIAS | 1 µs for the bias to settle | 0 | 0 | 0 | 0 | 25 cycles |
| BAND | band_search with fcount; S = 0, fine-1 at its middle, fine-2 at 3, pump off (vp at vrep) | per probe | 0 | 0 | 0 | band placed (TRIM) or cal_fail |
| TRIM | trim from pump_trim, one cycle | 1 | 0 | 0 | 0 | always |
| ACQUIRE | acquire: fine-1 from the count, swallow counter restart, late steers fine-1 with a kick at each reversal | 1 (0 for a band move) | after the restart | after the restart | 0 | four reversals and a mirror cycle (TRACK) or cal_fail |
| TRACK | integ, sdm and lockdet as before | 1 | 1 | 1 | 1 | a write of N |

P and S take N on the entry to ACQUIRE, before the swallow counter restarts; BAND runs with S = 0.
cal_fail stops the sequence where it is, with lock low, the pump off and clk_out gated; the ring keeps
running at its last codes. A write of N restarts at BAND from BAND, TRIM, ACQUIRE or TRACK (lock falls
within two cycles of the write) and clears cal_fail; during BIAS it only sets N.

#### Lock time from reset

The specification's lock-time row asks for lock within 20 µs of reset's release, band search and trim
included, at every N and corner; we aim at 16 µs on the corner fits. Where the time goes, from the
mode changes in the traces of `python3 model/run_start.py --corner C --all-n` for tt, ss and ff (block
models around the RTL, one corner's row of `model/corner_fits.csv`, N = 16..32; model):

| part | before (commit f2c6988) | now (commit 368982b) |
|---|---|---|
| release and BIAS | 1.1 µs | 1.1 µs |
| BAND | 7.72 µs (193 cycles); 9.24 and 10.76 µs with the end probes at ss | 3.48..6.20 µs (87..155 cycles) |
| TRIM | one cycle | one cycle |
| ACQUIRE | 0.92..3.08 µs | 0.60..1.44 µs |
| \|fb − ref\| at the first fb edge in TRACK | 0.5..2.6 ns | within 0.45 ns |
| TRACK until lock | 3.60..9.76 µs | 3.44..6.84 µs |
| longest lock, tt | 16.66 µs (N = 17) | 12.66 µs (N = 19) |
| longest lock, ss | 16.78 µs (N = 32) | 11.82 µs (N = 29) |
| longest lock, ff | 21.66 µs (N = 17) | 15.54 µs (N = 16) |

The row itself is printed by the model bench, which builds the corner's row from its own transistor
points (loop model datasheet, "Lock time from reset — the model bench"): 12.50 µs at tt, 12.14 µs at ss
and 15.46 µs at ff in the clean-clone CI of commit 10aa1de (model).

Three changes brought it there (failure note "Logic: lock from reset took 21.7 µs at ff, over the 20 µs row"):

- BAND counts each probe over 4 reference cycles and runs the full 32-cycle count only where the short
  one can't decide (band_search below).
- ACQUIRE damps fine-1's swing with a proportional kick of two steps at each reversal, which shortens
  it and leaves a smaller swing to hand over (acquire below).
- One mirror cycle before TRACK takes back the phase that the detection of the last reversal left, so
  TRACK starts within 0.45 ns instead of up to 2.6 ns.

What remains at ff and N ≤ 18 is the gear's descent in TRACK (Open below). LOCK_N and the lock
condition are as before, and the last 10 cycles lie within 5 ps in every run. On the behavioural ring
of the unit benches (tb_sequence) lock from reset takes 214..342 cycles (8.6..13.7 µs) where it took
321..393 (12.8..15.7 µs); the longest is the slow-end case of R6, whose trim code is 63.

### Registers

| address | name | access | reset | content |
|---|---|---|---|---|
| 0 | N | read, write | 32 | feedback divide, 16..32 |
| 1 | post-divide | read, write | 4 | divide ratio 1, 2 or 4, which is also the one-hot pdiv code |
| 2 | status | read; a write clears lol and refused | 0 | bit 0 lock, 1 lol, 2 cal_fail, 3 refused, 6..4 mode (0 RESET .. 5 TRACK), 7 zero |
| 3 | band | read only | 16 | the placed coarse code |

A write of N outside 16..32, of a post-divide other than 1, 2 or 4, or to address 3 is refused: the
refused bit is set and nothing else changes (lol stays). Every accepted write clears lol and the
refused bit. A strobe already high when reset releases writes nothing.

### Loss of lock and the watchdog

lol is the OR of four sticky sources. On lol lock falls, the pump turns off (vp relaxes to vrep), and
every code and the sequence hold. A running ring keeps running at its codes, inside its band, and in
TRACK clk_out keeps running; a ring that the sequencer had stopped stays stopped. lol stays until an
accepted write.

| source | lol rises when | time to lol | a clearing write |
|---|---|---|---|
| fine-1 at an end (integ) | fine-1 would step past 0 or F1 in TRACK | the same edge | restarts at BAND |
| cycle slips (lockdet) | a second cycle with no fb edge or two, in TRACK, before lock has come back from the first | 3 cycles (120 ns) after the reference edge of the second slip's missing or extra fb edge; a ring stepped 5 % off in lock gives lol 35..38 cycles (1.40..1.52 µs) after the step | restarts at BAND |
| lock lost (lockdet) | lock stays low for LOW_LIMIT = 2048 cycles in TRACK after it had risen | 2050 cycles (82.0 µs) after lock fell | restarts at BAND |
| watchdog | no reference toggle for 15 wdclk cycles, in any mode | 15..20 wdclk cycles after the last reference edge: 0.17, 0.26 and 0.40 µs at ff, tt and ss (wdclk 105.6, 72.0 and 47.4 MHz), 0.67 µs at most at 30 MHz | resumes TRACK at the held codes in TRACK, else restarts at BAND (from BIAS, BIAS runs on) |

Cycle slips. A cycle with no fb edge or two drops lock at once, as before. A single one is not a
lol: one extra reference edge, which leaves the ring on frequency, also gives one reference period
with no fb edge, and no edge count can tell it from a slip of fb (doc/failures/logic_lol_single_slip.md).
A ring that really runs off frequency keeps `late` one way and slips again before lock can return. Slips count only once a cycle in TRACK has seen one fb edge, so a TRACK entered before fb runs
(a preset bench) is not taken for a slipping loop (doc/failures/logic_slip_preset_track.md).

Lock lost. The bound starts when lock falls in TRACK after it rose there, and is cleared by lock,
by lol and by leaving TRACK, so relocks after a write of N, after cal_fail or after a clearing write
never count. We chose 2048 cycles from the longest stretches of lock low that the logic bench shows in
cases where the loop is on frequency. The stretches come from the traces of the logic bench's runs on
commit 04de9cc (model); the bench itself does not print them.

| case | longest stretch with lock low in TRACK |
|---|---|
| drift past the fine range (2^-4 LSB a cycle, until fine-1's end) | 64.7 µs, ended by fine-1's lol |
| supply step ±10 mV (L6) | 13.3 µs |
| R8 drift (2^-8 LSB a cycle) | 6.8 µs |
| late held 64 cycles in lock (L2) | 3.0 µs |
| one extra reference edge | 1.3 µs |

A bound of 1024 cycles (41 µs) raised lol in the first of these with fine-1 at 56, while the loop was
following the drift (doc/failures/logic_lol_bound_1024.md). 2048 cycles is about four times the 20 µs
lock-time row and leaves 17 µs over the drift case.

Watchdog. While the reference is away nothing in the reference domain moves, so the watchdog's wdclk
flag `lost` masks lock and pump_en directly and drives lol. When the reference returns, the flag
reaches the reference domain two edges later (`seen`), where it sets the sticky lol and holds the
codes; `lost` clears only after that has been acknowledged. The integral path takes those two edges
(two steps of at most 2^-3 LSB). A write that clears a lol raised by the watchdog alone in TRACK
resumes tracking at the held codes; any other clearing write restarts at BAND, because fine-1 at its
end needs another band, a lock lost in TRACK leaves codes that no longer hold the ring, and a search
or an acquisition that lost its reference has nothing to resume. In BIAS the clearing write only clears
lol, and BIAS runs on to BAND.

The watchdog counts on wdclk, which no mode stops, so a reference that stops while the sequencer holds
the ring stopped is flagged as in TRACK (design review N3): in BIAS, between two probes of BAND and in
a band move of ACQUIRE. Before wdclk the watchdog counted dclk, which stopped with the ring, and about
one cycle in eight of the lock sequence left a lost reference unflagged. The ring stays as the
sequencer left it: stopped at its codes in those states, running in its band elsewhere. The logic
bench's three reference-lost cases (Logic bench below) stop the reference in each of these states at
every corner's wdclk.

No reference at reset. The ring starts at its reset codes, pump off, when rst_n releases, and runs
until the reference domain's synchroniser releases, which releases the dclk domain before the first
probe. With no reference that never happens and the ring keeps running there. wdclk runs from
power-up, so the watchdog counts from the wdclk domain's release and raises lol 0.37 µs after the
release at ss's wdclk (reset test, `noref_lol_us`); lock, pump_en and cal_fail stay low. When a
reference comes late, the reference domain leaves reset with the watchdog's flag up, the ring stops
for BIAS, and the flag crosses and is acknowledged as above. The sticky lol then holds the sequence
in BIAS, and a clearing write lets BIAS run on to BAND.

### Post-divide change and the output gate

oen is high only in TRACK. An accepted post-divide write drops oen at once; pdiv takes the new one-hot
code after two cycles with oen low, and oen returns two cycles after that (about 250 ns in all). The
output buffer latches oen while its selected clock is low, so clk_out stops and starts on a low phase,
and pdiv changes only while clk_out is held low.

### Reset

`rst_n` clears every flop at once (no clock needed) and is released through a two-flop synchroniser in
each clock domain (`rref_q` on refclk, `rdclk_q` on dclk, `rwd_q` on wdclk). With dclk stopped, the dclk domain stays in
reset, and fine2 keeps its reset value, until dclk runs. The feedback domain has one toggle flop, reset
by the reference-domain reset: only changes of its level are used, so a release that is asynchronous to
fb can delay lock by one cycle at most.

| output | after reset |
|---|---|
| mode (internal) | MODE_RESET, then MODE_BIAS at the first edge after the release |
| coarse | 2^(M-1) = 16 (middle band) |
| fine1 | (F1+1)/2 = 32 loads engaged |
| fine2 | (F2-1)/2 = 3 loads engaged, accumulator 3.0 |
| trim | 22 (geometric middle of the used codes 8..63) |
| pcnt, scnt | 16, 0 (N = 32) |
| pdiv | 3'b100 (÷4, the slowest clock) |
| pump_en, div_en, oen, lock, lol, cal_fail | 0 |
| dco_en | 0 while rst_n is low; 1 from the release until the reference domain leaves reset (two reference edges), then 0 |
| reg_rdata | 0 |

Every output holds these values through BIAS. The first probe of BAND (1.1 µs after the release)
raises dco_en at the same band and fine codes. The ring's start at the release runs dclk a few cycles,
which releases the dclk domain then and moves the prescaler's phase at the first probe. Counts then
differ by one from a start with dclk at rest, which in the logic bench moved the longest lock from
reset at ff from 15.54 µs (N = 16) to 13.74 µs (N = 18). Without a reference, dco_en stays high and lol
rises (Loss of lock above).

### Preset names (for a bench wrapper, after reset has released)

A bench that starts in TRACK from preset codes sets the state by hierarchical assignment between
reference edges (for example at refclk's falling edge), with the instance of ridpll_ctrl called `dut`
here. The sequencer leaves TRACK only on a write of N, so a preset TRACK holds. BAND preset this way
holds too: the band search starts only on the edge where the sequencer itself enters BAND, and while
idle it changes no code and leaves the ring running (the closed-loop wrapper `bench/loop_top.sv` uses
this before TRACK, and the ten-cycle runs' pre-roll holds BAND for its measured segments with no
reference edge after the presets). ACQUIRE needs its steering state preset as well.

| name | type | meaning |
|---|---|---|
| `dut.mode_q` | `mode_t` | an enum label: `dut.mode_q = dut.MODE_TRACK;` (Icarus accepts the hierarchical label; a plain number needs a cast) |
| `dut.band_q` | `logic [M-1:0]` | coarse band |
| `dut.trim_q` | `logic [5:0]` | pump code |
| `dut.pcnt_q`, `dut.scnt_q` | `logic [4:0]`, `logic` | P and S (N = 2P + S) |
| `dut.pdiv_q` | `logic [2:0]` | one-hot post-divide |
| `dut.u_acquire.state_q` | `state_t` | with `mode_q = MODE_ACQUIRE`: `dut.u_acquire.S_STEER` steers at once; also clear `dut.u_acquire.armed_q` and let `late_q` settle first, or the first decision reads as a reversal and kicks fine-1 |
| `dut.u_integ.f1_q` | `logic [5:0]` (`$clog2(F1+1)`) | fine-1 loads engaged, 0..F1; the `fine1` thermometer follows at the following refclk edge |
| `dut.u_integ.acc_q` | `logic [14:0]` (`$clog2(F2)+FB`) | accumulator int.frac in fine-2 LSBs, int in 0..F2−1: `(int << 12) + frac`; sent to sdm at the following refclk edge, fine2 follows 3..4 dclk cycles later |
| `dut.u_integ.gear_q` | `logic [3:0]` | the gear: step = KI << gear_q, 0..GT with G = log2(KI_START/KI) = 7 the entry and GT = G + SURGE = 11 the top. Outside TRACK it returns to G at every edge, so preset it with `mode_q = MODE_TRACK` (or later) |
| `dut.u_integ.run_q` | `logic [3:0]` (`$clog2(RUN)`) | equal decisions since the last reversal or reopening; 0 outside TRACK |
| `dut.u_integ.surge_q`, `dut.u_integ.spent_q` | `logic`, `logic [3:0]` | the run has surged; steps taken at the top |
| `dut.u_lockdet.cnt_q` | `logic [5:0]` | quiet-cycle count, if a run must start already counted |

A bench that starts the ring already running (the loop model's `tb_loop`) also presets the copies that
otherwise follow a cycle or a clock-domain crossing later, so that every code agrees at the first edge:

| name | type | meaning |
|---|---|---|
| `dut.u_integ.out1_q` | `logic [5:0]` | fine-1 as applied, = `f1_q` with no decision yet in TRACK |
| `dut.u_integ.rise_q`, `dut.u_integ.fall_q` | `logic [F1-1:0]` | the fine-1 thermometer on the rising edge (outside TRACK) and on the falling edge (TRACK), bits 0..f1_q−1 set |
| `dut.u_integ.sel_q` | `logic` | 1 puts `fall_q` on fine1: set it with `mode_q = MODE_TRACK` |
| `dut.u_integ.xfer_q` | `logic [14:0]` | holding register of the crossing, the applied fine-2 code, = `acc_q` with no decision yet in TRACK (if it differs, integ sends the applied code at the following refclk edge) |
| `dut.u_sdm.int_q`, `dut.u_sdm.frac_q` | `logic [2:0]`, `logic [11:0]` | the value sdm dithers on, = `acc_q >> FB` and `acc_q[FB-1:0]` |
| `dut.u_sdm.ph_q` | `logic [11:0]` | the ΣΔ's phase accumulator (0 is as good as any) |
| `dut.u_sdm.fine2_q` | `logic [F2-1:0]` | fine-2 thermometer, bits 0..int_q−1 set |
| `dut.rdclk_q` | `logic [1:0]` | dclk-domain reset synchroniser; `2'b11` = released |
| `dut.late_q` | `logic` | `late` taken at the last falling edge of refclk |
| `dut.pump_en_q`, `dut.dco_en_q`, `dut.div_en_q`, `dut.oen_q` | `logic` | the registered enables (else they follow the mode at the following refclk edge) |

Starting in TRACK: reset, wait for the release (3 refclk edges), preset the codes and
`mode_q = MODE_TRACK`; the step starts at KI_START, as it does on every entry to TRACK. The register
block keeps its reset N (32) and post-divide (÷4) unless a write changes them; neither is read in TRACK.
The wrappers connect the register port with the strobe low. The loop model's traces with this logic are
the same, edge for edge, as with the logic before the sequencer (three cases compared: N = 32 and 16,
and the ring 2.7 MHz slow).

## band_search (reference domain)

| port | dir | meaning |
|---|---|---|
| clk, rst_n | in | refclk, reference-domain reset |
| start | in | the sequencer enters BAND at this edge |
| active | in | mode is BAND; otherwise idle |
| hold | in | lol: every register holds |
| target | in | 8 N, the count of f_dco / 4 over 32 reference cycles |
| count | in | fcount |
| gate | out | fcount's gate, registered |
| ring_run | out | 0 stops the ring |
| band_load, band_value | out | load the coarse code |
| f1_load, f1_value | out | load fine-1 (and the accumulator to 3.0) |
| done | out | the placed band is loaded and the ring runs |
| fail | out | the target is out of reach (held) |
| error | out | full count of the placed band at fine-1's middle, less the target |

| parameter | default | meaning |
|---|---|---|
| CW | 10 | fcount's width |
| WINDOW | 32 | reference cycles of a full count (target 8 N) |
| SHORT | 4 | reference cycles of a probe's first count; WINDOW must be a multiple |

A probe stops the ring (dco_en low), loads the band and fine-1 a cycle later, restarts the ring a
cycle after that (design review S2) and opens the gate a cycle later. The first count runs SHORT
cycles and is read two cycles after the gate closes. Scaled by WINDOW / SHORT = 8, it lies within 8 of
what the full window would count, and a full count lies within one of the ring's true figure, so the
short count decides the bit only when it lies 9 or more from the target. Nearer than that, the gate
opens again at once, with the ring still running at the same codes, for a full count of WINDOW
cycles; the reading, taken with the gate closed two cycles as the crossing asks, is still and serves
as that count's start. The short counts cost no resolution: every decision either agrees with what a
full count would give or is taken on one.

| step | cycles |
|---|---|
| a probe decided on its short count | 10 |
| a probe that goes on to a full count | 44 |
| a full count of a bracket | 38 |
| placing: stop, load and restart | 3 |

The search is a successive approximation from the MSB: a probe that counts at least 8 N keeps its
bit. After M probes the kept code is the slowest band that reaches the target, and both bracketing
bands have been counted (design review R5; the architecture's fifth probe was for M = 4). The nearer
of the two is placed, but only on full counts: the placed band's own count is always a full one,
since ACQUIRE's fine-1 comes from it, and a bracket decided on a short count is counted again in full
when it looks the nearer, or when the short counts leave the nearer in doubt (each short value taken
as ±9). So the band placed is the one that full counts of both brackets give, after none, one or two
extra full counts. The target beyond an end takes extra probes, the end band judged at its extreme
fine-1 code with fine-2 at its middle, the codes that ACQUIRE can reach (R6); each is counted short
first as well:

| case | extra probes | placed | else |
|---|---|---|---|
| every probe below the target | band 0 at the middle; if still below, band 0 at fine-1 0 | the nearer of bands 0 and 1; band 0 if it reaches at fine-1 0 | cal_fail |
| every probe at or above | band 2^M − 1 at fine-1 F1 | band 2^M − 1 if it is at or below the target there | cal_fail |

Placing is a last stop, load and restart at fine-1's middle. `error` keeps the placed band's full
count at fine-1's middle, less the target, for ACQUIRE.

Counter widths: a full count stays below 2^CW = 1024, about 530 at band 0 and fine-1 0 at ff and 512
for a ring twice the target at N = 32, so the difference of two readings never wraps. A short count
is an eighth of that; the search keeps its scaled values in CW + 3 bits.

## fcount (dclk domain)

| port | dir | meaning |
|---|---|---|
| dclk, rst_n | in | dclk, dclk-domain reset |
| gate | in | from a refclk flop |
| count | out | CW = 10 bits, modulo 1024, never cleared |

The gate passes two flops; a two-flop Johnson prescaler (00, 01, 11, 10) advances while it is open,
and its second flop clocks the upper eight bits. The count is read only while the gate has been closed
for two refclk cycles and only differences of two readings are used. Over 32 reference cycles dclk gives
8 f_dco / f_ref counts: 128..256 over 400..800 MHz, 538 at 420 MHz of dclk, one count being f_ref / 8 =
3.125 MHz (0.4 % at 800 MHz). The band search's short count over 4 cycles gives f_dco / f_ref: 16..32
over 400..800 MHz, one count being 25 MHz.

## pump_trim (combinational)

| port | dir | meaning |
|---|---|---|
| n | in | N, 16..32 |
| band | in | placed band |
| icpr_scale | in | nominal Icp·R over the measured, in 1/16 (16 = unity) |
| code | out | pump code, 8..63 |

| parameter | default | meaning |
|---|---|---|
| M | package | coarse bits of the top |
| MT | `pump_trim_table::M` (5) | coarse bits of the split the table was fitted at |
| TABLE | `pump_trim_table::TABLE` | 17 · 2^MT codes, entry (N − 16) · 2^MT + band, N = 32 first |

The table is generated by `python3 model/trim_table.py` from the corner fits (`model/corner_fits.csv`)
and written to `rtl/pump_trim_table.svh`, a package that pump_trim includes. The placed band stands
for the ring's corner: the same N lands on a lower band at ss, where the ring is slow, and a higher one
at ff. For every corner and N the generator finds the band or bands the band search can place (the
rule of band_search, a decision within one count giving both) and the code that the loop model's
`trim` picks there with that corner's K_vp (f² from 800 MHz), R, Cr, pump current per code (the line
through codes 16 and 63, extended to code 8) and fine-2 step, for f_c in 0.8..1.6 MHz, the bandwidth
in 1.0..2.0 MHz and PM ≥ 55°. A band reached by two corners at one N takes the code that keeps both
inside, or the geometric mean of theirs, and the generator says so. A band that no corner reaches takes
the code of the nearest reached band, log-interpolated between reached bands. A top built at another
split reads for band b the code of band b · 2^MT / 2^M, which covers the same share of the coarse range.

The committed table comes from the corner figures in `tests/cases/corner_figures_<corner>.log` (the
osc bench's ring figures and the model bench's pump figures, schematic, with the bias that sets a
fraction of vdd over units of the pump's resistor; each file names its runs). Where two bands may be
placed at one N, both take the same corner's code; no two corners share a band at any N. The loop
model's figures where each corner lands (model, `python3 model/trim_table.py` on the corner figures of f4c898a):

| corner | bands (N = 16 → 32) | codes (N = 16 → 32) | f_c (MHz) | −3 dB (MHz) | PM (°) |
|---|---|---|---|---|---|
| ss | 5 → 0 | 27 25 24 23 22 20 19 19 18 17 16 16 15 15 14 14 13 | 1.01..1.05 | 1.50..1.61 | ≥ 67.7 |
| tt | 9 → 2 | 39 37 35 33 31 30 28 27 26 25 24 23 22 21 20 20 19 | 1.04..1.08 | 1.47..1.52 | ≥ 72.5 |
| ff | 13 → 4 | 54 50 48 45 43 41 39 37 35 34 33 31 30 29 28 27 26 | 1.08..1.11 | 1.43..1.47 | ≥ 75.7 |

Every cell is inside the windows, and no code sits at either end of the range (13..54 of 8..63).
What the band does not see is Icp·R's spread with the supply at a crossing (the corner ties each
process to one supply) and the bias's mismatch. At ±10 % of Icp·R the bandwidth spans 1.30..1.71 MHz at tt, 1.33..1.79 MHz at ss and 1.26..1.65 MHz at ff, with no cell outside (model). The crossings
themselves are the model bench's rows (doc/crossings.md).

The code is multiplied by icpr_scale / 16, rounded and clamped to 8..63. The input was meant for a
measurement of Icp·R spread (second review of the plan, S5). The bias now holds Icp·R by its own
construction, a fraction of vdd over units of the pump's resistor (cells/bias.sp), so no comparator
is built and the top holds the scale at 16.

## acquire (reference domain)

| parameter | default | meaning |
|---|---|---|
| K_COUNT | 846 | fine-1 steps per count times N²: 3.125 MHz / ((N f_ref)² T_D2) with T_D2 = 5.91 ps (tt) |
| REVERSALS | 4 | reversals of late that end the acquisition |
| LIMIT | 256 | cycles from the start before cal_fail |
| MOVES | 2 | band moves allowed |
| KICK | 2 | proportional term while steering, fine-1 steps |

| port | dir | meaning |
|---|---|---|
| start, active, hold | in | as band_search's |
| late, fb_once | in | `late_q`; one fb edge in the last cycle (lockdet) |
| f1_count, band, error, n | in | fine-1 now (integ), coarse now, band_search's error, N |
| f1_load, f1_value, band_load, band_value | out | loads |
| steer | out | integ's acquisition input |
| ring_run, div_run, pump_run | out | requests for dco_en, div_en and pump_en |
| done, fail | out | enter TRACK; cal_fail |

Following design review S3, fine-1 is first set from the counted error, to the middle plus
error × K_COUNT / N² (rounded, clamped to 0..F1). Then the swallow counter restarts on a refclk edge
(div_en rises), so fb's first edge follows ref's. The pump turns on a cycle later, and from the cycle
after that `late` steers fine-1 one step a cycle (integ's ACQUIRE), fine-2 held at 3. Four reversals
of `late` hand over to TRACK. Steered this way fine-1 swings about the right code, and each reversal
comes at a turn of the swing, so the hand-over loads fine-1 with the centre of the last three turns,
weighted 1, 2, 1 (doc/failures/logic_acquire_handover.md). A cycle with no fb edge or two is a cycle slip, whose flipped decision
is not a reversal, so it starts the count again. When fine-1 is at 0 and `late` still asks for a faster
ring (or at F1 and early), the ring stops, the band moves one step that way with fine-1 back at its
middle, the ring restarts and the swallow counter restarts again. A third such pin, a pin in an end
band, or 256 cycles from the start raise cal_fail.

Fine-1 steered by the sign of the phase alone integrates into the ring's phase, itself an integral,
and only the pump damps the pair. At ff and low N the pump at code 63 and its clamp holds less than
one fine-1 step, and the swing grew to ten steps each way (block models from reset, N = 17). So
fine-1 also carries a proportional term of KICK steps on the sign of `late`: at each counted reversal,
before the last, it jumps 2 KICK steps beyond the cycle's own step, toward the side that `late` now
asks for. The term alternates from turn to turn and the 1, 2, 1 centre cancels it. A cycle slip takes no kick; with a ring far slow, the slips
flip `late` toward early and the real reversals all kick toward faster, so fine-1 pins and the band
moves (the unit bench's ring 14 % slow moves one band and locks, where it used to end in cal_fail).

The last reversal is seen a cycle after the phase crossed zero, and the ring has run that cycle at the
turn's code. The acquisition therefore spends one more cycle (S_MIRROR) at the turn mirrored 1.5 times
about the centre, C − 1.5 (T − C), clamped to 0..F1: that takes the cycle's drift back and centres the
rest on zero. The centre is loaded at the following edge, on the mode's change to TRACK.

## watchdog (wdclk and reference domains)

| parameter | default | meaning |
|---|---|---|
| LIMIT | 15 | wdclk cycles without a reference toggle: 100 ns at 150 MHz, 500 ns at 30 MHz (the ends of wdosc's designed range) |

| port | dir | meaning |
|---|---|---|
| refclk, rst_ref_n, wdclk, rst_wd_n | in | both clocks and resets |
| lost | out | wdclk flop: no toggle for LIMIT cycles, held until acknowledged |
| seen | out | lost, synchronised to refclk |

A toggle flop on refclk is synchronised into wdclk; each change clears a 4-bit counter that saturates
at LIMIT, and `lost` rises at the following edge. The limit follows from wdosc's designed range,
30..150 MHz (doc/blocks/wdosc.md, which bounds the oscillator to it at every corner):

- At 150 MHz, 15 cycles are 100 ns. A single missing reference edge leaves 80 ns between two toggles,
  and the synchroniser adds up to one cycle, so it never trips the watchdog; neither does one extra
  edge, whose two toggles may cancel in the synchroniser and leave the same 80 ns.
- At 30 MHz a period is 33.3 ns, shorter than the 40 ns that each toggle level lasts, so every change
  is seen. `lost` rises 15 to 20 cycles after the last reference edge (two or three for the
  synchroniser), 0.67 µs at most.

Without a reference the reference domain stays in reset and the toggle flop with it, so the counter
runs from the wdclk domain's release and `lost` rises about 18 cycles after it.

## regs (reference domain)

The register block decodes the port (write on the strobe's rising edge), holds N, the post-divide asked
for and the refused flag, and gives the top one-cycle pulses for a write of N, a write of the
post-divide and a clearing write. Its read data is registered.

## integ (reference domain)

- ACQUIRE (the `acquire` input, acquire's steering state): fine1 moves one thermometer step a cycle: `late` (fb lags, DCO slow) removes a load
  (faster), early adds one; it stops at 0 and F1. fine2 is held at (F2−1)/2 (accumulator 3.0).
- TRACK: the integral is fine-1's count `f1_q` and the accumulator int.frac (int 0..F2−1, FB fraction
  bits). The accumulator adds −step when late, +step when early, each cycle. When it would leave
  [0, F2), `f1_q` steps once toward that end (one more load at the top, one fewer at the bottom) and
  the accumulator shifts back by F1_IN_F2 whole LSBs. It lands F2 − F1_IN_F2 ≥ 2 LSBs from the far end,
  so the hand-off back needs a real drift of two LSBs: no ping-pong (design review R8). The step never
  passes those two LSBs, so one step can't hand back. At a hand-off the code jumps by |r − F1_IN_F2|
  fine-2 LSBs, r being the true fine-1 step: 0.07 at tt (r = 5.07), 0.05 at ss (5.05) and 0.45 at ff
  (5.45) in the corner fits, and up to 2 at the limit fine2_span ≥ 1.0 (the unit bench runs 6.86).
- Applied codes. In TRACK the codes sent to the ring carry a proportional term of KP steps of the
  present gear toward the last decision: KP × step is added to the accumulator's value when early and
  taken off when late. Where fine-2 can't hold the sum, whole fine-1 steps of F1_IN_F2 LSBs spill into
  the applied fine-1 (`out1_q`), clipped at fine-1's ends. The term never enters the integral, so the
  hand-off rule above holds for any step. In lock (step 2^-10 LSB) it is 2^-7 LSB, below the ΣΔ's
  dither. The applied fine-2 goes to the crossing (`xfer_q`).
- Gear of the step. step = KI << `gear_q`, always KI times a power of two, made by a shift, from KI
  (2^-10 LSB) through KI_START (2^-3 LSB, position G = 7, the entry) to 2 LSBs (position GT = G + SURGE
  = 11, the top). Outside TRACK `gear_q` is held at G and the run count at 0, so every entry to TRACK
  starts at KI_START. In TRACK, each decision either reverses `late` (it differs from the previous
  TRACK decision; the first decision in TRACK has none to differ from) or extends the run of equal
  decisions:

  | event | step | run count |
  |---|---|---|
  | reversal | halves, not below KI; the surge ends | restarts at 1 (the reversal is the run's first decision) |
  | RUN-th equal decision of a run | reopens to KI_START / 2^REOPEN (2^-6 LSB), or doubles if it is there already; the surge starts | restarts at 0 |
  | equal decision in a surge | doubles up to the top; there, SPAN more steps, then none (the proportional term stays) | kept |
  | other equal decision | kept | + 1 |

  The edge of a reversal or a reopening already takes the new step. The halving bisects a frequency
  error; the surge reopens the step on a residual error, a drift or a supply step that the proportional
  path would otherwise hold as a standing phase error (design review L1), and catches a 25 mV supply
  step (about 20 LSBs) before the phase slips (design review M5): from KI the step reaches 2 LSBs 23
  decisions after the run began. RUN = 16 is above the runs of the loop's own limit cycle (11..14
  decisions at N = 16..32 in the loop model); RUN = 8 doubled inside it and held the step at the top
  (doc/failures/logic_gear_run_8.md). The SPAN steps at the top bound the walk of a held or stuck
  decision to about 20 LSBs and the proportional term, which the loop can still pull back; without the bound
  the L2 case's 64 held decisions ran fine-1 to its end (doc/failures/logic_supply_step_slip.md). A
  hand-off leaves the gear as it is; lol holds it.
- fine1 takes the applied fine-1 code on the rising edge outside TRACK and on the falling edge in
  TRACK, where the crossing delays fine2 by 3..4 dclk cycles after the rising edge: a hand-off then
  moves both codes within a few ns of each other (doc/failures/logic_handoff_phase_hit.md). The
  select (`sel_q`) follows `track` on the falling edge, where both registers hold the same code.
- If `f1_q` would step past 0 or F1 in TRACK, `lol` rises and fine1, the accumulator and the gear
  hold in every mode until `clear` (an accepted register write). `hold` (the top's lol, which includes
  the watchdog) holds them the same way.
- `load` sets fine1 to `load_f1` and the accumulator to 3.0 (band search and acquisition).
- Other modes: fine1 and the accumulator hold.
- `fine1` is a registered thermometer (no decode glitch reaches the DCO); `f1_step` tells lockdet when
  the integral's `f1_q` steps, not when the proportional term spills.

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
TRACK, where dclk ≥ 100 MHz; in every other mode it changes at most once, when a load of the band
search or the acquisition sets it to 3.0, and is then still, whatever dclk is. A load made while the
ring is stopped reaches sdm when dclk runs again, two cycles before the count's gate opens. With the
fraction at 0 the phase accumulator no longer moves, so at BAND's rates only a few dclk cycles after
a restart from TRACK see the adder switch, and none of them falls inside a count.

Latency of the integral path: `late` is taken at refclk's falling edge (T/2 after ref's edge), the
accumulator and holding register move at the following rising edge (T after), sdm takes the value 2..3 dclk
cycles later and fine2 moves one dclk cycle after that: T + 3..4 dclk in all (55..60 ns at 800 MHz,
70..80 ns at 400 MHz).

## lockdet (reference domain)

| parameter | default | meaning |
|---|---|---|
| LOCK_N | 32 | consecutive quiet cycles before lock |
| REV_WINDOW | 64 | lock needs a reversal of `late` within this many cycles |
| LOW_LIMIT | 2048 | cycles of lock low in TRACK, after it had risen, that make `lost` |

| port | dir | meaning |
|---|---|---|
| clk, rst_n | in | refclk, reference-domain reset |
| fb | in | feedback divider output |
| track | in | mode is TRACK and lol is low |
| late | in | `late_q` of the top |
| f1_step | in | fine1 changed at the last edge (integ) |
| step_low | in | integ's step is 4 KI or less (gear ≤ 2) |
| step_high | in | integ's step has surged above KI_START (gear > G) |
| fb_once | out | one fb edge in the last cycle (acquire's slip check) |
| lock | out | registered |
| lost | out | registered: a second slip before lock came back, or lock low LOW_LIMIT cycles after it rose; the top keeps it as a sticky lol |

A toggle flop clocked by fb flips once per fb edge; its level is synchronised by two flops on refclk's
falling edge (in lock fb's edge sits beside ref's rising edge, so the falling edge keeps 20 ns from it).
One change per cycle = one fb edge; none = no edge or two.

Lock means phase lock (design review L2), read from the integral path's gear: the step comes down only
by reversals of `late` and reopens after every RUN equal decisions, so it is low only while `late` keeps
reversing. A cycle is quiet when it saw one fb edge, fine1 did not step, the step is geared down
(`step_low`, five reversals from the entry step) and `late` reversed within the last 64 cycles, so a
standing phase error never counts. Lock rises at the 32nd consecutive quiet cycle in TRACK. It falls on
a cycle with no fb edge or two, when the step surges above KI_START (`step_high`, RUN + REOPEN + 1 =
20 equal decisions from the tracking step), after 64 cycles without a reversal, on leaving TRACK, or
on lol; it holds across a fine-1 hand-off. A drift that a reopening of a few positions follows, as in
the R8 case, keeps lock: the surge reverses before it passes KI_START. A fixed 8-cycle reversal
window missed lock in a settled noiseless loop (doc/failures/logic_lock_drops_in_lock.md).

Lost lock. In TRACK a cycle with no fb edge or two is a slip, counted once a TRACK cycle has seen one
fb edge. A slip sets a flag that lock clears; a slip with the flag set makes `lost` for one cycle,
two edges after the reference edge at which the fb edge was missing or extra. A counter of cycles with
lock low starts when lock falls after it had risen in TRACK and makes `lost` at LOW_LIMIT + 1 edges
after the fall (2049). Leaving TRACK, or lol, clears the flag, the counter and the record that lock
had risen.

## The loop model with this logic

`python3 model/run_loop.py` builds tb_loop with the package's split (model/ip_split.py) and runs the
ring model at the oscillator bench's tt steps (doc/blocks/model.md). `--df-mhz D` makes the ring
D MHz slower than its codes, so that the logic enters TRACK at the right code for a nominal ring, as
after ACQUIRE; `+gear=G` starts the gear at G instead of the top. N = 32, 250 cycles (10 µs), no
detector noise:

| start | below 100 ps from, before | last 10 cycles | lock at | below 100 ps from, c38870a | last 10 cycles | lock at |
|---|---|---|---|---|---|---|
| ring 2.7 MHz slow, fb +400 ps | 1.44 µs | 3 ps | 6.00 µs | 1.52 µs | 2 ps | 5.40 µs |
| ring 2.7 MHz fast, fb −400 ps | 1.12 µs | 2 ps | 5.12 µs | 1.44 µs | 3 ps | 3.64 µs |

These are the settling case of design review L1 (`tests/model/test_loop_settling.py`); the first
columns are the gear before the surge. `--all-n` (N = 16..32, ±400 ps, on frequency, 200 cycles):
every run ends within 5 ps and locks at 3.8..5.3 µs before, at 2.5..4.5 µs on commit c38870a.

## Logic bench

`python3 bench/logic.py` (signoff bench `logic`) builds rtl/files.f with the block models and
`model/tb_start.sv` in Icarus and runs the logic from reset around them, with the ring and the pump at
each corner's row of `model/corner_fits.csv`. That table is generated by `model/fit_table.py`, from a
signoff run folder's osc and model logs, or for now from `tests/cases/corner_figures_<corner>.log`,
which copy the DCO and pump datasheets' figures and say where each came from. The ring's law is
anchored at the point nearest 800 MHz with its three steps taken as fixed period steps; the pump's
current is the straight line through codes 16 and 63, extended down to code 8. The pump's R in the
corner figures is the model bench's own figure for the 9-unit pump (97.3, 115.0 and 80.9 kΩ at tt, ss
and ff, from a 10 fC kick). Pushing is measured at tt only; ss and ff carry tt's 608 MHz/V as a
stand-in. fb's high time is passed to the divider model as N/2 ring cycles (`+div_high=`), the
swallow counter that sets fb at its terminal count and clears it near half of P. The detector is
noiseless and the pump clamps at vrep ± 100 mV. Each case prints one line, PASS or FAIL with its
figures, and the bench ends with `failures`, `cases` and `calfail_flagged`. A run that Icarus can't
complete fails its case and makes the bench exit non-zero.

Results of `LOGIC_WORKERS=2 python3 bench/logic.py` on commit c38870a (model, the surging gear, the
proportional term on the applied codes and fine-1 on the falling edge in TRACK; 36 s on two cores):
`failures = 0`, `cases = 20`, `calfail_flagged = 1`. The column before gives the same bench on commit
e08435a, with the cases it had then (the same figures as on commit 368982b): `failures = 2`,
`cases = 17`. On commit 6e98809, which adds lol on slips and a lost lock and the ring's start at reset
(Flags above), the bench gave `failures = 0`, `cases = 21`, `calfail_flagged = 1`: the same cases pass
with lock times within 0.5 µs of the column below, and the slip case of the last row passes.

On commit d5d246a, with the watchdog on wdclk and wdclk at each corner's wdosc frequency (71.98,
47.44 and 105.59 MHz at tt, ss and ff, the wdosc bench on commit 53645f4, typed into
`model/run_start.py`), `signoff sim signoff/ridpll.toml logic` gave `failures = 0`, `cases = 24`,
`calfail_flagged = 1` (1.3 wall-minutes). Every older case passes with lock times within 0.5 µs of
the column below (reference lost, R10: lock again 5.06 µs after the write). The three new cases are
the last rows of the table. With the watchdog's clock tied to dclk in a copy of the RTL, all three
fail at every corner: no lol while the reference is away, and the status read shows none.

| case | what runs | before (e08435a) | result (c38870a) |
|---|---|---|---|
| from reset, tt | every N = 16..32, lock within 20 µs of the release, no lol, fb's first edge within two ring periods of a ref edge at the divider's restart, S2 and the output gate watched | PASS: longest 12.66 µs (N = 19) | PASS: longest 12.34 µs (N = 18) |
| from reset, ss | as above | PASS: longest 11.82 µs (N = 29) | PASS: longest 11.70 µs (N = 21) |
| from reset, ff | as above | PASS: longest 15.54 µs (N = 16) | PASS: longest 12.74 µs (N = 18) |
| band edges, tt (R5) | every N with the ring shifted so the target lies halfway between two bands' fine middles, 5 % of a step to either side | PASS: at least 18 codes from the ends, lock within 14.74 µs | PASS: at least 18 codes from the ends, lock within 11.58 µs |
| band edges, ss (R5) | as above | PASS: at least 14 codes from the ends, lock within 11.98 µs | PASS: at least 14 codes from the ends, lock within 11.58 µs |
| band edges, ff (R5) | as above | PASS: at least 18 codes from the ends, lock within 14.86 µs | PASS: at least 18 codes from the ends, lock within 12.30 µs |
| R6, ss | N = 32 on the ss fit (band 0's fine middle at 795.4 MHz) and with the ring slowed to put it at 740 MHz | PASS: band 0 judged at fine-1 0 and placed, lock 9.98 and 9.82 µs | PASS: band 0 judged at fine-1 0 and placed, lock 9.50 and 9.50 µs |
| R8 drift, tt | after lock the ring drifts 2 fine-1 steps slower at 2^-8 fine-2 LSB a cycle, holds 4 µs and drifts back; no lol, lock held, \|fb − ref\| ≤ 100 ps | FAIL: four hand-offs, no lol, 88 ps, and lock fell | PASS: four hand-offs, no lol, 69 ps, lock held |
| drift past the fine range, tt | fine-1 placed high in its band, the ring drifting faster at 2^-4 LSB a cycle until fine-1 reaches its end | PASS: lol at 82.7 µs with fine-1 at 63 | PASS: lol at 79.1 µs with fine-1 at 63; lock high above 300 ps for no cycle; codes held, lock low, pump off after lol |
| reference lost, tt (R10) | the reference stopped 4 µs in lock, a status read, a clearing write; one extra reference edge in a second run | PASS: lock again 15.42 µs after the write | PASS: lock, pump and lol right within 0.5 µs, codes held, lol sticky until the write, lock again 5.10 µs after it; the extra edge raises no lol |
| registers, tt (R11) | refused writes (N 15, N 33, post-divide 3, address 3), all six post-divide changes in lock, a strobe held 300 cycles writing N = 24 | PASS: lock at N = 24 8.46 µs after the write | PASS: shortest clk_out pulse 1.00 of the faster half period; one restart, lock at N = 24 8.22 µs after the write |
| calibration that can't succeed, tt | a ring too slow for N = 32 (band 0 at fine-1 0: 720 MHz) and one too fast for N = 16 (bands 40 ps apart) | PASS: cal_fail at 3.94 and 4.90 µs | PASS: cal_fail at 3.94 and 4.90 µs, sequence stopped in BAND |
| gear, tt (L1) | N = 32, the ring stepped ±2.7 MHz at TRACK's entry; \|fb − ref\| < 100 ps from 5 to 10 µs after it | PASS: 2 and 3 ps | PASS: 2 and 3 ps |
| gear, ss (L1) | as above | PASS: 5 and 3 ps | PASS: 3 and 3 ps |
| gear, ff (L1) | as above | FAIL: 1204 ps (+2.7 MHz) and 2 ps (−2.7 MHz) | PASS: 3 and 2 ps |
| lock with late held, tt (L2) | late held 64 cycles from TRACK's entry, and 64 cycles in lock | PASS: in lock it fell 2.52 µs into the hold and rose 2.48 µs after it | PASS: lock low through the first hold; in lock it fell 0.80 µs into the hold and rose 5.68 µs after it |
| supply step, tt (L6, M5) | ±10 and ±25 mV on the ring's supply 100 cycles after lock, N = 32; no slip, within 100 ps within 10 µs, lock again, no lol | ±10 mV only: peak 16.91 and 16.63 ns, within 100 ps from 12.3 and 12.1 µs (PASS) | PASS (below) |
| supply step, ss (M5) | as above | no case (±25 mV slipped, and ±10 mV did at ff) | PASS (below) |
| supply step, ff (M5) | as above | no case | PASS (below) |
| fb leading, tt (M4) | TRACK entered with fb stepped early by 25 % and 40 % of a reference period (whole ring cycles) at N = 16 and 32; peak at most 1 ns over the lead, no slip, within 100 ps within 8 µs, no lol, lock at the end | no case | PASS: within 100 ps 2.84, 3.04, 2.32 and 3.04 µs after the step, peak no more than 0.2 ns over the lead |
| cycle slip, tt (M6) | N = 32, 100 cycles after lock the ring's period steps 5 % up or down in one cycle; lol within 64 cycles of the step, fine-1 not at an end, then lock low, pump off, codes and lol held | no case | PASS on 6e98809: lol 38 cycles (1.52 µs) after the slower step and 35 cycles (1.40 µs) after the faster one, fine-1 at 19 |
| reference lost in BIAS, tt, ss, ff (N3) | N = 32, the reference stopped 4 µs after 12 edges of BIAS; lol within 0.7 µs of its last edge with lock low, pump off, clk_out gated, the ring stopped and no code moved; after it a status read shows lol and the mode, lol holds to a status write, which lets the sequence recalibrate from the middle band, and lock rises within 20 µs | no case | PASS on d5d246a: lol 0.26, 0.39 and 0.17 µs after the last edge at tt, ss and ff, ring stopped at the reset band 16; lock 9.58, 9.02 and 10.34 µs after the write |
| reference lost in a probe's ring stop, tt, ss, ff (N3) | as above, the reference stopped at the end of BAND's second probe | no case | PASS on d5d246a: lol 0.26, 0.40 and 0.18 µs after the last edge, ring stopped at band 8; lock 10.82, 8.58 and 9.90 µs after the write |
| reference lost in ACQUIRE's band move, tt, ss, ff (N3) | N = 24, late held slow in ACQUIRE until fine-1 runs to 0 and the band move stops the ring, the reference stopped there | no case | PASS on d5d246a: lol 0.26, 0.38 and 0.17 µs after the last edge, ring stopped at bands 4, 2 and 7; lock 7.98, 8.22 and 9.54 µs after the write |

The supply steps, all at N = 32 on the corner fits (model, the same run). Times are from the step;
none slipped and none raised lol.

| corner | step | peak \|fb − ref\| | within 100 ps from | lock again |
|---|---|---|---|---|
| tt | +10 / −10 mV | 3.93 / 4.03 ns | 2.20 / 2.20 µs | 4.52 / 4.32 µs |
| tt | +25 / −25 mV | 14.14 / 14.28 ns | 2.64 / 2.80 µs | 6.64 / 5.92 µs |
| ss | +10 / −10 mV | 1.18 / 1.10 ns | 2.20 / 2.04 µs | 4.88 / 5.92 µs |
| ss | +25 / −25 mV | 10.57 / 8.64 ns | 2.32 / 2.00 µs | 4.40 / 5.68 µs |
| ff | +10 / −10 mV | 5.36 / 5.49 ns | 2.24 / 2.36 µs | 4.84 / 4.84 µs |
| ff | +25 / −25 mV | 16.12 / 16.17 ns | 4.20 / 4.20 µs | 6.40 / 7.88 µs |

The peak at ff is 3.8 ns short of half a reference period, past which the detector reads the wrong
sign. N = 32 is the hardest: the same ±25 mV steps at N = 16 and 24, run outside the bench on the same
commit, peak at 5.0..12.6 ns and are back within 100 ps within 4.6 µs, with no slip or lol. With
6 ps rms of detector noise the ±25 mV steps at N = 32 peak at 14.3 ns at tt and 16.8 ns at ff, back
within 3.8 µs, no slip. The model bench finds the largest step that both signs ride without a slip or lol (loop model
datasheet, "Supply step and proportional hold: the model bench").

**Tracking floor.** The surge and the proportional term leave lock as it was: from reset to lock and
then 1300 cycles at N = 16 and 32 on each corner's fit, detector noise 0 and 6 ps rms, the rms of
fb − ref over the last 1000 cycles is 0.92..2.26 ps on commit c38870a against 0.89..2.14 ps on commit
e08435a, with lock high throughout (model, tb_start). The gear stays at its floor, where the
proportional term is 2^-7 LSB.

**fb's high time.** The same cases with fb high for three prescaler cycles (`+div_high=6`, the swallow
counter as first drawn), run outside the bench (`case_reference`, `case_supply` and `case_lead` of
bench/logic.py with `high=6`, commit c38870a, model):

| case | fb high N/2 (in the bench) | fb high 6 ring cycles |
|---|---|---|
| reference lost (R10) | PASS: lock again 5.10 µs after the write | PASS: lock again 5.10 µs after the write |
| supply ±10 mV, every corner | PASS | PASS, the same figures (fb lags or leads by less than 6 ring cycles) |
| supply +25 mV (fb leads) | PASS at every corner | FAIL at every corner: 42..44 slips, lock low at the end |
| supply −25 mV (fb lags) | PASS at every corner | PASS, the same figures |
| fb leading 25 % and 40 %, N = 16 | PASS | PASS (6 ring cycles are 15 ns at 400 MHz) |
| fb leading 25 %, N = 32 | PASS | PASS, within 100 ps after 2.84 µs |
| fb leading 40 %, N = 32 | PASS | FAIL: one slip (peak 19.68 ns), back within 100 ps after 3.52 µs |

With fb high for 7.5 ns at 800 MHz a lead beyond it reads late, so the surge runs the wrong way and the
phase slips: the supply-step cases need the divider that holds fb for half of N.

Not covered: the lost-lock bound and a reference that never comes on the fitted models (the unit
benches and the reset test cover them); ACQUIRE's two-move and 256-cycle limits on the fitted models
(the unit benches cover them with `late` forced); detector noise, pump
mismatch and the PFD's reset pulse by corner; the clamp's real levels (0.3..0.63 V from vrep); the
ring's own pushing at ss and ff (tt's stands in); a supply step on the pump, bias and detector as well
as the ring; drift at real rates (2^-8 LSB a cycle is about 200 times a temperature drift
of 1 °C/s at 800 MHz); a fit table from a signoff run folder.

## Size

Generic synthesis (`read_slang -f rtl/files.f --top T; synth -flatten -top T; dfflibmap; abc; stat`
on the sky130hd tt Liberty, unplaced), each module as its own top, at the defaults, on commit
368982b. The column before is the same on commit f2c6988; only band_search and acquire changed,
pump_trim's larger figure being the generated trim table's. integ and the top were run again on commit
c38870a (the surge, the proportional term and the second fine-1 register): integ 9957 µm² with 186
flip-flops, ridpll_ctrl 28400 µm² with 467. On commit fcc0825 (the watchdog on wdclk, a 4-bit counter) the
watchdog gives 427 µm² and 14 flip-flops and ridpll_ctrl 28990 µm² with 484, against 28968 µm² and 484
on commit e305464 (two more flops for wdclk's reset synchroniser). On commit 04de9cc lockdet gives
1461 µm² and 36 flip-flops (the slip flag, the record that lock rose, the 12-bit count of cycles with
lock low, fb running and the lost flag), and ridpll_ctrl 24290 µm² and 408 flip-flops (lockdet's 16
and the sticky lol); the others are unchanged.

| module | area (µm²) | flip-flops | before: area, flip-flops |
|---|---|---|---|
| integ | 5244 | 110 | 5244, 110 |
| band_search | 7196 | 87 | 6480, 77 |
| acquire | 4911 | 45 | 3950, 38 |
| sdm | 1519 | 37 | 1519, 37 |
| pump_trim | 2044 | 0 | 2044, 0 |
| regs | 861 | 21 | 861, 21 |
| lockdet | 810 | 20 | 810, 20 |
| watchdog | 515 | 16 | 515, 16 |
| fcount | 423 | 12 | 423, 12 |
| ridpll_ctrl (all) | 23930 | 391 | 21529, 374 |

The top has 122 port bits (the IP's widths). For the flow's constraints: refclk 40 ns, dclk and wdclk
are asynchronous to each other; dclk is 2.4 ns at its fastest (BAND, top band at ff) and 5 ns in TRACK at
800 MHz; wdclk is 6.67 ns at the top of its designed range (9.47 ns at ff); fcount's `j_q[1]` is a generated clock of dclk / 4; the crossings in the table above are false
paths by design (handshakes, level synchronisers and quasi-static reads); `fb` clocks one flop whose
output is synchronised; the paths from refclk's falling-edge flops (`late_q`, lockdet's synchroniser)
to rising-edge flops, and from integ's `out1_q` to its falling-edge fine-1 register, have half a period.

## Tests

Unit benches (Icarus, self-checking, one PASS or FAIL line per check, fixed cases and seeds) in
`tests/rtl/`, run with `bash tests/rtl/run.sh`, which also runs `verilator --lint-only -Wall` at the
IP's split and at M = 4 / F1 = 127 and M = 6 / F1 = 31, and `yosys -p "read_slang -f rtl/files.f;
synth -top ridpll_ctrl"` with no warning (ABC's note that the netlist handed to it is combinational,
printed for every design, is not counted). The sequence benches close their loops around
`tests/rtl/ring_model.sv`: a ring whose period is T0 + coarse·T_D1 + fine-1·T_D2 + fine-2·T_D3 (tt steps
157.3, 5.91, 1.164 ps), stopped by dco_en, with dclk = osc / 4, a swallow counter held by div_en, a
bang-bang detector that samples fb at ref's edge, and a proportional path that removes half the phase
error a cycle within ±10 ps of period while the pump is on. Beside it wdclk runs from time 0 at wdosc's
tt frequency (72.0 MHz), whatever dco_en does. It counts coarse changes made while the
ring runs or within 5 ns of its stop or restart.

`bash tests/rtl/run.sh` on commit fcc0825 gave `249 passed, 0 failed` (tb_watchdog and tb_control as in
the rows below, the other benches with the counts given); on commit c38870a it gave `218 passed, 0 failed` (217 on commit 368982b):

| bench | checks | what it covers |
|---|---|---|
| tb_integ_sdm | 56 | integ and sdm (below) |
| tb_lockdet | 39 | lockdet, as before, and its lost-lock output (below) |
| tb_top | 16 | reset values (mode BIAS after the release), the preset names, enables per mode, the crossing, lock in TRACK, the gear surging to its top and lock with `late` held, acquisition steering, lol at fine-1's end |
| tb_fcount | 8 | counts over 32 cycles at dclk 420, 200, 100 and 62.5 MHz within ±1 of 1280 ns × f, still while the gate is closed, four windows across the wrap of 2^10, dclk stopped with the gate closed, no unknown bit |
| tb_watchdog | 22 | at its default LIMIT of 15: no alarm over 2000 cycles at 150 and 30 MHz (the ends of wdosc's designed range), nor for one missing or one extra edge at 150 MHz; reference stopped low at 47.4, 105.6 and 30 MHz (ss, ff, the bottom): lost 19, 19 and 18 cycles (398, 178, 615 ns) after its last edge, held while it is away, seen two edges after it returns, lost and seen fall in order; reference stuck high at 150 MHz |
| tb_regs | 14 | reset values, a strobe high at the release, every N 16..32, post-divide 1, 2, 4, a strobe held 200 cycles (one write), data changed under a held strobe, refused writes (N 0, 15, 33, 64, 255; post-divide 0, 3, 5, 8, 255; address 3), the flag cleared by an accepted write, the status write, the status and band map, the registered read |
| tb_pump_trim | 5 | the generated table's code where ss, tt and ff land at N = 16, 24, 32, between two landings and beyond them; the scale at five values; both clamps (8, 63); a marked table read at its mark only, at the IP's split and at M = 4 and 6 |
| tb_sequence | 55 | lock from reset around the ring model: R5 with the nearer bracket slower (T0 800 ps, band 2 after probes 16, 8, 4, 2, 1 and a full count of band 2, whose short count of 30 lies 16 from the target once scaled at the prescaler phase that the ring's start at the release leaves) and faster (T0 880 ps, band 1); N = 16, 24, 32 on a tt ring; R6 at the fast end (band 0 judged at fine-1 0) and the slow end (band 31 at fine-1 63, T_D1 40 ps); in each, the probe sequence (for the tt ring: five probes of the search from band 16, at most two full counts of the brackets, then the placed band, every one at fine-1's middle, and the band placed the nearer bracket or either one when their distances lie within two counts), no coarse change with the ring running, ACQUIRE's fine-1 from the count against the ideal code (within 3), the divider restart on a ref edge with fb's first edge within 2 ring periods and the pump a cycle later, one fine-1 step a cycle and 2 KICK + 1 at a kicked reversal, TRACK, lock within 20 µs (8.6..13.7 µs), no lol, clk_out gated until TRACK; ACQUIRE's hand-over with the ring's correction clamped to ±3 ps of period (T0 800, 804, 808 ps), TRACK entered within one fine-1 step of the ideal code; cal_fail with the ring too slow and too fast (sequence stopped 200 cycles, pump off, ring running); a band move (late forced slow until fine-1 pins, then the ring's own), two moves and a third pin, the 256-cycle limit, and a ring 14 % slow after BAND whose cycle slips are neither counted nor kicked, which moves one band faster and locks at the ideal code (within 3) |
| tb_control | 30 | clk_out gated until TRACK; status and band reads; all six post-divide changes in lock through a behavioural output buffer (one-hot, changed only after two cycles with oen low, oen back two cycles later, no pulse shorter than the faster setting's half period, lock held); refused writes in lock change nothing; one extra reference edge (no lol); reference stopped 4 µs: lock low, lol, pump off within 0.5 µs, codes held, ring and clk_out running, lol held 200 cycles after it returns, through a status read and a refused write, cleared by a status write, lock back in 49 cycles; lol from fine-1 at 0 in TRACK held 100 cycles, cleared by a post-divide write that restarts at BAND; a strobe held over 300 cycles writing N = 24 (one restart, lock at 600 MHz); cal_fail cleared by a write of N; the ring stepped 5 % fast in lock: lol 34 cycles later with fine-1 at 20, lock low, the pump off a cycle later, codes held 100 cycles, and a status write that restarts at BAND and relocks; no reference at the release: the ring runs at the reset codes, lol 0.93 µs later, lock low, pump off; the reference 10 µs late: lol held and read, the ring stopped with the reference domain's release, BIAS held until a status write, then BAND and lock; the reference stopped in BIAS with the ring stopped (N3): lol 0.26 µs after its last edge, the ring stays stopped at the reset codes, lol and BIAS held after it returns, a status write runs on to BAND and lock |
| lint, synth | 4 | as above |

Details of the older benches:

- `tb_integ_sdm.sv` (56 checks, at the defaults, the new inputs tied off): reset values; acquisition
  steps and ends; hold with preset codes and the gear at KI_START outside TRACK; the gear, each step
  checked on the integral (fine-1 counted as 5 LSBs) and on the applied codes, which carry KP steps of
  the new gear toward the decision: the first TRACK step is KI_START; 15 equal decisions keep it; the
  16th surges, the step doubling on each decision to 2 LSBs with `step_high` set; SPAN more steps at
  the top, then none; eleven reversals halve it from the top to KI, 20 more stay at KI; from KI a run
  of RUN reopens it to KI_START / 8 and the surge doubles on past KI_START; a reversal ends the surge
  and 15 equal decisions then keep the step; it returns to KI_START with the run and surge cleared on
  leaving TRACK; tracking subtracts KI when late and adds it when early; the crossing carries the
  applied fine-2 code; hand-off at both ends at KI_START and at KI (fine1 ±1, acc shifted by 5 LSBs),
  each with no further step under 60 cycles of alternating decisions; a bang-bang frequency model,
  deciding on the code the ring runs at (the applied codes, fine-1 worth r LSBs) with ±0.5 LSB
  detector noise, drifting 5 fine-1 steps down and up in 32768 cycles, with r = 5.19, 5.07, 6.86 and
  4.6 fine-2 LSBs: the step count within what the accumulator's range allows, no reversal, code jump
  beyond the edge's own step ≤ |r − 5|; a target parked at a hand-off point with ±1 LSB noise steps
  fine1 at most once in 4000 cycles; lol at both ends with codes held; mean of fine2 over 2560 dclk
  cycles equals int + frac for five values at dclk = 200 and 100 MHz.
- `tb_lockdet.sv` (24 checks): no count outside TRACK; `late` held for 64 cycles in TRACK with one fb
  edge a cycle: no count, no lock; alternating `late`: lock at the 32nd quiet cycle; held over runs of
  8 and of 48 equal decisions; falls within 64 cycles of the last reversal when `late` is held; falls
  at once when the step reopens; no count while the step is not geared down; held while the step lies
  between its two flags; dropped by a missing or an extra fb edge and by leaving TRACK, and back after
  32 quiet cycles each time; held across a fine1 step, which restarts the count before lock; held with
  ±2 ns of fb jitter; no lock with fb 5 % fast or slow. Lost lock (15 checks): none for a single
  missing or extra fb edge after which lock returns, nor for two missing edges with lock back between
  them, nor outside TRACK, nor for a TRACK entered before fb runs (three empty cycles); lost for a
  second missing edge before lock is back (two edges after the edge it was due at), for a second extra
  edge, for three missing edges in lock, for fb 5 % fast in lock and for two missing edges before lock
  ever rose; none for lock low 2000 cycles plus its 32-cycle relock; lost 2049 edges after lock fell
  when it stays low; none for 2200 cycles of lock low when it never rose.

`make rtl-test` runs the script and then `python3 -m unittest discover -s tests/model -t .` (49 tests:
the package reader, the loop model's settling cases and its supply-step cases, the corner-fit table's
generator, the trim table's generator, the run from reset and the model bench's supply and
proportional figures; all pass on commit c38870a), and `python3 model/run_loop.py` settles as before (last 10 cycles within 4 ps, lock at the end).

Reset test: `python3 bench/reset.py` (also `signoff sim signoff/ridpll.toml reset`), which compiles
`rtl/files.f` with `bench/reset_tb.sv` in Icarus. Six instances, each from unknown flops at time 0:
the IP's split with both clocks running, the IP's split with dclk and fb stopped through reset and
started 23 reference cycles after the release, M = 4 / F1 = 127 running, M = 6 / F1 = 31 with dclk
stopped, and two with no reference at all, where dclk runs only while dco_en is high: the IP's split
at the reset band's dclk and wdosc's frequency at ss (183 MHz / 4, 47.4 MHz) and M = 6 / F1 = 31 at
ff's (343 MHz / 4, 105.6 MHz). wdclk runs from time 0 in every instance (72.0 MHz in the first four)
and is never frozen, since wdosc has no enable. The first four
check every output bit at the assertion, and at every edge of both clocks for 20 reference cycles
after the release and the synchronisers' latency; then preset a TRACK state, run 200 cycles, freeze
both clocks, assert rst_n and check the outputs at once, and check again after a second release. The
two without a reference check every output at the assertion, at the release, at every dclk edge and
every 100 ns for 10 µs: the reset codes, dco_en high from the release, lock, pump_en and cal_fail low,
and lol high from 1 µs on. `noref_lol_us` is the later of the two times from the release to lol (the
watch's 10 µs if lol never rises, which also counts as reset_value_errors).

| figure | RTL of commit e08435a, this test | commit 04de9cc | commit d5d246a (watchdog on wdclk) |
|---|---|---|---|
| unknown_outputs | 0 | 0 | 0 |
| reset_value_errors | 4 (dco_en and lol in both cases without a reference) | 0 | 0 |
| cases | 12 | 12 | 12 |
| noref_lol_us | 10.000 (lol never rose) | 1.425 | 0.368 |

The column for commit d5d246a is `signoff sim signoff/ridpll.toml reset`; the bound on lol in the cases
without a reference went from 2 µs to 1 µs with it (22 wdclk cycles from the release at 30 MHz are
0.73 µs).

The four older instances gave the same as on commit 368982b (`unknown_outputs = 0`,
`reset_value_errors = 0`, `cases = 10` then).

The expected state is the reset state throughout, with dco_en and lol as above in the two cases
without a reference; only `unknown_outputs` is a row. The planted fault
`tests/faults/sdm_fine2_no_reset.patch` (fine2's register left out of the reset) gives 42 unknown output
bits on commit 04de9cc.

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
- **Hand-off at a wide fine-1 step.** F1_IN_F2 = 5 is tt's nearest whole value. The corner fits give
  r = 5.05..5.45, but fine2_span ≥ 1.0 allows r up to 7, where a hand-off jumps the code by nearly
  the two LSBs of hysteresis. The unit bench's drift and parked cases pass at r = 6.86 with the surge;
  the loop model has not been run with such a ring.
- **Supply steps beyond the model's ring.** The supply-step cases step the ring alone, with tt's
  pushing at every corner. A step also moves the pump, bias and detector, and the ring's own pushing
  at ss and ff is not measured. The largest step that rides is 32.5, 37.8 and 29.6 mV at tt, ss and ff
  on the corner fits (the model bench's `supply_step_max_mv`, loop model datasheet), so ±25 mV leaves
  little room at ff.
- **Trim table from estimated R; K_COUNT at tt only.** The pump table is fitted per corner and band
  (model/trim_table.py), but from the 9-unit R estimated as the 4-unit figure × 9/4; it is to be
  regenerated from a run folder once the model bench measures the 9-unit pump. acquire's fine-1 gain
  still takes T_D2 at tt. The Icp·R scale (S5) is held at unity, since the bias now holds Icp·R over
  temperature and R's corner (pump_trim above).
- **ACQUIRE against a large frequency error.** A ring more than a few fine-1 steps off at ACQUIRE's
  start slips cycles under the bang-bang steering. The slip check keeps such a loop out of TRACK, and
  since a slip takes no kick while every real reversal kicks the same way, fine-1 pins and the band
  moves: the unit bench's ring 14 % slow moves one band and locks. The fast side follows the same rule
  but has no case. A ring drifting that far between the count and ACQUIRE is not expected; fcount's
  0.4 % leaves about one fine-1 step.
- **Gear descent at ff and low N.** In TRACK the loop's own limit cycle at ff and N ≤ 18 ran 14..19
  equal decisions (block models from reset), about RUN = 16, so a run often doubled the step that the
  reversal after it halved, and the gear took 4..6 µs to come down; ff's longest lock from reset was
  15.54 µs at N = 16. With the surge and the proportional term (commit c38870a) it is 12.74 µs at
  N = 18, and RUN stays at 16.
