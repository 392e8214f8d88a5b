`timescale 1ns/1ps
// Lock detector of ridpll: consecutive quiet reference cycles in TRACK.
module lockdet #(
  parameter int LOCK_N     = 32,   // quiet cycles before lock
  parameter int REV_WINDOW = 64,   // lock needs a reversal of late within this many cycles
  parameter int LOW_LIMIT  = 2048  // cycles of lock low, after it had risen, that count as a lost lock
) (
  input  logic clk,                // refclk
  input  logic rst_n,              // reference-domain reset
  input  logic fb,                 // feedback divider output
  input  logic track,              // mode is TRACK, no lol
  input  logic late,               // detector decision, registered on refclk's falling edge
  input  logic f1_step,            // fine1 changed (from integ)
  input  logic step_low,           // the integral step has geared down (from integ)
  input  logic step_high,          // the integral step has reopened (from integ)
  output logic fb_once,            // the last reference cycle saw exactly one fb edge
  output logic lock,
  output logic lost                // a second slip before lock came back, or lock low LOW_LIMIT cycles after it rose
);
  localparam int CW = $clog2(LOCK_N + 1);
  localparam int SW = $clog2(REV_WINDOW + 1);
  localparam int LW = $clog2(LOW_LIMIT + 1);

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
  logic [SW-1:0] since_q, since_d; // cycles since the last reversal, saturating at REV_WINDOW
  always_comb begin
    if (!track)                          since_d = SW'(REV_WINDOW);
    else if (armed_q && late != lp_q)    since_d = '0;
    else if (since_q == SW'(REV_WINDOW)) since_d = since_q;
    else                                 since_d = since_q + 1'b1;
  end

  // QUIET CYCLES AND LOCK
  // Phase lock is read from the integral path's gear, an adaptive window on the reversals of late:
  // the step comes down only by reversals and reopens after each run of equal decisions, so it is
  // low only while late keeps reversing. A fixed 8-cycle window missed lock in a noiseless loop
  // whose phase sat within 5 ps, where the sigma-delta's sparse dither pulses leave runs of 9..48
  // equal decisions. A reversal within REV_WINDOW is required as well, so a standing phase error never
  // counts. Lock rises on LOCK_N quiet cycles; it falls on a wrong fb count, when the step reopens,
  // when late stops reversing, on leaving TRACK or on lol, and holds across a fine-1 hand-off.
  logic          one_edge, reversing, quiet, holds;
  logic [CW-1:0] cnt_q, cnt_d;     // consecutive quiet cycles, saturating at LOCK_N
  logic          lock_q, lock_d;
  assign one_edge  = (s2_q != s3_q);
  assign reversing = (since_d < SW'(REV_WINDOW));
  assign quiet     = one_edge && reversing && step_low && !f1_step;
  assign holds     = one_edge && reversing && !step_high;
  always_comb begin
    if (!track || !quiet)          cnt_d = '0;
    else if (cnt_q == CW'(LOCK_N)) cnt_d = cnt_q;
    else                           cnt_d = cnt_q + 1'b1;
    if (!track)      lock_d = 1'b0;
    else if (lock_q) lock_d = holds;
    else             lock_d = (cnt_d == CW'(LOCK_N));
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
      lock_q  <= lock_d;
    end
  end

  // LOST LOCK
  // A cycle with no fb edge or two in TRACK is a slip, and it drops lock. One extra reference edge
  // also leaves a cycle with no fb edge while the ring stays on frequency, so a single slip is not
  // flagged: a second one before lock has come back is. Slips count once a cycle in TRACK has seen
  // one fb edge, so a TRACK entered before fb runs (a preset bench) is not taken for a slipping loop.
  // The loop that lost lock without slipping is caught by the time lock stays low after it had risen.
  logic          slip, running_q, slipped_q, risen_q, lost_q;
  logic [LW-1:0] low_q;
  assign slip = track && running_q && !one_edge;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running_q <= 1'b0;
      slipped_q <= 1'b0;
      risen_q   <= 1'b0;
      low_q     <= '0;
      lost_q    <= 1'b0;
    end else if (!track) begin
      running_q <= 1'b0;
      slipped_q <= 1'b0;
      risen_q   <= 1'b0;
      low_q     <= '0;
      lost_q    <= 1'b0;
    end else begin
      if (one_edge) running_q <= 1'b1;
      if (slip)        slipped_q <= 1'b1;
      else if (lock_q) slipped_q <= 1'b0;
      if (lock_q) risen_q <= 1'b1;
      if (lock_q || !risen_q)          low_q <= '0;
      else if (low_q != LW'(LOW_LIMIT)) low_q <= low_q + 1'b1;
      lost_q <= (slip && slipped_q) || (low_q == LW'(LOW_LIMIT));
    end
  end

  assign fb_once = one_edge;
  assign lock    = lock_q;
  assign lost    = lost_q;
endmodule
