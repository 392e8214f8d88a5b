`timescale 1ns/1ps
// tb_loop: the closed loop of the real-number block models around the control logic ridpll_ctrl.
//
//   ref -> pfd_cp_model -> vp -> dco_model -> osc -> div_model -> fb -> pfd_cp_model, bbpd_model
//                                   ^ coarse, fine1, fine2, vdd     dclk -> ridpll_ctrl (sdm)
//   bbpd_model -> late -> ridpll_ctrl -> codes, trim, pump_en, dco_en, P, S
//
// Start: reset, then the logic's state is preset by hierarchical assignment (the preset names of the
// logic datasheet: mode_q, band_q, trim_q, pcnt_q, scnt_q, u_integ.f1_q, u_integ.acc_q, and the
// fine-2 dither's u_sdm.int_q, frac_q, fine2_q with u_integ.xfer_q) to TRACK
// with the codes given, and the ring is started so that fb's first rising edge lags ref's by
// +phase_ps= (the PFD and detector see ref from one edge before). vp starts at vrep.
// Plusargs: +coarse= +f1= +acc= (int.frac as an integer, FB fraction bits) +trim= +p= +s=
//           +phase_ps= +cycles= (reference cycles after the start) +fref_mhz=, +gear= (the integral
//           step's gear at the start, KI << gear; without it TRACK starts at the top), and every
//           model's own. +vdd_step_mv= +vdd_step_cycle=: the ring's supply steps from its nominal
//           (+dco_vdd0=, 1.8 V) by that many mV at that reference edge after the start (ref edges
//           counted as for +cycles=); no step without +vdd_step_mv=.
// Trace (one line per fb rising edge, parsed by run_loop.py):
//   E <t_ns> <err_ps: fb rise - nearest ref rise> <vp_mV - vrep> <lock> <lol> <f1 count> <acc> <gear>
// Supply step (at the ref edge it is applied on): V <t_ns> <step_mV>
// Summary: END <lock> <lol> <cal_fail> <cycles>
module tb_loop #(
  parameter int M        = ridpll_pkg::M,
  parameter int F1       = ridpll_pkg::F1,
  parameter int F2       = ridpll_pkg::F2,
  parameter int F1_IN_F2 = ridpll_pkg::F1_IN_F2,
  parameter int RUN      = ridpll_pkg::RUN,
  parameter int FB       = 12,
  parameter int KI       = 4
);
  logic refclk = 1'b0, rst_n = 1'b1, arm = 1'b0, go = 1'b0;   // rst_n falls at 0.5 ns: an edge
  logic late, fb, dclk, wdclk, osc, up, dn;
  logic [M-1:0] coarse;
  logic [F1-1:0] fine1;
  logic [F2-1:0] fine2;
  logic [5:0] trim;
  logic pump_en, dco_en, div_en;
  logic [4:0] pcnt;
  logic scnt, oen, lock, lol, cal_fail;
  logic [2:0] pdiv;
  real vp, period_ps;
  real vdd, vdd0, vdd_step_mv;       // the ring's supply, its nominal, the step
  int  vdd_step_cycle;

  real fref_mhz, phase_ps, t_ref_ns, vrep;
  int  cycles, pc_coarse, pc_f1, pc_acc, pc_trim, pc_p, pc_s, pc_gear;

  initial begin
    fref_mhz = 25.0; phase_ps = 400.0; cycles = 200; vrep = 0.9;
    pc_coarse = 0; pc_f1 = (F1 + 1) / 2; pc_acc = ((F2 - 1) / 2) << FB; pc_trim = 25; pc_p = 16; pc_s = 0;
    pc_gear = -1;                    // -1: the gear enters TRACK at its top, as the logic does
    void'($value$plusargs("fref_mhz=%f", fref_mhz));
    void'($value$plusargs("phase_ps=%f", phase_ps));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("coarse=%d", pc_coarse));
    void'($value$plusargs("f1=%d", pc_f1));
    void'($value$plusargs("acc=%d", pc_acc));
    void'($value$plusargs("trim=%d", pc_trim));
    void'($value$plusargs("p=%d", pc_p));
    void'($value$plusargs("s=%d", pc_s));
    void'($value$plusargs("gear=%d", pc_gear));
    void'($value$plusargs("cp_vrep=%f", vrep));
    vdd0 = 1.8; vdd_step_mv = 0.0; vdd_step_cycle = 0;
    void'($value$plusargs("dco_vdd0=%f", vdd0));      // the ring model's nominal, the same plusarg
    void'($value$plusargs("vdd_step_mv=%f", vdd_step_mv));
    void'($value$plusargs("vdd_step_cycle=%d", vdd_step_cycle));
    vdd = vdd0;
    t_ref_ns = 1.0e3 / fref_mhz;
  end

  // Reference: ideal edges (the model has no reference noise).
  initial begin
    #1;
    forever #(t_ref_ns / 2) refclk = ~refclk;
  end
  wire ref_pd = refclk & arm;        // the detectors see ref from the armed edge on

  ridpll_ctrl #(.M(M), .F1(F1), .F2(F2), .F1_IN_F2(F1_IN_F2), .RUN(RUN), .FB(FB), .KI(KI)) dut (
    .refclk(refclk), .dclk(dclk), .wdclk(wdclk), .rst_n(rst_n), .late(late), .fb(fb),
    .reg_we(1'b0), .reg_addr(2'b00), .reg_wdata(8'h00), .reg_rdata(),
    .coarse(coarse), .fine1(fine1), .fine2(fine2), .trim(trim), .pump_en(pump_en), .dco_en(dco_en),
    .div_en(div_en), .pcnt(pcnt), .scnt(scnt), .pdiv(pdiv), .oen(oen), .lock(lock), .lol(lol),
    .cal_fail(cal_fail));

  dco_model #(.M(M), .F1(F1), .F2(F2)) u_dco (
    .en(dco_en & go), .coarse(coarse), .fine1(fine1), .fine2(fine2), .vp(vp), .vdd(vdd),
    .osc(osc), .period_ps(period_ps));

  div_model u_div (.osc(osc), .rst_n(rst_n), .run(div_en), .p(pcnt), .s(scnt), .fb(fb), .dclk(dclk));

  pfd_cp_model u_cp (.ref_clk(ref_pd), .fb(fb), .en(pump_en), .trim(trim), .up(up), .dn(dn), .vp(vp));

  bbpd_model u_bb (.ref_clk(ref_pd), .fb(fb), .late(late));

  wdosc_model u_wd (.wdclk(wdclk));

  // ---- start: reset, preset TRACK, arm the detectors, start the ring with the phase error
  realtime t_r1, t_go, t_arm;
  realtime t_ref_last, t_ref_prev;
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5;
    repeat (4) @(posedge refclk);
    rst_n = 1'b1;
    repeat (4) @(posedge refclk);          // the reset synchroniser has released
    #1;
    dut.mode_q          = dut.MODE_TRACK;
    dut.band_q          = M'(pc_coarse);
    dut.trim_q          = 6'(pc_trim);
    dut.pcnt_q          = 5'(pc_p);
    dut.scnt_q          = 1'(pc_s);
    dut.u_integ.f1_q    = $bits(dut.u_integ.f1_q)'(pc_f1);
    dut.u_integ.out1_q  = $bits(dut.u_integ.out1_q)'(pc_f1);
    dut.u_integ.rise_q  = F1'((64'(1) << pc_f1) - 1);
    dut.u_integ.fall_q  = F1'((64'(1) << pc_f1) - 1);
    dut.u_integ.sel_q   = 1'b1;
    dut.u_integ.acc_q   = $bits(dut.u_integ.acc_q)'(pc_acc);
    dut.u_integ.xfer_q  = $bits(dut.u_integ.xfer_q)'(pc_acc);
    dut.rdclk_q         = 2'b11;             // dclk-domain reset released (dclk starts with the ring)
    dut.u_sdm.int_q     = $bits(dut.u_sdm.int_q)'(pc_acc >> FB);
    dut.u_sdm.frac_q    = $bits(dut.u_sdm.frac_q)'(pc_acc);
    dut.u_sdm.ph_q      = '0;
    dut.u_sdm.fine2_q   = F2'((64'(1) << (pc_acc >> FB)) - 1);
    dut.late_q          = (phase_ps > 0.0);  // the decision the first edge will give
    if (pc_gear >= 0) dut.u_integ.gear_q = $bits(dut.u_integ.gear_q)'(pc_gear);
    dut.pump_en_q       = 1'b1;
    dut.dco_en_q        = 1'b1;
    dut.div_en_q        = 1'b1;
    dut.oen_q           = 1'b1;
    t_r1 = $realtime - 1.0 + t_ref_ns;       // the next rising edge of ref
    #0.1;                                    // the ring model has taken the preset codes
    t_go  = t_r1 + (phase_ps - period_ps / 2.0) * 1e-3;   // first osc (and fb) rise at t_r1 + phase
    t_arm = t_r1 - 2.0;
    fork
      begin #(t_arm - $realtime) t_ref_last = t_r1 - t_ref_ns; arm = 1'b1; end
      begin #(t_go - $realtime)  go  = 1'b1; end
    join
  end

  // ---- trace: fb rising edge against the nearest ref rising edge
  real err;
  int n_ref;
  initial begin t_ref_last = -1e9; n_ref = 0; end
  always @(posedge ref_pd) begin
    t_ref_prev = t_ref_last;
    t_ref_last = $realtime;
    n_ref = n_ref + 1;
    if (n_ref > cycles) begin
      $display("END %0d %0d %0d %0d", lock, lol, cal_fail, n_ref - 1);
      $finish;
    end
    if (vdd_step_mv != 0.0 && n_ref == vdd_step_cycle) begin
      vdd = vdd0 + vdd_step_mv * 1e-3;
      $display("V %0.3f %0.2f", $realtime, vdd_step_mv);
    end
  end
  always @(posedge fb) if (arm) begin
    err = ($realtime - t_ref_last) * 1e3;
    if (err > 0.5e3 * t_ref_ns) err = err - 1e3 * t_ref_ns;
    $display("E %0.3f %0.1f %0.2f %0d %0d %0d %0d %0d", $realtime, err, (vp - vrep) * 1e3, lock, lol,
             dut.u_integ.f1_q, dut.u_integ.acc_q, dut.u_integ.gear_q);
  end

  // ---- guard: a run that never finishes
  initial begin
    #1;
    #(t_ref_ns * (cycles + 100));
    $display("TIMEOUT");
    $fatal(1, "tb_loop: no end");
  end
endmodule
