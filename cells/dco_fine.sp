* dco_fine: fine stage of the ridpll DCO: two drivers, 63 fine-1 loads (thermometer), 7 fine-2
* inverter loads (thermometer) and the proportional load on vp (a pfet MOS capacitor)
* Ports: vdd vss y f1_0 .. f1_62 f2_0 .. f2_6 vp osc. Fine-1 pins are active low here (0 = engaged);
* the parent's kit inverters make the dco pins active high. Fine-2 pins: 1 = engaged (slower).
* y -> D1 -> n1 -> D2 -> osc (non-inverting; the enable NAND makes the ring's inversion odd).
* Fine-1 loads alternate between n1 and osc; fine-2 loads sit on osc; the proportional load on y.
* Drawn in layout/dco_fine.tcl: its wiring capacitance comes from the extracted layout, not from here.

* dco_f1: the fine-1 load. Input a is the ring node, b the active-low bit (the parent's kit inverter
* makes the dco pin active high). Engaged (b = 0): pB holds x at vdd and pA / nA switch as an
* inverter, so pA forms its channel and adds Miller charge. Idle (b = 1): nB holds x at vss and pB is
* off, so pA, its source and drain at vss, never forms a channel; nA's channel stays. nB drains x,
* not o (as a NOR would): with o only held by nA, an idle x that floated would settle toward |Vtp|
* through pA over hundreds of ns after every change (the ring ran 622 ppm faster 560 ns after its
* start at tt, doc/failures/cycles_correction_tt_drawn.md); on x it removes that memory, and the idle
* load is lighter: at ss, coarse 0, the extracted ring ran 854.7 against 840.0 MHz with a mean fine-1
* step of 7.18 against 6.71 ps (doc/failures/dco_fine_drawn_speed.md). pA long (0.5 um) for the most
* switched channel.
.subckt dco_f1 vdd vss a b
Xpb x b vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; pB on the supply side: off when idle
Xpa o a x vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; pA on the output side: its switched channel is the step
Xna o a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nA minimum: its channel is there in both states
Xnb x b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nB minimum: holds x at vss when idle
.ends dco_f1

* dco_f2: inverter load whose rails are the bit (pmos source) and its complement (nmos source):
* engaged = an inverter; idle = neither channel can form. Minimum devices: one LSB ~ 1 ps of loop delay
.subckt dco_f2 vdd vss a en
Xin eb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xip eb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp o a en vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source on the bit
Xn o a eb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; source on the bit complement
.ends dco_f2

* dco_drv: the fine drivers D1 (y -> n1) and D2 (n1 -> osc) and the proportional load on y.
* Drawn as fingers of 0.5 um nfets and 1 um pfets (layout/dco_fine.tcl): D1 six, D2 six. Sized on the
* extracted block in the ring at ss, coarse 0 (doc/failures/dco_fine_drawn_speed.md). With the fine-1
* load's nB on o, D1 5 gave 856 MHz and a mean fine-1 step of 6.6 ps and D1 6 887 MHz and 6.0 ps
* (fine span 1.44, under the 1.5 asked). With nB on x the idle load is lighter and the step larger:
* D1 5 852.6 MHz and 7.11 ps (span 1.73), D1 6 892.4 MHz and 6.39 ps (span 1.56), which is the
* review's aim (at least 880 MHz and 6.2 ps at ss) with the span still over 1.5.
* An n1 load's step (7.6 ps) is larger than an osc load's (5.4 ps): it also slows D2's input edge.
* Equal steps need D1 / D2 near 8 / 6 and a smaller mean step; fine-2's span covers the larger step.
.subckt dco_drv vdd vss y n1 osc vp
Xd1n n1 y vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; D1: drives 32 fine-1 loads and D2
Xd1p n1 y vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xd2n osc n1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; D2: 31 fine-1 and 7 fine-2 loads, the enable NAND, the next stages
Xd2p osc n1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Proportional load: a pfet MOS capacitor, gate on vp, source and drain on y, well on vdd. Its
* channel forms only while y stands above vp + |Vtp|, so on each falling edge of y the driver first
* removes a charge Cox*A*(vdd - vp - |Vtp|) and only then reaches D1's threshold: the ring speeds up
* as vp rises (K_vp > 0). It sits on y, whose driver is the mux's NAND2 R0: the most delay per unit
* charge, so the smallest capacitor for the gain.
* LVT, not the regular pfet: dQ/dvp is the flat Cox*A only once the channel has formed at the vp the
* pump holds. The regular pfet (W = 10) at vp = vdd/2 sat near its threshold, so dQ/dvp followed the
* temperature (8 fF at ss -40 C, 40 fF at ss 125 C, 68..75 fF formed) and K_vp with it. The LVT pfet
* at vrep = 7/18 of vdd (cells/cp.sp) gives 17.5..19.2 fF at W = 2.5 at every corner and crossing.
* W = 4 (four fingers drawn): with R0 at 2 um, W = 2.5 gave K_vp at 800 MHz 43 / 64 / 30 MHz/V at
* tt / ss / ff (schematic); R0 at 4 um, which the drawn fine stage needs for speed, halves the delay
* per unit charge, and W = 2.5 then gave 23.6 / 34.2 / 17.7 MHz/V, too little for the pump's 63 codes
* at ff, N = 16 (model/trim_table.py). L = 1
* keeps the channel charge large against the overlap and junctions (the LVT pfet takes L >= 0.35).
XMcv y vp y vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dco_drv

.subckt dco_fine vdd vss y f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f1_8 f1_9 f1_10 f1_11 f1_12 f1_13 f1_14 f1_15 f1_16 f1_17 f1_18 f1_19 f1_20 f1_21 f1_22 f1_23 f1_24 f1_25 f1_26 f1_27 f1_28 f1_29 f1_30 f1_31 f1_32 f1_33 f1_34 f1_35 f1_36 f1_37 f1_38 f1_39 f1_40 f1_41 f1_42 f1_43 f1_44 f1_45 f1_46 f1_47 f1_48 f1_49 f1_50 f1_51 f1_52 f1_53 f1_54 f1_55 f1_56 f1_57 f1_58 f1_59 f1_60 f1_61 f1_62 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 vp osc
* f1_k are active low at this leaf (0 = engaged); f2_k active high
Xdrv vdd vss y n1 osc vp dco_drv
Xf1_0 vdd vss n1 f1_0 dco_f1
Xf1_1 vdd vss osc f1_1 dco_f1
Xf1_2 vdd vss n1 f1_2 dco_f1
Xf1_3 vdd vss osc f1_3 dco_f1
Xf1_4 vdd vss n1 f1_4 dco_f1
Xf1_5 vdd vss osc f1_5 dco_f1
Xf1_6 vdd vss n1 f1_6 dco_f1
Xf1_7 vdd vss osc f1_7 dco_f1
Xf1_8 vdd vss n1 f1_8 dco_f1
Xf1_9 vdd vss osc f1_9 dco_f1
Xf1_10 vdd vss n1 f1_10 dco_f1
Xf1_11 vdd vss osc f1_11 dco_f1
Xf1_12 vdd vss n1 f1_12 dco_f1
Xf1_13 vdd vss osc f1_13 dco_f1
Xf1_14 vdd vss n1 f1_14 dco_f1
Xf1_15 vdd vss osc f1_15 dco_f1
Xf1_16 vdd vss n1 f1_16 dco_f1
Xf1_17 vdd vss osc f1_17 dco_f1
Xf1_18 vdd vss n1 f1_18 dco_f1
Xf1_19 vdd vss osc f1_19 dco_f1
Xf1_20 vdd vss n1 f1_20 dco_f1
Xf1_21 vdd vss osc f1_21 dco_f1
Xf1_22 vdd vss n1 f1_22 dco_f1
Xf1_23 vdd vss osc f1_23 dco_f1
Xf1_24 vdd vss n1 f1_24 dco_f1
Xf1_25 vdd vss osc f1_25 dco_f1
Xf1_26 vdd vss n1 f1_26 dco_f1
Xf1_27 vdd vss osc f1_27 dco_f1
Xf1_28 vdd vss n1 f1_28 dco_f1
Xf1_29 vdd vss osc f1_29 dco_f1
Xf1_30 vdd vss n1 f1_30 dco_f1
Xf1_31 vdd vss osc f1_31 dco_f1
Xf1_32 vdd vss n1 f1_32 dco_f1
Xf1_33 vdd vss osc f1_33 dco_f1
Xf1_34 vdd vss n1 f1_34 dco_f1
Xf1_35 vdd vss osc f1_35 dco_f1
Xf1_36 vdd vss n1 f1_36 dco_f1
Xf1_37 vdd vss osc f1_37 dco_f1
Xf1_38 vdd vss n1 f1_38 dco_f1
Xf1_39 vdd vss osc f1_39 dco_f1
Xf1_40 vdd vss n1 f1_40 dco_f1
Xf1_41 vdd vss osc f1_41 dco_f1
Xf1_42 vdd vss n1 f1_42 dco_f1
Xf1_43 vdd vss osc f1_43 dco_f1
Xf1_44 vdd vss n1 f1_44 dco_f1
Xf1_45 vdd vss osc f1_45 dco_f1
Xf1_46 vdd vss n1 f1_46 dco_f1
Xf1_47 vdd vss osc f1_47 dco_f1
Xf1_48 vdd vss n1 f1_48 dco_f1
Xf1_49 vdd vss osc f1_49 dco_f1
Xf1_50 vdd vss n1 f1_50 dco_f1
Xf1_51 vdd vss osc f1_51 dco_f1
Xf1_52 vdd vss n1 f1_52 dco_f1
Xf1_53 vdd vss osc f1_53 dco_f1
Xf1_54 vdd vss n1 f1_54 dco_f1
Xf1_55 vdd vss osc f1_55 dco_f1
Xf1_56 vdd vss n1 f1_56 dco_f1
Xf1_57 vdd vss osc f1_57 dco_f1
Xf1_58 vdd vss n1 f1_58 dco_f1
Xf1_59 vdd vss osc f1_59 dco_f1
Xf1_60 vdd vss n1 f1_60 dco_f1
Xf1_61 vdd vss osc f1_61 dco_f1
Xf1_62 vdd vss n1 f1_62 dco_f1
Xf2_0 vdd vss osc f2_0 dco_f2
Xf2_1 vdd vss osc f2_1 dco_f2
Xf2_2 vdd vss osc f2_2 dco_f2
Xf2_3 vdd vss osc f2_3 dco_f2
Xf2_4 vdd vss osc f2_4 dco_f2
Xf2_5 vdd vss osc f2_5 dco_f2
Xf2_6 vdd vss osc f2_6 dco_f2
.ends dco_fine
