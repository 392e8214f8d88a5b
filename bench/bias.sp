* bias: reference and amplifier currents, start-up, enable and supply step, each bias loaded by a pump (ridpll)
*
* Every bias is loaded as in the IP by a pump (cp at code 63, enabled) on the same supply. Currents are
* read from probe copies of the reference devices (nbias and ntail: nfet 7 x W=2 L=2; pbias: pfet
* 8 x W=4 L=2) into 0.9 V.

* SUPPLIES
* a: steady, +90 mV in 1 ns at 1 us; b: steady, en low; c: 0 -> vdd in 100 ns; d: 0 -> vdd in 10 ms;
* e: steady, en rising at 1 us
Va va 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd+0.09})
Vb vb 0 {vdd}
Vc vc 0 pwl(0 0 100n {vdd})
Vd vd 0 pwl(0 0 10m {vdd})
Ve ve 0 {vdd}
Vl vl 0 {vdd}

* BIAS SUPPLY CURRENT
Vma va vab 0
Vmb vb vbb 0

* ENABLES AND PUMP INPUTS
* Kit buffers drive them. c and d take en from their own ramping supply, as at power-up.
Vsu su 0 0
Vsh sh 0 {vdd}
Vsl sl 0 0
Vse se 0 pwl(0 0 1u 0 1.001u {vdd})
Xbu su 0 0 vl vl upa sky130_fd_sc_hd__buf_1
Xbh sh 0 0 vl vl hi sky130_fd_sc_hd__buf_1
Xbl sl 0 0 vl vl lo sky130_fd_sc_hd__buf_1
Xbe se 0 0 vl vl ene sky130_fd_sc_hd__buf_1
Xbc vc 0 0 vc vc enc sky130_fd_sc_hd__buf_1
Xbd vd 0 0 vd vd end sky130_fd_sc_hd__buf_1

* A: RUNNING, PUMP AT CODE 63
Xa vab 0 va nba pba nta bias
Xpa va 0 upa lo hi hi hi hi hi hi hi nba pba vpa vra nta cp
Vvp vpa vra 0

* B: EN LOW
Xb vbb 0 lo nbb pbb ntb bias
Xpb vb 0 lo lo hi hi hi hi hi hi hi nbb pbb vpb vrb ntb cp

* C, D: SUPPLY RAMPS
Xc vc 0 enc nbc pbc ntc bias
Xpc vc 0 0 0 vc vc vc vc vc vc vc nbc pbc vpc vrc ntc cp
Xd vd 0 end nbd pbd ntd bias
Xpd vd 0 0 0 vd vd vd vd vd vd vd nbd pbd vpd vrd ntd cp

* E: EN RISING
Xe ve 0 ene nbe pbe nte bias
Xpe ve 0 0 0 hi hi hi hi hi hi hi nbe pbe vpe vre nte cp

* PROBES
Vra pra 0 0.9
XPRA pra nba 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vta pta 0 0.9
XPTA pta nta 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpa ppa 0 0.9
XPPA ppa pba vl vl sky130_fd_pr__pfet_01v8 W=4 L=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrc prc 0 0.9
XPRC prc nbc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtc ptc 0 0.9
XPTC ptc ntc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vrd prd 0 0.9
XPRD prd nbd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtd ptd 0 0.9
XPTD ptd ntd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vre pre 0 0.9
XPRE pre nbe 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vte pte 0 0.9
XPTE pte nte 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COPY OF THE PUMP'S R
Vr rr 0 1
XR1 rr r1 0 sky130_fd_pr__res_high_po w=1 l=33.4
XR2 r1 r2 0 sky130_fd_pr__res_high_po w=1 l=33.4
XR3 r2 r3 0 sky130_fd_pr__res_high_po w=1 l=33.4
XR4 r3 r4 0 sky130_fd_pr__res_high_po w=1 l=33.4
XR5 r4 r5 0 sky130_fd_pr__res_high_po w=1 l=33.4
XR6 r5 r6 0 sky130_fd_pr__res_high_po w=1 l=33.4
XR7 r6 r7 0 sky130_fd_pr__res_high_po w=1 l=33.4
XR8 r7 r8 0 sky130_fd_pr__res_high_po w=1 l=33.4
XR9 r8 0 0 sky130_fd_pr__res_high_po w=1 l=33.4

.options method=trap
.control
set num_threads=1

* OPERATING POINT, PUMP IDLE
op
let iref_ua = -vra#branch*1e6
let iref_pbias_ua = vpa#branch*1e6
let itail_ua = -vta#branch*1e6
let r_kohm = -1/vr#branch/1e3
let supply_on_ua = vma#branch*1e6
let supply_off_ua = vmb#branch*1e6
let off_nbias_mv = v(nbb)*1e3
let off_ntail_mv = v(ntb)*1e3
let off_pbias_below_vdd_mv = (v(vb) - v(pbb))*1e3
let start_node_mv = v(xa.start)*1e3
print iref_ua
print iref_pbias_ua
print itail_ua
print r_kohm
print supply_on_ua
print supply_off_ua
print off_nbias_mv
print off_ntail_mv
print off_pbias_below_vdd_mv
print start_node_mv
set rk = "$&r_kohm"
set idle = "$&vvp#branch"

* ICP AT CODE 63, UP HELD LESS IDLE
let vh = v(vl)
alter Vsu dc = $&vh
op
let icp63_ua = (vvp#branch - $idle)*1e6
let icp_r63_v = icp63_ua*$rk*1e-3
print icp63_ua
print icp_r63_v
destroy all

* SUPPLY STEP, FAST RAMP, EN RISING
tran 0.2n 3u 0 1n
let before = (time gt 0.8u)*(time lt 0.99u)
let after = (time gt 2.8u)
let icp_before = vecmax(i(Vvp)*before)
let icp_after = vecmax(i(Vvp)*after)
let dev = abs(i(Vvp)/icp_before - 1)*(time gt 1u)
let step_peak_pct = vecmax(dev)*100
let step_settled_pct = (icp_after/icp_before - 1)*100
let rc_end = vecmax(-i(Vrc)*after)
let tc_end = vecmax(-i(Vtc)*after)
let rc_out = abs(-i(Vrc)/rc_end - 1) gt 0.05
let tc_out = abs(-i(Vtc)/tc_end - 1) gt 0.05
let start_fast_ref_ns = vecmax(rc_out*time)*1e9
let start_fast_tail_ns = vecmax(tc_out*time)*1e9
let ramp_fast_ref_ua = rc_end*1e6
let ramp_fast_tail_ua = tc_end*1e6
let re_end = vecmax(-i(Vre)*after)
let te_end = vecmax(-i(Vte)*after)
let re_out = abs(-i(Vre)/re_end - 1) gt 0.05
let te_out = abs(-i(Vte)/te_end - 1) gt 0.05
let start_en_ref_ns = (vecmax(re_out*time) - 1u)*1e9
let start_en_tail_ns = (vecmax(te_out*time) - 1u)*1e9
let vrep_end = vecmax(v(vre)*after)
let vrep_out = abs(v(vre) - vrep_end) gt 1m
let start_en_vrep_ns = (vecmax(vrep_out*time) - 1u)*1e9
print step_peak_pct
print step_settled_pct
print start_fast_ref_ns
print start_fast_tail_ns
print ramp_fast_ref_ua
print ramp_fast_tail_ua
print start_en_ref_ns
print start_en_tail_ns
print start_en_vrep_ns
wrdata bias_start_fast.txt v(vc) i(Vrc) i(Vtc) i(Vvp)
destroy all

* SLOW RAMP
tran 1u 11m 0 5u
let after = time gt 10.5m
let rd_end = vecmax(-i(Vrd)*after)
let td_end = vecmax(-i(Vtd)*after)
let rd_out = abs(-i(Vrd)/rd_end - 1) gt 0.05
let td_out = abs(-i(Vtd)/td_end - 1) gt 0.05
let start_slow_ref_ms = vecmax(rd_out*time)*1e3
let start_slow_tail_ms = vecmax(td_out*time)*1e3
let ramp_slow_ref_ua = rd_end*1e6
let ramp_slow_tail_ua = td_end*1e6
print start_slow_ref_ms
print start_slow_tail_ms
print ramp_slow_ref_ua
print ramp_slow_tail_ua
.endc
.end
