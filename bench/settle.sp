* settle: ridpll's settling run, N = 32, oscillator and dividers behavioural, pump, PFD, detector and bias on transistors
* bench/loop.py fills in the fields between at signs and runs this deck in the bench's run folder.

* INCLUDES
.include @HEADER@
.include @NETLIST@
.include @KIT_CELLS@
.include @RING_MODEL@

* bypass: a device whose terminals did not move is not evaluated again. Most of this deck is idle
* between edges (bias, code buffers, the pump off its pulses): a quarter less time for the same
* points (tt, 4 us: 154 s against 199 s; fb's edges within the same 3 ps of the phase model's)
.options method=trap bypass=1 klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vio vio 0 {vdd}
Vrst rstn 0 PWL(0 0 @T_RST@ 0 @T_RST_END@ {vdd})

* REFERENCE
* an edge source through the kit's clock buffer, on its own supply (outside the IP's power)
Vrefs refs 0 PWL(@REF_PWL@)
Xrefb refs vss vss vio vio ref sky130_fd_sc_hd__clkbuf_4

* TIME POINTS NEAR THE REFERENCE EDGES
* The ring model's edges come from B-sources, which give ngspice no breakpoints: a step of up to TMAX
* that ended on a reference corner once jumped an fb edge, and the PFD then saw fb 450 ps early (tt,
* 9.46 us). These corners of a 0 V source hold the step to 100 ps within 0.8 ns of each reference edge.
* ngspice restarts the step at a tenth of the interval after each corner, so they set about 75 of the
* 200 time points a reference cycle. Corners 200 ps apart saved a fifth of the points and left fb's
* edges 7 ps rms off the phase model's within the comb, against 3 ps; a tighter charge tolerance in
* their place (chgtol 1e-16) cost a fifth more points and left fb's edges beyond 0.8 ns of ref 39 ps
* off, against 26 ps with the comb (tt, 4 us runs).
Vbrk brk 0 PWL(@BRK_PWL@)
Rbrk brk 0 1k

* LOGIC
* rtl/ridpll_ctrl in Icarus, wrapped by bench/loop_top.sv, which presets the state at reset release.
* The image is named relative to the run folder: ngspice lowercases a model's string parameters, and a
* path with a capital letter in it was not found.
aadc [wdclk ref dclk rstn late fb] [d_wdclk d_ref d_dclk d_rst d_late d_fb] adcb
.model adcb adc_bridge in_low=@VHALF@ in_high=@VHALF@ rise_delay=1p fall_delay=1p
acosim [d_wdclk d_ref d_dclk d_rst d_late d_fb] [@DIGITAL_OUTS@] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["@VVP@"]
adac [@DIGITAL_OUTS@] [@ANALOG_OUTS@] dacb
.model dacb dac_bridge out_low=0 out_high=@VDD@ out_undef=@VHALF@ t_rise=100p t_fall=100p

* CODE BUFFERS
Xb_ben bias_en vss vss vdd vdd ben sky130_fd_sc_hd__buf_1
Xb_pen pump_en vss vss vdd vdd pen sky130_fd_sc_hd__buf_1
Xb_den div_en vss vss vdd vdd den sky130_fd_sc_hd__buf_1
Xb_t0 trim0 vss vss vdd vdd tb0 sky130_fd_sc_hd__buf_1
Xb_t1 trim1 vss vss vdd vdd tb1 sky130_fd_sc_hd__buf_1
Xb_t2 trim2 vss vss vdd vdd tb2 sky130_fd_sc_hd__buf_1
Xb_t3 trim3 vss vss vdd vdd tb3 sky130_fd_sc_hd__buf_1
Xb_t4 trim4 vss vss vdd vdd tb4 sky130_fd_sc_hd__buf_1
Xb_t5 trim5 vss vss vdd vdd tb5 sky130_fd_sc_hd__buf_1
Vbias_en bias_en 0 {vdd}

* TRANSISTOR BLOCKS
Xbias vdd vss ben nbias pbias ntail bias
Xpfd vdd vss ref fb up dn pfd
Xcp vdd vss up dn pen tb0 tb1 tb2 tb3 tb4 tb5 nbias pbias vp vrep ntail cp
Xbbpd vdd vss ref fb late bbpd
Xwd vdd vss wdclk wdosc

* BEHAVIOURAL RING AND DIVIDERS
* fb leaves through a kit buffer, the stand-in for the divider's output stage, because the PFD and
* the detector take it on transistors; dclk feeds only the logic, so it goes straight to its bridge
Xring vdd vss dco_en vp
+ @F1_NETS@
+ @F2_NETS@
+ fb_model dclk ring_model
Xfbb fb_model vss vss vdd vdd fb sky130_fd_sc_hd__clkbuf_4

* LOADS AND WIRES
* fb and late each drive a flop of the logic; wire estimates as in cells/ridpll_analog.sp
Xld_fb fb vss vss vss vio vio nc_fb sky130_fd_sc_hd__dfxtp_1
Xld_refn ref vss vss vio vio ref_n sky130_fd_sc_hd__inv_1
Xld_late ref_n late vss vss vio vio nc_late sky130_fd_sc_hd__dfxtp_1
Cw_ref ref vss 5f
Cw_fb fb vss 8f
Cw_up up vss 3f
Cw_dn dn vss 3f
Cw_vp vp vss 5f
Cw_late late vss 3f
Xld_wdclk wdclk vss vss vss vio vio nc_wdclk sky130_fd_sc_hd__dfxtp_1
Cw_wdclk wdclk vss 5f
Cw_nb nbias vss 5f
Cw_pb pbias vss 5f

* START
* the ring's phase at t = 0, in cycles (the ring waits for dco_en)
.ic v(xring.ph)=@PH0@
* the watchdog oscillator has no enable: one ring node starts low, or a steady supply leaves it at
* its operating point
.ic v(xwd.r0)=0

.control
set num_threads=1
* XSPICE would cut the truncation tolerance to 1; the d_cosim events are breakpoints of their own
set xtrtol=7
save time v(ref) v(fb) v(vp) v(vrep) v(lock) v(lol) v(pump_en) v(dco_en) v(xring.freq) v(xring.ph) i(vdd)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata @WAVE@ v(ref) v(fb) v(vp) v(vrep) v(lock) v(lol) v(pump_en) v(dco_en) v(xring.freq) v(xring.ph) i(vdd)
.endc
.end
