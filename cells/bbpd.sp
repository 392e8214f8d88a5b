* bbpd: bang-bang phase detector of ridpll
* Ports: vdd vss ref fb late
*   ref, fb : 25 MHz clocks (rising edges compared)
*   late    : 1 when fb lags ref (fb still low at ref's rising edge), held for the whole reference
*             cycle; register it on ref's falling edge.
*
* Topology: two identical input buffers (ref -> rin, fb -> fin), a StrongARM sense amplifier whose
* input pair compares fin against rin and whose tail and precharge are clocked by rin, an inverter on
* each of its outputs, an SR latch of two NOR2 gates, and an output inverter.
* Why fb against ref's own replica and not against a fixed threshold: the pair sees fin - rin, which is
* non-zero only while one edge leads the other, so the amplifier is balanced exactly at zero skew. A
* clocked comparator of the fb level against vdd/2 would flip at the amplifier's aperture delay
* (tail turn-on plus integration, tens of ps that move with the corner); here that delay is common to
* both inputs and cancels. What is left is device mismatch and the load balance of the two buffers:
* rin also drives the tail and the four precharge gates, so fin carries dummies of the same devices.
* Both pins see one identical inverter input.

.subckt bbpd vdd vss ref fb late

* ---- input buffers, identical. Only rising edges are compared, so the first inverter is skewed (strong
* nfet, minimum pfet, switching point well below vdd/2): a slow input edge then starts the output early
* by about what the edge's extra transit costs, and the detector's offset barely moves with input slew
* (with a balanced 0.65/1.3 inverter, 20 fF more on one pin moved the flip point by 61 ps at tt; with
* 3/0.42, by 3 ps). Pin load about 5 fF (gate-area estimate). The second inverter drives the pair, tail and precharge (~12 fF).
* ref path
XMra_n rb  ref vss vss sky130_fd_pr__nfet_01v8 W=3    L=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XMra_p rb  ref vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrb_n rin rb  vss vss sky130_fd_pr__nfet_01v8 W=1.3  L=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
XMrb_p rin rb  vdd vdd sky130_fd_pr__pfet_01v8 W=2.6  L=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78
* fb path (same devices)
XMfa_n fbb fb  vss vss sky130_fd_pr__nfet_01v8 W=3    L=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XMfa_p fbb fb  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfb_n fin fbb vss vss sky130_fd_pr__nfet_01v8 W=1.3  L=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
XMfb_p fin fbb vdd vdd sky130_fd_pr__pfet_01v8 W=2.6  L=0.15 ad=0.754  as=0.754  pd=5.78 ps=5.78

* ---- StrongARM sense amplifier
* input pair: W*L = 0.6 um2 each for matching; its offset enters the timing only through the short
* window in which the two gates differ (hand estimate: well under 1 ps)
XM1 xp fin s vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 xn rin s vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, clocked by rin: wide enough that the pair, not the tail, sets the integration current
XMt s rin vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled regenerative pair; op falls when fb leads (fin wins), on falls when ref leads
XM3 op on xp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 on op xn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 op on vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 on op vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge of outputs and of the pair's drains while ref is low (minimum width: 20 ns to do it)
XM7  op rin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8  on rin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9  xp rin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 xn rin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummies on fin, the same gates as rin's tail and precharge devices, so both buffers see one load
XMdt vss fin vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd7 vdd fin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd8 vdd fin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd9 vdd fin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd10 vdd fin vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- isolating inverters: each StrongARM output sees one identical inverter input whatever the latch
* holds (a NAND latch hung directly on op/on loaded the side that flips it more: 3.3 ps of hysteresis)
XMip_n sp op vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMip_p sp op vdd vdd sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
XMin_n sn on vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMin_p sn on vdd vdd sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18

* ---- SR latch of two NOR2 (sp, sn low while precharged: hold); pfets 2x the nfets (series pair); nfets 0.84 to flip the latch within ~80 ps
* q = nor(sp, qb): sp high (fb won) resets q = 0
XMq_p1 nq sp vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMq_p2 q  qb nq  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMq_n1 q  sp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq_n2 q  qb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* qb = nor(sn, q): sn high (ref won, fb late) resets qb = 0, so q = 1
XMb_p1 nb sn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb_p2 qb q  nb  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMb_n1 qb sn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb_n2 qb q  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- output: late = not qb; a matching inverter on q keeps the latch's two sides equally loaded
XMo_n late qb vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMo_p late qb vdd vdd sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
XMx_n qd   q  vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMx_p qd   q  vdd vdd sky130_fd_pr__pfet_01v8 W=1.3  L=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18

* ---- wire load estimates (schematic; removed once the block is drawn)
Cw_rb  rb  vss 0.5f   $ wire load estimate
Cw_fbb fbb vss 0.5f   $ wire load estimate
Cw_rin rin vss 2f     $ wire load estimate (pair, tail, precharge: longest net)
Cw_fin fin vss 2f     $ wire load estimate (pair and dummies, same length as rin)
Cw_s   s   vss 0.5f   $ wire load estimate
Cw_xp  xp  vss 0.5f   $ wire load estimate
Cw_xn  xn  vss 0.5f   $ wire load estimate
Cw_op  op  vss 1f     $ wire load estimate
Cw_on  on  vss 1f     $ wire load estimate
Cw_sp  sp  vss 1f     $ wire load estimate
Cw_sn  sn  vss 1f     $ wire load estimate
Cw_q   q   vss 1f     $ wire load estimate
Cw_qb  qb  vss 1f     $ wire load estimate
Cw_nq  nq  vss 0.2f   $ wire load estimate
Cw_nb  nb  vss 0.2f   $ wire load estimate
Cw_qd  qd  vss 0.5f   $ wire load estimate
Cw_late late vss 1f   $ wire load estimate
.ends bbpd
