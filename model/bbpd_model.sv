`timescale 1ns/1ps
// bbpd_model: real-number model of the sense-amplifier bang-bang detector (bbpd).
//
// At ref's rising edge t_r it decides whether fb's rising edge came after t_r + OFFSET + noise:
//   late = 1  when fb lags ref by more than the offset (the DCO must speed up).
// The sense amp samples fb's level, so a fb edge counts as "come" when fb is high at the decision
// instant and rose at or before it. The answer appears T_RES after ref's edge (the sense amp and SR
// latch resolving, 0.2..0.5 ns) and holds until the next decision. Input-referred timing noise is a
// Gaussian of SIGMA_PS rms from a fixed seed (0: none).
// Plusargs: +bb_offset_ps=, +bb_t_res_ps=, +bb_sigma_ps=, +bb_seed=.
module bbpd_model #(
  parameter real OFFSET_PS = 0.0,
  parameter real T_RES_PS  = 300.0,
  parameter real SIGMA_PS  = 0.0,
  parameter int  SEED      = 1
) (
  input  logic ref_clk,
  input  logic fb,
  output logic late
);
  real offset, t_res, sigma, tn;
  int  seed;
  realtime t_fb_rise, t_r, t_s;
  logic dec;

  initial begin
    offset = OFFSET_PS; t_res = T_RES_PS; sigma = SIGMA_PS; seed = SEED;
    void'($value$plusargs("bb_offset_ps=%f", offset));
    void'($value$plusargs("bb_t_res_ps=%f", t_res));
    void'($value$plusargs("bb_sigma_ps=%f", sigma));
    void'($value$plusargs("bb_seed=%d", seed));
    late = 1'b0; t_fb_rise = -1.0e9;
  end

  always @(posedge fb) t_fb_rise = $realtime;

  always @(posedge ref_clk) begin
    t_r = $realtime;
    tn = offset;
    if (sigma > 0.0) tn = tn + sigma * real'($dist_normal(seed, 0, 1000000)) * 1e-6;
    t_s = t_r + tn * 1e-3;                     // decision instant, ns
    if (t_s > t_r) #(t_s - t_r);
    dec = !((fb === 1'b1) && (t_fb_rise <= t_s));
    if ($realtime < t_r + t_res * 1e-3) #(t_r + t_res * 1e-3 - $realtime);
    late = dec;
  end
endmodule
