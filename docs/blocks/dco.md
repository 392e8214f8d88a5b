# DCO: dco_line, dco_mux, dco_fine (parent cells/dco.sp)

Coarse/fine delay-line ring of ridpll. Every figure below is from the **schematic** (kit devices with junction
areas and perimeters, an estimated wire load on every internal net, codes entering through kit cells, osc
loaded by two kit buf_2 inputs and 2 fF, vp held at 0.9 V through 45 kOhm with 2 pF) and names the run that
made it. Corners are the specification's: tt 1.8 V 27 C; ss 1.71 V 125 C; ff 1.89 V -40 C.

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
inverter per load (63 fewer devices pairs). Unit cells used by the split bench: `dco_en`, `dco_tap`
(dco_line.sp), `dco_lvl0`, `dco_lvl`, `dco_dec5` (dco_mux.sp), `dco_drv`, `dco_f1`, `dco_f2` (dco_fine.sp).

## Circuit

Ring: enable NAND (osc, en) -> t0 -> forward line of 32 inverters (16 cells of two inverters, tapped after
each inverter) -> caterpillar NAND2 mux -> y -> D1 -> n1 -> D2 -> osc -> enable NAND.

*Coarse line and mux.* Level k of dco_mux: T(k) = NAND(t(k), a(k)) turns the edge into the return chain and
R(k) = NAND(r(k+1), T(k)) carries it back to y = R(0); a(k) = (code == k) comes from a static one-hot
decoder. The return chain above the turn is static; its far input is sel0, which makes r(c+1) = 1 for odd and
even codes alike. Tap c passes c forward inverters, T and c+1 returns: 2c+2 inversions from t0, even for every
code, and t0 reaches y through two gates (the review's fast path). One coarse step is one forward inverter and
one return NAND. A tree with t0 two gates from the output cannot have steps below one 2:1 level (see
docs/failures/dco_coarse_step.md), and two-inverter taps with a two-NAND level were four gate delays a step.
Coarse cells are Lmin, not 2*Lmin: speed does not allow it here, because the step sets the fine span, whose
idle delay the shortest loop carries (alpha below); 2*Lmin cost about 40 ps a step at ss.

*Fine stage.* 63 fine-1 NOR2 loads alternate between n1 and osc (thermometer); 7 fine-2 inverter loads with
their rails on the bit and its complement sit on osc (thermometer). The pfet proportional load is a 2x2 um MIM
capacitor from y to a node z and a 6 um pfet (gate vp) from z to vdd: the pfet is a resistance that grows with
vp, the capacitor then follows y and loads it less, so the ring speeds up as vp rises. It sits on y, where R0
gives fast edges; on n1 the edges are too slow beside its RC (docs/failures/dco_pfet_switch.md).

## First risk (review R1): alpha and the shortest loop at ss

FILL_ALPHA

## The split

FILL_SPLIT

## Range, fine spans, steps and K_vp by corner

Runs: `signoff sim signoff/ridpll.toml osc --corner ss|tt|ff` (bench/osc.py, the cells as committed),
schematic. Figures are the bench's printout; steps near 800 MHz are at the point nearest 800 MHz (coarse
code, fine-1 count, fine-2 = 3), f1 = fine-1 loads engaged.

| figure | ss | tt | ff |
|---|---|---|---|
| f_max (code 0, fine idle), MHz | 1010.7 | 1322.9 | FF_FMAX |
| f_min (code 31, all fine engaged), MHz | 119.2 | 156.4 | FF_FMIN |
| band 0 at fine mid (f1 31, f2 3), MHz | 825.5 | 1076.6 | FF_MID |
| bands that serve 400..800 MHz | 0..6 | 1..9 | FF_BANDS |
| fine span, smallest over those bands, in coarse steps (row >= 1.5) | 1.56 | 1.66 | FF_SPAN |
| fine-2 span in fine-1 steps (row >= 1.0) | 1.35 | 1.38 | FF_F2 |
| point nearest 800 MHz: coarse, f1, f2 -> MHz | 0, 35, 3 -> 806.0 | 2, 20, 3 -> 802.8 | FF_P800 |
| supply current there, mA | 0.924 | 0.886 | FF_I800 |
| coarse step there, MHz | 176.8 | 101.4 | FF_CSTEP |
| fine-1 step there, MHz | 4.68 | 3.81 | FF_F1STEP |
| fine-2 step there, MHz | 0.90 | 0.75 | FF_F2STEP |
| K_vp at that point (vp = 0.9 -+ 0.05 V), MHz/V | 93.1 | 64.3 | FF_KVP8 |
| K_vp at the point nearest 400 MHz, MHz/V | 34.3 | -14.7 | FF_KVP4 |

The fine span is measured at the first, middle and last candidate band and the smallest is used for every
band (it moved by 23% (ss) and 10% (tt) between those bands, the largest at band 0); the step is each band's
own. Power of the DCO at 800 MHz, tt: 1.59 mW (cells/dco.sp with its code buffers, energy a cycle x 800 MHz,
tt run above).

## Supply and temperature drift at a fixed code

FILL_DRIFT

## Plots

`docs/plots/dco_tuning.png` (schematic; `python3 bench/osc.py --plot ss tt ff`, headers from $HDR_DIR): the
frequency of each coarse band at both fine ends, at each corner, over the 400..800 MHz window.

## Not met or open

- **K_vp at the low end.** The RC-coupled pfet load gives K_vp = 93 (ss) and 64 (tt) MHz/V at 800 MHz,
  but at the point nearest 400 MHz it is 34 MHz/V at ss and **-14.7 MHz/V at tt** (wrong sign): the load's
  gain against vp is not monotonic over the bands, and the proportional path would push the wrong way at
  N = 16 at tt. Not fixed. What to try: size the pfet so that its RC stays below y's edge time at every
  code (a larger W with a smaller capacitor), or move vrep; the loop model must use the measured K_vp per
  band and corner, not K ~ f^2.
- **Fine span designed 2 coarse steps: not reached.** Smallest over the serving bands 1.56 (ss), 1.66 (tt)
  (row 1.5, met). Band 0's step is the largest (its level uses the larger fast-path gates).
- **7 T_D3 >= 1.5 T_D2 designed: not reached.** 1.35 (ss), 1.38 (tt) fine-1 steps (row 1.0, met).
- **alpha = 1.4, not <= 0.75** (see above and docs/failures/dco_alpha.md); the range rows are met with it.
- **Coarse cells at Lmin**, not 2*Lmin (flicker): speed does not allow it with this alpha.
- **Bench time.** The osc bench took 7.8 min (ss), 10.8 min (tt, with the three split rings) and about
  FF_TIME min (ff) of wall time with two ngspice workers on a loaded machine; long coarse codes cost the most
  (about 11 Newton iterations a time point at code 31). One core would be about twice that: more than the
  10 minutes asked, within the bench's 25 minutes except perhaps at ff.
- The fine span is measured at three bands, not at every band (see the range section).

