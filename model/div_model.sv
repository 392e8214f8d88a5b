`timescale 1ns/1ps
// div_model: real-number model of the feedback divider (psc + swc) and the dclk divider.
//
//   N = 2P + S (P = 8..16, S = 0..1): fb rises on every N-th rising edge of osc and falls HIGH edges
//   later, N/2 rounded down when HIGH is 0; dclk = osc / 4 (toggles on every second rising edge of osc).
// N is taken at each wrap of the count, as the swallow counter reloads P and S. The prescaler's and
// counter's clock-to-output delays are a fixed skew of fb, outside the loop's dynamics: one delay
// (+div_dly_ps=, default 0) stands for them.
// fb's high time matters: the detector reads fb's level at ref's edge, so fb leading by more than its
// high time reads late. The swallow counter that sets fb at the terminal count and clears it near half
// of P gives N/2; the counter before it held fb high for three prescaler cycles (+div_high=6).
// run low (the logic's div_en) holds the swallow counter at its start with fb low, so fb's first rise
// comes at the first osc rise after run rises (design review S3); dclk keeps running. Unconnected,
// run is high.
module div_model #(
  parameter real DLY_PS = 0.0,
  parameter int  HIGH   = 0        // fb's high time in osc cycles; 0 = N/2 rounded down
) (
  input  logic       osc,
  input  logic       rst_n,    // holds the counts at zero, fb and dclk low
  input  logic       run = 1'b1,
  input  logic [4:0] p,
  input  logic       s,
  output logic       fb,
  output logic       dclk
);
  real dly;
  int  cnt, n_now, q, high, hi;
  initial begin
    dly = DLY_PS;
    high = HIGH;
    void'($value$plusargs("div_dly_ps=%f", dly));
    void'($value$plusargs("div_high=%d", high));
    fb = 1'b0; dclk = 1'b0; cnt = 0; q = 0; n_now = 0;
  end

  always @(posedge osc or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      cnt = 0; q = 0; fb <= 1'b0; dclk <= 1'b0;
    end else if (run !== 1'b1) begin
      cnt = 0; fb <= #(dly * 1e-3) 1'b0;
      q = (q + 1) % 2;
      if (q == 0) dclk <= #(dly * 1e-3) ~dclk;
    end else begin
      if (cnt == 0) begin
        n_now = 2 * int'(p) + int'(s);
        if (n_now < 2) n_now = 2;
        hi = (high > 0 && high < n_now) ? high : n_now / 2;
        fb <= #(dly * 1e-3) 1'b1;
      end
      // At or after the fall, so a count moved by a bench past it still clears fb.
      if (cnt >= hi) fb <= #(dly * 1e-3) 1'b0;
      cnt = (cnt + 1 >= n_now) ? 0 : cnt + 1;
      q = (q + 1) % 2;
      if (q == 0) dclk <= #(dly * 1e-3) ~dclk;
    end
  end

  // A stopped ring gives no osc edge, so the hold takes effect at run's fall as well.
  always @(negedge run) if (rst_n === 1'b1) begin
    cnt = 0;
    fb <= #(dly * 1e-3) 1'b0;
  end
endmodule
