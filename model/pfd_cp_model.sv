`timescale 1ns/1ps
// pfd_cp_model: real-number model of the tri-state PFD, the 6-bit pump and its loop filter.
//
// PFD: up rises on ref's rising edge, dn on fb's; when both are high they clear together T_RST later
//   (the reset path's delay), so each cycle leaves one pulse of width |t_fb - t_ref| plus T_RST on
//   both. Edges that arrive during the reset are lost, as in the flip-flops.
// Pump: I = en * (up * Icp - dn * Icp * (1 + MISMATCH)), Icp = trim * I_UNIT + I_ZERO (codes 8..63;
//   I_ZERO is the straight line's current at code 0, from the pump's end codes at a corner).
// Filter: vp - vrep = v, R (res_high_po) to vrep and Cr to vss (vrep steady):
//   Cr dv/dt = I - v / R,  so between events  v(t) = I R + (v0 - I R) exp(-t / (R Cr))  exactly,
//   clamped to +-VCLAMP (the clamp takes the excess current; the clamped trajectory is the clip of
//   the exponential, which is monotonic).
// Output: vp is published as vrep + the exact mean of v over the coming step h, h chosen so that v
//   moves by at most DV_MV within it (1 ps .. 2 ns) and ends where the clamp is met; an event cuts
//   the step short and republishes. A DCO that integrates its phase over a piecewise-constant vp
//   thus sees the exact area of every pulse.
// Parameters can be replaced by plusargs: +cp_i_unit=, +cp_i_zero=, +cp_r=, +cp_cr=, +cp_vrep=, +cp_vclamp=,
// +cp_t_rst_ps=, +cp_mismatch=.
module pfd_cp_model #(
  parameter real I_UNIT   = 3e-6,     // A per code (24..190 uA over 8..63)
  parameter real I_ZERO   = 0.0,      // A
  parameter real R        = 100e3,    // Ohm, 9 res_high_po units (estimate until the model bench measures it)
  parameter real CR       = 0.3e-12,  // F, ripple pole 1/(2 pi R Cr) = 5.3 MHz
  parameter real VREP     = 0.9,      // V
  parameter real VCLAMP   = 0.1,      // V about vrep
  parameter real T_RST_PS = 200.0,    // PFD reset pulse (>= 150 ps at ff)
  parameter real MISMATCH = 0.0,      // dn / up - 1
  parameter real DV_MV    = 5.0       // publishing step of vp (area error per pulse < 0.01 ps)
) (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       en,             // pump enable: off gives I = 0 and vp relaxes to vrep
  input  logic [5:0] trim,
  output logic       up,
  output logic       dn,
  output real        vp
);
  real i_unit, i_zero, r, cr, vrep, vcl, t_rst, mism, tau;
  real v, i_net;
  realtime t_last;

  initial begin
    i_unit = I_UNIT; i_zero = I_ZERO; r = R; cr = CR; vrep = VREP; vcl = VCLAMP; t_rst = T_RST_PS; mism = MISMATCH;
    void'($value$plusargs("cp_i_unit=%f", i_unit));
    void'($value$plusargs("cp_i_zero=%f", i_zero));
    void'($value$plusargs("cp_r=%f", r));
    void'($value$plusargs("cp_cr=%f", cr));
    void'($value$plusargs("cp_vrep=%f", vrep));
    void'($value$plusargs("cp_vclamp=%f", vcl));
    void'($value$plusargs("cp_t_rst_ps=%f", t_rst));
    void'($value$plusargs("cp_mismatch=%f", mism));
    tau = r * cr;
    up = 1'b0; dn = 1'b0; v = 0.0; i_net = 0.0; t_last = 0; vp = vrep;
  end

  // ---- PFD
  always @(posedge ref_clk) up <= 1'b1;
  always @(posedge fb)      dn <= 1'b1;
  always @(posedge (up & dn)) begin
    #(t_rst * 1e-3);
    up <= 1'b0;
    dn <= 1'b0;
  end

  // ---- filter: exact solution of Cr dv/dt = I - v/R, clamped
  function automatic real clip(input real x);
    return (x > vcl) ? vcl : ((x < -vcl) ? -vcl : x);
  endfunction

  function automatic real v_after(input real v0, input real i, input real dt);   // dt in s
    real vinf;
    vinf = i * r;
    return clip(vinf + (v0 - vinf) * $exp(-dt / tau));
  endfunction

  // time (s) until the unclamped trajectory meets the clamp, or a large number
  function automatic real t_clamp(input real v0, input real i);
    real vinf, vc;
    vinf = i * r;
    if (vinf > vcl && v0 < vcl)       vc = vcl;
    else if (vinf < -vcl && v0 > -vcl) vc = -vcl;
    else return 1.0;
    return tau * $ln((vinf - v0) / (vinf - vc));
  endfunction

  // integral of v over [0, dt] (V s), given that the step ends at or before the clamp is met
  function automatic real area(input real v0, input real i, input real dt);
    real vinf;
    vinf = i * r;
    if ((v0 >= vcl && vinf >= vcl) || (v0 <= -vcl && vinf <= -vcl)) return v0 * dt;  // held
    return vinf * dt + (v0 - vinf) * tau * (1.0 - $exp(-dt / tau));
  endfunction

  function automatic real pump_i();
    if (en !== 1'b1) return 0.0;
    return (i_unit * real'(int'(trim)) + i_zero) * (real'(up === 1'b1) - real'(dn === 1'b1) * (1.0 + mism));
  endfunction

  task automatic bank();
    v = v_after(v, i_net, ($realtime - t_last) * 1e-9);
    t_last = $realtime;
  endtask

  // Stepper: publish the mean over the next step, wait, bank.
  always begin : step
    real slope, h, tc;
    bank();
    slope = (i_net - v / r) / cr;                         // V/s now
    if ((v >= vcl && i_net * r >= vcl) || (v <= -vcl && i_net * r <= -vcl)) slope = 0.0;
    h = (slope != 0.0) ? (DV_MV * 1e-3) / ((slope > 0.0) ? slope : -slope) : 2e-9;
    tc = t_clamp(v, i_net);
    if (tc < h) h = tc;
    if (h > 2e-9)  h = 2e-9;
    h = $floor(h * 1e12 + 0.5) * 1e-12;                   // whole ps: the simulator's grid
    if (h < 1e-12) h = 1e-12;
    vp = vrep + area(v, i_net, h) / h;
    #(h * 1e9);
  end

  // Any change of the pump current: bank at the old current, restart the stepper.
  always @(up or dn or en or trim) begin
    bank();
    i_net = pump_i();
    disable step;
  end
endmodule
