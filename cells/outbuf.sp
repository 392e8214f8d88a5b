* outbuf: post-divider (/1, /2, /4, one-hot select) and output driver of ridpll
* Ports: vdd vss osc pdiv0 pdiv1 pdiv2 oen clk_out
*   osc    : ring output (400..800 MHz); the pin sees one 1.5/2.25 inverter (about 6 fF with wire)
*   pdiv0..2 : one-hot post-divide select: /1, /2, /4 (static; changes only while oen is low)
*   oen    : output enable, asynchronous; it is latched while the selected clock is low, so clk_out
*            starts and stops only on a low phase and never gives a short pulse; oen low holds
*            clk_out low from the next low phase on
*   clk_out: drives a kit clkbuf_16 input plus 100 fF
*
* Paths: osc -> i1 (ob = not osc) -> /1 leg. ob -> i2 -> i3 -> ck, which clocks three TSPC
* flip-flops: a toggle (d2 = osc/2) and a two-bit Johnson counter (d4 = osc/4); all run at every
* setting (about 0.1 mW at 800 MHz), so a change of pdiv needs no divider restart.
* Mux: m = nand(n0, o12), n0 = nand(ob, pdiv0), o12 = not (d2.pdiv1 + d4.pdiv2): m = not osc at /1,
* through two NAND2 only. Gate: a latch, transparent while m is low, takes oen to en; clk_out =
* m and en through a NAND2 (gb) and three inverters (ga, gc, clk_out).
* The /1 leg inverts osc on purpose: a ring stopped by its enable rests with osc high, so m rests
* low, the latch stays open and oen still reaches the gate.
* Duty: at /1 each of the seven stages passes one rise and one fall of osc; a stage whose output
* rises slower than it falls shortens the high time of its output, and the errors of successive
* stages enter with alternating signs. The pfet/nfet balance drifts with corner and temperature
* in proportion to each stage's delay, so the odd stages (ob, m, ga, clk_out) carry low fan-out
* and the even ones (n0, gb, gc) higher fan-out until the two drifts cancel from ss (125 C) to
* ff (-40 C); the pfet of the gc inverter (ratio 2.6 against 2.0 elsewhere) then centres the sum.
* The ring's edges are slow (about 250 ps 20-80 % at ss), so the input inverter's switching
* threshold moves the duty by about 0.3 ps/mV: its pfet is narrower (ratio 1.5) to bring that
* threshold down at ss, and it is wide (1.5/2.25) because its threshold mismatch dominates the
* duty spread; every later stage of the /1 path is 2.5..4x wider than logic sizes for the same
* reason. Sigma of the outbuf's own duty error with mismatch: about 0.55 % (outbuf datasheet, "Duty at /1").
* Wire load estimate: 1 fF on each internal net, 2 fF on ck, 3 fF on the driver nets gb, ga, gc.

.subckt outbuf vdd vss osc pdiv0 pdiv1 pdiv2 oen clk_out

* ---- input stage (the only load on the ring) and the clock of the dividers
* i1 (stage 1, odd): wide for matching, since its threshold mismatch dominates the duty spread;
* pfet ratio 1.5 lowers its threshold for the ring's slow edges
XMi1n ob osc vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi1p ob osc vdd vdd sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* divider clock: a small inverter off the /1 path, then a stage that drives the 12 clock gates
XMi2n ckb ob vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2p ckb ob vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi3n ck ckb vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi3p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- dividers
* TSPC flip-flop T2: d2+ = not d2, clocked by ck rising
XMT21c sT2 ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT21p xT2 d2 sT2 vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT21n xT2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMT22p yT2 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMT22n yT2 xT2 mT2 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT22c mT2 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT23p d2 yT2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT23n d2 yT2 oT2 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT23c oT2 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TSPC flip-flop J3: j3+ = not d4, clocked by ck rising
XMJ31c sJ3 ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ31p xJ3 d4 sJ3 vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ31n xJ3 d4 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMJ32p yJ3 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ32n yJ3 xJ3 mJ3 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ32c mJ3 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ33p j3 yJ3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ33n j3 yJ3 oJ3 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ33c oJ3 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Johnson link: j3b = not j3, d4+ = not j3b = j3
XMjln j3b j3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMjlp j3b j3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TSPC flip-flop J4: d4+ = not j3b, clocked by ck rising
XMJ41c sJ4 ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ41p xJ4 j3b sJ4 vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ41n xJ4 j3b vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMJ42p yJ4 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ42n yJ4 xJ4 mJ4 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ42c mJ4 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ43p d4 yJ4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ43n d4 yJ4 oJ4 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ43c oJ4 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- one-hot mux: m = nand(n0, o12), n0 = nand(ob, pdiv0), o12 = not (d2.pdiv1 + d4.pdiv2)
*      the /1 leg passes two NAND2 only; the /2 and /4 legs are merged off that path
* n0 (stage 2, even): 1.6 um, fan-out about 2.3 into the mux NAND2
XMs0p1 n0 ob vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMs0p2 n0 pdiv0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMs0n1 n0 ob s0_s vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMs0n2 s0_s pdiv0 vss vss sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMs1p1 n1 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1p2 n1 pdiv1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs1n1 n1 d2 s1_s vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMs1n2 s1_s pdiv1 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMs2p1 n2 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs2p2 n2 pdiv2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs2n1 n2 d4 s2_s vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMs2n2 s2_s pdiv2 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMs12p1 o12b n1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs12p2 o12b n2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMs12n1 o12b n1 s12_s vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMs12n2 s12_s n2 vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMs12in o12 o12b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMs12ip o12 o12b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* m (stage 3, odd): 3.75 um, light fan-out (the gate NAND2, the latch's clock inverter and pfet)
XMmxp1 m n0 vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMmxp2 m o12 vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMmxn1 m n0 mx_s vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMmxn2 mx_s o12 vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
* ---- enable latch: transparent while m is low (pfet gate m, nfet gate mb); keeper while m is high
XMmin mb m vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmip mb m vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLt_n oen mb l vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLt_p oen m l vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLi1n lb l vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLi1p lb l vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLk_n l m Lk_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLk_a Lk_a lb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLk_p l mb Lk_b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLk_b Lk_b lb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLi2n en lb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLi2p en lb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- gate and driver: gb = nand(m, en); clk_out = not gb through three inverters
* gb (stage 4, even): 2.5 um, fan-out about 2 into the first driver inverter
XMgp1 gb m vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMgp2 gb en vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMgn1 gb m g_s vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMgn2 g_s en vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* ga (stage 5, odd): 3.0/6.0 um, fan-out about 1.3
XMdAn ga gb vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdAp ga gb vdd vdd sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* gc (stage 6, even): 3.75/9.75 um, fan-out about 3.5 into the output stage; its pfet ratio 2.6
* centres the duty at tt
XMdBn gc ga vss vss sky130_fd_pr__nfet_01v8 W=3.75 L=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMdBp gc ga vdd vdd sky130_fd_pr__pfet_01v8 W=9.75 L=0.15 ad=2.8275 as=2.8275 pd=20.08 ps=20.08
* clk_out (stage 7, odd): 16/32 um, fan-out about 2.5 into the kit clkbuf_16 input and 100 fF
XMdCn clk_out gc vss vss sky130_fd_pr__nfet_01v8 W=16.0 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMdCp clk_out gc vdd vdd sky130_fd_pr__pfet_01v8 W=32.0 L=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
* ---- wire load estimates
Cw0 ob vss 1f
Cw1 ckb vss 1f
Cw2 ck vss 2f
Cw3 sT2 vss 1f
Cw4 xT2 vss 1f
Cw5 yT2 vss 1f
Cw6 mT2 vss 1f
Cw7 oT2 vss 1f
Cw8 d2 vss 1f
Cw9 sJ3 vss 1f
Cw10 xJ3 vss 1f
Cw11 yJ3 vss 1f
Cw12 mJ3 vss 1f
Cw13 oJ3 vss 1f
Cw14 j3 vss 1f
Cw15 j3b vss 1f
Cw16 sJ4 vss 1f
Cw17 xJ4 vss 1f
Cw18 yJ4 vss 1f
Cw19 mJ4 vss 1f
Cw20 oJ4 vss 1f
Cw21 d4 vss 1f
Cw22 n0 vss 1f
Cw23 s0_s vss 1f
Cw24 n1 vss 1f
Cw25 s1_s vss 1f
Cw26 n2 vss 1f
Cw27 s2_s vss 1f
Cw28 o12b vss 1f
Cw29 s12_s vss 1f
Cw30 o12 vss 1f
Cw31 m vss 1f
Cw32 mx_s vss 1f
Cw33 mb vss 1f
Cw34 lb vss 1f
Cw35 en vss 1f
Cw36 l vss 1f
Cw37 Lk_a vss 1f
Cw38 Lk_b vss 1f
Cw39 gb vss 3f
Cw40 g_s vss 1f
Cw41 ga vss 3f
Cw42 gc vss 3f
.ends outbuf
