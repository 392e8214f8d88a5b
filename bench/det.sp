* det: timing offset of the bang-bang phase detector (bbpd), by bisection over the fb delay
*
* ref and fb come from kit buf_1 cells driven by 100 ps PWL edges. Each run has two reference cycles: a
* short first one in which fb is placed {pre} from ref (far off, so the latch starts from a known state),
* then a full 25 MHz cycle (20 ns high) in which fb is placed {dly} from ref. late drives the D pin of
* the logic's dfxtp_1, clocked by ref's falling edge through a kit inverter of its own (not on ref's
* pin); ff_ok = 1 when it took the right value in both resolution runs.
* The skew is measured at the bbpd's own pins (50% crossings), so the buffers' mismatch is not counted.
* offset_signed_ps: fb-minus-ref skew at which late flips (late = 1 above it); offset_ps: its magnitude.
* The search keeps the run's mismatch across alterparam and reset. No measure here is expected to fail.

.param dly=0 pre=-500p
* edges: te source rise/fall; cycle 1 (latch preset) is short, cycle 2 is a full 25 MHz cycle
.param te=100p t1=1n th1=2n t2=6n th=20n tp=40n

* supplies: the bbpd alone on vddd, to read its current
Vsup vdd  0 {vdd}
Vdut vddd 0 {vdd}

* sources: real edges through kit buffers
Vrs rsrc 0 PWL(0 0 {t1} 0 {t1+te} {vdd} {t1+th1} {vdd} {t1+th1+te} 0
+ {t2} 0 {t2+te} {vdd} {t2+th} {vdd} {t2+th+te} 0 {t2+tp} 0 {t2+tp+te} {vdd})
Vfs fsrc 0 PWL(0 0 {t1+pre} 0 {t1+pre+te} {vdd} {t1+pre+th1} {vdd} {t1+pre+th1+te} 0
+ {t2+dly} 0 {t2+dly+te} {vdd} {t2+dly+th} {vdd} {t2+dly+th+te} 0 {t2+tp+dly} 0 {t2+tp+dly+te} {vdd})
Xbr rsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
Xbf fsrc 0 0 vdd vdd fb  sky130_fd_sc_hd__buf_1

* device under test
Xdut vddd 0 ref fb late bbpd

* its load: the logic's flip-flop, registered on ref's falling edge (own clock buffer, not on ref's pin)
Xck rsrc 0 0 vdd vdd ckn sky130_fd_sc_hd__clkinv_1
Xff ckn late 0 0 vdd vdd qlate sky130_fd_sc_hd__dfxtp_1
Cw_late late 0 2f $ wire load estimate: bbpd to the logic's flip-flop

.options method=trap
.control
set num_threads=1
* ---- bisection over the fb delay of the second cycle: 10 steps over +-256 ps, 0.5 ps. The search reads
*      late 2 ns after ref's edge (resolved in < 0.6 ns; regeneration ~35 ps per factor e at ss), and
*      stops there; the two runs at the end go on past ref's falling edge and check the flip-flop.
* ref's second rising edge is at 6 ns (source)
let lo = -256e-12
let hi = 256e-12
let ff_ok = 1
let k = 0
while k < 10
  let mid = (lo + hi) / 2
  alterparam dly = $&mid
  reset
  tran 2p 8n 0 20p
  meas tran vl find v(late) at=8n
  meas tran vs find v(vdd) at=8n
  if vl > 0.5 * vs
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
* ---- skew at the pins at the flip point
let mid = (lo + hi) / 2
alterparam dly = $&mid
reset
tran 2p 8n 0 20p
meas tran vs find v(vdd) at=8n
let vh = 0.5 * vs
meas tran tr2 when v(ref)=$&vh rise=2
meas tran tf2 when v(fb)=$&vh rise=2
let v10 = 0.1 * vs
let v90 = 0.9 * vs
meas tran tref_10_90 trig v(ref) val=$&v10 rise=2 targ v(ref) val=$&v90 rise=2
let ref_edge_ps = tref_10_90 * 1e12
let offset_signed_ps = (tf2 - tr2) * 1e12
let offset_ps = abs(offset_signed_ps)
print offset_signed_ps
print offset_ps
print ref_edge_ps
destroy all
* ---- resolution time of late after ref's rising edge (pins, 50%), fb 100 ps behind the flip point;
*      supply current of the bbpd over one full 25 MHz cycle in which late rises
let dl = mid + 100e-12
alterparam dly = $&dl
alterparam pre = -500e-12
reset
tran 2p 46.5n 0 20p
meas tran vs find v(vdd) at=27.5n
let vh = 0.5 * vs
meas tran t_rise trig v(ref) val=$&vh rise=2 targ v(late) val=$&vh rise=1 td=5n
meas tran i_avg avg i(Vdut) from=5.5n to=45.5n
meas tran q_r find v(qlate) at=27.5n
let tres_rise_ps = t_rise * 1e12
let idd_ua = -i_avg * 1e6
* the flip-flop, clocked on ref's falling edge (26 ns), must have taken late = 1
if q_r < vh
  let ff_ok = 0
end
print tres_rise_ps
print idd_ua
destroy all
* ---- and 100 ps ahead of it, late falling
let dl = mid - 100e-12
alterparam dly = $&dl
alterparam pre = 500e-12
reset
tran 2p 27.5n 0 20p
meas tran vs find v(vdd) at=27.5n
let vh = 0.5 * vs
meas tran t_fall trig v(ref) val=$&vh rise=2 targ v(late) val=$&vh fall=1 td=5n
meas tran q_f find v(qlate) at=27.5n
let tres_fall_ps = t_fall * 1e12
* ... and late = 0 here
if q_f > vh
  let ff_ok = 0
end
print tres_fall_ps
print ff_ok
.endc
.end
