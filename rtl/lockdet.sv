`timescale 1ns/1ps
// Lock detector of ridpll: consecutive quiet reference cycles in TRACK.
module lockdet #(
  parameter int LOCK_N     = 32,   // quiet cycles before lock
  parameter int REV_WINDOW = 8     // a quiet cycle has a reversal of late within this many cycles
) (
  input  logic clk,                // refclk
  input  logic rst_n,              // reference-domain reset
  input  logic fb,                 // feedback divider output
  input  logic track,              // mode is TRACK, no lol
  input  logic late,               // detector decision, registered on refclk's falling edge
  input  logic f1_step,            // fine1 changed (from integ)
  output logic lock
);
  localparam int CW = $clog2(LOCK_N + 1);
  localparam int SW = $clog2(REV_WINDOW + 1);

  // FEEDBACK EDGES
  // One toggle flop on fb, reset by the reference domain: its release, asynchronous to fb, moves the
  // first toggle by one fb edge at most, and only changes of its level are used.
  logic fbt_q;
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) fbt_q <= 1'b0;
    else        fbt_q <= ~fbt_q;
  end

  // In lock fb's edge sits beside ref's rising edge, so the synchroniser samples on the falling edge.
  logic s1_q, s2_q, s3_q;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s1_q <= 1'b0;
      s2_q <= 1'b0;
      s3_q <= 1'b0;
    end else begin
      s1_q <= fbt_q;
      s2_q <= s1_q;
      s3_q <= s2_q;
    end
  end

  // REVERSALS OF LATE
  logic          lp_q, armed_q;    // previous TRACK decision, and that it exists
  logic [SW-1:0] since_q, since_d; // cycles since the last reversal, REV_WINDOW = none in the window
  always_comb begin
    if (!track)                          since_d = SW'(REV_WINDOW);
    else if (armed_q && late != lp_q)    since_d = '0;
    else if (since_q == SW'(REV_WINDOW)) since_d = since_q;
    else                                 since_d = since_q + 1'b1;
  end

  // QUIET CYCLES AND LOCK
  // One change of the synchronised level is one fb edge; none is no edge or two.
  logic          quiet;
  logic [CW-1:0] cnt_q, cnt_d;     // consecutive quiet cycles, saturating at LOCK_N
  logic          lock_q;
  assign quiet = (s2_q != s3_q) && !f1_step && (since_d != SW'(REV_WINDOW));
  always_comb begin
    if (!track || !quiet)          cnt_d = '0;
    else if (cnt_q == CW'(LOCK_N)) cnt_d = cnt_q;
    else                           cnt_d = cnt_q + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lp_q    <= 1'b0;
      armed_q <= 1'b0;
      since_q <= SW'(REV_WINDOW);
      cnt_q   <= '0;
      lock_q  <= 1'b0;
    end else begin
      lp_q    <= late;
      armed_q <= track;
      since_q <= since_d;
      cnt_q   <= cnt_d;
      lock_q  <= (cnt_d == CW'(LOCK_N));
    end
  end

  assign lock = lock_q;
endmodule
