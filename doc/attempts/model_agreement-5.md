# model_agreement, attempt 5

Run: `signoff sim signoff/ridpll.toml loop --corner tt` and `--corner ff` on the cells and benches of
commit 96da563 (dco_fine extracted, the rest of the ring and loop on their schematics), each with
other benches beside it on an 8-core machine.

Change tried: the fine-1 load's nB drains x instead of o (cells/dco_fine.sp, layout/dco_fine.tcl), so
no idle load leaves a node floating: the idle loads' x had sunk toward |Vtp| over hundreds of ns after
the ring's start and sped the ring by about 622 ppm in 560 ns at tt (doc/failures/cycles_correction_tt_drawn.md),
which the pre-roll read early and the main runs then drifted from. D1 has six fingers (the failure
note on the drawn stage's speed).

Result: model_error_pct 13.19 % at tt (met; 7.4 % in the clean-clone CI of 630b0af) and 21.70 % at
ff (limit 20; 38.3 % in that CI). ss was not run in this attempt (10.1 % in that CI). At tt the
unstepped run now holds fb - ref within -13.0..+12.4 ps over thirteen edges (it drifted from -3.8 to
-85.1 ps before) and cycles_correction is met. At ff the unstepped run still falls late, from 52.3 ps
at the pump's first edge to 92.0 ps twelve edges on (167..189 ps before), with vp 9.4 mV above vrep
after the step; the pre-roll's first segment is read with its edges 5.85 ps rms off a line against
1.75..2.43 ps for the others, so something in the ff deck still settles during the first 100 ns.

The difference of the two runs and the model, edge by edge after the step (ff, ps):

| edge | difference | model |
|---|---|---|
| 0 | 199.2 | 200.0 |
| 1 | 159.0 | 144.3 |
| 2 | 112.5 | 93.2 |
| 3 | 98.8 | 57.3 |
| 4 | 65.9 | 34.2 |
| 5 | 63.3 | 20.1 |
| 6 | 55.0 | 11.6 |
| 7 | 35.6 | 6.5 |
| 8 | 27.3 | 3.5 |

The detector decided late at all nine edges of both runs, and both accumulators moved by the same
-0.0088 LSB, so the integral path cancels in the difference. The transistors' difference falls by
about 20 % a cycle against the model's 28 %: as in attempt 4, the transistor loop's proportional path
corrects less per cycle than the measured K_vp (34.3 MHz/V at the start's codes), the pump's Icp and
R give the model. Its largest gap is at edge 6 (43.4 ps, 21.7 % of the step).

The clean-clone CI of a2160ec (these cells) gave the same figures to the last digit at tt and ff, and
3.31 % at ss. In that CI the three benches read K_vp at 800 MHz at ff apart, at nearly the same
codes: 34.34 MHz/V in the loop bench (band 3, fine-1 35, two levels at vrep -+50 mV, from which its
model is built), 30.33 in the osc bench (band 3, fine-1 36, five levels in balanced order) and 24.25 in
the model bench's ring fit; at tt they agree (36.04 / 35.53 / 35.23) and at ss too (51.87 / 52.01 /
52.01). A loop gain 0.7 times the one the model is given would explain the ff gap (24.25 / 34.34 =
0.71). Whether a drift after the ring's start biases the loop bench's two-level read was checked
after that CI: the same two points (band 3, fine-1 35, fine-2 1, vp = vrep -+ 50 mV, ff, period/100,
the CI's header and extracted cells, ngspice started with signoff's start-up file) measured low vp
first gave 34.34 MHz/V, as in the CI, and high vp first 33.81 MHz/V. The order moves it by 1.5 %
only, so the ring at those codes has about 34 MHz/V and the other benches' lower figures come from
their own points or fits (the osc bench's fine-2 3 and +-100 mV, the model bench's fit), not yet
traced. At ss and ff the unstepped run still falls late after its start (to 70 and 92 ps, about
80 ppm slow at ff). The ring alone does not explain it: a scratch run of the extracted ring at ff
(96da563's cells, band 3, fine-1 35, fine-2 1, vp held at vrep 0.7351 V through the staircase's 2 kOhm,
osc loaded as in the IP, 6.25 ps steps (period/197), signoff's ngspice start-up file) read 811.7036 MHz in its first
80 ns window after 21 ns and 811.7157 MHz 560 ns later: +15 ppm, faster, not slower. The idle
fine-2 loads' output o, which floats between |Vtp| and vdd - Vtn, therefore moves the ring by no
more than that; what makes the loop's ring slow at ff lies outside the ring alone (vp and the pump,
the bias, or the divider's start).

Next: K_vp at ff from the three benches' own points traced to one figure at the same codes; vp, vrep and the pump's output traced over the unstepped run's first 500 ns at ff; then the proportional path measured as the loop applies it (the
ring's period change after one pump pulse of a known width at the start's codes, against K_vp times
the pulse's vp bump).
