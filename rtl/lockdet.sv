`timescale 1ns/1ps
// lockdet: lock detector (reference domain).
//
// A reference cycle is quiet when exactly one feedback edge fell in it and fine1 did not step.
// The feedback count: a toggle flop clocked by fb flips once per fb edge; its level is synchronised
// into the reference domain by two flops and compared with the level seen one cycle before. In lock
// fb's edge sits beside ref's rising edge, so the synchroniser samples on ref's falling edge, half a
// period away from it; one change = one fb edge, no change = none or two (both not quiet). Three fb
// edges in one reference period would need f_fb >= 75 MHz, which the divider can't make.
// lock rises after LOCK_N consecutive quiet cycles in TRACK, and falls at the first cycle that is not
// quiet or is outside TRACK. It counts only in TRACK once integ's step has geared down to its tracking
// value (ki_settled): while the step is larger the loop is still pulling in, so no lock before it.
module lockdet #(
  parameter int LOCK_N = 32            // quiet cycles before lock (Sequencer, modes and faults)
) (
  input  logic clk,                    // refclk
  input  logic rst_n,                  // reference-domain reset (asynchronous assert, synchronised release)
  input  logic fb,                     // feedback divider output
  input  logic trk,                    // mode is TRACK
  input  logic f1_step,                // fine1 changed (from integ)
  input  logic ki_settled,             // integral step at its tracking value KI (from integ)
  output logic lock
);
  localparam int CW = $clog2(LOCK_N + 1);

  // fb domain: one flop. It takes the reference-domain reset; its release, asynchronous to fb, can
  // only move the first toggle by one fb edge, and only changes of its level are used (a cycle that
  // sees no change is not quiet, so at worst lock comes one cycle later).
  logic fbt_q;
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) fbt_q <= 1'b0;
    else        fbt_q <= ~fbt_q;
  end

  // Two-flop synchroniser on refclk's falling edge, and the level seen one cycle before.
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

  logic          quiet;
  logic [CW-1:0] cnt_q, cnt_d;         // consecutive quiet cycles, saturating at LOCK_N
  logic          lock_q;

  assign quiet = (s2_q != s3_q) && !f1_step;   // half-cycle path from the falling edge: 20 ns
  always_comb begin
    if (!trk || !ki_settled || !quiet) cnt_d = '0;
    else if (cnt_q == CW'(LOCK_N))     cnt_d = cnt_q;
    else                               cnt_d = cnt_q + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt_q  <= '0;
      lock_q <= 1'b0;
    end else begin
      cnt_q  <= cnt_d;
      lock_q <= (cnt_d == CW'(LOCK_N));
    end
  end

  assign lock = lock_q;
endmodule
