# DCO: dco_line, dco_mux, dco_fine (parent cells/dco.sp)

Coarse/fine delay-line ring of ridpll. Every figure below is from the **schematic** (kit devices with junction
areas and perimeters, an estimated wire load on every internal net, codes entering through kit cells, osc
loaded by two kit buf_2 inputs and 2 fF, vp held at the corner's vrep through the pump's R and ripple capacitor: 45 kOhm with 0.3 pF in the
range table below, 100 kOhm since the pump's R became nine units, which moves f by 0.02 % at 800 MHz, and 2 kOhm in the
staircases of 'Measurement cost') and names the run that made it. Corners are the specification's: tt 1.8 V 27 C; ss 1.71 V 125 C; ff 1.89 V -40 C.

## Ports

| cell | ports (in order) |
|---|---|
| dco (parent) | `vdd vss en vp sel0..sel4 f1_0..f1_62 f2_0..f2_6 osc` |
| dco_line | `vdd vss en osc t0..t31` |
| dco_mux | `vdd vss t0..t31 sel0..sel4 y` |
| dco_fine | `vdd vss y f1_0..f1_62 f2_0..f2_6 vp osc` (f1 active low at this leaf, see below) |

At the parent every code is active high: a larger coarse code is a longer (slower) path, a fine bit at 1
engages its load (slower), vp up makes the ring faster (K_vp > 0). The parent puts a kit
`sky130_fd_sc_hd__buf_1` on en, sel and f2 pins and a kit `sky130_fd_sc_hd__inv_1` on each f1 pin: the
NOR2 load takes its enable active low, so the kit inverter is the code buffer and the leaf has no extra
inverter per load (63 fewer inverters). Unit cells used by the split bench: `dco_en`, `dco_tap`
(dco_line.sp), `dco_lvl0`, `dco_lvl`, `dco_dec5` (dco_mux.sp), `dco_drv`, `dco_f1`, `dco_f2` (dco_fine.sp).

## Circuit

Ring: enable NAND (osc, en) -> t0 -> forward line of 32 inverters (16 cells of two inverters, tapped after
each inverter) -> caterpillar NAND2 mux -> y -> D1 -> n1 -> D2 -> osc -> enable NAND.

*Coarse line and mux.* Level k of dco_mux: T(k) = NAND(t(k), a(k)) turns the edge into the return chain and
R(k) = NAND(r(k+1), T(k)) carries it back to y = R(0); a(k) = (code == k) comes from a static one-hot
decoder. The return chain above the turn is static; its far input is sel0, which makes r(c+1) = 1 for odd and
even codes alike. Tap c passes c forward inverters, T and c+1 returns: 2c+2 inversions from t0, even for every
code, and t0 reaches y through two gates (the review's fast path). One coarse step is one forward inverter and
one return NAND. A tree with t0 two gates from the output cannot have steps below one 2:1 level (see the failure note
'DCO: coarse step of two inverters and a two-gate mux level was too large for the fine span'), and two-inverter taps with a two-NAND level were four gate delays a step.
Coarse cells are Lmin, not 2*Lmin: speed does not allow it here, because the step sets the fine span, whose
idle delay the shortest loop carries (alpha below); 2*Lmin would lengthen the step (not simulated).

*Fine stage.* 63 fine-1 NOR2 loads alternate between n1 and osc (thermometer); 7 fine-2 inverter loads with
their rails on the bit and its complement sit on osc (thermometer). The proportional load is a pfet MOS
capacitor (W = 10 um, L = 1 um) with its gate on vp and its source and drain on y: its channel holds
Cox*A*(vdd - vp - |Vtp|) while y is high, and each falling edge of y must remove that charge first, so the
ring speeds up as vp rises with dQ/dvp = -Cox*A, a slope over the whole vp range. It replaced an RC-coupled
pfet resistor whose gain was a threshold (failure note 'DCO: the RC-coupled pfet load was a threshold, not a
gain'). It sits on y, behind the mux's small NAND2 R0: the most delay per unit charge.

## First risk (review R1): alpha and the shortest loop at ss

Run: `python3 bench/osc_alpha.py --header <ss header>` (schematic, ss 1.71 V 125 C, the cells as
committed). alpha is taken on all 63 fine-1 NOR2 loads at once (a short ring of dco_en, dco_lvl0, dco_drv
and the loads: none, all idle, all engaged; the fine-2 loads idle in all three); the ratio is one load's.

| item | ss |
|---|---|
| fine-1 loads' idle delay (63 loads), half period | 216.3 ps |
| fine-1 span (idle to all engaged), half period | 217.2 ps |
| **alpha** = idle / span | **1.00** (budget <= 0.75: not met) |
| one fine-1 load's step T_D2, half period | 3.45 ps |
| enable NAND (osc -> t0) | 72.6 ps |
| mux level 0, T0 + R0 with the pfet load on y (t0 -> y) | 132.9 ps (the pfet load's share: about 68 ps, from a scratch dco_meas run at ss, code 1, with a 2.2 um MIM on y against the load on n1; budget 70 ps) |
| D1 with 32 idle fine-1 loads (y -> n1) | 149.1 ps |
| D2 with 31 idle fine-1, 7 fine-2 loads, the enable NAND and the next stages (n1 -> osc) | 142.9 ps |
| **shortest loop** (code 0, all fine idle, vp = 0.9 V), half period | **497.5 ps** (budget 560) -> 1005 MHz |

Earlier shapes of the load, measured in scratch rings at ss on 16 loads, gave alpha 1.4 to 2.5
(failure note 'DCO: fine-1 NOR2 load's idle delay is 1.4x its switched delay'). The fine loads' idle delay is the largest item of the shortest loop: the
range budget is met by making the coarse step small (two gate delays), not by a small alpha.

## The split

Runs: `python3 model/split.py --header <tt header>` (it runs bench/split_caps.sp, schematic, tt) and the
osc bench at tt (`signoff sim signoff/ridpll.toml osc --corner tt`).

Switched capacitance of the units at the sizes used (split_caps, tt): **C_inv = 7.23 fF** (one forward
inverter of the line with its tap wire), **C_nand2 = 6.91 fF** (half of a 2:1 level: T and R passing the
edge), **C_nor2 = 6.74 fF** (one fine-1 load, engaged).

Range/LSB relation (model/split.py, delays from the osc and osc_alpha runs above): at ff the coarse stage
must take the ring from its lightest code (1677 MHz) to 360 MHz:
14 steps of 70 ps (half period); at ss those steps and the fine span make T_range = 3966 ps; with the LSB
T_D3 = 0.70 ps (0.9 MHz at 806 MHz, ss), l > log2(T_range / 2 T_D3) = 11.5, so **l >= 12**. The coarse step
is two gate delays whatever m is, so the coarse stage holds more range than that count; the stage relations
(fine span (2^n - 1) T_D2 + 7 T_D3 >= 2 T_D1 with 7 T_D3 >= 1.5 T_D2) then ask n = 7 at m = 4: **l = 14**.
The corrected formula (review R2) gives m = 1/2 log2(2^(l-3) C_nor2 / (2 C_inv + 4 C_nand2)) = **4.18**.

| m | n | forward inverters a tap | step (ss) | f_max at ss | feasible | switched C (this ring) |
|---|---|---|---|---|---|---|
| 3 | 8 | 3 | 250 ps | 656 MHz | no (speed) | 2009 fF |
| 4 | 7 | 1 | 125 ps | 977 MHz | yes | 1199 fF |
| **5** | **6** | 1 | 125 ps | 977 MHz | yes | **1105 fF** |
| 6 | 5 | 1 | 125 ps | 977 MHz | no (fine-2 < one fine-1 step) | 1563 fF |
| 7 | 4 | 1 | 125 ps | 977 MHz | no | 2802 fF |

Switched C counts, per tap, one forward inverter and the two NAND2 of its level (in this ring the paper's
2 C_inv + 4 C_nand2 per cell is per two taps), and 2^n fine-1 loads. **Chosen: m = 5, n = 6** (l = 14):
32 taps, 63 fine-1 loads, 7 fine-2 loads. The formula's 4.18 rounds to 4; m = 4 reaches 360 MHz at ff with
one step to spare (15 steps for 14), m = 5 with 17 and the least switched capacitance of the two.

Power record, osc bench at tt (each ring built by the bench from the same unit cells, equal LSB, at the
coarse band whose fine-mid frequency is nearest 800 MHz, energy a cycle x 800 MHz):

| split | built as | power at 800 MHz |
|---|---|---|
| m = 5, n = 6 (chosen) | 32 taps of one inverter, 63 fine-1 loads | **1.67 mW** (1.71 with the RC-coupled load) |
| m = 4, n = 7 (fewer coarse) | 16 taps of three inverters (equal range), 127 fine-1 loads | 2.43 mW (2.43) |
| m = 6, n = 5 (more coarse) | 64 taps of one inverter (the step can't halve: twice the range), 31 fine-1 loads | 2.15 mW (2.11) |

split_margin_pct = (2.15 - 1.67) / 1.67 = **28.8 %** (row >= 0: met; 23.5 % with the RC-coupled load, quick
points). Figures from the osc run of the section below (precise points); the DCO itself draws **1.81 mW at
800 MHz** (budget 6 mW).

## Range, fine spans, steps and K_vp by corner

Run: the clean-clone CI of commit 10aa1de (`signoff run signoff/ridpll.toml`, bench osc, bench/osc.py),
schematic. Quick points (2 + 2 cycles) only place codes. The point nearest 800 MHz is the ring fit's
(bench/ring_fit.py, which the model and settling benches run too): its period, fine-1 and fine-2 steps, K_vp
and pushing come from points of 8 settling cycles and 20 measured periods at period/200, as do the range
top and K_vp at the band whose fine mid lies nearest 400 MHz. The fine spans and the range bottom come from
the same at period/50, which reads the ring 2..8 % slow (doc/failures/osc_span_grid_bias.md). K_vp is a
straight line through vp = vrep - 100, - 50, - 25, + 50, + 100 mV (and vrep itself at 800 MHz); every
serving band is `make osc-bands`, not run yet.

| figure | ss | tt | ff |
|---|---|---|---|
| vrep (bias and pump at the corner), V | 0.857 | 0.902 | 0.946 |
| f_max (code 0, fine idle), MHz (row >= 800) | 978.8 | 1287.3 | 1649.3 |
| f_min (code 31, all fine engaged), MHz (row <= 400) | 114.0 | 151.5 | 193.5 |
| bands that serve 400..800 MHz | 0..6 | 1..9 | 3..13 |
| fine span, smallest over those bands, coarse steps (row >= 1.5) | 1.80 | 2.07 | 1.90 |
| how far the bands' spans differ | 15.7 % | 13.4 % | 27.1 % |
| fine-2 span at the point nearest 800 MHz, fine-1 steps (row >= 1.0) | 1.39 | 1.32 | 1.30 |
| point nearest 800 MHz: coarse, f1, f2 -> MHz | 0, 31, 3 -> 799.6 | 1, 46, 3 -> 800.5 | 3, 45, 3 -> 809.5 |
| supply current there, mA | 0.895 | 1.025 | 1.097 |
| coarse step there, MHz | 168.2 | 105.5 | 87.8 |
| fine-1 step there, MHz | 4.69 | 3.89 | 3.23 |
| fine-2 step there, MHz | 0.93 | 0.73 | 0.60 |
| K_vp at the point nearest 800 MHz, MHz/V | 88.9 | 43.7 | 22.3 |
| K_vp, band nearest 400 MHz (fine-1 31, fine-2 3), MHz/V | 24.9 at 424.5 MHz | 13.1 at 438.9 MHz | 6.6 at 432.9 MHz |
| K_vp brought to 800 / 400 MHz by f^2, MHz/V | 89.2 / 22.1 | 43.7 / 10.9 | 21.8 / 5.6 |
| K_vp / f^2, largest over smallest of the two | 1.007 | 1.001 | 1.034 |

Supply pushing at the point nearest 800 MHz (that point again with vdd 20 mV higher, brought to 800 MHz by
f^2), same run: **610.0 MHz/V** at tt, 637.2 at ss and 546.6 at ff. 10 mV of supply is about eight fine-2
steps.

Wall time in that CI, three corners side by side beside the other benches: ss and tt about 75 minutes,
ff about 95 (eleven serving bands, five points run twice), three ngspice runs a corner.

Power record at tt, same run (split rings built from the same unit cells, equal LSB, one precise point each
at the band whose fine mid lies nearest 800 MHz, energy a cycle x 800 MHz): **1.67 mW** chosen (m = 5),
2.43 mW (m = 4), 2.15 mW (m = 6): split_margin_pct **28.8 %**. The DCO itself (cells/dco.sp with its code
buffers) draws 1.02 mA at 811.6 MHz: **1.81 mW at 800 MHz**.

### Proportional load: gain over corners

K_vp / f^2 is nearly the same over the bands of one corner (within 8 %), so the gain follows the f^2 law of
any delay load, and it is positive and monotonic over vrep +- 100 mV at every band measured. Over corners it
follows the drive of y's NAND2: at 800 MHz 89.2 (ss), 43.7 (tt) and 21.8 (ff) MHz/V in the CI of 10aa1de,
**4.1:1** from ss to ff, against the 3:1 the loop's trim can take (review L4): not met. The gain's curvature over +-100 mV is
about -83 MHz/V^2 at tt (settling run's fit): the slope falls from about 60 to 26 MHz/V across the range, as
the channel's window vdd - vp - |Vtp| closes. A load whose charge is delivered by a current from the bias
block, which spreads about +-25 % over corners, instead of by R0's drive, is the way to 3:1.

## Supply and temperature drift at a fixed code

Run: `python3 bench/osc_drift.py --header <tt header> --code 2 20 3` (schematic, typical process,
cells/dco.sp at the tt point nearest 800 MHz: coarse 2, fine-1 20, fine-2 3, vp = 0.9 V).

| condition | f (MHz) |
|---|---|
| 1.8 V, 27 C | 803.2 |
| 1.71 V, 27 C | 746.2 |
| 1.89 V, 27 C | 860.4 |
| 1.8 V, -40 C | 830.5 |
| 1.8 V, 125 C | 774.4 |

Supply 1.71 -> 1.89 V moves the frequency by **114 MHz, 14.2 %** (30.4 fine-1 steps of 3.75 MHz);
temperature -40 -> 125 C by **56 MHz, 7.0 %** (14.9 fine-1 steps). The fine range is 63 fine-1 steps
(plus fine-2), so its half-span is about 118 MHz at 800 MHz, tt. Half a coarse step there is 51 MHz. The
review's aim, half-span >= half a coarse step + the drift (51 + 114 + 56 = 221 MHz), is **not reached**:
after the band is placed, the fine range follows about 67 MHz of drift each way, i.e. the whole temperature
range or about 60 % of the supply range, not both. Reaching it would need about twice the fine span, which
the shortest loop at ss can't carry with alpha = 1.0 (estimate from alpha, not simulated: f_max at ss
would fall from 1011 to about 690 MHz);
the sequencer's re-band on fine-1 at an end (ACQUIRE) or a regulated ring supply are the ways out.

## Plots

DCO tuning plot, doc/plots/dco_tuning.png: **not made yet** (its run was stopped to free the
machine for CI). It is made (schematic) by `OSC_WORKERS=1 python3 bench/osc.py --plot ss ff`, corner headers from
$HDR_DIR): the frequency of coarse codes 0, 2, 4, 6, 8, 12, 16 at both fine ends (the band between them
shaded), at ss and ff, over the 400..800 MHz window. tt was left out for time; `--plot ss tt ff` adds it.

## Measurement cost

Each bench measures the ring points it uses, every run, in its own run folder (bench/dco_meas.py). A
An ngspice run takes its points as the levels of one staircase: a single transient in which the code pins (PWL
sources with 50 ps edges into the kit buffers of cells/dco.sp), vp (through 2 kOhm onto the pump's
0.3 pF) and the supply step from level to level. Each level then measures 20 periods, every crossing
interpolated from points at period/200, or at its own period/50 for the spans and the range bottom.

- The first level waits 8 periods and at least 100 ns. So does a level after fine loads fall idle, the
  band changes or the supply steps, because the ring then drifts slowly for up to 100 ns
  (doc/failures/dco_points_start_drift.md).
- A level after a gentle step (vp only, or loads engaged) waits 2 periods. The ngspice runs order their
  levels by supply, band and fine code so that most steps are gentle.
- An ngspice run holds levels within 15 % of each other in frequency, since its step is its fastest
  level's period/200.

### The same eleven points, old and new

Run: the ring fit's eleven points at tt (band 1, fine-1 45..48, fine-2 0 and 3, vp = vrep -100..+100 mV,
vdd + 20 mV, schematic), one Python driver calling e08435a's bench/dco_meas.py (separate decks in two
ngspice runs) and 53d5b34's (one staircase that waits 40 ns at its start), side by side on this 8-core
machine while other simulations ran on it (load average 8 to 14). Whole-process figures of the driver
and its ngspice runs:

| | separate decks, period/200 | staircase, period/200 | staircase, period/100 |
|---|---|---|---|
| CPU, s | 853 | 794 | 414 |
| wall, s | 770 (two ngspice runs) | 1045 (one ngspice run) | 431 (one ngspice run) |
| CPU against the separate decks | 1 | 0.93 | 0.49 |
| f at the centre (fine-1 46, fine-2 3, vrep), MHz | 800.480 | 801.025 | 800.085 |
| K_vp, MHz/V | 43.69 | 42.08 | 41.90 |
| mean fine-1 step, loads 45..47, ps | 5.614 | 5.629 | 5.633 |
| fine-2 step, ps | 1.149 | 1.211 | 1.112 |
| supply pushing, MHz/V | 610.7 | 611.9 | 600.3 |
| supply current at the centre, mA | 1.0250 | 1.0253 | 1.0253 |

The staircase at period/200 is only 1.07 times cheaper in CPU, not the three times we aimed at
(doc/failures/dco_points_cost.md). Every time point costs about 13 ms whatever the deck, and an ngspice run's
model reading only about 3 s, so the step is the one large lever, and L3's period/200 holds it. At
period/100 the points cost half, but the ring reads 0.12 % slower, the fine-2 step 8 % smaller and the
pushing 2 % lower, so the benches keep period/200.

The figures moved by more than the step's share. The separate decks measured every point while the
ring was still slowing after its start, so their frequencies read about 0.07 % low and K_vp 3.8 % high
against the settled ring. We take the staircase's figures as the better ones, and we have not separated
the share of the 2 kOhm vp source from the drift's.

### The osc bench

Runs: `OSC_WORKERS=3 DCO_MEAS_NICE=0 signoff sim signoff/ridpll.toml osc --corner tt` on 76466f0 and
the same with `--corner ff` on 0bc6254, one after the other on this machine with other simulations
beside them (load average 4 to 9), schematic. The two commits differ only in the wait after a start or
a drifting step, 40 ns at tt and 100 ns at ff (doc/failures/dco_points_start_drift.md). Against them,
the clean-clone CI of 10aa1de, whose osc bench took about 75 minutes at tt and 95 at ff beside the
other benches (wall_min and cpu_min are the bench's own figures):

| figure | tt, CI of 10aa1de | tt, 76466f0 | ff, CI of 10aa1de | ff, 0bc6254 |
|---|---|---|---|---|
| range_bottom, f_min, MHz | 151.5 | 151.1 | 193.5 | 193.8 |
| range_top, f_max, MHz | 1287.3 | 1292.5 | 1649.3 | 1658.3 |
| fine_span, coarse steps | 2.07 | 2.09 | 1.90 | 2.01 |
| fine2_span, fine-1 steps | 1.32 | 1.31 | 1.30 | 1.30 |
| kvp_min, MHz/V | 13.1 | 13.4 | 6.6 | 6.6 |
| K_vp at the point nearest 800 MHz, MHz/V | 43.7 | 40.5 | 22.3 | 20.6 |
| point nearest 800 MHz, MHz | 800.5 | 801.3 | 809.5 | 810.1 |
| fine-1 step there, MHz | 3.89 | 3.91 | 3.23 | 3.24 |
| fine-2 step there, MHz | 0.73 | 0.73 | 0.60 | 0.60 |
| supply pushing at 800 MHz, MHz/V | 610.0 | 579.1 | 546.6 | 530.2 |
| split_margin, % | 28.8 | 26.1 |  | - |
| wall, min |  | 28.7 |  | 47.6 |
| CPU, min |  | 67.0 |  | 129.9 |

The range, the fine steps, fine2_span and kvp_min stay within 3 % of the CI's at both corners, and
fine_span within 6 % (2.01 against 1.90 at ff). K_vp at 800 MHz reads 7 % lower at tt and 8 % lower at
ff (40.5 and 20.6 against 43.7 and 22.3 MHz/V), and the pushing 5 % and 3 % lower. The 100 ns wait at
ff did not bring K_vp back, so the drift alone does not explain it. The 2 kOhm vp source of the
staircase, which lowers vp's ripple against the pump's 100 kOhm, is the other candidate, and we have
not separated the two. The osc bench took 28.7 minutes (67 CPU-minutes) at tt and 47.6 minutes
(130 CPU-minutes) at ff, far above the 15 minutes we aimed at.


## Not met or open

- **K_vp spread over corners: 4.1:1 against 3:1** (see 'Proportional load'). The sign and the shape are
  mended (positive, monotonic at every band measured).
- **K_vp at every serving band** is measured only by `make osc-bands`, not run yet; CI measures the bands
  nearest 400 and 800 MHz.
- **alpha = 1.0, not <= 0.75** (see 'First risk'); the range rows are met with it.
- **Coarse cells at Lmin**, not 2*Lmin (flicker): speed does not allow it with this alpha.
- **Bench time.** The osc bench takes 29 minutes at tt and 48 at ff on three cores of a shared 8-core machine
  ('Measurement cost'), against the 15 minutes we aimed at. The staircases made a precise point at
  period/200 only 1.07 times cheaper, not three times (doc/failures/dco_points_cost.md). The single-level
  ngspice runs (the range top and the spans) pay the whole 100 ns wait for one level.
- **Drift.** The fine half-span covers half a coarse step plus about 67 MHz of drift, against 114 MHz
  (supply) + 56 MHz (temperature) at tt (see the drift section).
- The ff figures come from the three-band version of the bench (see the range section).

