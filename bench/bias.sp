* bias design bench (ridpll): reference current, enable, start-up on a supply ramp; schematic
*
* Run through the block runner, which supplies header.spice (corner) and cells.spice:
*     python3 bench/blocks.py bias tt|ss|ff
*
* Each bias block is loaded by a pump (cp, code 63, enabled, up and dn low), its real load on
* nbias and pbias. The current is read from two probe devices that copy the reference devices
* named in bias.sp (nfet 7 x W=2 L=2 on nbias, pfet 8 x W=4 L=2 on pbias) into 0.9 V sources.
*   A: vdd steady, en high          -> reference current, node voltages, supply current
*   B: vdd steady, en low (buffer)  -> off: nbias, pbias, supply current
*   C: vdd ramps 0 -> vdd in 100 ns -> start-up time (probe current within 5% of final)
*   D: vdd ramps 0 -> vdd in 10 us  -> start-up on a slow ramp
* en of C and D is tied to their own ramping supply through a kit buffer (en follows the supply).

.include header.spice
.include cells.spice
.options method=trap

vda vda 0 {vdd}
vdb vdb 0 {vdd}
vdc vdc 0 pwl(0 0 1u 0 1.1u {vdd})
vdd_d vdd_d 0 pwl(0 0 1u 0 11u {vdd})
vdl vdl 0 {vdd}
vla vla 0 {vdd}
vlb vlb 0 {vdd}

* enables through kit buffers
ven_b s_enb 0 0
xbe_b s_enb 0 0 vdl vdl enb sky130_fd_sc_hd__buf_1
xbe_c vdc 0 0 vdc vdc enc sky130_fd_sc_hd__buf_1
xbe_d vdd_d 0 0 vdd_d vdd_d end sky130_fd_sc_hd__buf_1

* devices under test
xa vda 0 vda nba pba bias
xb vdb 0 enb nbb pbb bias
xc vdc 0 enc nbc pbc bias
xd vdd_d 0 end nbd pbd bias

* loads: a pump each (code 63, en high, up = dn = 0); A's and B's pumps on their own supplies
xla vla 0 0 0 vla vla vla vla vla vla vla nba pba vpa vra cp
xlb vlb 0 0 0 vlb vlb vlb vlb vlb vlb vlb nbb pbb vpb vrb cp
xlc vdc 0 0 0 vdc vdc vdc vdc vdc vdc vdc nbc pbc vpc vrc cp
xld vdd_d 0 0 0 vdd_d vdd_d vdd_d vdd_d vdd_d vdd_d vdd_d nbd pbd vpd vrd cp

* probes (copies of the reference devices into 0.9 V)
vpna pna 0 0.9
xpna pna nba 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
vppa ppa 0 0.9
xppa ppa pba vda vda sky130_fd_pr__pfet_01v8 W=4 L=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpnc pnc 0 0.9
xpnc pnc nbc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpnd pnd 0 0.9
xpnd pnd nbd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let in_ua = -vpna#branch*1e6
let ip_ua = vppa#branch*1e6
let nb_v = v(nba)
let pb_v = v(pba)
let vsg_v = v(vda) - v(pba)
let nboff = v(nbb)
let pboff_below_vdd = (v(vdb) - v(pbb))*1e3
echo "fig iref_nbias_ua = $&in_ua"
echo "fig iref_pbias_ua = $&ip_ua"
echo "fig nbias_v = $&nb_v"
echo "fig pbias_vsg_v = $&vsg_v"
echo "fig off_nbias_v = $&nboff"
echo "fig off_pbias_below_vdd_mv = $&pboff_below_vdd"
* supply of the bias block alone (A and B: the pumps have their own sources vla, vlb; vda also
* feeds the pfet probe, which is subtracted)
let isup_on = -vda#branch*1e6 - ip_ua
let isup_off = -vdb#branch*1e6
echo "fig bias_supply_on_ua = $&isup_on"
echo "fig bias_supply_off_ua = $&isup_off"

tran 2n 16u 0 5n
meas tran ic_end avg i(vpnc) from=2.9u to=3u
meas tran id_end avg i(vpnd) from=15.5u to=16u
let ic95 = 0.95*ic_end
let id95 = 0.95*id_end
meas tran tc95 when i(vpnc)=$&ic95 cross=1
meas tran td95 when i(vpnd)=$&id95 cross=1
let c_ua = -ic_end*1e6
let d_ua = -id_end*1e6
let c_ns = (tc95 - 1.1u)*1e9
let d_ns = (td95 - 11u)*1e9
echo "fig ramp100ns_final_ua = $&c_ua"
echo "fig ramp100ns_settle95_after_ramp_end_ns = $&c_ns"
echo "fig ramp10us_final_ua = $&d_ua"
echo "fig ramp10us_settle95_after_ramp_end_ns = $&d_ns"
wrdata bias_start_wave.txt v(vdc) i(vpnc) v(vdd_d) i(vpnd)
.endc
.end
