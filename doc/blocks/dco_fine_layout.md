# dco_fine: the drawn fine stage

dco_fine is drawn by one Magic Tcl script, `layout/dco_fine.tcl`, from the kit's device generators
(`magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8`, `pfet_01v8`, `pfet_01v8_lvt`) with plain
drawing commands for the wiring. `make layout` writes `build/layout/dco_fine.gds` in every build;
`make plot-layout` draws `doc/plots/dco_fine_layout.png` with `layout/plot.py` (KLayout's Python
module). The block is judged alone by `signoff/dco_fine.toml` (DRC in the kit's KLayout deck and
Magic's full rules, LVS against `cells/dco_fine.sp`, capacitance extraction, the row fine2_span_drawn
at tt, ss and ff with the fine bench `bench/fine.py`, and a layout fault), which CI runs. In
`signoff/ridpll.toml` dco_fine has its layout key: every bench that holds it (osc, model, loop, buf)
simulates the extracted netlist, capacitance only. `cells/dco_fine.sp` carries no wire-load estimate.

![dco_fine layout](../plots/dco_fine_layout.png)

## Floorplan

| region | what it holds | why |
|---|---|---|
| left block | n1's 32 fine-1 loads (0, 2, .. 62), 16 columns of two | one trunk serves both rows |
| right block | osc's 31 fine-1 loads (1, 3, .. 61) and the 7 fine-2 loads next to D2 | the same, for osc |
| rows | the lower row upright (vss at y = 0), the upper row mirrored above the shared vdd rail (vss at y = 8) | the two a contacts of a column face each other under the vdd rail |
| stub | one li bridge under the vdd rail joining a column's two a contacts, one via onto the trunk | one stub for two loads |
| trunks | metal 2 at y = 3.43, along each block: n1 from its block to D1's drains and down to D2's gate; osc from D2's drains along its block | half the length of a row of 32 |
| bits | the lower row's down to the bottom edge, the upper row's up to the top edge, on metal 2 | no bit line runs beside a stub or crosses a trunk |
| drivers | D1 (six fingers) and D2 (six) between the blocks, gate contacts on their left | n1 ends at D2's gate before osc begins at D2's drains |
| proportional load | above D1 and D2 in the upper row's well; y on metal 3 from D1's gate straight up to its pin, vp from its gate contact straight up | no n1 or osc wire passes over it or beside vp |
| rails and taps | vss over p-taps at y = 0 and 8, vdd over an n-tap at y = 4; the vdd rail's li and contacts stop 0.17 um short of each bridge | taps along every row |
| edge | p-tap guard ring on vss, joined to both vss rails | keeps its neighbours' substrate noise out |

Every fine-1 load is one cell drawn once (pB and pA share their middle diffusion x, nB and nA their
source on vss; nB's drain is x, joined on metal 1 to the pfets' middle contact, and nA's drain is o),
so each sees the same stub. The drivers are fingers of 0.5 um nfets and 1 um pfets sharing
their diffusion contacts (netgen merges them: D1 3 / 6 um, D2 3 / 6 um). The proportional load is
pfet_01v8_lvt, four fingers of W = 1.0, L = 1 (W = 4: with R0 at 4 um, W = 2.5 gave half the K_vp it
gave with R0 at 2 um, too little for the pump's codes at ff, N = 16). Pins: the even fine-1 bits of the lower row and f2_0,
2, 4, 6 at the bottom; the upper row's bits, f2_1, 3, 5, y and vp at the top; osc at the right end of
its trunk; vdd and vss on their rails.

Sizes: D1 six fingers and D2 six, and R0 (the mux's NAND2 that drives y) at 4 um, were chosen on the
extracted block in the ring at ss against the variants in the failure note 'dco_fine drawn: the ring
at ss lost its top band to the fine stage's wiring'; the fine-1 load keeps its sizes (a longer pA was
slower at the same step). Its nB drains x rather than o (commit 96da563): idle, x sits at vss and pA
forms no channel, so the idle load is lighter and a change of code leaves no charge on x to settle
over hundreds of ns.

## Figures

Run: `signoff run signoff/dco_fine.toml` on commit 96da563, which ended SIGNOFF PASS (lock, DRC, LVS,
extraction, the row at tt, ss and ff, and the fault caught). Figures from the **extracted** block.

| figure | value |
|---|---|
| area (dco_fine.area_um2) | 850.23 um2 (845.56 at 848a996, 867.13 at 548bb52) |
| wiring capacitance (dco_fine.wiring_fF) | 202.7 fF (182.8 at 848a996, 228.2 at 548bb52) |

The wiring capacitance by net, summed from the extracted netlist of that run (each coupling counted
at both of its nets), against the layouts of 848a996 and 548bb52:

| net | 96da563 | 848a996 | 548bb52 | 96da563: of which to vdd / vss |
|---|---|---|---|---|
| n1 | 25.37 fF | 24.96 fF | 34.1 fF | 11.72 / 5.38 fF |
| osc | 28.98 fF | 28.74 fF | 37.5 fF | 14.08 / 5.72 fF |
| y / vp | 3.73 / 2.10 fF | 3.53 / 2.10 fF | 2.4 / 1.4 fF | |
| each fine-1 load's o / x (mean) | 0.41 / 0.69 fF | 0.47 / 0.22 fF | 0.47 / 0.23 fF | |
| each fine-2 load's o / eb (mean) | 0.45 / 0.42 fF | 0.45 / 0.43 fF | 0.45 / 0.42 fF | |
| the 63 fine-1 bits / 7 fine-2 bits | 54.5 / 9.0 fF | 49.8 / 9.0 fF | 61.2 / 9.6 fF | |

Most of the 20 fF added since 848a996 is x's metal-1 path from nB's drain to the pfets (0.47 fF more
a load) and the bits beside it; x is a supply-held node in both states, so none of it loads the
ring. Of n1's 25 fF, the metal-2 trunk over the n-well is about 3.2 fF and the rest is about 0.27 fF
to vdd and 0.16 fF to vss a load: the poly that joins nA's gate to pA's, its end caps and the contact
pad, and the li bridge. The review's aim of 14..20 fF a node was not reached (see the failure note).

The fine bench drives y at 400 MHz through a kit buffer (buf_2) and loads osc as in the ring; each step
is a change of the rise plus fall delay from y to osc, the block's share of the ring's period:

| figure (extracted, 96da563) | tt | ss | ff |
|---|---|---|---|
| fine-1 step, osc load f1_31 (ps) | 4.00 | 4.94 | 4.00 |
| fine-1 step, n1 load f1_32 (ps) | 6.09 | 8.08 | 5.06 |
| fine-2 span, codes 0 to 7 (ps) | 6.67 | 7.59 | 5.94 |
| **fine2_span_fine1_steps** (row >= 1.0) | **1.322** | **1.165** | **1.310** |
| fine-2 span over the larger step | 1.095 | 0.939 | 1.173 |
| delay y to osc, rise / fall (ps) | 371 / 333 | 490 / 431 | 307 / 274 |
| bench cpu_min | 2.90 | 2.93 | 3.23 |

(848a996, nB on o and D1 five fingers: fine2_span_fine1_steps 1.165 / 1.132 / 1.217, over the larger
step 0.930 / 0.865 / 1.023.) An n1 load slows the block about 1.3..1.6 times as much as an osc load:
it also slows D2's input edge. The loads' steps are equal only with D1 / D2 near 8 / 6, where the mean
step is too small for the fine span (the failure note); in this bench the fine-2 span still falls
short of the larger step at ss (fine2-span-odd-load on signoff/pending). The ring's own figures on
the extracted block are in the DCO datasheet.

## Fault

`tests/faults/layout_driver_source_open.patch` starts the drivers' loop over contact columns at its
second column, a slip that leaves the first finger of D1 and of D2 without its source. DRC still
passes; lvs fails, in the signed-off run above.
