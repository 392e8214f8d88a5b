* buf: duty cycle of clk_out at 800 MHz, post-divide 1, driven by the ridpll DCO (signoff bench buf)
*
* The DCO (cells/dco.sp, the parent of dco_line, dco_mux and dco_fine) drives the output buffer
* (outbuf) near 800 MHz: each corner starts from the code that a full search found there and
* corrects fine-1 only when the frequency is more than 2 % off (see the control section). The duty
* does not depend on a few steps of fine-1.
* Code pins are static levels that enter through the kit buffers inside cells/dco.sp; en rises through
* its kit buffer at 0.1 ns; vp is held at 7/18 of vdd (vrep) through 100 kOhm with 2 pF (the pump's
* resistor and ripple capacitor). osc also drives the prescaler's input (stand-in: a kit inv_1 and 2 fF of wire);
* pdiv and oen enter through kit buffers; clk_out drives a kit clkbuf_16 input plus 100 fF.
* Figures: freq_mhz (osc at the code found), duty_pct (clk_out high time over its period at /1,
* averaged over cycles 2 to 5), osc_duty_pct (the ring's own duty, for the record),
* outbuf_power_mw (the outbuf's supply alone).
.include cells/dco.sp

* ---- supplies: the outbuf alone on vdob, to read its power
Vdd vdd 0 {vdd}
Vob vdob 0 {vdd}
* ---- DCO codes: coarse binary, fine-1 and fine-2 thermometer (count of engaged loads); fine-2
*      stays at 3, coarse and fine-1 are set with alter in the control section
Ven en 0 pwl(0 0 0.1n 0 0.15n {vdd})
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vf1_0 f1_0 0 0
Vf1_1 f1_1 0 0
Vf1_2 f1_2 0 0
Vf1_3 f1_3 0 0
Vf1_4 f1_4 0 0
Vf1_5 f1_5 0 0
Vf1_6 f1_6 0 0
Vf1_7 f1_7 0 0
Vf1_8 f1_8 0 0
Vf1_9 f1_9 0 0
Vf1_10 f1_10 0 0
Vf1_11 f1_11 0 0
Vf1_12 f1_12 0 0
Vf1_13 f1_13 0 0
Vf1_14 f1_14 0 0
Vf1_15 f1_15 0 0
Vf1_16 f1_16 0 0
Vf1_17 f1_17 0 0
Vf1_18 f1_18 0 0
Vf1_19 f1_19 0 0
Vf1_20 f1_20 0 0
Vf1_21 f1_21 0 0
Vf1_22 f1_22 0 0
Vf1_23 f1_23 0 0
Vf1_24 f1_24 0 0
Vf1_25 f1_25 0 0
Vf1_26 f1_26 0 0
Vf1_27 f1_27 0 0
Vf1_28 f1_28 0 0
Vf1_29 f1_29 0 0
Vf1_30 f1_30 0 0
Vf1_31 f1_31 0 0
Vf1_32 f1_32 0 0
Vf1_33 f1_33 0 0
Vf1_34 f1_34 0 0
Vf1_35 f1_35 0 0
Vf1_36 f1_36 0 0
Vf1_37 f1_37 0 0
Vf1_38 f1_38 0 0
Vf1_39 f1_39 0 0
Vf1_40 f1_40 0 0
Vf1_41 f1_41 0 0
Vf1_42 f1_42 0 0
Vf1_43 f1_43 0 0
Vf1_44 f1_44 0 0
Vf1_45 f1_45 0 0
Vf1_46 f1_46 0 0
Vf1_47 f1_47 0 0
Vf1_48 f1_48 0 0
Vf1_49 f1_49 0 0
Vf1_50 f1_50 0 0
Vf1_51 f1_51 0 0
Vf1_52 f1_52 0 0
Vf1_53 f1_53 0 0
Vf1_54 f1_54 0 0
Vf1_55 f1_55 0 0
Vf1_56 f1_56 0 0
Vf1_57 f1_57 0 0
Vf1_58 f1_58 0 0
Vf1_59 f1_59 0 0
Vf1_60 f1_60 0 0
Vf1_61 f1_61 0 0
Vf1_62 f1_62 0 0
Vf2_0 f2_0 0 {vdd}
Vf2_1 f2_1 0 {vdd}
Vf2_2 f2_2 0 {vdd}
Vf2_3 f2_3 0 0
Vf2_4 f2_4 0 0
Vf2_5 f2_5 0 0
Vf2_6 f2_6 0 0
* ---- vp held at vrep (7/18 of vdd) through the pump's resistor, with its ripple capacitor
Vvp vps 0 {7*vdd/18}
Rvp vps vp 100k
Cvp vp 0 2p
* ---- the ring
Xdco vdd 0 en vp sel0 sel1 sel2 sel3 sel4
+ f1_0 f1_1 f1_2 f1_3 f1_4 f1_5 f1_6 f1_7 f1_8 f1_9 f1_10 f1_11 f1_12 f1_13 f1_14 f1_15
+ f1_16 f1_17 f1_18 f1_19 f1_20 f1_21 f1_22 f1_23 f1_24 f1_25 f1_26 f1_27 f1_28 f1_29 f1_30 f1_31
+ f1_32 f1_33 f1_34 f1_35 f1_36 f1_37 f1_38 f1_39 f1_40 f1_41 f1_42 f1_43 f1_44 f1_45 f1_46 f1_47
+ f1_48 f1_49 f1_50 f1_51 f1_52 f1_53 f1_54 f1_55 f1_56 f1_57 f1_58 f1_59 f1_60 f1_61 f1_62
+ f2_0 f2_1 f2_2 f2_3 f2_4 f2_5 f2_6 osc dco
* the prescaler's input on osc (stand-in) and the wire to it
Xpsl osc 0 0 vdd vdd pscin sky130_fd_sc_hd__inv_1
Cw_osc osc 0 2f
* ---- the output buffer at /1, enabled
Vpd sp 0 {vdd}
Vpz sz 0 0
Xbp0 sp 0 0 vdd vdd pdiv0 sky130_fd_sc_hd__buf_1
Xbp1 sz 0 0 vdd vdd pdiv1 sky130_fd_sc_hd__buf_1
Xbp2 sz 0 0 vdd vdd pdiv2 sky130_fd_sc_hd__buf_1
Xbe sp 0 0 vdd vdd oen sky130_fd_sc_hd__buf_1
Xob vdob 0 osc pdiv0 pdiv1 pdiv2 oen clk_out outbuf
Xl clk_out 0 0 vdd vdd clk_l sky130_fd_sc_hd__clkbuf_16
Cl clk_out 0 100f

* KLU: the same figures as the default solver, a tenth faster on this ring (a buf sample at ff: 90 s against 99 s)
.options method=trap klu
.control
set num_threads=1
* Codes are changed with alter between runs, never with alterparam and reset: a reset reads the
* models again (about 40 s). Values that must outlive a run's vectors are kept in shell variables
* (destroy all clears the run's plot).
* ---- the code: the corner is read from the supply (1.71 V ss, 1.8 V tt, 1.89 V ff), and each
* corner starts near the middle of the codes at which its 30 samples reach 800 MHz on the drawn fine
* stage (clean-clone CI of 47295c1): ss coarse 0 fine-1 19, tt coarse 2 fine-1 10, ff coarse 4
* fine-1 11, fine-2 3, so that most samples take one duty run. The duty run
* measures the frequency; if it is more than 2 % from 800 MHz (another ring, a sample far off),
* fine-1 moves by the frequency error over 0.5 % a step (a band's mean), into the next band when
* it leaves 0..63, and the run is repeated, at most twice.
let vsup = @vdd[dc]
let cc = 2
let f1 = 10
if vsup < 1.75
  let cc = 0
  let f1 = 19
end
if vsup > 1.85
  let cc = 4
  let f1 = 11
end
let tries = 0
let again = 1
while again = 1
  let i = 0
  while i < 5
    let lv = vsup*(floor(cc/2^i) - 2*floor(cc/2^(i+1)))
    alter vsel$&i dc = $&lv
    let i = i + 1
  end
  let i = 0
  while i < 63
    let lv = 0
    if i < f1
      let lv = vsup
    end
    alter vf1_$&i dc = $&lv
    let i = i + 1
  end
  * ---- the duty run: 62 steps a cycle (crossings interpolated: about 1 ps, 0.2 % of duty), cycles 2 to 5,
  *      8.5 ns: room for the fifth rising edge of a ring up to 20 % slow
  tran 20p 8.5n
  let vh = 0.5*v(vdd)[0]
  meas tran fa when v(osc)=$&vh rise=2
  meas tran fb when v(osc)=$&vh rise=5
  let ferr = 3/(fb - fa)/800e6 - 1
  let tries = tries + 1
  let again = 0
  if abs(ferr) > 0.02
    if tries < 3
      let again = 1
    end
  end
  if again = 1
    set fes = "$&ferr"
    destroy all
    let ferr = $fes
    let f1 = floor(f1 + ferr/0.005 + 0.5)
    if f1 < 0
      let cc = cc - 1
      let f1 = 31
    end
    if f1 > 63
      let cc = cc + 1
      let f1 = 31
    end
    if cc < 0
      let cc = 0
      let f1 = 0
    end
  end
end
echo code coarse $&cc fine1 $&f1 fine2 3 after $&tries runs
let vh = 0.5*v(vdd)[0]
meas tran r1 when v(clk_out)=$&vh rise=2
meas tran r2 when v(clk_out)=$&vh rise=5
meas tran o1 when v(osc)=$&vh rise=2
meas tran o2 when v(osc)=$&vh rise=5
let per = (r2 - r1)/3
let fmhz = 1e-6/per
* duty from the crossings of every cycle between r1 and r2
let dsum = 0
let osum = 0
let k = 0
while k < 3
  let kk = k + 2
  meas tran rk when v(clk_out)=$&vh rise=$&kk
  meas tran fk when v(clk_out)=$&vh fall=1 from=$&rk
  meas tran ork when v(osc)=$&vh rise=$&kk
  meas tran ofk when v(osc)=$&vh fall=1 from=$&ork
  let dsum = dsum + (fk - rk)
  let osum = osum + (ofk - ork)
  let k = k + 1
end
let duty = 100*dsum/(r2 - r1)
let oduty = 100*osum/(o2 - o1)
meas tran iob avg i(vob) from=$&r1 to=$&r2
let pob = -iob*v(vdd)[0]*1e3
echo freq_mhz = $&fmhz
echo duty_pct = $&duty
echo osc_duty_pct = $&oduty
echo outbuf_power_mw = $&pob
.endc
.end
