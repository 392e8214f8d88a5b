* pfd design bench (ridpll): reset pulse width and up/dn pulse widths, schematic
*
* Run through the block runner, which supplies header.spice (corner) and cells.spice:
*     python3 bench/blocks.py pfd tt|ss|ff
*
* Three PFDs, each loaded by a pump (cp, code 40) on a shared bias, see ref and fb at
* 25 MHz, each input through its own kit buffer (sky130_fd_sc_hd__buf_2, driven by 100 ps source edges):
*   A: fb in phase with ref    -> reset pulse (up and dn both high)
*   B: ref leads fb by 300 ps  -> up ~ 300 ps + reset, dn ~ reset
*   C: ref lags fb by 300 ps   -> dn ~ 300 ps + reset, up ~ reset
* Figures are taken in the fourth reference cycle (t = 120..160 ns). In A, the mean of vp - vrep
* over that cycle is the pump's net charge per cycle times R / T_ref (a static phase offset).

.include header.spice
.include cells.spice
.options method=trap
.param tck=40n tr=100p t0=4n

* supplies: the PFDs on their own source for their current
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}

* clock sources and kit buffers (real edges)
vref refs 0 pulse(0 {vdd} {t0} {tr} {tr} {tck/2-tr} {tck})
vfba fbas 0 pulse(0 {vdd} {t0} {tr} {tr} {tck/2-tr} {tck})
vfbb fbbs 0 pulse(0 {vdd} {t0+300p} {tr} {tr} {tck/2-tr} {tck})
vfbc fbcs 0 pulse(0 {vdd} {t0-300p} {tr} {tr} {tck/2-tr} {tck})
xbra refs 0 0 vdd vdd refa sky130_fd_sc_hd__buf_2
xbrb refs 0 0 vdd vdd refb sky130_fd_sc_hd__buf_2
xbrc refs 0 0 vdd vdd refc sky130_fd_sc_hd__buf_2
xba fbas 0 0 vdd vdd fba sky130_fd_sc_hd__buf_2
xbb fbbs 0 0 vdd vdd fbb sky130_fd_sc_hd__buf_2
xbc fbcs 0 0 vdd vdd fbc sky130_fd_sc_hd__buf_2

* devices under test
xpa vddp 0 refa fba upa dna pfd
xpb vddp 0 refb fbb upb dnb pfd
xpc vddp 0 refc fbc upc dnc pfd

* loads: the pump's inputs (a cp each, code 40 = 101000, enabled), one bias
xbias vdd 0 vdd nb pb nt bias
xca vdd 0 upa dna vdd 0 0 0 vdd 0 vdd nb pb vpa vrepa nt cp
xcb vdd 0 upb dnb vdd 0 0 0 vdd 0 vdd nb pb vpb vrepb nt cp
xcc vdd 0 upc dnc vdd 0 0 0 vdd 0 vdd nb pb vpc vrepc nt cp

.control
set num_threads=1
tran 2p 165n 0 10p
let vh = v(vdd)[0]/2
* A: reset pulse (both high) = from the later rise to the earlier fall
meas tran a_up_r when v(upa)=$&vh rise=1 td=120n
meas tran a_dn_r when v(dna)=$&vh rise=1 td=120n
meas tran a_up_f when v(upa)=$&vh fall=1 td=120n
meas tran a_dn_f when v(dna)=$&vh fall=1 td=120n
let a_reset = min(a_up_f, a_dn_f) - max(a_up_r, a_dn_r)
let a_skew = a_up_r - a_dn_r
* B: ref leads by 300 ps
meas tran b_up_w trig v(upb) val=$&vh rise=1 td=120n targ v(upb) val=$&vh fall=1 td=120n
meas tran b_dn_w trig v(dnb) val=$&vh rise=1 td=120n targ v(dnb) val=$&vh fall=1 td=120n
* C: ref lags by 300 ps
meas tran c_up_w trig v(upc) val=$&vh rise=1 td=120n targ v(upc) val=$&vh fall=1 td=120n
meas tran c_dn_w trig v(dnc) val=$&vh rise=1 td=120n targ v(dnc) val=$&vh fall=1 td=120n
* ref buffer output to up (clock to output)
meas tran a_ck_up trig v(refa) val=$&vh rise=1 td=120n targ v(upa) val=$&vh rise=1 td=120n
* vp ripple of pump A in lock (fourth cycle) and the PFDs' supply current
meas tran a_vp_max max v(vpa) from=120n to=160n
meas tran a_vp_min min v(vpa) from=120n to=160n
meas tran a_vrep avg v(vrepa) from=120n to=160n
meas tran a_vp_avg avg v(vpa) from=120n to=160n
meas tran i_pfd3 avg i(vddp) from=120n to=160n
let a_reset_ps = a_reset*1e12
let a_skew_ps = a_skew*1e12
let b_up_ps = b_up_w*1e12
let b_dn_ps = b_dn_w*1e12
let c_up_ps = c_up_w*1e12
let c_dn_ps = c_dn_w*1e12
let ck_up_ps = a_ck_up*1e12
let vp_hi_mv = (a_vp_max - a_vrep)*1e3
let vp_lo_mv = (a_vp_min - a_vrep)*1e3
let vp_avg_uv = (a_vp_avg - a_vrep)*1e6
let i_pfd_ua = -i_pfd3/3*1e6
echo "fig reset_pulse_ps = $&a_reset_ps"
echo "fig up_dn_rise_skew_ps = $&a_skew_ps"
echo "fig lead300_up_ps = $&b_up_ps"
echo "fig lead300_dn_ps = $&b_dn_ps"
echo "fig lag300_up_ps = $&c_up_ps"
echo "fig lag300_dn_ps = $&c_dn_ps"
echo "fig ref_to_up_ps = $&ck_up_ps"
echo "fig lock_vp_above_vrep_mv = $&vp_hi_mv"
echo "fig lock_vp_below_vrep_mv = $&vp_lo_mv"
echo "fig lock_vp_mean_offset_uv = $&vp_avg_uv"
echo "fig pfd_supply_ua = $&i_pfd_ua"
wrdata pfd_wave.txt v(refa) v(fba) v(upa) v(dna) v(upb) v(dnb) v(upc) v(dnc) v(vpa) v(vrepa)
.endc
.end
