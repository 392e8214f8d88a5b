* dco: parent of the ridpll DCO. Wires dco_line, dco_mux and dco_fine, and puts a kit buffer
* on every code pin and on en, so that each control enters with a real edge: sky130_fd_sc_hd__buf_1 on
* en, sel and fine-2, sky130_fd_sc_hd__inv_1 on fine-1 (dco_fine's fine-1 pins are active low).
* Ports: vdd vss en vp sel0 .. sel4 f1_0 .. f1_62 f2_0 .. f2_6 osc
.subckt dco vdd vss en vp sel0 sel1 sel2 sel3 sel4 f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f1_8 f1_9 f1_10 f1_11 f1_12 f1_13 f1_14 f1_15 f1_16 f1_17 f1_18 f1_19 f1_20 f1_21 f1_22 f1_23 f1_24 f1_25 f1_26 f1_27 f1_28 f1_29 f1_30 f1_31 f1_32 f1_33 f1_34 f1_35 f1_36 f1_37 f1_38 f1_39 f1_40 f1_41 f1_42 f1_43 f1_44 f1_45 f1_46 f1_47 f1_48 f1_49 f1_50 f1_51 f1_52 f1_53 f1_54 f1_55 f1_56 f1_57 f1_58 f1_59 f1_60 f1_61 f1_62 f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 osc
Xb_en en vss vss vdd vdd en_i sky130_fd_sc_hd__buf_1
Xb_sel0 sel0 vss vss vdd vdd sel0_i sky130_fd_sc_hd__buf_1
Xb_sel1 sel1 vss vss vdd vdd sel1_i sky130_fd_sc_hd__buf_1
Xb_sel2 sel2 vss vss vdd vdd sel2_i sky130_fd_sc_hd__buf_1
Xb_sel3 sel3 vss vss vdd vdd sel3_i sky130_fd_sc_hd__buf_1
Xb_sel4 sel4 vss vss vdd vdd sel4_i sky130_fd_sc_hd__buf_1
Xb_f2_0 f2_0 vss vss vdd vdd f2_0_i sky130_fd_sc_hd__buf_1
Xb_f2_1 f2_1 vss vss vdd vdd f2_1_i sky130_fd_sc_hd__buf_1
Xb_f2_2 f2_2 vss vss vdd vdd f2_2_i sky130_fd_sc_hd__buf_1
Xb_f2_3 f2_3 vss vss vdd vdd f2_3_i sky130_fd_sc_hd__buf_1
Xb_f2_4 f2_4 vss vss vdd vdd f2_4_i sky130_fd_sc_hd__buf_1
Xb_f2_5 f2_5 vss vss vdd vdd f2_5_i sky130_fd_sc_hd__buf_1
Xb_f2_6 f2_6 vss vss vdd vdd f2_6_i sky130_fd_sc_hd__buf_1
* fine-1 bits enter through kit inverters: dco_fine's f1 pins are active low
Xb_f1_0 f1_0 vss vss vdd vdd f1_0_i sky130_fd_sc_hd__inv_1
Xb_f1_1 f1_1 vss vss vdd vdd f1_1_i sky130_fd_sc_hd__inv_1
Xb_f1_2 f1_2 vss vss vdd vdd f1_2_i sky130_fd_sc_hd__inv_1
Xb_f1_3 f1_3 vss vss vdd vdd f1_3_i sky130_fd_sc_hd__inv_1
Xb_f1_4 f1_4 vss vss vdd vdd f1_4_i sky130_fd_sc_hd__inv_1
Xb_f1_5 f1_5 vss vss vdd vdd f1_5_i sky130_fd_sc_hd__inv_1
Xb_f1_6 f1_6 vss vss vdd vdd f1_6_i sky130_fd_sc_hd__inv_1
Xb_f1_7 f1_7 vss vss vdd vdd f1_7_i sky130_fd_sc_hd__inv_1
Xb_f1_8 f1_8 vss vss vdd vdd f1_8_i sky130_fd_sc_hd__inv_1
Xb_f1_9 f1_9 vss vss vdd vdd f1_9_i sky130_fd_sc_hd__inv_1
Xb_f1_10 f1_10 vss vss vdd vdd f1_10_i sky130_fd_sc_hd__inv_1
Xb_f1_11 f1_11 vss vss vdd vdd f1_11_i sky130_fd_sc_hd__inv_1
Xb_f1_12 f1_12 vss vss vdd vdd f1_12_i sky130_fd_sc_hd__inv_1
Xb_f1_13 f1_13 vss vss vdd vdd f1_13_i sky130_fd_sc_hd__inv_1
Xb_f1_14 f1_14 vss vss vdd vdd f1_14_i sky130_fd_sc_hd__inv_1
Xb_f1_15 f1_15 vss vss vdd vdd f1_15_i sky130_fd_sc_hd__inv_1
Xb_f1_16 f1_16 vss vss vdd vdd f1_16_i sky130_fd_sc_hd__inv_1
Xb_f1_17 f1_17 vss vss vdd vdd f1_17_i sky130_fd_sc_hd__inv_1
Xb_f1_18 f1_18 vss vss vdd vdd f1_18_i sky130_fd_sc_hd__inv_1
Xb_f1_19 f1_19 vss vss vdd vdd f1_19_i sky130_fd_sc_hd__inv_1
Xb_f1_20 f1_20 vss vss vdd vdd f1_20_i sky130_fd_sc_hd__inv_1
Xb_f1_21 f1_21 vss vss vdd vdd f1_21_i sky130_fd_sc_hd__inv_1
Xb_f1_22 f1_22 vss vss vdd vdd f1_22_i sky130_fd_sc_hd__inv_1
Xb_f1_23 f1_23 vss vss vdd vdd f1_23_i sky130_fd_sc_hd__inv_1
Xb_f1_24 f1_24 vss vss vdd vdd f1_24_i sky130_fd_sc_hd__inv_1
Xb_f1_25 f1_25 vss vss vdd vdd f1_25_i sky130_fd_sc_hd__inv_1
Xb_f1_26 f1_26 vss vss vdd vdd f1_26_i sky130_fd_sc_hd__inv_1
Xb_f1_27 f1_27 vss vss vdd vdd f1_27_i sky130_fd_sc_hd__inv_1
Xb_f1_28 f1_28 vss vss vdd vdd f1_28_i sky130_fd_sc_hd__inv_1
Xb_f1_29 f1_29 vss vss vdd vdd f1_29_i sky130_fd_sc_hd__inv_1
Xb_f1_30 f1_30 vss vss vdd vdd f1_30_i sky130_fd_sc_hd__inv_1
Xb_f1_31 f1_31 vss vss vdd vdd f1_31_i sky130_fd_sc_hd__inv_1
Xb_f1_32 f1_32 vss vss vdd vdd f1_32_i sky130_fd_sc_hd__inv_1
Xb_f1_33 f1_33 vss vss vdd vdd f1_33_i sky130_fd_sc_hd__inv_1
Xb_f1_34 f1_34 vss vss vdd vdd f1_34_i sky130_fd_sc_hd__inv_1
Xb_f1_35 f1_35 vss vss vdd vdd f1_35_i sky130_fd_sc_hd__inv_1
Xb_f1_36 f1_36 vss vss vdd vdd f1_36_i sky130_fd_sc_hd__inv_1
Xb_f1_37 f1_37 vss vss vdd vdd f1_37_i sky130_fd_sc_hd__inv_1
Xb_f1_38 f1_38 vss vss vdd vdd f1_38_i sky130_fd_sc_hd__inv_1
Xb_f1_39 f1_39 vss vss vdd vdd f1_39_i sky130_fd_sc_hd__inv_1
Xb_f1_40 f1_40 vss vss vdd vdd f1_40_i sky130_fd_sc_hd__inv_1
Xb_f1_41 f1_41 vss vss vdd vdd f1_41_i sky130_fd_sc_hd__inv_1
Xb_f1_42 f1_42 vss vss vdd vdd f1_42_i sky130_fd_sc_hd__inv_1
Xb_f1_43 f1_43 vss vss vdd vdd f1_43_i sky130_fd_sc_hd__inv_1
Xb_f1_44 f1_44 vss vss vdd vdd f1_44_i sky130_fd_sc_hd__inv_1
Xb_f1_45 f1_45 vss vss vdd vdd f1_45_i sky130_fd_sc_hd__inv_1
Xb_f1_46 f1_46 vss vss vdd vdd f1_46_i sky130_fd_sc_hd__inv_1
Xb_f1_47 f1_47 vss vss vdd vdd f1_47_i sky130_fd_sc_hd__inv_1
Xb_f1_48 f1_48 vss vss vdd vdd f1_48_i sky130_fd_sc_hd__inv_1
Xb_f1_49 f1_49 vss vss vdd vdd f1_49_i sky130_fd_sc_hd__inv_1
Xb_f1_50 f1_50 vss vss vdd vdd f1_50_i sky130_fd_sc_hd__inv_1
Xb_f1_51 f1_51 vss vss vdd vdd f1_51_i sky130_fd_sc_hd__inv_1
Xb_f1_52 f1_52 vss vss vdd vdd f1_52_i sky130_fd_sc_hd__inv_1
Xb_f1_53 f1_53 vss vss vdd vdd f1_53_i sky130_fd_sc_hd__inv_1
Xb_f1_54 f1_54 vss vss vdd vdd f1_54_i sky130_fd_sc_hd__inv_1
Xb_f1_55 f1_55 vss vss vdd vdd f1_55_i sky130_fd_sc_hd__inv_1
Xb_f1_56 f1_56 vss vss vdd vdd f1_56_i sky130_fd_sc_hd__inv_1
Xb_f1_57 f1_57 vss vss vdd vdd f1_57_i sky130_fd_sc_hd__inv_1
Xb_f1_58 f1_58 vss vss vdd vdd f1_58_i sky130_fd_sc_hd__inv_1
Xb_f1_59 f1_59 vss vss vdd vdd f1_59_i sky130_fd_sc_hd__inv_1
Xb_f1_60 f1_60 vss vss vdd vdd f1_60_i sky130_fd_sc_hd__inv_1
Xb_f1_61 f1_61 vss vss vdd vdd f1_61_i sky130_fd_sc_hd__inv_1
Xb_f1_62 f1_62 vss vss vdd vdd f1_62_i sky130_fd_sc_hd__inv_1
Xline vdd vss en_i osc t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 dco_line
Xmux vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 sel0_i sel1_i sel2_i sel3_i sel4_i y dco_mux
Xfine vdd vss y f1_0_i f1_1_i f1_2_i f1_3_i f1_4_i f1_5_i f1_6_i f1_7_i f1_8_i f1_9_i f1_10_i f1_11_i f1_12_i f1_13_i f1_14_i f1_15_i f1_16_i f1_17_i f1_18_i f1_19_i f1_20_i f1_21_i f1_22_i f1_23_i f1_24_i f1_25_i f1_26_i f1_27_i f1_28_i f1_29_i f1_30_i f1_31_i f1_32_i f1_33_i f1_34_i f1_35_i f1_36_i f1_37_i f1_38_i f1_39_i f1_40_i f1_41_i f1_42_i f1_43_i f1_44_i f1_45_i f1_46_i f1_47_i f1_48_i f1_49_i f1_50_i f1_51_i f1_52_i f1_53_i f1_54_i f1_55_i f1_56_i f1_57_i f1_58_i f1_59_i f1_60_i f1_61_i f1_62_i f2_0_i f2_1_i f2_2_i f2_3_i f2_4_i f2_5_i f2_6_i vp osc dco_fine
Cw_y y vss 1.5f ; wire load estimate
.ends dco
