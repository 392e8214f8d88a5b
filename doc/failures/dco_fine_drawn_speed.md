# dco_fine drawn: the ring at ss lost its top band to the fine stage's wiring

**Seen.** With the block drawn at 548bb52 (two rows of 32 loads, each load's stub onto a metal-3
trunk the length of its row, bits on metal 2 beside the stubs) the extraction put 34.1 fF on n1 and
37.5 fF on osc, where the schematic had assumed 2 fF each, and the ring at ss ran at 738.1 MHz at
coarse 0, fine 0 (design review, P1; 1010.6 MHz on the schematic). The drivers' 0.5 um nfet fingers
also drive about 10 % less than the schematic's single device.

**Cause.** Three things added up: every load had its own stack of contact, via and pads up to metal 3;
each bit line ran the height of its row beside the stub; the trunks ran the whole length of 32 loads.
About 0.27 fF of each load's remaining wiring to vdd is its own poly (the gate that joins nA to pA,
its end caps and the contact pad, inside the n-well), which the cell cannot lose.

**Fix.** Floorplan and sizes, in `layout/dco_fine.tcl` and `cells/dco_fine.sp`:

- Each ring node has a block of its own, two rows mirrored about one vdd rail; the two loads of a
  column join their a contacts by one li bridge under the rail and reach the node's metal-2 trunk by
  one via. The trunk is half as long. The bits leave away from the trunk (the lower row's at the
  bottom edge, the upper row's at the top). n1 24.97 fF, osc 28.74 fF (from 34.1 and 37.5).
- The drivers were sized on the extracted block in the ring, and R0, the mux's last NAND2 that drives
  y, was widened from 2 to 4 um (cells/dco_mux.sp).
- R0 at 4 um halved the delay that the proportional load's charge costs, so K_vp at 800 MHz fell
  from 43 / 64 / 30 to 23.6 / 34.2 / 17.7 MHz/V at tt / ss / ff (osc bench on f66b8bc, extracted),
  and the pump's 63 codes no longer kept the bandwidth at ff, N = 16 (0.92 MHz,
  model/trim_table.py). The proportional load went from W = 2.5 to 4 (848a996).

Variants compared (each drawn from this script with the sizes shown, extracted by
`signoff extract`, and simulated in a ring deck of the osc bench's own points,
`dco_meas.measure_precise`: vp at vrep, osc loaded as in the IP, 20 periods at period/200; ss, 1.71 V,
125 C; working-tree runs, not committed; whether these ran with signoff's ngspice start-up file was
not recorded, see doc/failures/scratch_runs_without_start_file.md). fmax is coarse 0, fine 0; the mean step is the fine-1 span
over 63; the n1 and osc steps are fine-1 30 to 31 and 31 to 32; the span is the fine-1 span over the
step from coarse 0 to 1.

| D1 / D2 fingers | pA L (um) | R0 (um) | fmax (MHz) | mean step (ps) | n1 / osc step (ps) | span |
|---|---|---|---|---|---|---|
| 4 / 6 (548bb52's layout) | 0.5 | 2 | 738.1 | 7.67 | 9.47 / 6.32 | 1.79 |
| 4 / 6 | 0.5 | 2 | 777.9 | 7.70 | 9.54 / 5.92 | 1.84 |
| 5 / 6 | 0.5 | 2 | 821.4 | 6.77 | 7.92 / 5.63 | 1.61 |
| 6 / 6 | 0.5 | 2 | 853.6 | 6.11 | 6.83 / 5.48 | 1.49 |
| 8 / 6 | 0.5 | 2 | 891.0 | 5.26 | 5.26 / 5.34 | 1.27 |
| 8 / 6 | 0.8 | 2 | 804.8 | 6.34 | 6.09 / 6.63 | 1.54 |
| 10 / 8 | 1.0 | 2 | 829.9 | 5.62 | 4.85 / 4.52 | 1.37 |
| 12 / 10 | 1.3 | 2 | 817.2 | 5.41 | 4.52 / 4.13 | 1.32 |
| 6 / 6 | 0.5 | 3 | 886.8 | 5.97 | 6.67 / 4.97 | 1.44 |
| 6 / 5 | 0.5 | 4 | 860.8 | 6.24 | 6.99 / 5.00 | 1.51 |
| 7 / 5 | 0.5 | 4 | 886.5 | 5.68 | 5.99 / 4.74 | 1.37 |
| **5 / 6** | **0.5** | **4** | **856.0** | **6.62** | **7.80 / 5.34** | **1.59** |
| 5 / 6, T0 3 um | 0.5 | 4 | 877.6 | 6.68 | 7.74 / 5.67 | 1.32 |

A longer pA (0.8..1.3 um) adds more idle charge and wiring (29.7..37.2 fF on n1) than switched
charge: slower at the same step. A wider T0 speeds band 0 alone, so the step to band 1 grows from 263
to 319 ps and band 0's fine span falls. 5 / 6 with R0 at 4 um keeps the fine span above 1.5 with a
margin at ss; D1 / D2 near 8 / 6 makes the two loads' steps equal, but only at a mean step of 5.3 ps.

The same deck, later (ss, vp at vrep 0.666 V; proportional load at W = 4 from 848a996 on; the first
three rows on 352d5ef's drawn block with the extracted netlist edited, the last two drawn and
extracted from the working tree that became 96da563). Every row but the second was run with
signoff's ngspice start-up file (doc/failures/scratch_runs_without_start_file.md); the second was run
without it, which moved the other rows by 0.2 % at most:

| fine-1 load | D1 / D2 fingers | fmax (MHz) | mean step (ps) | n1 / osc step (ps) | span |
|---|---|---|---|---|---|
| nB on o (352d5ef) | 5 / 6 | 840.0 | 6.71 | 8.24 / 4.88 | 1.61 |
| nB on o, and an added nfet pulling x to vss when idle (no start-up file) | 5 / 6 | 849.8 | 6.90 | 8.46 / 5.45 | 1.68 |
| nB on x (netlist edit) | 5 / 6 | 854.7 | 7.18 | 8.79 / 5.70 | 1.75 |
| nB on x, drawn | 5 / 6 | 852.6 | 7.11 | 8.69 / 5.66 | 1.73 |
| **nB on x, drawn (96da563)** | **6 / 6** | **892.4** | **6.39** | **7.55 / 5.35** | **1.56** |

With nB on o, an idle load's x floats: pB is off and x reaches o only through pA, so x sits wherever
it was left and sinks toward |Vtp| as pA leaks, and pA's channel forms on part of each low half-cycle
of the ring node. With nB on x, x sits at vss when idle and pA, its source and drain at vss, forms no
channel at all; its gate charge falls and the engaged-minus-idle step grows. The step's gain then
pays for a sixth finger of D1, which the earlier rows could not afford (6 / 6 there gave 6.0..6.1 ps).
The same change removes the idle loads' memory (doc/failures/cycles_correction_tt_drawn.md).

**Not reached.** The design review asked for at least 880 MHz at ss (a tenth over the 800 MHz row)
with a mean fine-1 step of at least 6.2 ps, and for 14..20 fF a ring node. With nB on x and D1 six
fingers (96da563) the ring deck gives 892.4 MHz and 6.39 ps at ss (the osc bench in the clean-clone CI
of a2160ec: range_top 889.7 MHz, fine_span 1.585); the wiring is still 25.4 and
29.0 fF on n1 and osc (doc/blocks/dco_fine_layout.md). The osc bench's figures on the committed block
are in the DCO datasheet. What remains to try for the wiring: the fine-2 loads moved above D2 to
shorten the osc trunk by 8 um, and nA's gate poly shortened (about 0.27 fF a load to vdd).
