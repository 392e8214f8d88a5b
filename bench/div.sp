* div: prescaler (psc) and pulse-swallow counter (swc) of ridpll, design deck
* The runner bench/div.py writes header.spice (corner models, temperature, .param vdd),
* cells.spice (psc and swc) and params.spice (.param fin) into the run folder and runs this deck there.
* osc comes from a pulse source through a kit clkbuf_4 (real edges, real source impedance);
* P and S enter through kit buffers as the logic drives them. Loads: fb sees 10 fF of wire plus a kit
* buffer input (the pfd's flip-flop clocks and the bbpd's input buffer are of that size); dclk sees a
* kit flip-flop clock pin and a kit clkbuf_1 input, as in the logic.
* run (the logic's div_en, through a kit buffer) is low until 12.3 osc periods, high for 3N + 8 osc
* periods, low for 10.55 and then high again, so the counter restarts from power-up and once after
* counting, at two phases of p.
* Figures: nNN = osc cycles between fb rising edges with P, S set for N = NN (two periods each,
* both must agree), hNN = fb's high time over its period, dNN = fb's rise after the last osc rise
* (ps, modulo one osc period), dclk_ratio = osc cycles per dclk cycle, p_uw = power of psc + swc at
* the N = 32 setting; rNN = osc periods from run's rise to fb's first rise after it, and fNN = osc
* cycles from that rise to the next, for each restart; a rise while run is low is counted in qNN
* from 8 osc periods after the start (the hold has then taken whatever state the operating point
* left) and from 6 after run's fall (rq falls at the next edge of p, fb at the one after).
.include header.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells.spice
.include params.spice
.param p0=0 p1=0 p2=0 p3=1 p4=0 sv=0
Vdd vdd 0 {vdd}
* own supply for the divider, to read its power
Vdiv vdiv 0 {vdd}
Vosc src 0 pulse(0 {vdd} 0.2n 60p 60p {0.5/fin-60p} {1/fin})
Xbo src 0 0 vdd vdd osc sky130_fd_sc_hd__clkbuf_4
VP0 ps0 0 {p0*vdd}
VP1 ps1 0 {p1*vdd}
VP2 ps2 0 {p2*vdd}
VP3 ps3 0 {p3*vdd}
VP4 ps4 0 {p4*vdd}
VSel ss 0 {sv*vdd}
.param nrun=32
.param trun={12.3/fin} tfall={trun + (3*nrun + 8)/fin} trise={tfall + 10.55/fin}
Vrun rs 0 PWL(0 0 {trun} 0 {trun+60p} {vdd} {tfall} {vdd} {tfall+60p} 0 {trise} 0 {trise+60p} {vdd})
Xbrun rs 0 0 vdd vdd run sky130_fd_sc_hd__buf_1
XbP0 ps0 0 0 vdd vdd P0 sky130_fd_sc_hd__buf_1
XbP1 ps1 0 0 vdd vdd P1 sky130_fd_sc_hd__buf_1
XbP2 ps2 0 0 vdd vdd P2 sky130_fd_sc_hd__buf_1
XbP3 ps3 0 0 vdd vdd P3 sky130_fd_sc_hd__buf_1
XbP4 ps4 0 0 vdd vdd P4 sky130_fd_sc_hd__buf_1
XbS  ss  0 0 vdd vdd S  sky130_fd_sc_hd__buf_1
Xpsc vdiv 0 osc mc p dclk psc
Xswc vdiv 0 p P0 P1 P2 P3 P4 S run mc fb swc
* fb load: wire and the next stages' inputs
Cfb fb 0 10f
Xlfb fb 0 0 vdd vdd fbl sky130_fd_sc_hd__buf_1
* dclk load: a kit flip-flop's clock and a kit clkbuf input
Xldf dq dclk 0 0 vdd vdd dq_q sky130_fd_sc_hd__dfxtp_1
Xldb dclk 0 0 vdd vdd dclkl sky130_fd_sc_hd__clkbuf_1
Vdq dq 0 0
.options method=trap
.control
set num_threads=1
let fin = 1/@vosc[pulse][6]
* N = 2P + S: (P, S) = (8, 0), (8, 1), (15, 1), (16, 0)
foreach nn 16 17 31 32
  if $nn = 16
    alterparam nrun=16
    alterparam p0=0 
    alterparam p1=0
    alterparam p2=0
    alterparam p3=1
    alterparam p4=0
    alterparam sv=0
  end
  if $nn = 17
    alterparam nrun=17
    alterparam sv=1
  end
  if $nn = 31
    alterparam nrun=31
    alterparam p0=1
    alterparam p1=1
    alterparam p2=1
    alterparam p3=1
    alterparam p4=0
    alterparam sv=1
  end
  if $nn = 32
    alterparam nrun=32
    alterparam p0=0
    alterparam p1=0
    alterparam p2=0
    alterparam p3=0
    alterparam p4=1
    alterparam sv=0
  end
  reset
  let tper = 1/fin
  let tstop = tper*(31 + 6.3*$nn)
  let tstep = tper/50
  tran $&tstep $&tstop
  * the counter has settled after at most 32 prescaler cycles (<= 96 osc cycles); take the last two
  meas tran ta when v(fb)=0.5*vdd rise=last
  let t3 = ta - 2.5*$nn*tper
  meas tran t1 when v(fb)=0.5*vdd rise=1 from=$&t3
  meas tran t2 when v(fb)=0.5*vdd rise=2 from=$&t3
  let na = (t2 - t1)*fin
  let nb = (ta - t2)*fin
  echo n$nn = $&na
  echo n$nn = $&nb
  * the restarts: fb's rises while run is low, fb's first rise after run's and the first period
  let thold = 8*tper
  meas tran trn1 when v(run)=0.5*vdd rise=1
  meas tran tfl when v(run)=0.5*vdd fall=1
  meas tran trn2 when v(run)=0.5*vdd rise=2
  let thold2 = tfl + 6*tper
  meas tran q1 integ v(fb) from=$&thold to=$&trn1
  meas tran q2 integ v(fb) from=$&thold2 to=$&trn2
  let qq = (q1 + q2)/mean(v(vdd))*1e12
  echo q$nn = $&qq
  meas tran ta1 when v(fb)=0.5*vdd rise=1 from=$&trn1
  meas tran tb1 when v(fb)=0.5*vdd rise=2 from=$&trn1
  meas tran ta2 when v(fb)=0.5*vdd rise=1 from=$&trn2
  meas tran tb2 when v(fb)=0.5*vdd rise=2 from=$&trn2
  let rp1 = (ta1 - trn1)*fin
  let fp1 = (tb1 - ta1)*fin
  let rp2 = (ta2 - trn2)*fin
  let fp2 = (tb2 - ta2)*fin
  echo r$nn = $&rp1
  echo f$nn = $&fp1
  echo r$nn = $&rp2
  echo f$nn = $&fp2
  meas tran tf when v(fb)=0.5*vdd fall=1 from=$&t1
  let hf = (tf - t1)/(t2 - t1)
  echo h$nn = $&hf
  let tlo = t1 - tper
  meas tran to when v(osc)=0.5*vdd rise=1 from=$&tlo
  let dps = (t1 - to)*1e12
  echo d$nn = $&dps
  if $nn = 32
    meas tran d1 when v(dclk)=0.5*vdd rise=10
    meas tran d2 when v(dclk)=0.5*vdd rise=14
    let dr = (d2 - d1)*fin/4
    echo dclk_ratio = $&dr
    meas tran idiv avg i(vdiv) from=$&t1 to=$&ta
    let puw = -idiv*mean(v(vdd))*1e6
    echo p_uw = $&puw
  end
  destroy all
end
.endc
.end
