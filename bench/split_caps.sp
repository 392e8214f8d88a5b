* split_caps: switched capacitance of the DCO's unit gates at the sizes used, for the coarse/fine split
* (C_inv, C_nand2, C_nor2 of "A Design Procedure of Digitally Controlled Oscillator for Power
* Optimization", section II). model/split.py runs it at tt: it puts the corner header, the leaf cells
* (cells/dco_line.sp, dco_mux.sp, dco_fine.sp) and the kit's hd cells in front of this deck.
*
* Each unit is driven by a kit buf_1 (driven by a 500 MHz pulse) through a 0 V ammeter, from its own
* supply. Switched capacitance of a unit = (charge into its input on a rising edge + charge drawn from
* its own supply in one cycle) / vdd: its input, its own drains and its output wire, as the ring sees it.
*   C_inv   one forward inverter of the coarse line (dco_tap) with its 1 fF tap wire
*   C_nand2 half of one 2:1 mux level (dco_lvl: T and R NAND2, R passing the edge), with its 1 fF wire
*   C_nor2  one fine-1 NOR2 load (dco_f1), engaged, with its internal wires
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpulse src 0 pulse(0 {vdd} 0.2n 60p 60p 0.94n 2n)

* unit 1: dco_tap
Xd1 src vss vss vdd vdd d1 sky130_fd_sc_hd__buf_1
Vm1 d1 i1 0
Vs1 s1 0 {vdd}
Xu1 s1 vss i1 z1 dco_tap
Cw_z1 z1 vss 1f ; wire load estimate (tap wire)

* unit 2: dco_lvl, a = 1 (T passes t), rin = 1 (R passes T)
Xd2 src vss vss vdd vdd d2 sky130_fd_sc_hd__buf_1
Vm2 d2 i2 0
Vs2 s2 0 {vdd}
Xu2 s2 vss i2 s2 s2 r2 dco_lvl
Cw_r2 r2 vss 1f ; wire load estimate (return wire)

* unit 3: dco_f1, engaged (its b input is active low: tied to vss)
Xd3 src vss vss vdd vdd d3 sky130_fd_sc_hd__buf_1
Vm3 d3 i3 0
Vs3 s3 0 {vdd}
Xu3 s3 vss i3 vss dco_f1

.options method=trap
.tran 10p 8.2n 0 10p
.control
set num_threads=1
run
meas tran qi1 integ i(Vm1) from=4.2n to=5.2n
meas tran qs1 integ i(Vs1) from=4.2n to=6.2n
meas tran qi2 integ i(Vm2) from=4.2n to=5.2n
meas tran qs2 integ i(Vs2) from=4.2n to=6.2n
meas tran qi3 integ i(Vm3) from=4.2n to=5.2n
meas tran qs3 integ i(Vs3) from=4.2n to=6.2n
let vsup = v(s1)[0]
let c_inv_ff = (qi1 - qs1) / vsup * 1e15
let c_nand2_ff = (qi2 - qs2) / vsup / 2 * 1e15
let c_nor2_ff = (qi3 - qs3) / vsup * 1e15
print c_inv_ff c_nand2_ff c_nor2_ff
.endc
.end
