* dco_line: enable NAND and the coarse delay line of the ridpll DCO (SKY130, 1.8 V)
* Ports: vdd vss en osc t0 .. t31 (m = 5). t0 is the enable NAND's output; t(k) is the output of the
* k-th forward inverter. The line is 16 cells of two inverters, tapped after each inverter: one coarse
* step is one forward inverter plus one return NAND of dco_mux (two gate delays), the smallest step that
* keeps the tap t0 two gates from the output (DCO datasheet, 'Circuit').
* Every forward inverter toggles at every code (its power is the 2^m term of the split).

* dco_tap: one forward inverter of the line. Lmin, not 2*Lmin: the coarse step sets the fine span that
* the shortest loop must carry in its lightest state (alpha = 1.0: twice the step); 2*Lmin costs
* a longer step (not simulated). 1.2/1.8 um: self-load dominates the 1 fF wire and the T-NAND input.
.subckt dco_tap vdd vss a z
Xnn z a vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; regular Vt: the line is off the fast path
Xnp z a vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends dco_tap

* dco_en: the enable NAND. osc on the input next to the output (fast input); LVT nfets, 2 um: it
* drives the first forward inverter and the large level-0 T NAND of dco_mux (fast path)
.subckt dco_en vdd vss osc en t0
Xenna t0 osc en_x vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable NAND, fast path
Xennb en_x en vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xenpa t0 osc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xenpb t0 en vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_en_x en_x vss 0.5f ; wire load estimate
.ends dco_en

.subckt dco_line vdd vss en osc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
Xen vdd vss osc en t0 dco_en
Cw_t0 t0 vss 1.5f ; wire load estimate
Xc1 vdd vss t0 t1 dco_tap
Cw_t1 t1 vss 1f ; wire load estimate
Xc2 vdd vss t1 t2 dco_tap
Cw_t2 t2 vss 1f ; wire load estimate
Xc3 vdd vss t2 t3 dco_tap
Cw_t3 t3 vss 1f ; wire load estimate
Xc4 vdd vss t3 t4 dco_tap
Cw_t4 t4 vss 1f ; wire load estimate
Xc5 vdd vss t4 t5 dco_tap
Cw_t5 t5 vss 1f ; wire load estimate
Xc6 vdd vss t5 t6 dco_tap
Cw_t6 t6 vss 1f ; wire load estimate
Xc7 vdd vss t6 t7 dco_tap
Cw_t7 t7 vss 1f ; wire load estimate
Xc8 vdd vss t7 t8 dco_tap
Cw_t8 t8 vss 1f ; wire load estimate
Xc9 vdd vss t8 t9 dco_tap
Cw_t9 t9 vss 1f ; wire load estimate
Xc10 vdd vss t9 t10 dco_tap
Cw_t10 t10 vss 1f ; wire load estimate
Xc11 vdd vss t10 t11 dco_tap
Cw_t11 t11 vss 1f ; wire load estimate
Xc12 vdd vss t11 t12 dco_tap
Cw_t12 t12 vss 1f ; wire load estimate
Xc13 vdd vss t12 t13 dco_tap
Cw_t13 t13 vss 1f ; wire load estimate
Xc14 vdd vss t13 t14 dco_tap
Cw_t14 t14 vss 1f ; wire load estimate
Xc15 vdd vss t14 t15 dco_tap
Cw_t15 t15 vss 1f ; wire load estimate
Xc16 vdd vss t15 t16 dco_tap
Cw_t16 t16 vss 1f ; wire load estimate
Xc17 vdd vss t16 t17 dco_tap
Cw_t17 t17 vss 1f ; wire load estimate
Xc18 vdd vss t17 t18 dco_tap
Cw_t18 t18 vss 1f ; wire load estimate
Xc19 vdd vss t18 t19 dco_tap
Cw_t19 t19 vss 1f ; wire load estimate
Xc20 vdd vss t19 t20 dco_tap
Cw_t20 t20 vss 1f ; wire load estimate
Xc21 vdd vss t20 t21 dco_tap
Cw_t21 t21 vss 1f ; wire load estimate
Xc22 vdd vss t21 t22 dco_tap
Cw_t22 t22 vss 1f ; wire load estimate
Xc23 vdd vss t22 t23 dco_tap
Cw_t23 t23 vss 1f ; wire load estimate
Xc24 vdd vss t23 t24 dco_tap
Cw_t24 t24 vss 1f ; wire load estimate
Xc25 vdd vss t24 t25 dco_tap
Cw_t25 t25 vss 1f ; wire load estimate
Xc26 vdd vss t25 t26 dco_tap
Cw_t26 t26 vss 1f ; wire load estimate
Xc27 vdd vss t26 t27 dco_tap
Cw_t27 t27 vss 1f ; wire load estimate
Xc28 vdd vss t27 t28 dco_tap
Cw_t28 t28 vss 1f ; wire load estimate
Xc29 vdd vss t28 t29 dco_tap
Cw_t29 t29 vss 1f ; wire load estimate
Xc30 vdd vss t29 t30 dco_tap
Cw_t30 t30 vss 1f ; wire load estimate
Xc31 vdd vss t30 t31 dco_tap
Cw_t31 t31 vss 1f ; wire load estimate
Xc32 vdd vss t31 tend dco_tap ; end inverter: loads t31 like the others
Cw_tend tend vss 1f ; wire load estimate
.ends dco_line
