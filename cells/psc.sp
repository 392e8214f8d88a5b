* psc: TSPC 2/3 prescaler and TSPC divide-by-4 of the ring, for ridpll
* Ports: vdd vss osc mc p dclk
*   osc  : ring output, 400..800 MHz (toggles to >= 1.1 GHz at ss); the pin sees one small inverter
*   mc   : modulus control from swc, static CMOS level; mc = 1 divides by 3, mc = 0 by 2
*   p    : prescaler output to swc. p rises once per prescaler cycle, one clock-to-output after the
*          osc rising edge at which mc is sampled; p is high 1 osc cycle (divide by 2) or 2 (by 3).
*          swc clocks on p's rising edge, so a new mc has the whole next cycle (2 or 3 osc periods,
*          less the p and swc delays) to settle before it is sampled again.
*   dclk : osc / 4, 50 % duty (2-bit Johnson counter), drives a kit flip-flop clock and a kit clkbuf
*
* Each TSPC flip-flop is the 9-device true single-phase cell with its logic merged into the first
* (p-latch) stage: during ck low, x = G(inputs); at ck rising, y = not x and the output q = G.
* So each flip-flop computes q+ = G(inputs) with G an inverting static gate.
*   Prescaler, state (q1, q2) = (not A, not C):
*     q1+ = nand(q1, q2)          q2+ = nand(A, mc),   A = not q1
*     mc = 0: q2 = 1 and q1 toggles (divide by 2); mc = 1: 11 -> 01 -> 10 -> 11 (divide by 3).
*     mc is sampled only at the edge that ends A's high cycle (A = 1 opens the nand), so it may move
*     freely while A is low. Every state reaches the loop within two cycles: no reset is needed.
*   Divide by 4: q3+ = not q4,  q4+ = not (not q3) = q3 (Johnson 00 -> 10 -> 11 -> 01).
* In each first stage the clocked pfet is next to x and the logic's pfets next to the supply.
* Sizes: L = 0.15 everywhere (speed). First stages: pfet stack of two at 1.0 um, nfet stack of two at
* 0.84 um; second stages: precharge pfet 0.84, nfet stack 1.0; output stages 1.0. These toggle to
* 2.5 GHz at ss (divider datasheet, "Figures"). The clock buffer keeps the load on osc to one
* 0.42/0.84 inverter (about 2.5 fF with wire), since osc is the ring's own node.
* Wire load estimate: 1 fF on each internal net, 2 fF on the clock net ck.

.subckt psc vdd vss osc mc p dclk

* ---- clock buffer: small first stage to keep the ring's load light, second drives 4 flip-flops
*      (16 clock gates, about 14 fF)
XMb1n ob osc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1p ob osc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second stage: 3x the first (fan-out about 4 each way)
XMb2n ck ob vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMb2p ck ob vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* ---- TSPC flip-flop 1: q1+ = nand(q1, q2), q1 = not A
* stage 1 (p-latch, transparent while ck is low), logic merged
*   The clocked pfet sits next to x, so while ck is high the logic's pfet node cannot share its
*   charge with x. With it at the supply end, x rose to about 0.65 V when q1 fell, and at ff, 1.71 V,
*   125 C that discharged y within a 1.25 ns clock-high phase (divide by 1 at 400 MHz).
XM11c x1 ck s1 vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11p0 s1 q1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11p1 s1 q2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11n0 x1 q1 n1_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11n1 n1_0 q2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2 (precharged while ck is low, evaluates not x at ck rising)
XM12p y1 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM12n y1 x1 m1 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12c m1 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3 (output, holds while ck is low)
XM13p q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13n q1 y1 o1 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13c o1 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- TSPC flip-flop 2: q2+ = nand(A, mc), q2 = not C
* stage 1 (p-latch, transparent while ck is low), logic merged
XM21c x2 ck s2 vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21p0 s2 A vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21p1 s2 mc vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21n0 x2 A n2_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM21n1 n2_0 mc vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2 (precharged while ck is low, evaluates not x at ck rising)
XM22p y2 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM22n y2 x2 m2 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22c m2 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3 (output, holds while ck is low)
XM23p q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23n q2 y2 o2 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23c o2 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A = not q1: feeds flip-flop 2 and the p driver
XMan A q1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMap A q1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p = not A (rises when A falls): drives the swc clock buffer (about 6 fF)
XMpn p A vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpp p A vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- TSPC flip-flop 3: q3+ = not q4
* stage 1 (p-latch, transparent while ck is low), logic merged
XM31c x3 ck s3 vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31p0 s3 q4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31n0 x3 q4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2 (precharged while ck is low, evaluates not x at ck rising)
XM32p y3 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM32n y3 x3 m3 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32c m3 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3 (output, holds while ck is low)
XM33p q3 y3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33n q3 y3 o3 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33c o3 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- TSPC flip-flop 4: q4+ = not i3 = q3
* stage 1 (p-latch, transparent while ck is low), logic merged
XM41c x4 ck s4 vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM41p0 s4 i3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM41n0 x4 i3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2 (precharged while ck is low, evaluates not x at ck rising)
XM42p y4 ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM42n y4 x4 m4 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM42c m4 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3 (output, holds while ck is low)
XM43p q4 y4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM43n q4 y4 o4 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM43c o4 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* i3 = not q3, the Johnson counter's non-inverting link
XMin i3 q3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip i3 q3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dclk driver: two inverters from q4 (load: a kit flip-flop clock, a kit clkbuf input, wire)
XMd1n db q4 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd1p db q4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2n dclk db vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2p dclk db vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- wire load estimates
Cwck ck vss 2f
Cw0 ob vss 1f
Cw1 s1 vss 1f
Cw2 x1 vss 1f
Cw3 y1 vss 1f
Cw4 m1 vss 1f
Cw5 q1 vss 1f
Cw6 o1 vss 1f
Cw7 n1_0 vss 1f
Cw8 s2 vss 1f
Cw9 x2 vss 1f
Cw10 y2 vss 1f
Cw11 m2 vss 1f
Cw12 q2 vss 1f
Cw13 o2 vss 1f
Cw14 n2_0 vss 1f
Cw15 A vss 1f
Cw16 s3 vss 1f
Cw17 x3 vss 1f
Cw18 y3 vss 1f
Cw19 m3 vss 1f
Cw20 q3 vss 1f
Cw21 o3 vss 1f
Cw22 s4 vss 1f
Cw23 x4 vss 1f
Cw24 y4 vss 1f
Cw25 m4 vss 1f
Cw26 q4 vss 1f
Cw27 o4 vss 1f
Cw28 i3 vss 1f
Cw29 db vss 1f
.ends psc
