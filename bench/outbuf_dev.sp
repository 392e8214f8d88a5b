* outbuf_dev: post-divider and output driver of ridpll, design deck
* The runner bench/div.py (--outbuf) writes header.spice (corner models, temperature, .param vdd),
* cells.spice (outbuf) and params.spice (.param fin) into the run folder and runs this deck there.
* osc comes from a pulse source through a kit clkbuf_2 (real edges, real source impedance), pdiv and
* oen through kit buffers; clk_out drives a kit clkbuf_16 input plus 100 fF.
* At /1 the output is the inverse of osc (see the cell), so the outbuf's own duty error is
* duty_out + duty_osc - 100. Figures:
*   duty_osc, duty_out, dist_pct (the outbuf's share), p_uw (power at /1), f2_mhz, f4_mhz,
*   duty2, duty4; the gating run (oen rises and falls at phases unrelated to osc) is written to
*   gate.txt for the runner, which prints gate_min_ns and gate_end_v
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells.spice
.include params.spice
.param s0=1 s1=0 s2=0 ton=0 toff=1e6
Vdd vdd 0 {vdd}
Vob vob 0 {vdd}
Vosc src 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fin-50p} {1/fin})
Xbo src 0 0 vdd vdd osc sky130_fd_sc_hd__clkbuf_2
VD0 ds0 0 {s0*vdd}
VD1 ds1 0 {s1*vdd}
VD2 ds2 0 {s2*vdd}
Xb0 ds0 0 0 vdd vdd pdiv0 sky130_fd_sc_hd__buf_1
Xb1 ds1 0 0 vdd vdd pdiv1 sky130_fd_sc_hd__buf_1
Xb2 ds2 0 0 vdd vdd pdiv2 sky130_fd_sc_hd__buf_1
* oen: high from ton to toff (ns), edges of 100 ps, through a kit buffer
Ven oes 0 pwl(0 0 {ton*1n} 0 {ton*1n+100p} {vdd} {toff*1n} {vdd} {toff*1n+100p} 0)
Xbe oes 0 0 vdd vdd oen sky130_fd_sc_hd__buf_1
Xdut vob 0 osc pdiv0 pdiv1 pdiv2 oen clk_out outbuf
* load: the kit clkbuf_16 input and 100 fF
Xl clk_out 0 0 vdd vdd clk_l sky130_fd_sc_hd__clkbuf_16
Cl clk_out 0 100f
.options method=trap
.control
set num_threads=1
let fin = 1/@vosc[pulse][6]
let tper = 1/fin
let tstep = tper/200
* ---- /1: duty and power
let tstop = 40*tper
tran $&tstep $&tstop
let vh = 0.5*v(vdd)[0]
meas tran ir1 when v(osc)=$&vh rise=20
meas tran if1 when v(osc)=$&vh fall=20
meas tran ir2 when v(osc)=$&vh rise=30
meas tran or1 when v(clk_out)=$&vh rise=20
meas tran of1 when v(clk_out)=$&vh fall=1 from=$&or1
meas tran or2 when v(clk_out)=$&vh rise=30
meas tran iob avg i(vob) from=$&ir1 to=$&ir2
let dosc = 100*(if1 - ir1)/((ir2 - ir1)/10)
let dout = 100*(of1 - or1)/((or2 - or1)/10)
let dist = dout + dosc - 100
let puw = -iob*v(vdd)[0]*1e6
echo duty_osc = $&dosc
echo duty_out = $&dout
echo dist_pct = $&dist
echo p_uw = $&puw
destroy all
* ---- /2 and /4
alterparam s0=0
alterparam s1=1
reset
tran $&tstep $&tstop
let vh = 0.5*v(vdd)[0]
meas tran a1 when v(clk_out)=$&vh rise=4
meas tran a2 when v(clk_out)=$&vh fall=1 from=$&a1
meas tran a3 when v(clk_out)=$&vh rise=14
let f2 = 10/(a3 - a1)/1e6
let du2 = 100*(a2 - a1)/((a3 - a1)/10)
echo f2_mhz = $&f2
echo duty2 = $&du2
destroy all
alterparam s1=0
alterparam s2=1
reset
tran $&tstep $&tstop
let vh = 0.5*v(vdd)[0]
meas tran b1 when v(clk_out)=$&vh rise=2
meas tran b2 when v(clk_out)=$&vh fall=1 from=$&b1
meas tran b3 when v(clk_out)=$&vh rise=7
let f4 = 5/(b3 - b1)/1e6
let du4 = 100*(b2 - b1)/((b3 - b1)/5)
echo f4_mhz = $&f4
echo duty4 = $&du4
destroy all
* ---- gating at /1: oen rises and falls at phases unrelated to osc
alterparam s2=0
alterparam s0=1
alterparam ton=5.37
alterparam toff=17.71
reset
tran $&tstep 25n
let vh = 0.5*v(vdd)[0]
* the runner reads the gating waveform and prints gate_min_ns (shortest high pulse of clk_out) and
* gate_end_v (clk_out at the end, 7 ns after oen fell)
wrdata gate.txt v(oen) v(clk_out)
.endc
.end
