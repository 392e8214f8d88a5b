# DCO: dco_line, dco_mux, dco_fine (parent cells/dco.sp)

Coarse/fine delay-line ring of ridpll. The section 'The drawn fine stage: before and after extraction' gives
the ring on the **extracted** dco_fine; every figure in the other sections is from the **schematic** (kit devices with junction
areas and perimeters, an estimated wire load on every internal net, codes entering through kit cells, vp held
at the corner's vrep through the pump's ripple capacitor) and names the run that made it. osc is loaded as in
the IP (the prescaler, the output buffer into a clkbuf_16 and 100 fF, and the 5 fF wire; 791.1 against
800.7 MHz with the older load at tt) in the range table and 'Measurement cost'; the records of the split,
alpha and drift sections had two kit buf_2 inputs and 2 fF. The staircases drive vp through 2 kOhm. Corners are the specification's: tt 1.8 V 27 C; ss 1.71 V 125 C; ff 1.89 V -40 C.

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
fine-1 load takes its enable active low, so the kit inverter is the code buffer and the leaf has no extra
inverter per load (63 fewer inverters). Unit cells used by the split bench: `dco_en`, `dco_tap`
(dco_line.sp), `dco_lvl0`, `dco_lvl`, `dco_dec5` (dco_mux.sp), `dco_drv`, `dco_f1`, `dco_f2` (dco_fine.sp).

## Circuit

dco_fine is drawn (layout/dco_fine.tcl) and every bench simulates its extracted netlist since 7132658;
see 'The drawn fine stage: before and after extraction' below and doc/blocks/dco_fine_layout.md.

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

*Fine stage.* 63 fine-1 loads alternate between n1 and osc (thermometer): NOR2-like, with nB holding the inner node x at vss when idle since 96da563 (a NOR2 before, whose x floated); 7 fine-2 inverter loads with
their rails on the bit and its complement sit on osc (thermometer). The proportional load is an LVT pfet MOS
capacitor (pfet_01v8_lvt, W = 4 um since 848a996, four fingers of 1 um; 2.5 um before; L = 1 um) with its gate on vp and its source and drain on y: its channel holds
Cox*A*(vdd - vp - |Vtp|) while y is high, and each falling edge of y must remove that charge first, so the
ring speeds up as vp rises with dQ/dvp = -Cox*A once the channel has formed. The pump holds vp at vrep = 7/18
of vdd, where the LVT channel has formed at every corner and crossing (see 'Proportional load'). It replaced an RC-coupled
pfet resistor whose gain was a threshold (failure note 'DCO: the RC-coupled pfet load was a threshold, not a
gain'). It sits on y, behind the mux's NAND2 R0 (4 um since 7132658, 2 um before): the most delay per unit charge.
The sections below that name older runs were measured with W = 2.5 and R0 at 2 um, on the schematic.

## The drawn fine stage: before and after extraction

Since 7132658 dco_fine is drawn (doc/blocks/dco_fine_layout.md) and every bench that holds it
simulates its extracted netlist, capacitance only. Before: the clean-clone CI of d2ab9b0, osc bench on
the **schematic** with wire-load estimates (D1 four fingers, R0 2 um, proportional load W = 2.5).
848a996: `signoff sim signoff/ridpll.toml osc --corner ss,ff` on 848a996 and `--corner tt` on
6893b78 (the same cells; 6893b78 moves the 800 MHz point to the next slower band when its band cannot
reach 800 MHz, which only tt needed), on the **extracted** dco_fine with the fine-1 load's nB on o,
D1 five fingers, R0 4 um and W = 4. 96da563: the osc bench in the clean-clone CI of a2160ec, on the
**extracted** dco_fine with nB on x (no floating node in an idle load) and D1 six fingers. The rest
of the ring is on its schematic in every column. The split's rings at tt take dco_fine's unit cells from
its schematic with the drawn wiring lumped per load (bench/osc.py, 0.78 fF a load).

| figure | tt before | tt 848a996 | tt 96da563 | ss before | ss 848a996 | ss 96da563 | ff before | ff 848a996 | ff 96da563 |
|---|---|---|---|---|---|---|---|---|---|
| range_bottom, f_min (MHz, row <= 400) | 149.6 | 146.0 | 148.2 | 113.3 | 110.9 | 112.2 | 192.3 | 188.1 | 190.5 |
| range_top, f_max (MHz, row >= 800) | 1312.5 | 1105.7 | 1172.8 | 1010.6 | 836.4 | 889.7 | 1669.7 | 1410.0 | 1497.6 |
| fine_span, smallest serving band (coarse steps, row >= 1.5) | 2.356 | 1.658 | 2.102 | 1.752 | 1.660 | 1.585 | 2.363 | 2.395 | 2.168 |
| fine2_span at the 800 MHz point (fine-1 steps, row >= 1.0) | 1.299 | 1.397 | 1.461 | 1.396 | 1.464 | 1.438 | 1.264 | 1.347 | 1.442 |
| K_vp at the 800 MHz point (MHz/V) | 43.2 | 36.3 | 35.5 | 63.9 | 52.3 | 52.0 | 30.4 | 27.8 | 30.3 |
| kvp_positive, smallest K_vp measured (MHz/V, row >= 1) | 11.03 | 8.63 | 8.76 | 14.09 | 12.01 | 12.61 | 8.82 | 7.06 | 6.83 |
| point nearest 800 MHz: f (MHz) | 800.6 | 800.6 | 802.7 | 800.4 | 768.6 | 798.1 | 806.8 | 801.9 | 808.0 |
| coarse step there (MHz) | 104.5 | 101.7 | 102.2 | 167.2 | 153.8 | 165.2 | 82.7 | 82.3 | 84.2 |
| fine-1 step there (MHz) | 3.85 | 3.54 | 3.36 | 4.55 | 3.95 | 4.10 | 3.18 | 3.15 | 2.95 |
| fine-2 step there, the LSB (MHz) | 0.714 | 0.706 | 0.702 | 0.906 | 0.827 | 0.842 | 0.575 | 0.607 | 0.608 |
| supply pushing there (MHz/V) | 600 | 660 | 643 | 639 | 737 | 707 | 514 | 522 | 579 |
| DCO power at that point, supply current times vdd (mW) | 1.85 | 1.80 | 1.92 | 1.56 | 1.45 | 1.54 | 2.08 | 2.31 | 2.14 |
| that point's code: coarse, fine-1, fine-2 | 1, 49, 3 | 1, 27, 3 | 1, 38, 3 | 0, 37, 3 | 0, 16, 3 | 0, 20, 3 | 3, 48, 3 | 2, 53, 3 | 3, 36, 3 |
| split powers m = 5 / 4 / 6 at 800 MHz (mW), split_least_power (%) | 1.69 / 2.41 / 2.14, 26.7 | 1.81 / 2.64 / 2.21, 22.4 | 1.82 / 2.58 / 2.23, 22.9 |  |  |  |  |  |  |
| osc wall_min / cpu_min | 32.4 / 26.5 | 14.9 / 25.4 | 44.4 / 37.5 | 30.5 / 23.1 | 14.2 / 23.9 | 41.0 / 30.3 | 35.0 / 27.4 | 23.9 / 34.6 | 50.8 / 42.9 |

On 96da563 the extracted ring tops out at 889.7 MHz at ss: range_top holds with 11.2 % to spare (4.6 %
on 848a996, whose 836.4 MHz was short of the review's 880 MHz; the variants are in the failure note
'dco_fine drawn: the ring at ss lost its top band to the fine stage's wiring'). fine_span at ss is
1.585 (1.660 on 848a996): D1's sixth finger buys the speed at some of the span, and the lighter idle
load gives part of it back. At tt band 0 no longer serves 800 MHz; band 1 holds it at fine-1 38, and
the smallest serving band's span rises to 2.10. At ss the point nearest 800 MHz is 798.1 MHz, band 0
fine-1 20. K_vp at 800 MHz is within 2 % of 848a996's at tt and ss and 9 % higher at ff; the corner
fits and the pump trim table were not refitted (model/corner_fits.csv, rtl/pump_trim_table.svh), and
every loop row but model_agreement at ff is met on them in the same CI (README). The fine_span row is
missed at ss, 1.71 V, -40 C: the band nearest 800 MHz spans 1.423 coarse steps there against 1.5
(`signoff sim bench/crossings.toml dco --corner ss_cold` on 96da563, precise points, extracted; 1.458
on 6893b78), and the miss stands on signoff/pending as crossing-fine-span.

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

Runs: `nice -n 5 signoff sim signoff/ridpll.toml osc --corner C` (bench/osc.py, schematic) on 77890e2 at
tt, 60ef2a0 at ss and 84fb509 at ff, one after the other on this shared machine (the commits between
change only how bands are added and how failed levels run again, which the tt and ss runs did not use).
Each figure's grid and periods are in 'Measurement cost'. The point nearest 800 MHz is placed from the span levels; its K_vp and
pushing come from 20 and 10 periods at period/50, its steps from period/100. K_vp is a straight line
through vp = vrep - 100, - 50, - 25, + 50, + 100 mV; every serving band is `make osc-bands`, not run yet.

| figure | ss | tt | ff |
|---|---|---|---|
| vrep (bias and pump at the corner), V | 0.856 | 0.901 | 0.945 |
| f_max (code 0, fine idle), MHz (row >= 800) | 957.1 | 1256.9 | 1611.3 |
| f_min (code 31, all fine engaged), MHz (row <= 400) | 112.4 | 148.3 | 190.7 |
| bands that serve 400..800 MHz | 0..6 | 1..10 | 3..14 |
| fine span, smallest over those bands, coarse steps (row >= 1.5) | 1.809 | 2.367 | 2.364 |
| how far the bands' spans differ | 10.2 % | 4.1 % | 1.6 % |
| fine-2 span at the point nearest 800 MHz, fine-1 steps (row >= 1.0) | 1.369 | 1.344 | 1.120 |
| point nearest 800 MHz: coarse, f1, f2 -> MHz | 0, 29, 3 -> 797.2 | 1, 43, 3 -> 801.2 | 3, 44, 3 -> 803.9 |
| supply current there, mA | 0.872 | 1.000 | 1.075 |
| coarse step there, MHz | 165.7 | 104.1 | 83.6 |
| fine-1 step there, MHz | 4.61 | 3.86 | 3.20 |
| fine-2 step there, MHz | 0.90 | 0.74 | 0.51 |
| K_vp at the point nearest 800 MHz, MHz/V | 81.8 at 793.8 MHz | 38.0 at 796.2 MHz | 24.2 at 796.1 MHz |
| K_vp, band nearest 400 MHz (fine-1 31, fine-2 3), MHz/V | 20.2 at 384.5 MHz | 10.8 at 402.8 MHz | 3.7 at 401.3 MHz |
| K_vp brought to 800 / 400 MHz by f^2, MHz/V | 83.0 / 21.8 | 38.4 / 10.7 | 24.4 / 3.7 |
| K_vp / f^2, largest over smallest of the two | 1.052 | 1.113 | 1.661 |
| supply pushing at 800 MHz, MHz/V | 654.7 | 578.6 | 544.3 |
| bench's wall_min / cpu_min | 15.7 / 26.2 | 20.6 / 34.4 | 30.5 / 44.5 |

At tt the split rings (same run) draw **1.662 mW** chosen (m = 5), 2.434 mW (m = 4) and 2.150 mW (m = 6)
at 800 MHz: split_margin_pct **29.4 %**. The DCO itself draws 1.000 mA at 801.2 MHz: **1.80 mW at
800 MHz**.

Before, with osc loaded by two kit buf_2 inputs and 2 fF (the clean-clone CI of e0b2321, the old
bench), and after (the runs above):

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| range_bottom, MHz | 151.2 | 148.3 | 114.1 | 112.4 | 194.4 | 190.7 |
| range_top, MHz | 1287.9 | 1256.9 | 980.0 | 957.1 | 1649.6 | 1611.3 |
| fine_span, coarse steps | 2.11 | 2.367 | 1.80 | 1.809 | 2.01 | 2.364 |
| fine2_span, fine-1 steps | 1.32 | 1.344 | 1.43 | 1.369 | 1.30 | 1.120 |
| kvp_positive, MHz/V | 12.8 | 10.8 | 24.5 | 20.2 | 6.8 | 3.7 |
| K_vp at 800 MHz, MHz/V | 41.0 | 38.4 | 84.6 | 83.0 | 20.3 | 24.4 |
| ring pushing at 800 MHz, MHz/V | 591 | 579 | 636 | 655 | 530 | 544 |
| split powers m = 5 / 4 / 6, mW | 1.71 / 2.43 / 2.15 | 1.66 / 2.43 / 2.15 | | | | |
| split_least_power, % | 26.1 | 29.4 | | | | |
| osc wall_min / cpu_min | 54.3 / 61.3 | 20.6 / 34.4 | 46.2 / 50.7 | 15.7 / 26.2 | 62.0 / 71.1 | 30.5 / 44.5 |

The IP's load slows the ring by about 1.2 % at 800 MHz and 1.8 % at the range top (tt, the old bench on
dba9e1a against the CI), and the range top's period/50 reads it 0.6 % slower still. fine_span rises at tt, where
the old bench's smallest band came from a next band run at a longer step (doc/failures/osc_span_grid_bias.md);
at ss the smallest is band 0, whose step to band 1 is the fast path's. K_vp and kvp_positive read lower,
by the load and by the grid (see 'Measurement cost').

**At ff the K_vp and fine-2 figures are not trustworthy.** At ff the ring's edges are fast enough that a
25 ps step moves single periods by up to 0.3 % (2483..2500 ps near 400 MHz, 1250..1265 ps near 800 MHz
in the K_vp staircases of the ff run), while K_vp near 400 MHz moves the period by only about 5 ps over
the five vp levels. K_vp there read 3.7 MHz/V at 401 MHz, against 6.8 at the band near 433 MHz in the CI
of e0b2321 (5.6 brought to 400 MHz in the CI of 10aa1de), K_vp / f^2 differed by 1.66 between the two
bands (1.03 in the CI of 10aa1de), and fine2_span read 1.120 against 1.30. The rows (>= 1 MHz/V, >= 1.0
steps) are met, but these ff figures need finer steps. The same K_vp staircase at ff (band 13, a
scratch driver on bench/dco_meas.py's Resident at 84fb509, the ff run's header and cells) gave 3.70 MHz/V
at a 25 ps step, 5.88 at 12.5 ps and 5.73 at 6.25 ps. K_vp at ff needs period/100 at 800 MHz, about
twice its cost, and the fine staircase period/200. Since 5ce6506 the bench takes both at every corner:
in the clean-clone CI of 53558e3 ff gives kvp_min 5.21 MHz/V (K_vp near 400 MHz brought to 400 MHz
4.99), K_vp at 800 MHz 20.55 MHz/V and fine2_span 1.27, and tt 10.87, 42.53 and 1.29.

### Proportional load: gain over corners

The load's gain is its dQ/dvp, which is the flat Cox*A only where its channel has formed. The regular pfet
(W = 10) at vrep = vdd/2 sat near its threshold, so its dQ/dvp followed the temperature and the loop gain
with it (review N1, doc/failures/crossing_loop_gain.md). Since 66dc9d4 the load is pfet_01v8_lvt, W = 2.5,
L = 1, and the pump holds vrep at 7/18 of vdd (its divider's taps 10 | 1 | 1 | 6, cells/cp.sp).
`python3 bench/load_cv.py [DEVICE W]` (schematic, commit 9c582d3) gives the charge y hands over from vdd
to vdd/2 against vp, at the corners and at the crossings the review names:

| dQ/dvp (fF) | tt | ss | ss, -40 C | ff | ff, 1.71 V, 125 C |
|---|---|---|---|---|---|
| regular pfet W = 10 at vdd/2 (the old load) | 30.5 | 41.1 | 8.7 | 21.8 | 43.6 |
| regular pfet W = 10 at 7/18 of vdd | 56.4 | 57.7 | 34.9 | 56.9 | 59.3 |
| LVT pfet W = 2.5 at vdd/2 | 17.8 | 17.2 | 12.4 | 18.5 | 18.1 |
| LVT pfet W = 2.5 at 7/18 of vdd (the load) | 18.8 | 18.1 | 17.8 | 19.2 | 17.5 |

At 7/18 of vdd the LVT load's dQ/dvp spreads 1.10:1 over the five cases, against 5.0:1 for the old load.
The regular pfet at the same vrep still loses 40 % at ss, -40 C, and the LVT pfet at vdd/2 30 %.

The osc bench (`signoff sim signoff/ridpll.toml osc --corner C`, schematic, tt on 66dc9d4, ss and ff on
300ce63, the same cells) and the model bench (tt, ss, ff on 300ce63) with the new load:

| figure | tt | ss | ff |
|---|---|---|---|
| vrep, V | 0.700 | 0.665 | 0.735 |
| f_max, MHz (row >= 800) | 1312.5 | 1010.6 | 1669.9 |
| f_min, MHz (row <= 400) | 149.6 | 113.2 | 192.4 |
| fine_span, coarse steps (row >= 1.5) | 2.374 | 1.751 | 2.355 |
| fine2_span, fine-1 steps (row >= 1.0) | 1.298 | 1.395 | 1.276 |
| kvp_min, MHz/V (row >= 1) | 11.11 | 14.08 | 8.85 |
| K_vp at the point nearest 800 MHz (osc), MHz/V | 43.40 | 63.90 | 30.73 |
| K_vp near 400 MHz (osc), MHz/V | 10.41 | 14.33 | 8.36 |
| K_vp at 800 MHz (model bench's fit), MHz/V | 43.20 | 63.63 | 31.60 |
| supply pushing at 800 MHz, MHz/V | 599.7 | 639.1 | 507.3 |
| split_margin, % (tt only) | 26.8 | | |

K_vp at 800 MHz spreads 2.08:1 from ss to ff (osc), against 4.1:1 with the old load and the 3:1 that
review L4 asks. K_vp / f^2 stays within the bands' 8 %, as before.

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

Each bench measures the ring points it uses, every run, in its own run folder (bench/dco_meas.py). Points
are taken as the levels of a staircase: a single transient in which the code pins (PWL sources with 50 ps
edges into the kit buffers of cells/dco.sp), vp (through 2 kOhm onto the pump's 0.3 pF) and the supply
step from level to level. Each level waits a few periods after its step and then measures its periods,
every crossing interpolated between time points.

- After its start the ring's period falls by about 0.3 % over 30 ns and then by some 0.04 % over the next
  100 ns, as the floating inner nodes of the idle loads and of the mux settle
  (doc/failures/dco_points_start_drift.md). A level after fine loads fall idle, the band changes or the
  supply steps waits 8 periods; a level after a gentle step (vp only, or loads engaged) waits 2.
- The ring fit and the ten-cycle benches run their staircases as separate ngspice runs
  (measure_precise, measure_many), 8 settling and 20 measured periods a level at period/200.
- The osc bench keeps three ngspice processes open for the whole corner (two and a third for the split's
  rings at tt), since the kit's models cost each process about 35 s. A process runs one staircase after
  another (dco_meas.Resident): only the PWL sources change between transients (ngspice's alter), and
  each transient starts from its own operating point (about 6 s).

### The osc bench on resident ngspice processes

The bench plans each round of staircases from the levels of the one before. Which grid each figure uses,
and why:

| round | levels | grid, periods | figures |
|---|---|---|---|
| skeleton | bands 11, 5 and 1 at their fast end, band 1 at its slow end, the band falling (doc/failures/osc_skeleton_second_edge.md) | period/25 of band 1, 2 + 2 | none: the bands that may serve and the other levels' guesses |
| range ends | code 0; coarse 31 with every fine load engaged | own period/50, 8 + 2; own period/100, 4 + 2 | fmax (reads slow, the safe side); fmin (reads slow, the unsafe side of a row at 400 MHz, met 2.7 times over) |
| spans | every band that may serve, both fine ends, and the next band's fast end, in one staircase: fast ends rising, slow ends falling, so the loads engage once | one step for every level, period/50 of the fastest, 30 ns warm-up, then 2 + 2 | fine_span, the coarse step, the bands that serve, the 800 MHz point's code |
| K_vp, pushing | at the 800 MHz point and at fine-1 31, fine-2 3 of the band whose fine mid lies nearest 400 MHz: vrep (30 ns warm-up, no figure), the five offsets in balanced() order; at 800 MHz then vrep and vdd + 20 mV | one step for both, period/50 at 800 MHz; 2 + 20 a level, 2 + 10 and 8 + 10 for the pushing pair | K_vp (kvp_positive), pushing |
| fine | at the 800 MHz band: fine-1 at a8 - 16 (30 ns warm-up), a8, and a8 with fine-2 full | period/100, 2 + 4 | fine2_span, the fine-1 and fine-2 steps, f and current at fine-2 3 (between the last two levels: the seven fine-2 loads are equal) |
| split (tt) | each ring: four bands about the guess, falling | own period/50, 8 (then 2) + 4 | energy a cycle at the band nearest 800 MHz |

A level whose measured periods lie more than 2 % apart, or which runs more than a third away from its
guess, runs again in a staircase of its own, as does one that gives too few periods.

Each choice was compared with the old method on the same corner and machine. The old bench is that of
dba9e1a (8 settling and 20 measured periods a level, period/200 at the 800 MHz point, the range top and
the 400 MHz K_vp band, each span point in its own ngspice run at its own period/50); its run at tt took
its place beside the new ones on this machine (`signoff sim signoff/ridpll.toml osc --corner tt`,
schematic, the IP's load on osc, load average 6 to 10). Scratch comparisons ran single staircases with a
driver calling bench/dco_meas.py's Resident, at tt, on the working tree that became 77890e2.

| choice | old | new | other |
|---|---|---|---|
| spans at one time step: bands 8 and 9, coarse steps | 2.328 and 1.960 (own period/50, 20 periods) | 2.484 and 2.495 (22 ps, 2 periods) | 2.500 and 2.486 (22 ps, 20 periods); 2.530 and 2.521 (11 ps); 2.537 and 2.535 (5.5 ps, the reference) |
| fine staircase: fine-1 step, fine-2 span, ratio (band 1, fine-1 43) | 6.02 ps, 7.72 ps, 1.282 | 6.023 ps, 7.756 ps, 1.288 (period/100, 30 ns, 2 + 4) | 6.015, 7.750, 1.288 (period/200, 30 ns, 2 + 2); 5.961, 7.449, 1.250 (period/200, no warm-up, 2 + 2); 5.972, 7.560, 1.266 (period/200, no warm-up, 2 + 20); 6.038, 7.524, 1.246 (period/100, 30 ns, 2 + 2) |
| K_vp at the band nearest 400 MHz, MHz/V | 11.38 at 407.7 MHz (period/200) | 10.83 at 402.8 MHz (period/100, the step of period/50 at 800 MHz) | 14.79 at 390.2 MHz (own period/50, doc/failures/osc_kvp400_grid.md) |

The fine staircase's ratio moves by several percent between staircases that differ only in their
levels' order and counts (1.288 with a level at fine-2 3 between fine-2 0 and 7, 1.344 in the bench's run
without it), more than between the grids; we take about 4 % as its uncertainty. The row (>= 1.0) is met
either way.

The whole bench at tt, old (dba9e1a) and new (77890e2), one after the other on this machine:

| figure | old | new |
|---|---|---|
| range_bottom, f_min, MHz | 148.9 (own period/50, 8 + 20) | 148.3 (own period/100, 4 + 2) |
| range_top, f_max, MHz | 1264.2 (period/200) | 1256.9 (own period/50) |
| fine_span, coarse steps (bands that serve) | 1.960 (1..9) | 2.367 (1..10) |
| fine2_span, fine-1 steps | 1.282 | 1.344 |
| kvp_min, MHz/V | 11.38 | 10.83 |
| K_vp at the 800 MHz point, MHz/V (brought to 800 MHz) | 39.43 at 801.7 MHz (39.26) | 37.99 at 796.2 MHz (38.35) |
| point nearest 800 MHz: band, fine-1 -> MHz | 1, 43 -> 802.48 | 1, 43 -> 801.15 |
| coarse / fine-1 / fine-2 step there, MHz | 105.68 / 3.877 / 0.710 | 104.06 / 3.860 / 0.741 |
| supply pushing at 800 MHz, MHz/V | 563.3 | 578.6 |
| DCO power at 800 MHz, mW | 1.795 | 1.797 |
| split powers m = 5 / 4 / 6, mW; split_margin | 1.656 / 2.418 / 2.136; 29.0 % | 1.662 / 2.434 / 2.150; 29.4 % |
| ngspice runs, vrep's operating point included | 48 | 6 (resident processes) |
| wall_min / cpu_min | 52.0 / 113.0 | 20.6 / 34.4 |

- fine_span rises by a fifth: the old figure came from band 9, whose next band's fast end ran at a step
  9 % longer than band 9's own (doc/failures/osc_span_grid_bias.md). At one step every band reads
  2.37..2.51, about 2 % below the 5.5 ps reference. Band 10 now serves: its fast end runs at 412 MHz
  (415 MHz at 5.5 ps), where its own period/50 read 387 MHz.
- K_vp reads 2.5 % lower at both bands. At 800 MHz the costfacts' comparison of period/50 against
  period/200, both in balanced order, gave 1.3 % lower; the rest is within what the drift and the 2 kOhm
  vp source left open before (doc/failures/dco_points_start_drift.md).
- The pushing now compares vrep and vdd + 20 mV at the same code, one level after the other. The old
  ring fit put its supply level after two fine-1 loads had fallen idle, whose drift slowed it; the
  scratch fine staircases, whose supply level followed four fine-2 loads falling idle, read 621..634.
- The new run added band 0 to the span staircases by a rule that always held (1.8 CPU-minutes); 60ef2a0
  mends the rule. Its CPU minutes by round: skeleton 1.1, range ends 1.4, spans 8.9 (and band 0 1.8), K_vp
  at 800 MHz with the pushing 6.2, K_vp near 400 MHz 8.7, fine 2.6, split rings 3.7.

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


### Cheaper osc points: what held and what did not

We tried to halve the bench's CPU at each corner against 4a20068, measured side by side on this
machine. The bench now prints each part's CPU (`# cost: PART X CPU-min`), keeps two sweep sessions at
most (no round has more than two long staircases, so a third ngspice process only expanded the kit's models
for the range ends) and no longer prints the slowest and fastest K_vp band figures, which repeated
kvp_min and kvp_max. Its points and steps are those of 4a20068, because the cheaper ones below did not
hold at ff (failure note 'osc: the bench's CPU was not halved').

A scratch driver on bench/dco_meas.py's Resident ran the tt span staircase (bands 1 to 10, the tt run's
header and cells of 4a20068, schematic) at other steps:

| span step | smallest fine_span, coarse steps | largest error of a band against period/100 | CPU |
|---|---|---|---|
| period/100 (9.5 ps, the reference) | 2.399 | | 563 s |
| period/50 (19.0 ps, the bench, run of 4a20068) | 2.351 | -2.0 % | 342 s |
| period/35 (27.2 ps) | 2.363 | -5.7 % | 206 s |
| period/25 (38.1 ps) | 2.209 | -12.7 % | 205 s |

A longer step saves less than its length, as each time point takes more iterations, and its errors
scatter from band to band, so the smallest band's figure could read up to 6 % low at period/35.

The K_vp staircase near 400 MHz at tt (band 9, fine-1 31, fine-2 3, 12.5 ps, the same scratch
driver) at other period counts, against the 20 periods of the run of 4a20068:

| periods a level | 20 | 10 | 6 | 4 | 2 |
|---|---|---|---|---|---|
| K_vp, MHz/V | 11.057 | 10.901 | 11.081 | 11.039 | 11.229 |
| against 20 periods | | -1.4 % | +0.2 % | -0.2 % | +1.6 % |

At ff four periods were not enough (failure note 'osc: four periods a K_vp level read K_vp 8 to 15 %
off at ff').

The osc bench at ff, `OSC_WORKERS=1 signoff sim signoff/ridpll.toml osc --corner ff`, schematic, the
runs of 4a20068 and 5374c39 side by side on this machine, that of 03a94a4 after them. 5374c39 puts the
fine levels ahead of K_vp and the pushing at the 800 MHz point in one staircase at 12.5 ps (K_vp and
the pushing there with fine-2 at 7), with 4 periods a K_vp level; 03a94a4 takes 10 periods a K_vp and
fine level.

| figure | 4a20068 | 5374c39 | 03a94a4 |
|---|---|---|---|
| fmin, fmax, MHz | 192.5, 1670.2 | the same | the same |
| fine_span, coarse steps | 2.372 | the same | the same |
| fine2_span, fine-1 steps | 1.264 | 1.207 | 1.075 |
| kvp_min (band 13 near 400 MHz), MHz/V | 8.85 | 8.15 | 8.58 |
| K_vp at 800 MHz (band 3), MHz/V | 30.71 | 35.39 | 32.67 |
| fine-1 / fine-2 step at 800 MHz, MHz | 3.186 / 0.575 | 3.174 / 0.547 | 3.181 / 0.489 |
| supply pushing at 800 MHz, MHz/V | 508 | 538 | 537 |
| cpu_min | 26.7 | 16.6 | 17.1 |

The fine-2 span falls as the fine levels get more periods at 12.5 ps, so the step, not the count,
reads it low at ff: the fine levels need period/200 there, as the comment on FINE says. K_vp and the
pushing at 800 MHz also moved by 6 % at 10 periods.


## Not met or open

- **K_vp spread over corners** is 2.08:1 from ss to ff at 800 MHz since the LVT load (see 'Proportional
  load'), within the 3:1 of review L4; the crossings' loop gain is not measured yet on this load.
- **K_vp near 400 MHz at ff** reads 5.21 MHz/V at the 12.5 ps step the bench has taken since 5ce6506
  (clean-clone CI of 53558e3), against 6.8 in the CI of e0b2321 on the older load and method; a 25 ps
  step had read it 3.70 (see the range section).
- **K_vp at every serving band** is measured only by `make osc-bands`, not run yet; CI measures the bands
  nearest 400 and 800 MHz.
- **alpha = 1.0, not <= 0.75** (see 'First risk'); the range rows are met with it.
- **Coarse cells at Lmin**, not 2*Lmin (flicker): speed does not allow it with this alpha.
- **Bench time.** The osc bench took 46.0 / 39.3 / 56.0 CPU-minutes at tt / ss / ff (51.6 / 46.9 /
  79.7 wall minutes, its ngspice processes at nice 10 beside the other benches) in the clean-clone CI of
  53558e3, with K_vp at 12.5 ps and the fine staircase at period/200; 34.4 / 26.2 / 44.5 on 77890e2
  with the coarser steps. We aimed at about 20 at tt and 15 at ss and ff; the CI of e0b2321 took
  61 / 51 / 71. The two K_vp staircases, 20 periods a level at the
  step of period/50 at 800 MHz, cost 15 CPU-minutes a corner by themselves, and the span staircase 6 to 9
  ('Measurement cost'). K_vp keeps its 20 periods (review L3), a coarser step near 400 MHz read it
  30 % high, and a coarser step for the spans reads fine_span lower still (2 % at period/50 already).
- **Drift.** The fine half-span covers half a coarse step plus about 67 MHz of drift, against 114 MHz
  (supply) + 56 MHz (temperature) at tt (see the drift section).

