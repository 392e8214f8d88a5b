* settle_divider: delays of ridpll's dividers, fb's high time and the swallow counter's restart at N = 32 (psc, swc)
* bench/model_bench.py fills in the fields between at signs. osc comes from an edge source through a kit
* clkbuf_4; P, S and run (div_en, low until @TRUN@) enter through kit buffers; fb and dclk carry their
* next stages' loads.

* INCLUDES
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@

.options method=trap
Vdd vdd 0 {vdd}
Vosc src 0 PULSE(0 {vdd} 0.2n 60p 60p @HALF@ @PERIOD@)
Xbo src 0 0 vdd vdd osc sky130_fd_sc_hd__clkbuf_4
Vp4 ps4 0 {vdd}
Vlow plow 0 0
XbP0 plow 0 0 vdd vdd P0 sky130_fd_sc_hd__buf_1
XbP1 plow 0 0 vdd vdd P1 sky130_fd_sc_hd__buf_1
XbP2 plow 0 0 vdd vdd P2 sky130_fd_sc_hd__buf_1
XbP3 plow 0 0 vdd vdd P3 sky130_fd_sc_hd__buf_1
XbP4 ps4 0 0 vdd vdd P4 sky130_fd_sc_hd__buf_1
XbS plow 0 0 vdd vdd S sky130_fd_sc_hd__buf_1
Vrun rs 0 PWL(0 0 @TRUN@ 0 @TRUN_END@ {vdd})
Xbrun rs 0 0 vdd vdd run sky130_fd_sc_hd__buf_1

* DIVIDERS
Xpsc vdd 0 osc mc p dclk psc
Xswc vdd 0 p P0 P1 P2 P3 P4 S run mc fb swc

* LOADS
Cfb fb 0 8f
Xlfb1 fb 0 0 vdd vdd nc1 sky130_fd_sc_hd__buf_1
Xlfb2 fb 0 0 vdd vdd nc2 sky130_fd_sc_hd__buf_1
Xldf dclk plow 0 0 vdd vdd nc3 sky130_fd_sc_hd__dfxtp_1
Cdclk dclk 0 5f

.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(osc) v(fb) v(dclk) v(run)
.endc
.end
