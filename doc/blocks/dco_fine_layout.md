# dco_fine: the drawn fine stage

dco_fine is drawn by one Magic Tcl script, `layout/dco_fine.tcl`, from the kit's device generators
(`magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8`, `pfet_01v8`, `pfet_01v8_lvt`) with plain
drawing commands for the wiring. `make layout` writes `build/layout/dco_fine.gds`; `make plot-layout`
draws `doc/plots/dco_fine_layout.png` with `layout/plot.py` (KLayout's Python module). The block was
judged alone by a configuration of its own, `signoff/dco_fine.toml` at commit 548bb52: DRC (the kit's
KLayout deck and Magic's full rules), LVS against `cells/dco_fine.sp` without its wire-load
estimates, capacitance extraction and the row fine2_span_drawn on the extracted netlist, with the fine
bench (`bench/fine.py`), and a layout fault. That configuration, the fault and the schematic without
estimates are withheld from the tree for now (see "Not done here"); `make layout` still draws the block
in every build.

![dco_fine layout](../plots/dco_fine_layout.png)

## Floorplan

| region | what it holds | why |
|---|---|---|
| middle rail | vss on metal 1 over a p-tap the length of the block | shared by both rows |
| upper row (upright) | fine-1 loads 0, 2, .. 62 on n1, 16 left and 16 right of D1 | the driver in the middle halves the farthest wire |
| lower row (mirrored) | fine-1 loads 1, 3, .. 61 on osc, 16 left and 15 right of D2 | load 2j+1 sits under load 2j, alternating as in the schematic |
| centre of the lower row | D2 with the seven fine-2 loads, four left and three right | the fine-2 loads sit on osc beside its driver |
| centre of the upper row | D1 over D2, and the proportional load beside D1 | n1 reaches D2's gate by one short wire |
| outer rails | vdd on metal 1 over an n-tap in each row's well, joined on metal 2 at both ends | taps along every row |
| edge | p-tap guard ring on vss | keeps its neighbours' substrate noise out |

Every fine-1 load is one cell drawn once (NOR2: pB and pA share their middle diffusion, nA and nB
their drain), so each sees the same stub onto its row's metal-3 trunk, which runs between the pfets and
the vdd rail. The bits leave on metal 2 straight to the block's edge, even ones at the top and odd ones
at the bottom, where their pins are. The drivers are fingers of 0.5 um nfets and 1 um pfets (D1 four,
D2 six) sharing their diffusion contacts. The proportional load (pfet_01v8_lvt, two fingers of
W = 1.25, L = 1) sits in the upper row's well on y, its gate vp brought straight down from the top
edge; no n1 or osc wire passes over it or beside vp, since the n1 trunk's right half passes below it
at the nfets' height on its way to D1's drain. Pins: f1 even, y and vp at the top; f1 odd and f2 at
the bottom; osc at the right end of its trunk; vdd and vss on their rails.

## Figures

Runs, both on commit 548bb52:

- **extracted**: `signoff run signoff/dco_fine.toml -j 3`, which ended SIGNOFF PASS (lock, DRC, LVS
  285 devices and 75 ports, extraction, the row at tt, ss and ff, and the fault caught).
- **schematic**: `signoff sim signoff/dco_fine.toml fine --corner tt,ss,ff --schematic -j 3`, the same
  bench on `cells/dco_fine.sp` (junction areas, no wire loads).

| figure | value |
|---|---|
| area (dco_fine.area_um2) | 867.13 um2, 81.8 x 10.6 um |
| wiring capacitance (dco_fine.wiring_fF) | 228.2 fF |
| devices | 285 (LVS match, parallel fingers merged) |

The wiring capacitance by net, summed from the extracted netlist of that run (each coupling counted at
both of its nets), against the estimates that `cells/dco_fine.sp` carried before it was drawn:

| net | extracted | former estimate |
|---|---|---|
| n1 | 34.1 fF | 2 fF |
| osc | 37.5 fF | 2 fF |
| y / vp | 2.4 / 1.4 fF | none in dco_fine |
| each fine-1 load's o / x | 0.47 / 0.23 fF | 0.3 / 0.2 fF |
| each fine-2 load's o / eb | 0.45 / 0.42 fF | 0.2 / 0.3 fF |
| the 63 fine-1 bits / 7 fine-2 bits | 61.2 / 9.6 fF | none |

The fine bench drives y at 400 MHz through a kit buffer (buf_2) and loads osc as in the ring; each step
is a change of the rise plus fall delay from y to osc, the block's share of the ring's period:

| figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| fine-1 step, osc load f1_31 (ps) | 4.45 | 3.92 | 5.17 | 4.45 | 4.03 | 3.15 |
| fine-1 step, n1 load f1_32 (ps) | 8.68 | 7.98 | 10.77 | 10.05 | 7.32 | 6.30 |
| fine-2 span, codes 0 to 7 (ps) | 7.01 | 6.59 | 8.25 | 7.60 | 6.46 | 6.67 |
| **fine2_span_fine1_steps** (row >= 1.0) | **1.068** | 1.107 | **1.036** | 1.048 | **1.138** | 1.411 |
| fine-2 span over the larger step | 0.808 | 0.825 | 0.766 | 0.756 | 0.882 | 1.059 |
| delay y to osc, rise / fall (ps) | 449 / 453 | 308 / 317 | 595 / 576 | 398 / 394 | 367 / 379 | 252 / 258 |
| bench cpu_min | 2.55 | 2.17 | 2.26 | 2.17 | 2.47 | 2.18 |

The row's unit is the mean of the two fine-1 steps at the middle of the range (codes 31 to 32 and
32 to 33), as the osc bench's figure of the same name takes the mean over 16 loads: the loads
alternate between n1 and osc, and an n1 load slows the block about twice as much as an osc load
(D1 is the weaker of the two drivers). Against the larger step alone the
fine-2 span falls short at every corner, extracted or not; that is the open fine2-span-odd-load on
signoff/pending, now seen on the drawn block too.

The extracted block is 44 % slower than its schematic at tt, 48 % at ss and 46 % at ff (rise plus
fall). n1 and osc carry 34 and 38 fF of wiring where the schematic had assumed 2 fF each: the trunks
run the length of each row, and every load adds its stub and the bit line that passes beside it. The
drivers' 0.5 um nfet fingers also drive about 10 % less than the schematic's single 2 um device (a
scratch operating point at tt). The ring built on the extracted block will run slower by its share.

## Fault

`tests/faults/layout_driver_source_open.patch` starts the drivers' loop over contact columns at its
second column, a slip that leaves the first finger of D1 and of D2 without its source. DRC still passes;
lvs fails (144 nfets and pfets in the layout against 142, 220 nets against 216), in the signed-off run
above.

## Not done here

The drawn block is not in the loop, and its own configuration is out of CI until it is. LVS needs
`cells/dco_fine.sp` without its ideal wire-load capacitors, and the loop's benches, which simulate that
schematic until signoff/ridpll.toml gives dco_fine its layout key, would then run a ring lighter than
the one the corner fits and the trim table came from. Giving the key instead puts a fine stage 44..48 %
slower into every ring. At ss the fine bench's delay through the block grows by about 190 ps a pass,
against a half period of 497 ps at the ring's fastest code there (1006 MHz at coarse 0 on the
schematic, the crossings' quick points on commit 5689576), so the range at 800 MHz is at risk. The
drivers and the trunks must first be sized for the drawn wiring, and the osc bench, the corner fits and
the trim table rerun on the extracted block. Until then `cells/dco_fine.sp` keeps its estimates
(2 fF on n1 and on osc, against 34 and 38 fF drawn), and layout-dco_fine and fault-layout stand on
signoff/pending.
