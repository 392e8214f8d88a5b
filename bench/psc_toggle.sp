* psc_toggle: toggle margin of the prescaler (psc) alone, design deck
* Run by bench/div.py (it writes header.spice and cells.spice in the run folder). osc comes from a
* pulse source through a kit clkbuf_4; mc is held static through a kit buffer; p is loaded with a kit
* clkbuf_1 input and 4 fF (the swc clock buffer's input and wire), dclk with two kit clkbuf_1 inputs.
* For each input frequency and each mc it prints "psc_f<MHz> mc<mc> = " osc cycles per p cycle
* (2 or 3 when the prescaler works) and dclk_f<MHz> = osc cycles per dclk cycle (4).
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells.spice
.param fin=1.1e9 mcv=0
Vdd vdd 0 {vdd}
Vosc src 0 pulse(0 {vdd} 0.1n 40p 40p {0.5/fin-40p} {1/fin})
Xb src 0 0 vdd vdd osc sky130_fd_sc_hd__clkbuf_4
Vm mcs 0 {mcv*vdd}
Xbm mcs 0 0 vdd vdd mc sky130_fd_sc_hd__buf_1
Xpsc vdd 0 osc mc p dclk psc
Xlp p 0 0 vdd vdd pl sky130_fd_sc_hd__clkbuf_1
Cp p 0 4f
Xld1 dclk 0 0 vdd vdd dl1 sky130_fd_sc_hd__clkbuf_1
Xld2 dclk 0 0 vdd vdd dl2 sky130_fd_sc_hd__clkbuf_1
.options method=trap
.control
set num_threads=1
foreach f 1100 1500 2000 2500 3000
 foreach mm 0 1
  alterparam fin={$f*1e6}
  alterparam mcv=$mm
  reset
  let tper = 1e-6/$f
  let tstep = tper/50
  let tstop = 40*tper
  tran $&tstep $&tstop
  let vh = 0.5*v(vdd)[0]
  meas tran pa when v(p)=$&vh rise=4
  meas tran pb when v(p)=$&vh rise=8
  let np = (pb - pa)/tper/4
  echo psc_f$f mc$mm = $&np
  if $mm = 0
    meas tran da when v(dclk)=$&vh rise=3
    meas tran db when v(dclk)=$&vh rise=7
    let nd = (db - da)/tper/4
    echo dclk_f$f = $&nd
  end
  destroy all
 end
end
.endc
.end
