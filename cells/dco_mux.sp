* dco_mux: skewed (caterpillar) NAND2 tree of the ridpll DCO, 32:1, binary select
* Ports: vdd vss t0 .. t31 sel0 .. sel4 y. Code c = sum sel(i)*2^i; a larger code is a longer path.
* Level k: T(k) = NAND(t(k), a(k)) turns the edge into the return chain, R(k) = NAND(r(k+1), T(k)) carries
* it back: r(k) = R(k), y = R(0). a(k) = (c == k), one-hot, from a static decoder. Above the turn every
* T is 1, so the return chain beyond c is static: its far input is sel0, which makes r(c+1) = 1 for odd
* and even c alike (the chain alternates). t0 reaches y through two gates (T0, R0); tap c through c+2.
* Path polarity: c forward inversions + T + (c+1) returns = 2c+2, even for every c.

* dco_lvl: one 2:1 level. T 0.8 um (drives only R's input), R 1.6 um (drives the next R and 1 fF)
.subckt dco_lvl vdd vss t a rin r
Xtna g t t_x vss sky130_fd_pr__nfet_01v8_lvt W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; T: tap gate, t on the fast input
Xtnb t_x a vss vss sky130_fd_pr__nfet_01v8_lvt W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xtpa g t vdd vdd sky130_fd_pr__pfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xtpb g a vdd vdd sky130_fd_pr__pfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xrna r g r_x vss sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; R: return gate, its T input next to the output
Xrnb r_x rin vss vss sky130_fd_pr__nfet_01v8_lvt W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xrpa r g vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xrpb r rin vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cw_g g vss 1f ; wire load estimate
Cw_t_x t_x vss 0.3f ; wire load estimate
Cw_r_x r_x vss 0.3f ; wire load estimate
.ends dco_lvl

* dco_lvl0: level 0, the fast path: T0 1.5 um, R0 4 um. R0 drives y: dco_fine's first driver (5 fingers,
* 7.5 um of gate) and the proportional load. At 2 um it held the ring with the drawn fine stage to
* 821 MHz at ss (coarse 0, fine 0), at 4 um 856 MHz; every band passes R0, so the coarse step stays.
* T0 stays at 1.5 um: at 3 um band 0 ran faster but band 1 did not, and the coarse step
* from band 0 grew from 263 to 319 ps, past band 0's fine span (doc/failures/dco_fine_drawn_speed.md)
.subckt dco_lvl0 vdd vss t a rin r
Xtna g t t_x vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; T0, fast path
Xtnb t_x a vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtpa g t vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xtpb g a vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrna r g r_x vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; R0, fast path
Xrnb r_x rin vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrpa r g vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrpb r rin vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_g g vss 1f ; wire load estimate
Cw_t_x t_x vss 0.3f ; wire load estimate
Cw_r_x r_x vss 0.3f ; wire load estimate
.ends dco_lvl0

* dco_dec5: static one-hot decoder, a(k) = (c == k). Predecode sel1:0 with NAND2 and sel4:2 with NAND3
* (active low), then a NOR2 per code. Minimum sizes: it only settles when a code changes.
.subckt dco_dec5 vdd vss sel0 sel1 sel2 sel3 sel4 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31
Xi0n sb0 sel0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi0p sb0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_sb0 sb0 vss 0.5f ; wire load estimate
Xi1n sb1 sel1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p sb1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_sb1 sb1 vss 0.5f ; wire load estimate
Xi2n sb2 sel2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2p sb2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_sb2 sb2 vss 0.5f ; wire load estimate
Xi3n sb3 sel3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi3p sb3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_sb3 sb3 vss 0.5f ; wire load estimate
Xi4n sb4 sel4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi4p sb4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_sb4 sb4 vss 0.5f ; wire load estimate
Xp0na pl0 sb0 p0_x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp0nb p0_x sb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp0pa pl0 sb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp0pb pl0 sb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_pl0 pl0 vss 0.5f ; wire load estimate
Xp1na pl1 sel0 p1_x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1nb p1_x sb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1pa pl1 sel0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp1pb pl1 sb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_pl1 pl1 vss 0.5f ; wire load estimate
Xp2na pl2 sb0 p2_x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2nb p2_x sel1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2pa pl2 sb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp2pb pl2 sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_pl2 pl2 vss 0.5f ; wire load estimate
Xp3na pl3 sel0 p3_x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3nb p3_x sel1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3pa pl3 sel0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3pb pl3 sel1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_pl3 pl3 vss 0.5f ; wire load estimate
Xq0na ql0 sb2 q0_x1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq0nb q0_x1 sb3 q0_x2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq0nc q0_x2 sb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq0pa ql0 sb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq0pb ql0 sb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq0pc ql0 sb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ql0 ql0 vss 0.5f ; wire load estimate
Xq1na ql1 sel2 q1_x1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq1nb q1_x1 sb3 q1_x2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq1nc q1_x2 sb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq1pa ql1 sel2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq1pb ql1 sb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq1pc ql1 sb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ql1 ql1 vss 0.5f ; wire load estimate
Xq2na ql2 sb2 q2_x1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq2nb q2_x1 sel3 q2_x2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq2nc q2_x2 sb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq2pa ql2 sb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq2pb ql2 sel3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq2pc ql2 sb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ql2 ql2 vss 0.5f ; wire load estimate
Xq3na ql3 sel2 q3_x1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq3nb q3_x1 sel3 q3_x2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq3nc q3_x2 sb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq3pa ql3 sel2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq3pb ql3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq3pc ql3 sb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ql3 ql3 vss 0.5f ; wire load estimate
Xq4na ql4 sb2 q4_x1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq4nb q4_x1 sb3 q4_x2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq4nc q4_x2 sel4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq4pa ql4 sb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq4pb ql4 sb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq4pc ql4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ql4 ql4 vss 0.5f ; wire load estimate
Xq5na ql5 sel2 q5_x1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq5nb q5_x1 sb3 q5_x2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq5nc q5_x2 sel4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq5pa ql5 sel2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq5pb ql5 sb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq5pc ql5 sel4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ql5 ql5 vss 0.5f ; wire load estimate
Xq6na ql6 sb2 q6_x1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq6nb q6_x1 sel3 q6_x2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq6nc q6_x2 sel4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq6pa ql6 sb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq6pb ql6 sel3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq6pc ql6 sel4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ql6 ql6 vss 0.5f ; wire load estimate
Xq7na ql7 sel2 q7_x1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq7nb q7_x1 sel3 q7_x2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq7nc q7_x2 sel4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq7pa ql7 sel2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq7pb ql7 sel3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xq7pc ql7 sel4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ql7 ql7 vss 0.5f ; wire load estimate
Xo0pb o0_x ql0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo0pa a0 pl0 o0_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo0na a0 pl0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo0nb a0 ql0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a0 a0 vss 0.5f ; wire load estimate
Xo1pb o1_x ql0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo1pa a1 pl1 o1_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo1na a1 pl1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo1nb a1 ql0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a1 a1 vss 0.5f ; wire load estimate
Xo2pb o2_x ql0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo2pa a2 pl2 o2_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo2na a2 pl2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo2nb a2 ql0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a2 a2 vss 0.5f ; wire load estimate
Xo3pb o3_x ql0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo3pa a3 pl3 o3_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo3na a3 pl3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo3nb a3 ql0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a3 a3 vss 0.5f ; wire load estimate
Xo4pb o4_x ql1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo4pa a4 pl0 o4_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo4na a4 pl0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo4nb a4 ql1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a4 a4 vss 0.5f ; wire load estimate
Xo5pb o5_x ql1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo5pa a5 pl1 o5_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo5na a5 pl1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo5nb a5 ql1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a5 a5 vss 0.5f ; wire load estimate
Xo6pb o6_x ql1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo6pa a6 pl2 o6_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo6na a6 pl2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo6nb a6 ql1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a6 a6 vss 0.5f ; wire load estimate
Xo7pb o7_x ql1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo7pa a7 pl3 o7_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo7na a7 pl3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo7nb a7 ql1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a7 a7 vss 0.5f ; wire load estimate
Xo8pb o8_x ql2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo8pa a8 pl0 o8_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo8na a8 pl0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo8nb a8 ql2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a8 a8 vss 0.5f ; wire load estimate
Xo9pb o9_x ql2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo9pa a9 pl1 o9_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo9na a9 pl1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo9nb a9 ql2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a9 a9 vss 0.5f ; wire load estimate
Xo10pb o10_x ql2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo10pa a10 pl2 o10_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo10na a10 pl2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo10nb a10 ql2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a10 a10 vss 0.5f ; wire load estimate
Xo11pb o11_x ql2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo11pa a11 pl3 o11_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo11na a11 pl3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo11nb a11 ql2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a11 a11 vss 0.5f ; wire load estimate
Xo12pb o12_x ql3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo12pa a12 pl0 o12_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo12na a12 pl0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo12nb a12 ql3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a12 a12 vss 0.5f ; wire load estimate
Xo13pb o13_x ql3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo13pa a13 pl1 o13_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo13na a13 pl1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo13nb a13 ql3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a13 a13 vss 0.5f ; wire load estimate
Xo14pb o14_x ql3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo14pa a14 pl2 o14_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo14na a14 pl2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo14nb a14 ql3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a14 a14 vss 0.5f ; wire load estimate
Xo15pb o15_x ql3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo15pa a15 pl3 o15_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo15na a15 pl3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo15nb a15 ql3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a15 a15 vss 0.5f ; wire load estimate
Xo16pb o16_x ql4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo16pa a16 pl0 o16_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo16na a16 pl0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo16nb a16 ql4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a16 a16 vss 0.5f ; wire load estimate
Xo17pb o17_x ql4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo17pa a17 pl1 o17_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo17na a17 pl1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo17nb a17 ql4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a17 a17 vss 0.5f ; wire load estimate
Xo18pb o18_x ql4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo18pa a18 pl2 o18_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo18na a18 pl2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo18nb a18 ql4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a18 a18 vss 0.5f ; wire load estimate
Xo19pb o19_x ql4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo19pa a19 pl3 o19_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo19na a19 pl3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo19nb a19 ql4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a19 a19 vss 0.5f ; wire load estimate
Xo20pb o20_x ql5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo20pa a20 pl0 o20_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo20na a20 pl0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo20nb a20 ql5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a20 a20 vss 0.5f ; wire load estimate
Xo21pb o21_x ql5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo21pa a21 pl1 o21_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo21na a21 pl1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo21nb a21 ql5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a21 a21 vss 0.5f ; wire load estimate
Xo22pb o22_x ql5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo22pa a22 pl2 o22_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo22na a22 pl2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo22nb a22 ql5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a22 a22 vss 0.5f ; wire load estimate
Xo23pb o23_x ql5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo23pa a23 pl3 o23_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo23na a23 pl3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo23nb a23 ql5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a23 a23 vss 0.5f ; wire load estimate
Xo24pb o24_x ql6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo24pa a24 pl0 o24_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo24na a24 pl0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo24nb a24 ql6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a24 a24 vss 0.5f ; wire load estimate
Xo25pb o25_x ql6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo25pa a25 pl1 o25_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo25na a25 pl1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo25nb a25 ql6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a25 a25 vss 0.5f ; wire load estimate
Xo26pb o26_x ql6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo26pa a26 pl2 o26_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo26na a26 pl2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo26nb a26 ql6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a26 a26 vss 0.5f ; wire load estimate
Xo27pb o27_x ql6 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo27pa a27 pl3 o27_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo27na a27 pl3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo27nb a27 ql6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a27 a27 vss 0.5f ; wire load estimate
Xo28pb o28_x ql7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo28pa a28 pl0 o28_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo28na a28 pl0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo28nb a28 ql7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a28 a28 vss 0.5f ; wire load estimate
Xo29pb o29_x ql7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo29pa a29 pl1 o29_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo29na a29 pl1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo29nb a29 ql7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a29 a29 vss 0.5f ; wire load estimate
Xo30pb o30_x ql7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo30pa a30 pl2 o30_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo30na a30 pl2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo30nb a30 ql7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a30 a30 vss 0.5f ; wire load estimate
Xo31pb o31_x ql7 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo31pa a31 pl3 o31_x vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xo31na a31 pl3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo31nb a31 ql7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_a31 a31 vss 0.5f ; wire load estimate
.ends dco_dec5

.subckt dco_mux vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 sel0 sel1 sel2 sel3 sel4 y
Xdec vdd vss sel0 sel1 sel2 sel3 sel4 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 dco_dec5
Xl0 vdd vss t0 a0 r1 y dco_lvl0
Xl1 vdd vss t1 a1 r2 r1 dco_lvl
Cw_r1 r1 vss 1f ; wire load estimate
Xl2 vdd vss t2 a2 r3 r2 dco_lvl
Cw_r2 r2 vss 1f ; wire load estimate
Xl3 vdd vss t3 a3 r4 r3 dco_lvl
Cw_r3 r3 vss 1f ; wire load estimate
Xl4 vdd vss t4 a4 r5 r4 dco_lvl
Cw_r4 r4 vss 1f ; wire load estimate
Xl5 vdd vss t5 a5 r6 r5 dco_lvl
Cw_r5 r5 vss 1f ; wire load estimate
Xl6 vdd vss t6 a6 r7 r6 dco_lvl
Cw_r6 r6 vss 1f ; wire load estimate
Xl7 vdd vss t7 a7 r8 r7 dco_lvl
Cw_r7 r7 vss 1f ; wire load estimate
Xl8 vdd vss t8 a8 r9 r8 dco_lvl
Cw_r8 r8 vss 1f ; wire load estimate
Xl9 vdd vss t9 a9 r10 r9 dco_lvl
Cw_r9 r9 vss 1f ; wire load estimate
Xl10 vdd vss t10 a10 r11 r10 dco_lvl
Cw_r10 r10 vss 1f ; wire load estimate
Xl11 vdd vss t11 a11 r12 r11 dco_lvl
Cw_r11 r11 vss 1f ; wire load estimate
Xl12 vdd vss t12 a12 r13 r12 dco_lvl
Cw_r12 r12 vss 1f ; wire load estimate
Xl13 vdd vss t13 a13 r14 r13 dco_lvl
Cw_r13 r13 vss 1f ; wire load estimate
Xl14 vdd vss t14 a14 r15 r14 dco_lvl
Cw_r14 r14 vss 1f ; wire load estimate
Xl15 vdd vss t15 a15 r16 r15 dco_lvl
Cw_r15 r15 vss 1f ; wire load estimate
Xl16 vdd vss t16 a16 r17 r16 dco_lvl
Cw_r16 r16 vss 1f ; wire load estimate
Xl17 vdd vss t17 a17 r18 r17 dco_lvl
Cw_r17 r17 vss 1f ; wire load estimate
Xl18 vdd vss t18 a18 r19 r18 dco_lvl
Cw_r18 r18 vss 1f ; wire load estimate
Xl19 vdd vss t19 a19 r20 r19 dco_lvl
Cw_r19 r19 vss 1f ; wire load estimate
Xl20 vdd vss t20 a20 r21 r20 dco_lvl
Cw_r20 r20 vss 1f ; wire load estimate
Xl21 vdd vss t21 a21 r22 r21 dco_lvl
Cw_r21 r21 vss 1f ; wire load estimate
Xl22 vdd vss t22 a22 r23 r22 dco_lvl
Cw_r22 r22 vss 1f ; wire load estimate
Xl23 vdd vss t23 a23 r24 r23 dco_lvl
Cw_r23 r23 vss 1f ; wire load estimate
Xl24 vdd vss t24 a24 r25 r24 dco_lvl
Cw_r24 r24 vss 1f ; wire load estimate
Xl25 vdd vss t25 a25 r26 r25 dco_lvl
Cw_r25 r25 vss 1f ; wire load estimate
Xl26 vdd vss t26 a26 r27 r26 dco_lvl
Cw_r26 r26 vss 1f ; wire load estimate
Xl27 vdd vss t27 a27 r28 r27 dco_lvl
Cw_r27 r27 vss 1f ; wire load estimate
Xl28 vdd vss t28 a28 r29 r28 dco_lvl
Cw_r28 r28 vss 1f ; wire load estimate
Xl29 vdd vss t29 a29 r30 r29 dco_lvl
Cw_r29 r29 vss 1f ; wire load estimate
Xl30 vdd vss t30 a30 r31 r30 dco_lvl
Cw_r30 r30 vss 1f ; wire load estimate
Xl31 vdd vss t31 a31 sel0 r31 dco_lvl ; far end of the return chain: sel0
Cw_r31 r31 vss 1f ; wire load estimate
.ends dco_mux
