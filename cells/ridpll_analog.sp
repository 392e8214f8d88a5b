* ridpll_analog: the analog part of ridpll. A parent: it only wires the leaf blocks, and the kit's
* standard-cell buffers through which the logic's static codes enter (so every control pin sees a real
* edge). The DCO's own code buffers sit in cells/dco.sp.
*
* ports: vdd vss ref bias_en pump_en dco_en div_en sel0..sel4 f1_0..f1_62 f2_0..f2_6 trim0..trim5
*        P0..P4 S pdiv0 pdiv1 pdiv2 oen  clk_out fb late dclk vp vrep wdclk
*   ref        reference clock in (25 MHz), from the reference's buffer
*   *_en, sel, f1, f2, trim, P, S, pdiv, oen   logic codes (ref domain; f2 in the dclk domain);
*              div_en low holds the swallow counter, and its rise restarts it
*   clk_out    output clock; fb, late, dclk to the logic; vp, vrep observed; wdclk (always on) to the
*              logic's watchdog
*
* Signal flow: ref, fb -> pfd -> up/dn -> cp -> vp -> dco_fine's proportional load (pfet MOS capacitor); ref, fb -> bbpd -> late;
* dco -> osc -> psc (2/3, and /4 = dclk) -> p -> swc (N = 2P + S) -> fb; osc -> outbuf -> clk_out.
* Inter-block nets carry wire-load estimates (routes of 50..150 um: about 0.1 fF/um of metal 1/2).
*
.subckt ridpll_analog vdd vss ref bias_en pump_en dco_en div_en sel0 sel1 sel2 sel3 sel4
+ f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f1_8 f1_9 f1_10 f1_11 f1_12 f1_13 f1_14 f1_15
+ f1_16 f1_17 f1_18 f1_19 f1_20 f1_21 f1_22 f1_23 f1_24 f1_25 f1_26 f1_27 f1_28 f1_29 f1_30 f1_31
+ f1_32 f1_33 f1_34 f1_35 f1_36 f1_37 f1_38 f1_39 f1_40 f1_41 f1_42 f1_43 f1_44 f1_45 f1_46 f1_47
+ f1_48 f1_49 f1_50 f1_51 f1_52 f1_53 f1_54 f1_55 f1_56 f1_57 f1_58 f1_59 f1_60 f1_61 f1_62
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 trim0 trim1 trim2 trim3 trim4 trim5 P0 P1 P2 P3 P4 S pdiv0 pdiv1 pdiv2 oen
+ clk_out fb late dclk vp vrep wdclk

* ---- code buffers (kit hd buf_1: the logic's drive; static codes, no load on the loop's timing)
Xb_ben  bias_en  vss vss vdd vdd ben  sky130_fd_sc_hd__buf_1
Xb_pen  pump_en  vss vss vdd vdd pen  sky130_fd_sc_hd__buf_1
Xb_den  div_en   vss vss vdd vdd den  sky130_fd_sc_hd__buf_1
Xb_t0 trim0 vss vss vdd vdd tb0 sky130_fd_sc_hd__buf_1
Xb_t1 trim1 vss vss vdd vdd tb1 sky130_fd_sc_hd__buf_1
Xb_t2 trim2 vss vss vdd vdd tb2 sky130_fd_sc_hd__buf_1
Xb_t3 trim3 vss vss vdd vdd tb3 sky130_fd_sc_hd__buf_1
Xb_t4 trim4 vss vss vdd vdd tb4 sky130_fd_sc_hd__buf_1
Xb_t5 trim5 vss vss vdd vdd tb5 sky130_fd_sc_hd__buf_1
Xb_p0 P0 vss vss vdd vdd pb0 sky130_fd_sc_hd__buf_1
Xb_p1 P1 vss vss vdd vdd pb1 sky130_fd_sc_hd__buf_1
Xb_p2 P2 vss vss vdd vdd pb2 sky130_fd_sc_hd__buf_1
Xb_p3 P3 vss vss vdd vdd pb3 sky130_fd_sc_hd__buf_1
Xb_p4 P4 vss vss vdd vdd pb4 sky130_fd_sc_hd__buf_1
Xb_s  S  vss vss vdd vdd sb  sky130_fd_sc_hd__buf_1
Xb_d0 pdiv0 vss vss vdd vdd db0 sky130_fd_sc_hd__buf_1
Xb_d1 pdiv1 vss vss vdd vdd db1 sky130_fd_sc_hd__buf_1
Xb_d2 pdiv2 vss vss vdd vdd db2 sky130_fd_sc_hd__buf_1
Xb_oe oen vss vss vdd vdd oeb sky130_fd_sc_hd__buf_1

* ---- bias, proportional path, detectors
Xbias vdd vss ben nbias pbias ntail bias
Xpfd  vdd vss ref fb up dn pfd
Xcp   vdd vss up dn pen tb0 tb1 tb2 tb3 tb4 tb5 nbias pbias vp vrep ntail cp
Xbbpd vdd vss ref fb late bbpd

* ---- oscillator (cells/dco.sp: dco_line, dco_mux, dco_fine and their code buffers)
Xdco  vdd vss dco_en vp sel0 sel1 sel2 sel3 sel4
+ f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f1_8 f1_9 f1_10 f1_11 f1_12 f1_13 f1_14 f1_15
+ f1_16 f1_17 f1_18 f1_19 f1_20 f1_21 f1_22 f1_23 f1_24 f1_25 f1_26 f1_27 f1_28 f1_29 f1_30 f1_31
+ f1_32 f1_33 f1_34 f1_35 f1_36 f1_37 f1_38 f1_39 f1_40 f1_41 f1_42 f1_43 f1_44 f1_45 f1_46 f1_47
+ f1_48 f1_49 f1_50 f1_51 f1_52 f1_53 f1_54 f1_55 f1_56 f1_57 f1_58 f1_59 f1_60 f1_61 f1_62
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 osc dco

* ---- watchdog oscillator (no enable)
Xwd   vdd vss wdclk wdosc

* ---- dividers and output
Xpsc  vdd vss osc mc p dclk psc
Xswc  vdd vss p pb0 pb1 pb2 pb3 pb4 sb den mc fb swc
Xout  vdd vss osc db0 db1 db2 oeb clk_out outbuf

* ---- wire-load estimates of the inter-block nets
Cw_ref  ref   vss 5f
Cw_fb   fb    vss 8f
Cw_up   up    vss 3f
Cw_dn   dn    vss 3f
Cw_vp   vp    vss 5f
Cw_osc  osc   vss 5f
Cw_p    p     vss 3f
Cw_mc   mc    vss 3f
Cw_dclk dclk  vss 5f
Cw_wd   wdclk vss 5f
Cw_late late  vss 3f
Cw_nb   nbias vss 5f
Cw_pb   pbias vss 5f
.ends ridpll_analog
