* cp design bench (ridpll): pump current per code, vrep, clamp, R and Cr, supply; schematic
*
* Run through the block runner, which supplies header.spice (corner) and cells.spice:
*     python3 bench/blocks.py cp tt|ss|ff
*
* A bias block feeds two pumps. Every digital input (up, dn, en, trim) comes from a DC source
* through a kit buffer (sky130_fd_sc_hd__buf_1).
*   X1: vp near vrep, pump idle: the load on vp (conductance at vrep +-10 mV).
*   X1: vp held at vrep + dv by a source; up (dn) current = the source's current with up (dn) on
*       minus the same with both off (so R and the clamps cancel out), for every code 8..63 and
*       dv = -100, -50, 0, +50, +100 mV.
*   X2: vp free: the clamp levels (up, then dn, held on), en low (vp must equal vrep), and a
*       transient at code 63 (up on 0.1..1.1 us, dn on 1.3..2.3 us) for the clamp plot.
*   X3: in the same transient, en rises at 300 ns with up and dn low: how far vrep and vp move when
*       the pump turns on (doc/failures/pump_enable_kick.md).
* R (9 x res_high_po w=1 l=33.4) and Cr (MIM 12 x 12) are measured on copies of the same devices.
* Lines "fig name = value" are figures; lines "tab ..." are the per-code table.

.include header.spice
.include cells.spice
.options method=trap

vddb vddb 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdl vdl 0 {vdd}

xbias vddb 0 vddb nb pb nt bias

* digital sources and kit buffers (the buffers run on vdl)
vs_t0 s_t0 0 0
vs_t1 s_t1 0 0
vs_t2 s_t2 0 0
vs_t3 s_t3 0 0
vs_t4 s_t4 0 0
vs_t5 s_t5 0 0
vs_u1 s_u1 0 0
vs_d1 s_d1 0 0
vs_e2 s_e2 0 {vdd}
vs_u2 s_u2 0 dc 0 pwl(0 0 100n 0 100.1n {vdd} 1100n {vdd} 1100.1n 0)
vs_d2 s_d2 0 dc 0 pwl(0 0 1300n 0 1300.1n {vdd} 2300n {vdd} 2300.1n 0)
xb_t0 s_t0 0 0 vdl vdl t0 sky130_fd_sc_hd__buf_1
xb_t1 s_t1 0 0 vdl vdl t1 sky130_fd_sc_hd__buf_1
xb_t2 s_t2 0 0 vdl vdl t2 sky130_fd_sc_hd__buf_1
xb_t3 s_t3 0 0 vdl vdl t3 sky130_fd_sc_hd__buf_1
xb_t4 s_t4 0 0 vdl vdl t4 sky130_fd_sc_hd__buf_1
xb_t5 s_t5 0 0 vdl vdl t5 sky130_fd_sc_hd__buf_1
xb_u1 s_u1 0 0 vdl vdl up1 sky130_fd_sc_hd__buf_1
xb_d1 s_d1 0 0 vdl vdl dn1 sky130_fd_sc_hd__buf_1
xb_e2 s_e2 0 0 vdl vdl en2 sky130_fd_sc_hd__buf_1
xb_u2 s_u2 0 0 vdl vdl up2 sky130_fd_sc_hd__buf_1
xb_d2 s_d2 0 0 vdl vdl dn2 sky130_fd_sc_hd__buf_1
vs_e3 s_e3 0 dc 0 pwl(0 0 300n 0 300.1n {vdd})
xb_e3 s_e3 0 0 vdl vdl en3 sky130_fd_sc_hd__buf_1

* X1: vp forced to vrep + dv
x1 vdd1 0 up1 dn1 vdl t0 t1 t2 t3 t4 t5 nb pb vp1 vrep1 nt cp
vvp vp1 vrep1 dc 0
* X2: vp free
x2 vdd2 0 up2 dn2 en2 t0 t1 t2 t3 t4 t5 nb pb vp2 vrep2 nt cp
* X3: up and dn low, en rising at 300 ns
x3 vdd3 0 0 0 en3 t0 t1 t2 t3 t4 t5 nb pb vp3 vrep3 nt cp

* copies of R and Cr
vrr rr 0 dc 1
xr1 rr ra 0 sky130_fd_pr__res_high_po w=1 l=33.4
xr2 ra rb 0 sky130_fd_pr__res_high_po w=1 l=33.4
xr3 rb rc 0 sky130_fd_pr__res_high_po w=1 l=33.4
xr4 rc rd 0 sky130_fd_pr__res_high_po w=1 l=33.4
xr5 rd re 0 sky130_fd_pr__res_high_po w=1 l=33.4
xr6 re rf 0 sky130_fd_pr__res_high_po w=1 l=33.4
xr7 rf rg 0 sky130_fd_pr__res_high_po w=1 l=33.4
xr8 rg rh 0 sky130_fd_pr__res_high_po w=1 l=33.4
xr9 rh 0 0 sky130_fd_pr__res_high_po w=1 l=33.4
vcc cc 0 dc 0 ac 1
xcr cc 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.control
set num_threads=1

* ---------------------------------------------------------------- R, Cr, vrep, taps, bias
op
let vd = v(vdd1)
set vdv = "$&vd"
let r_k = -1/vrr#branch/1e3
echo "fig r_kohm = $&r_k"
let vrep_v = v(vrep1)
let vrep_off = (v(vrep1) - v(x1.vm))*1e3
let vh_mv = (v(x1.vh) - v(x1.vm))*1e3
let vl_mv = (v(x1.vl) - v(x1.vm))*1e3
let ibias_ua = -vddb#branch/3*1e6
echo "fig vrep_v = $&vrep_v"
echo "fig vrep_minus_tap_mv = $&vrep_off"
echo "fig clamp_tap_high_mv = $&vh_mv"
echo "fig clamp_tap_low_mv = $&vl_mv"
echo "fig bias_branch_ua = $&ibias_ua"
set rk = "$&r_k"
ac lin 1 1meg 1meg
let c_ff = abs(imag(i(vcc)))/(2*pi*1e6)*1e15
let pole_mhz = 1/(2*pi*$rk*1e3*c_ff*1e-15)/1e6
echo "fig cr_ff = $&c_ff"
echo "fig r_cr_pole_mhz = $&pole_mhz"

* ---------------------------------------------------------------- load on vp near vrep (X1, idle)
* conductance seen from vp at vrep +-10 mV, pump idle: R plus what the clamps and switches add
alter vvp dc = 0.01
op
set ip = "$&vvp#branch"
alter vvp dc = -0.01
op
set im = "$&vvp#branch"
alter vvp dc = 0
let g_us = ($im - $ip)/0.02*1e6
let g_extra = (($im - $ip)/0.02*$rk*1e3 - 1)*100
echo "fig vp_conductance_at_vrep_us = $&g_us"
echo "fig vp_conductance_above_1_over_r_pct = $&g_extra"
destroy all

* ---------------------------------------------------------------- X2: clamp levels, en low
alter vs_t0 dc = $vdv
alter vs_t1 dc = $vdv
alter vs_t2 dc = $vdv
alter vs_t3 dc = $vdv
alter vs_t4 dc = $vdv
alter vs_t5 dc = $vdv
alter vs_u2 dc = $vdv
op
let m1 = (v(vp2) - v(vrep2))*1e3
let m2 = v(vrep2)
echo "fig clamp_up_code63_mv = $&m1"
echo "fig vrep_up_held_code63_v = $&m2"
alter vs_u2 dc = 0
alter vs_d2 dc = $vdv
op
let m3 = (v(vp2) - v(vrep2))*1e3
let m4 = v(vrep2)
echo "fig clamp_dn_code63_mv = $&m3"
echo "fig vrep_dn_held_code63_v = $&m4"
alter vs_t0 dc = 0
alter vs_t1 dc = 0
alter vs_t2 dc = 0
alter vs_t3 dc = 0
alter vs_t4 dc = $vdv
alter vs_t5 dc = 0
op
let m5 = (v(vp2) - v(vrep2))*1e3
echo "fig clamp_dn_code16_mv = $&m5"
alter vs_d2 dc = 0
alter vs_u2 dc = $vdv
op
let m6 = (v(vp2) - v(vrep2))*1e3
echo "fig clamp_up_code16_mv = $&m6"
alter vs_e2 dc = 0
op
let m7 = (v(vp2) - v(vrep2))*1e3
echo "fig en_low_up_held_vp_minus_vrep_mv = $&m7"
alter vs_e2 dc = $vdv
alter vs_u2 dc = 0
destroy all

* ---------------------------------------------------------------- supply current, idle (X1)
alter vs_t0 dc = 0
alter vs_t1 dc = 0
alter vs_t2 dc = 0
alter vs_t3 dc = 0
alter vs_t4 dc = $vdv
alter vs_t5 dc = 0
op
let isup = -vdd1#branch*1e6
echo "fig cp_supply_ua_code16 = $&isup"
alter vs_t0 dc = 0
alter vs_t1 dc = 0
alter vs_t2 dc = 0
alter vs_t3 dc = 0
alter vs_t4 dc = 0
alter vs_t5 dc = $vdv
op
let isup = -vdd1#branch*1e6
echo "fig cp_supply_ua_code32 = $&isup"
alter vs_t0 dc = 0
alter vs_t1 dc = 0
alter vs_t2 dc = 0
alter vs_t3 dc = 0
alter vs_t4 dc = $vdv
alter vs_t5 dc = $vdv
op
let isup = -vdd1#branch*1e6
echo "fig cp_supply_ua_code48 = $&isup"
alter vs_t0 dc = $vdv
alter vs_t1 dc = $vdv
alter vs_t2 dc = $vdv
alter vs_t3 dc = $vdv
alter vs_t4 dc = $vdv
alter vs_t5 dc = $vdv
op
let isup = -vdd1#branch*1e6
echo "fig cp_supply_ua_code63 = $&isup"
* headroom at code 63 with vp at vrep: each source's drain-source voltage beyond its vdsat, and the
* buffer's input-pair tail
let hu = (v(vdd1) - v(x1.su) - abs(@m.x1.xmpu.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let hd = (v(x1.sd) - @m.x1.xmndn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let ht = (v(x1.bt) - @m.x1.xbt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "fig up_source_headroom_mv = $&hu"
echo "fig dn_source_headroom_mv = $&hd"
echo "fig buffer_tail_headroom_mv = $&ht"
destroy all

* ---------------------------------------------------------------- current per code (X1)
* up = I(up on) - I(both off), dn = I(both off) - I(dn on), at vp = vrep + dv
setplot const
let code = 8
while code < 64
  let k = 0
  let rest = code
  while k < 6
    let bit = (rest - 2*floor(rest/2))*$vdv
    alter vs_t$&k dc = $&bit
    let rest = floor(rest/2)
    let k = k + 1
  end
  foreach dv -0.1 -0.05 0 0.05 0.1
    alter vvp dc = $dv
    op
    set i0 = "$&vvp#branch"
    alter vs_u1 dc = $vdv
    op
    set iu = "$&vvp#branch"
    alter vs_u1 dc = 0
    alter vs_d1 dc = $vdv
    op
    set id = "$&vvp#branch"
    alter vs_d1 dc = 0
    let iup = ($iu - $i0)*1e6
    let idn = ($i0 - $id)*1e6
    echo "tab $&code $dv $&iup $&idn"
    destroy all
  end
  let code = code + 1
end
alter vvp dc = 0

* ---------------------------------------------------------------- clamp transient (X2, code 63)
alter vs_t0 dc = $vdv
alter vs_t1 dc = $vdv
alter vs_t2 dc = $vdv
alter vs_t3 dc = $vdv
alter vs_t4 dc = $vdv
alter vs_t5 dc = $vdv
tran 0.2n 2500n 0 1n
meas tran t_vrep avg v(vrep2) from=20n to=90n
meas tran t_up_max max v(vp2) from=100n to=1100n
meas tran t_up_end avg v(vp2) from=1000n to=1100n
meas tran t_dn_min min v(vp2) from=1300n to=2300n
meas tran t_dn_end avg v(vp2) from=2200n to=2300n
let q1 = (t_up_max - t_vrep)*1e3
let q2 = (t_up_end - t_vrep)*1e3
let q3 = (t_dn_min - t_vrep)*1e3
let q4 = (t_dn_end - t_vrep)*1e3
echo "fig clamp_tran_up_peak_mv = $&q1"
echo "fig clamp_tran_up_settled_mv = $&q2"
echo "fig clamp_tran_dn_peak_mv = $&q3"
echo "fig clamp_tran_dn_settled_mv = $&q4"
meas tran e_vrep avg v(vrep3) from=250n to=295n
meas tran e_vrep_max max v(vrep3) from=300n to=600n
meas tran e_vrep_min min v(vrep3) from=300n to=600n
meas tran e_vp_max max v(vp3) from=300n to=600n
meas tran e_vp_min min v(vp3) from=300n to=600n
let q5 = (e_vrep_max - e_vrep)*1e3
let q6 = (e_vrep_min - e_vrep)*1e3
let q7 = (e_vp_max - e_vrep)*1e3
let q8 = (e_vp_min - e_vrep)*1e3
echo "fig enable_vrep_max_mv = $&q5"
echo "fig enable_vrep_min_mv = $&q6"
echo "fig enable_vp_max_mv = $&q7"
echo "fig enable_vp_min_mv = $&q8"
wrdata cp_clamp_wave.txt v(vp2) v(vrep2) v(up2) v(dn2)

.endc
.end
