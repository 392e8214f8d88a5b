# Control logic: ridpll_ctrl and its blocks

Synthesisable SystemVerilog in `rtl/`, one module a file, each with `timescale 1ns/1ps` (the closed-loop
bench runs the top in ngspice's d_cosim with Icarus). File list in order: `rtl/files.f` (ridpll_pkg,
lockdet, integ, sdm, fcount, watchdog, regs, pump_trim, band_search, acquire, ridpll_ctrl). Its first
line, `+incdir+rtl`, is for the trim table that pump_trim includes (`rtl/pump_trim_table.svh`); the
scripts that read the list pass it to Icarus as `-I`.

From reset the logic brings the loop up by itself. It waits for the bias, places the ring's band by a
binary search on a dclk count, sets the pump code from a table, acquires on fine-1 and hands over to
the integral path on fine-2, where lock is judged. A register port synchronous to the reference sets
N and the post-divide and reads the status. A watchdog on dclk drops lock and turns the pump off when
the reference stops. The sequence follows the architecture ("Sequencer, modes and faults", "Locking
technique") with the fixes of the design reviews of the plan (R5, R6, R8, R10, R11; S2, S3, S5).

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

## Clocks and crossings

| domain | clock | blocks |
|---|---|---|
| reference | `refclk`, 25 MHz, rising edge (falling edge for `late` and lockdet's synchroniser) | ridpll_ctrl's registers, regs, band_search, pump_trim (combinational), acquire, integ, lockdet, the watchdog's toggle and acknowledgement |
| DCO | `dclk` = f_dco / 4: 100..200 MHz in TRACK, up to about 420 MHz in BAND (top band at ff) | fcount, the watchdog's counter, sdm, the reset synchroniser |
| fcount's upper bits | `j_q[1]` of fcount, dclk / 4 | fcount's upper eight bits |
| feedback | `fb`, 25 MHz | one toggle flop in lockdet |

The dclk domain is kept shallow for BAND's rates: fcount runs only two flops at dclk (a Johnson
prescaler, one gate each) and counts the rest at dclk / 4; the watchdog is a two-flop synchroniser and
a 6-bit saturating counter; sdm's adder is still outside TRACK, where its fraction is 0 (the band
search and the acquisition load the accumulator at 3.0).

| crossing | from, to | how |
|---|---|---|
| accumulator to sdm | reference, dclk | toggle handshake, the holding register still a reference period (sdm below) |
| fcount's gate | reference, dclk | a level from one flop, two flops; opening and closing pass the same synchroniser |
| fcount's count | dclk, reference | quasi-static: read only when the gate has been closed two refclk cycles, differences of two readings only |
| reference toggle | reference, dclk | a toggle flop on refclk, two flops and a third holding the last level |
| lost | dclk, reference | a level, two flops (`seen`); held in dclk until acknowledged |
| acknowledgement | reference, dclk | a level, two flops |
| lost to lock and pump_en | dclk, outputs | one AND each: with the reference stopped nothing else can move them |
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
| RUN | 16 (package) | equal decisions that double the step; 8..16 |
| LOCK_N | 32 | quiet cycles before lock |
| BIAS_CYCLES | 25 | length of BIAS in refclk cycles (1 µs) |

An instance that sets only M, F1 and F2 gets the other values above. FB = 12 and KI = 4 are the loop
model's tracking step ("Model: an integral step of 1/16 LSB wanders 21 ps rms", Fix). Elaboration fails
on a KI_START that is not KI times a power of two below 2^FB, on F1_IN_F2 outside 1..F2 − 2 and on RUN
outside 8..16.

| port | dir | width | meaning |
|---|---|---|---|
| refclk, dclk, rst_n | in | 1 | reference, f_dco / 4, reset (active low, asynchronous) |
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
| pump_en, dco_en | out | 1 | pump and ring enables |
| div_en | out | 1 | 0 holds the swallow counter at its start (fb low); rises on a refclk edge in ACQUIRE |
| pcnt, scnt | out | 5, 1 | P and S of the swallow counter, N = 2P + S |
| pdiv | out | 3 | one-hot post-divide: bit 0 = ÷1, bit 1 = ÷2, bit 2 = ÷4 |
| oen | out | 1 | clk_out enable |
| lock, lol, cal_fail | out | 1 | lock, loss of lock (sticky until a write), calibration failed |

The register port, P, S, pdiv and every enable are refclk registers; `lock` and `pump_en` are also
masked by the watchdog's dclk flag. `div_en` has no pin on the swallow counter as drawn (its cell has no
reset); the restart of design review S3 needs one there.

### Modes and the sequence

| mode | what runs | dco_en | pump_en | div_en | oen | leaves on |
|---|---|---|---|---|---|---|
| RESET | one cycle after the release | 0 | 0 | 0 | 0 | always |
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

lol rises when fine-1 would step past an end in TRACK (integ), or when the watchdog sees no reference
toggle for 63 dclk cycles (0.3 µs at 800 MHz). On lol lock falls, the pump turns off (vp relaxes to
vrep), and every code and the sequence hold; the ring keeps running at its codes, and in TRACK clk_out
keeps running. While the reference is away nothing in the reference domain moves, so the watchdog's
dclk flag `lost` masks lock and pump_en directly and drives lol. When the reference returns, the flag
reaches the reference domain two edges later (`seen`), where it sets the sticky lol and holds the
codes; `lost` clears only after that has been acknowledged. The integral path takes those two edges
(two steps of at most 2^-3 LSB). lol stays until an accepted write. A write that clears a lol raised by
the watchdog in TRACK resumes tracking at the held codes; any other clearing write restarts at BAND,
because fine-1 at its end needs another band and a search or an acquisition that lost its reference
has nothing to resume. With the ring stopped (BIAS, between probes) the watchdog does not count.

### Post-divide change and the output gate

oen is high only in TRACK. An accepted post-divide write drops oen at once; pdiv takes the new one-hot
code after two cycles with oen low, and oen returns two cycles after that (about 250 ns in all). The
output buffer latches oen while its selected clock is low, so clk_out stops and starts on a low phase,
and pdiv changes only while clk_out is held low.

### Reset

`rst_n` clears every flop at once (no clock needed) and is released through a two-flop synchroniser in
each clock domain (`rref_q` on refclk, `rdclk_q` on dclk). With dclk stopped, the dclk domain stays in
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
| pump_en, dco_en, div_en, oen, lock, lol, cal_fail | 0 |
| reg_rdata | 0 |

Every output holds these values through BIAS. The first probe of BAND (1.1 µs after the release)
raises dco_en at the same band and fine codes.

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
| `dut.u_integ.gear_q` | `logic [2:0]` | the gear: step = KI << gear_q, 0..G with G = log2(KI_START/KI) = 7. Outside TRACK it returns to G at every edge, so preset it with `mode_q = MODE_TRACK` (or later) |
| `dut.u_integ.run_q` | `logic [3:0]` (`$clog2(RUN)`) | equal decisions since the last reversal or doubling; 0 outside TRACK |
| `dut.u_lockdet.cnt_q` | `logic [5:0]` | quiet-cycle count, if a run must start already counted |

A bench that starts the ring already running (the loop model's `tb_loop`) also presets the copies that
otherwise follow a cycle or a clock-domain crossing later, so that every code agrees at the first edge:

| name | type | meaning |
|---|---|---|
| `dut.u_integ.fine1_q` | `logic [F1-1:0]` | fine-1 thermometer, bits 0..f1_q−1 set |
| `dut.u_integ.xfer_q` | `logic [14:0]` | holding register of the crossing, = `acc_q` (if it differs, integ sends `acc_q` at the following refclk edge) |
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

The committed table comes from the corner figures with the pump's R the 9-unit design's estimate (the
4-unit figure × 9/4: 99.1, 117.8, 83.0 kΩ at tt, ss, ff), to be regenerated when the model bench
measures the 9-unit pump. No two corners share a band at any N. The loop model's figures where each
corner lands (model, `python3 model/trim_table.py`):

| corner | bands (N = 16 → 32) | codes (N = 16 → 32) | f_c (MHz) | −3 dB (MHz) | PM (°) |
|---|---|---|---|---|---|
| ss | 5 → 0 | 14 13 12 11 11 10 10 9 9 9 8 8 8 8 8 8 8 | 1.01..1.24 | 1.45..1.92 | ≥ 67.9 |
| tt | 9 → 2 | 39 36 34 32 31 29 28 27 25 24 23 23 22 21 20 20 19 | 1.06..1.10 | 1.45..1.53 | ≥ 73.4 |
| ff | 13 → 4 | 63 63 63 63 63 63 61 58 56 54 51 50 48 46 44 43 42 | 0.83..1.12 | 1.02..1.46 | ≥ 76.3 |

Every cell is inside the windows. Two ends of the code range are reached: ss from N = 26 sits at
code 8, where its bandwidth climbs to 1.92 MHz at N = 32, and ff up to N = 21 sits at code 63, where
its bandwidth falls to 1.02 MHz at N = 16. The architecture asks that the ±25 % of Icp·R that the band
does not see (bias, R) fit inside the window. At the table's codes it does not (model): the bandwidth
spans 1.04..2.01 MHz at tt, 1.05..2.47 MHz at ss (20 of 38 cells above 2.0 MHz) and 0.76..1.93 MHz at
ff (5 of 36 below 1.0 MHz).

The code is multiplied by icpr_scale / 16, rounded and clamped to 8..63. This is the hook for the
measurement of Icp·R spread that the second review of the plan asks for (S5); no comparator is built
and the top holds the scale at 16.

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

## watchdog (dclk and reference domains)

| parameter | default | meaning |
|---|---|---|
| LIMIT | 63 | dclk cycles without a reference toggle: 3.7 reference periods at 420 MHz, 8..16 in TRACK |

| port | dir | meaning |
|---|---|---|
| refclk, rst_ref_n, dclk, rst_dclk_n | in | both clocks and resets |
| lost | out | dclk flop: no toggle for LIMIT cycles, held until acknowledged |
| seen | out | lost, synchronised to refclk |

A toggle flop on refclk is synchronised into dclk; each change clears a 6-bit counter that saturates at
LIMIT. A single missing or extra reference edge does not trip it at any dclk rate.

## regs (reference domain)

The register block decodes the port (write on the strobe's rising edge), holds N, the post-divide asked
for and the refused flag, and gives the top one-cycle pulses for a write of N, a write of the
post-divide and a clearing write. Its read data is registered.

## integ (reference domain)

- ACQUIRE (the `acquire` input, acquire's steering state): fine1 moves one thermometer step a cycle: `late` (fb lags, DCO slow) removes a load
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
  it and held the step at the top (doc/failures/logic_gear_run_8.md). A hand-off leaves the gear as it
  is; lol holds it.
- If fine1 would step past 0 or F1 in TRACK, `lol` rises and fine1, the accumulator and the gear
  hold in every mode until `clear` (an accepted register write). `hold` (the top's lol, which includes
  the watchdog) holds them the same way.
- `load` sets fine1 to `load_f1` and the accumulator to 3.0 (band search and acquisition).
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

| port | dir | meaning |
|---|---|---|
| clk, rst_n | in | refclk, reference-domain reset |
| fb | in | feedback divider output |
| track | in | mode is TRACK and lol is low |
| late | in | `late_q` of the top |
| f1_step | in | fine1 changed at the last edge (integ) |
| step_low | in | integ's step is 4 KI or less (gear ≤ 2) |
| step_high | in | integ's step is KI_START / 4 or more (gear ≥ G − 2) |
| fb_once | out | one fb edge in the last cycle (acquire's slip check) |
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
window missed lock in a settled noiseless loop (doc/failures/logic_lock_drops_in_lock.md).

## The loop model with this logic

`python3 model/run_loop.py` builds tb_loop with the package's split (model/ip_split.py) and runs the
ring model at the oscillator bench's tt steps (doc/blocks/model.md). `--df-mhz D` makes the ring
D MHz slower than its codes, so that the logic enters TRACK at the right code for a nominal ring, as
after ACQUIRE; `+gear=G` starts the gear at G instead of the top. N = 32, 250 cycles (10 µs), no
detector noise:

| start | below 100 ps from | last 10 cycles | lock at |
|---|---|---|---|
| ring 2.7 MHz slow, fb +400 ps | 1.44 µs | 3 ps | 6.00 µs |
| ring 2.7 MHz fast, fb −400 ps | 1.12 µs | 2 ps | 5.12 µs |

These are the settling case of design review L1 (`tests/model/test_loop_settling.py`). `--all-n`
(N = 16..32, ±400 ps, on frequency, 200 cycles): every run ends within 5 ps and locks at 3.8..5.3 µs.

## Logic bench

`python3 bench/logic.py` (signoff bench `logic`) builds rtl/files.f with the block models and
`model/tb_start.sv` in Icarus and runs the logic from reset around them, with the ring and the pump at
each corner's row of `model/corner_fits.csv`. That table is generated by `model/fit_table.py`, from a
signoff run folder's osc and model logs, or for now from `tests/cases/corner_figures_<corner>.log`,
which copy the DCO and pump datasheets' figures and say where each came from. The ring's law is
anchored at the point nearest 800 MHz with its three steps taken as fixed period steps; the pump's
current is the straight line through codes 16 and 63, extended down to code 8. The pump's R in the
corner figures is the model bench's own figure for the 9-unit pump (97.3, 115.0 and 80.9 kΩ at tt, ss
and ff, from a 10 fC kick). Pushing is measured at tt only; ss and ff carry
tt's 608 MHz/V as a stand-in, so the supply-step case runs at tt alone. The detector is noiseless and
the pump clamps at vrep ± 100 mV. Each case prints one line, PASS or FAIL with its figures, and the
bench ends with `failures`, `cases` and `calfail_flagged`. A run that Icarus can't complete fails its
case and makes the bench exit non-zero.

Results of `python3 bench/logic.py` on commit 368982b (model, the band search's short counts, the
kick and the mirror cycle in ACQUIRE; about a minute on two cores): `failures = 2`, `cases = 17`,
`calfail_flagged = 1`. The column before gives the same bench on commit f2c6988, the branch's start
(the same figures as on commit 077617f, where the trim table came in): `failures = 5`. The trim
table's own before and after are in the failure note "Logic: a pump trim table with the typical
corner's codes in every band left ff and tt unlocked".

| case | what runs | before (f2c6988) | result (368982b) |
|---|---|---|---|
| from reset, tt | every N = 16..32, lock within 20 µs of the release, no lol, fb's first edge within two ring periods of a ref edge at the divider's restart, S2 and the output gate watched | PASS: 17 of 17, longest 16.66 µs (N = 17) | PASS: 17 of 17, longest 12.66 µs (N = 19) |
| from reset, ss | as above | PASS: longest 16.78 µs (N = 32) | PASS: longest 11.82 µs (N = 29) |
| from reset, ff | as above | FAIL: 16 of 17, N = 17 at 21.66 µs | PASS: 17 of 17, longest 15.54 µs (N = 16) |
| band edges, tt (R5) | every N with the ring shifted so the target lies halfway between two bands' fine middles, 5 % of a step to either side | FAIL: fine-1 at least 19 codes from its ends, 16 of 17 within 18.82 µs, N = 27 at 20.8 µs | PASS: at least 18 codes from the ends, lock within 14.74 µs |
| band edges, ss (R5) | as above | PASS: at least 15 codes from the ends, lock within 16.86 µs | PASS: at least 14 codes from the ends, lock within 11.98 µs |
| band edges, ff (R5) | as above | FAIL: at least 18 codes from the ends; N = 16, 17, 18 and 19 lock at 20.1..22.0 µs, the rest within 19.18 µs | PASS: at least 18 codes from the ends, lock within 14.86 µs |
| R6, ss | N = 32 on the ss fit (band 0's fine middle at 795.4 MHz) and with the ring slowed to put it at 740 MHz | PASS: band 0 judged at fine-1 0 and placed, lock 16.78 and 16.50 µs | PASS: band 0 judged at fine-1 0 and placed, lock 9.98 and 9.82 µs |
| R8 drift, tt | after lock the ring drifts 2 fine-1 steps slower at 2^-8 fine-2 LSB a cycle, holds 4 µs and drifts back; no lol, lock held, \|fb − ref\| ≤ 100 ps | FAIL: four hand-offs, no lol, 100 ps, and lock fell | FAIL: four hand-offs, no lol, 88 ps, and lock fell |
| drift past the fine range, tt | fine-1 placed high in its band, the ring drifting faster at 2^-4 LSB a cycle until fine-1 reaches its end | PASS: lol at 86.7 µs with fine-1 at 63 | PASS: lol at 82.7 µs with fine-1 at 63; lock high above 300 ps for 39 cycles at most (lockdet's window 64); codes held, lock low, pump off after lol |
| reference lost, tt (R10) | the reference stopped 4 µs in lock, a status read, a clearing write; one extra reference edge in a second run | PASS: lock again 15.54 µs after the write | PASS: lock, pump and lol right within 0.5 µs, codes held, lol sticky until the write, lock again 15.42 µs after it; the extra edge raises no lol |
| registers, tt (R11) | refused writes (N 15, N 33, post-divide 3, address 3), all six post-divide changes in lock, a strobe held 300 cycles writing N = 24 | PASS: lock at N = 24 14.46 µs after the write | PASS: shortest clk_out pulse 1.00 of the faster half period; one restart, lock at N = 24 8.46 µs after the write |
| calibration that can't succeed, tt | a ring too slow for N = 32 (band 0 at fine-1 0: 720 MHz) and one too fast for N = 16 (bands 40 ps apart) | PASS: cal_fail at 11.78 and 10.26 µs | PASS: cal_fail at 3.94 and 4.90 µs, sequence stopped in BAND |
| gear, tt (L1) | N = 32, the ring stepped ±2.7 MHz at TRACK's entry; \|fb − ref\| < 100 ps from 5 to 10 µs after it | PASS: 2 and 3 ps | PASS: 2 and 3 ps |
| gear, ss (L1) | as above | PASS: 5 and 3 ps | PASS: 5 and 3 ps |
| gear, ff (L1) | as above | FAIL: 1133 ps (+2.7 MHz) and 18 ps (−2.7 MHz) | FAIL: 1204 ps (+2.7 MHz) and 2 ps (−2.7 MHz) |
| lock with late held, tt (L2) | late held 64 cycles from TRACK's entry, and 64 cycles in lock | PASS: in lock it fell 2.52 µs into the hold and rose 2.96 µs after it | PASS: lock low through the first hold; in lock it fell 2.52 µs into the hold and rose 2.48 µs after it |
| supply step, tt (L6) | ±10 mV on the ring's supply 100 cycles after lock, 800 cycles | PASS: peak 17.05 and 16.36 ns, within 100 ps from 12.5 and 12.1 µs | PASS: peak 16.91 and 16.63 ns, within 100 ps from 12.3 and 12.1 µs, no lol, lock at the end |

The lock-time cases all pass now, with the lock condition unchanged (section "Lock time from reset"
above). The two cases that still fail are the ones the lock-time work does not touch.

- **Gear at ff, +2.7 MHz (1204 ps).** The ring is stepped at TRACK's entry, so ACQUIRE's hand-over
  does not help. 2.7 MHz is 4.5 fine-2 LSBs at ff (0.6 MHz each) and more than the clamp lets the
  proportional path hold (K_vp·100 mV is 2.05 MHz at 800 MHz), so the phase grows to several ns while
  the integral path moves at its top step, and fine-1 hands off twice the same way and back. The
  slower step (−2.7 MHz) needs no second hand-off and passes. A hand-off that does not overshoot at
  ff's step ratio (r = 5.45 with these figures against F1_IN_F2 = 5), or a pump that reaches higher at
  ff, would each help; the trim table can give no more than code 63.
- **R8 drift at tt (lock fell).** The drift of 2^-8 LSB a cycle is faster than the tracking step
  (2^-10), so `late` runs one way, the gear opens and lock falls (lockdet's step and reversal
  conditions). The error reaches 88 ps against the case's 100 ps.

Not covered: ACQUIRE's band moves, its two-move and 256-cycle limits and a watchdog trip outside
TRACK on the fitted models (the unit benches cover them with `late` forced); detector noise, pump
mismatch and the PFD's reset pulse by corner; the clamp's real levels (0.3..0.63 V from vrep); the
supply step at ss and ff; drift at real rates (2^-8 LSB a cycle is about 200 times a temperature drift
of 1 °C/s at 800 MHz); a fit table from a signoff run folder.

## Size

Generic synthesis (`read_slang -f rtl/files.f --top T; synth -flatten -top T; dfflibmap; abc; stat`
on the sky130hd tt Liberty, unplaced), each module as its own top, at the defaults, on commit
368982b. The column before is the same on commit f2c6988; only band_search and acquire changed,
pump_trim's larger figure being the generated trim table's.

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

The top has 121 port bits (the IP's widths). For the flow's constraints: refclk 40 ns and dclk are
asynchronous to each other; dclk is 2.4 ns at its fastest (BAND, top band at ff) and 5 ns in TRACK at
800 MHz; fcount's `j_q[1]` is a generated clock of dclk / 4; the crossings in the table above are false
paths by design (handshakes, level synchronisers and quasi-static reads); `fb` clocks one flop whose
output is synchronised; the paths from refclk's falling-edge flops (`late_q`, lockdet's synchroniser)
to rising-edge flops have half a period.

## Tests

Unit benches (Icarus, self-checking, one PASS or FAIL line per check, fixed cases and seeds) in
`tests/rtl/`, run with `bash tests/rtl/run.sh`, which also runs `verilator --lint-only -Wall` at the
IP's split and at M = 4 / F1 = 127 and M = 6 / F1 = 31, and `yosys -p "read_slang -f rtl/files.f;
synth -top ridpll_ctrl"` with no warning (ABC's note that the netlist handed to it is combinational,
printed for every design, is not counted). The sequence benches close their loops around
`tests/rtl/ring_model.sv`: a ring whose period is T0 + coarse·T_D1 + fine-1·T_D2 + fine-2·T_D3 (tt steps
157.3, 5.91, 1.164 ps), stopped by dco_en, with dclk = osc / 4, a swallow counter held by div_en, a
bang-bang detector that samples fb at ref's edge, and a proportional path that removes half the phase
error a cycle within ±10 ps of period while the pump is on. It counts coarse changes made while the
ring runs or within 5 ns of its stop or restart.

`bash tests/rtl/run.sh` on commit 368982b gave `217 passed, 0 failed`:

| bench | checks | what it covers |
|---|---|---|
| tb_integ_sdm | 55 | integ and sdm, as before (below) |
| tb_lockdet | 24 | lockdet, as before (below) |
| tb_top | 16 | reset values (mode BIAS after the release), the preset names, enables per mode, the crossing, lock in TRACK, the gear and lock with `late` held, acquisition steering, lol at fine-1's end |
| tb_fcount | 8 | counts over 32 cycles at dclk 420, 200, 100 and 62.5 MHz within ±1 of 1280 ns × f, still while the gate is closed, four windows across the wrap of 2^10, dclk stopped with the gate closed, no unknown bit |
| tb_watchdog | 13 | no alarm over 2000 cycles at 420 and 62.5 MHz, nor for one missing or one extra edge at 420 MHz, nor with dclk stopped; reference stopped low: lost after 66 dclk cycles, seen two edges after it returns, lost and seen fall in order; reference stuck high at 420 MHz |
| tb_regs | 14 | reset values, a strobe high at the release, every N 16..32, post-divide 1, 2, 4, a strobe held 200 cycles (one write), data changed under a held strobe, refused writes (N 0, 15, 33, 64, 255; post-divide 0, 3, 5, 8, 255; address 3), the flag cleared by an accepted write, the status write, the status and band map, the registered read |
| tb_pump_trim | 5 | the generated table's code where ss, tt and ff land at N = 16, 24, 32, between two landings and beyond them; the scale at five values; both clamps (8, 63); a marked table read at its mark only, at the IP's split and at M = 4 and 6 |
| tb_sequence | 55 | lock from reset around the ring model: R5 with the nearer bracket slower (T0 800 ps, band 2 after probes 16, 8, 4, 2, 1) and faster (T0 880 ps, band 1); N = 16, 24, 32 on a tt ring; R6 at the fast end (band 0 judged at fine-1 0) and the slow end (band 31 at fine-1 63, T_D1 40 ps); in each, the probe sequence (for the tt ring: five probes of the search from band 16, at most two full counts of the brackets, then the placed band, every one at fine-1's middle, and the band placed the nearer bracket or either one when their distances lie within two counts), no coarse change with the ring running, ACQUIRE's fine-1 from the count against the ideal code (within 3), the divider restart on a ref edge with fb's first edge within 2 ring periods and the pump a cycle later, one fine-1 step a cycle and 2 KICK + 1 at a kicked reversal, TRACK, lock within 20 µs (8.6..13.7 µs), no lol, clk_out gated until TRACK; ACQUIRE's hand-over with the ring's correction clamped to ±3 ps of period (T0 800, 804, 808 ps), TRACK entered within one fine-1 step of the ideal code; cal_fail with the ring too slow and too fast (sequence stopped 200 cycles, pump off, ring running); a band move (late forced slow until fine-1 pins, then the ring's own), two moves and a third pin, the 256-cycle limit, and a ring 14 % slow after BAND whose cycle slips are neither counted nor kicked, which moves one band faster and locks at the ideal code (within 3) |
| tb_control | 23 | clk_out gated until TRACK; status and band reads; all six post-divide changes in lock through a behavioural output buffer (one-hot, changed only after two cycles with oen low, oen back two cycles later, no pulse shorter than the faster setting's half period, lock held); refused writes in lock change nothing; one extra reference edge (no lol); reference stopped 4 µs: lock low, lol, pump off within 0.5 µs, codes held, ring and clk_out running, lol held 200 cycles after it returns, through a status read and a refused write, cleared by a status write, lock back in 49 cycles; lol from fine-1 at 0 in TRACK held 100 cycles, cleared by a post-divide write that restarts at BAND; a strobe held over 300 cycles writing N = 24 (one restart, lock at 600 MHz); cal_fail cleared by a write of N |
| lint, synth | 4 | as above |

Details of the older benches:

- `tb_integ_sdm.sv` (55 checks, at the defaults, the new inputs tied off): reset values; acquisition
  steps and ends; hold with preset codes and the gear at KI_START outside TRACK; the gear: the first
  TRACK step is KI_START, a run of RUN equal decisions at the top stays there and restarts the run,
  seven reversals halve it from 512 to 4, 20 more stay at KI, then ((G + 1) × RUN equal decisions) it
  doubles after each RUN, 4 to 512, and no further; a reversal at a run of RUN − 1 halves and restarts
  the run, the run's RUN-th decision doubles, another full run doubles again; it returns to KI_START
  and a cleared run on leaving TRACK; tracking subtracts KI when late and adds it when early; the
  crossing; hand-off at both ends at KI_START and at KI (fine1 ±1, acc shifted by 5 LSBs), each with no
  further step under 60 cycles of alternating decisions; a bang-bang frequency model with ±0.5 LSB
  detector noise drifting 5 fine-1 steps down and up in 32768 cycles, with r = 5.19, 5.07, 6.86 (ss,
  tt, ff) and 4.6 fine-2 LSBs: the step count within what the accumulator's range allows, no reversal,
  code jump beyond the edge's own step ≤ |r − 5|; a target parked at a hand-off point with ±1 LSB noise
  steps fine1 at most once in 4000 cycles; lol at both ends with codes held; mean of fine2 over 2560
  dclk cycles equals int + frac for five values at dclk = 200 and 100 MHz.
- `tb_lockdet.sv` (24 checks): no count outside TRACK; `late` held for 64 cycles in TRACK with one fb
  edge a cycle: no count, no lock; alternating `late`: lock at the 32nd quiet cycle; held over runs of
  8 and of 48 equal decisions; falls within 64 cycles of the last reversal when `late` is held; falls
  at once when the step reopens; no count while the step is not geared down; held while the step lies
  between its two flags; dropped by a missing or an extra fb edge and by leaving TRACK, and back after
  32 quiet cycles each time; held across a fine1 step, which restarts the count before lock; held with
  ±2 ns of fb jitter; no lock with fb 5 % fast or slow.

`make rtl-test` runs the script and then `python3 -m unittest discover -s tests/model -t .` (37 tests:
the package reader, the loop model's settling cases and its supply-step cases, the corner-fit table's
generator, the trim table's generator and the run from reset; all pass with this logic), and `python3 model/run_loop.py` settles as before (last 10 cycles within 4 ps, lock at the end).

Reset test: `python3 bench/reset.py` (also `signoff sim signoff/ridpll.toml reset`), which compiles
`rtl/files.f` with `bench/reset_tb.sv` in Icarus. Four instances, each from unknown flops at time 0:
the IP's split with both clocks running, the IP's split with dclk and fb stopped through reset and
started 23 reference cycles after the release, M = 4 / F1 = 127 running, M = 6 / F1 = 31 with dclk
stopped. Each checks every output bit at the assertion, and at every edge of both clocks for 20
reference cycles after the release and the synchronisers' latency; then presets a TRACK state, runs 200
cycles, freezes both clocks, asserts rst_n and checks the outputs at once, and checks again after a
second release. Result on commit 368982b, and the same on commit f2c6988: `unknown_outputs = 0`,
`reset_value_errors = 0`, `cases = 10`. The test's expected state is the reset state throughout; only
`unknown_outputs` is a row. The planted fault `tests/faults/sdm_fine2_no_reset.patch` (fine2's register left out of the
reset) gives unknown output bits as before.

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
- **The swallow counter has no restart pin.** `div_en` is an output of the logic, but the swallow
  counter as drawn has no reset, so the restart of design review S3 does not reach the divider cell.
  The loop model's divider takes it (model/div_model.sv) and the logic bench runs the hand-over with it.
- **Trim table from estimated R; K_COUNT at tt only.** The pump table is fitted per corner and band
  (model/trim_table.py), but from the 9-unit R estimated as the 4-unit figure × 9/4; it is to be
  regenerated from a run folder once the model bench measures the 9-unit pump. acquire's fine-1 gain
  still takes T_D2 at tt. The Icp·R measurement (S5) is a hook held at unity, and without it the ±25 %
  of Icp·R does not fit the bandwidth window at the table's codes (pump_trim above).
- **ACQUIRE against a large frequency error.** A ring more than a few fine-1 steps off at ACQUIRE's
  start slips cycles under the bang-bang steering. The slip check keeps such a loop out of TRACK, and
  since a slip takes no kick while every real reversal kicks the same way, fine-1 pins and the band
  moves: the unit bench's ring 14 % slow moves one band and locks. The fast side follows the same rule
  but has no case. A ring drifting that far between the count and ACQUIRE is not expected; fcount's
  0.4 % leaves about one fine-1 step.
- **Gear descent at ff and low N.** In TRACK the loop's own limit cycle at ff and N ≤ 18 runs 14..19
  equal decisions (block models from reset), about RUN = 16, so a run often doubles the step that the
  reversal after it halves, and the gear takes 4..6 µs to come down. That is most of the longest lock,
  15.54 µs at ff and N = 16. RUN = 24 took ff's longest lock from 17.1 to 16.6 µs with the former band
  search, but it slows the step's reopening after a frequency step by half (L1, R8) and lies outside
  the 8..16 that integ allows, so RUN stays at 16.
