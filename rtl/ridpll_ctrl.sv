`timescale 1ns/1ps
// Control logic of ridpll, top level: mode, held codes, resets, integral path and lock.
module ridpll_ctrl #(
  parameter int M        = ridpll_pkg::M,         // coarse bits (band select, binary)
  parameter int F1       = ridpll_pkg::F1,        // fine-1 loads (thermometer)
  parameter int F2       = ridpll_pkg::F2,        // fine-2 loads (thermometer)
  parameter int FB       = 12,                    // accumulator fraction bits
  parameter int KI       = 4,                     // tracking integral step, fraction LSBs
  parameter int KI_START = 1 << (FB - 3),         // integral step at TRACK's entry
  parameter int F1_IN_F2 = ridpll_pkg::F1_IN_F2,  // hand-off shift, whole fine-2 LSBs
  parameter int RUN      = ridpll_pkg::RUN,       // equal decisions that double the integral step
  parameter int LOCK_N   = 32                     // quiet cycles before lock
) (
  input  logic refclk, dclk, rst_n,
  input  logic late,              // bang-bang detector: 1 = fb lags ref
  input  logic fb,                // feedback divider output (25 MHz)
  output logic [M-1:0]  coarse,   // band (binary); larger = slower
  output logic [F1-1:0] fine1,    // thermometer, bit i = load i engaged (slower)
  output logic [F2-1:0] fine2,    // thermometer, F2 equal loads
  output logic [5:0]    trim,     // pump code (16..63 used)
  output logic          pump_en, dco_en,
  output logic [4:0]    pcnt,     // P of the swallow counter (N = 2P + S)
  output logic          scnt,     // S
  output logic [2:0]    pdiv,     // one-hot post-divide: bit 0 = /1, bit 1 = /2, bit 2 = /4
  output logic          oen,
  output logic          lock, lol, cal_fail);

  // Modes of the sequencer. Nothing here moves mode_q out of RESET yet: a bench presets it.
  typedef enum logic [2:0] {
    MODE_RESET   = 3'd0,
    MODE_BIAS    = 3'd1,
    MODE_BAND    = 3'd2,
    MODE_TRIM    = 3'd3,
    MODE_ACQUIRE = 3'd4,
    MODE_TRACK   = 3'd5
  } mode_t;

  localparam int IW = $clog2(F2);

  // RESETS
  // rst_n asserts everywhere at once and is released through a two-flop synchroniser per domain.
  logic [1:0] rref_q, rdclk_q;
  logic       rst_ref_n, rst_dclk_n;
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) rref_q <= 2'b00;
    else        rref_q <= {rref_q[0], 1'b1};
  end
  always_ff @(posedge dclk or negedge rst_n) begin
    if (!rst_n) rdclk_q <= 2'b00;
    else        rdclk_q <= {rdclk_q[0], 1'b1};
  end
  assign rst_ref_n  = rref_q[1];
  assign rst_dclk_n = rdclk_q[1];

  // LATE
  // Taken on refclk's falling edge: the sense amp resolves 0.2..0.5 ns after ref's rising edge.
  logic late_q;
  always_ff @(negedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) late_q <= 1'b0;
    else            late_q <= late;
  end

  // MODE AND HELD CODES
  mode_t        mode_q;           // preset name: mode_q
  logic [M-1:0] band_q;           // band_q
  logic [5:0]   trim_q;           // trim_q
  logic [4:0]   pcnt_q;           // pcnt_q (P)
  logic         scnt_q;           // scnt_q (S)
  logic [2:0]   pdiv_q;           // pdiv_q (one-hot)
  logic         cal_fail_q;
  logic         pump_en_q, dco_en_q, oen_q;

  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      mode_q     <= MODE_RESET;
      band_q     <= M'(1) << (M - 1);  // middle band
      trim_q     <= 6'd32;             // geometric middle of the used codes 16..63
      pcnt_q     <= 5'd16;             // N = 32, the top of the range
      scnt_q     <= 1'b0;
      pdiv_q     <= 3'b100;            // /4: the slowest clock, should the gate ever open
      cal_fail_q <= 1'b0;
    end else begin
      mode_q     <= mode_q;
      band_q     <= band_q;
      trim_q     <= trim_q;
      pcnt_q     <= pcnt_q;
      scnt_q     <= scnt_q;
      pdiv_q     <= pdiv_q;
      cal_fail_q <= cal_fail_q;
    end
  end

  // ENABLES
  // Registered, so each reaches the analog blocks as one clean edge. The DCO also runs in BAND and
  // TRIM, where the band search and the trim count dclk.
  logic run_loop;
  assign run_loop = (mode_q == MODE_ACQUIRE) || (mode_q == MODE_TRACK);
  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      pump_en_q <= 1'b0;
      dco_en_q  <= 1'b0;
      oen_q     <= 1'b0;
    end else begin
      pump_en_q <= run_loop;
      dco_en_q  <= run_loop || (mode_q == MODE_BAND) || (mode_q == MODE_TRIM);
      oen_q     <= (mode_q == MODE_TRACK);   // clk_out gated outside TRACK
    end
  end

  // INTEGRAL PATH, DITHER, LOCK
  logic [IW-1:0] xfer_int;
  logic [FB-1:0] xfer_frac;
  logic          xfer_tog, f1_step, step_low, step_high, lol_int;

  integ #(.F1(F1), .F2(F2), .FB(FB), .KI(KI), .KI_START(KI_START), .F1_IN_F2(F1_IN_F2), .RUN(RUN))
  u_integ (
    .clk(refclk), .rst_n(rst_ref_n),
    .acquire(mode_q == MODE_ACQUIRE), .track(mode_q == MODE_TRACK), .late(late_q),
    .fine1(fine1), .xfer_int(xfer_int), .xfer_frac(xfer_frac), .xfer_tog(xfer_tog),
    .f1_step(f1_step), .step_low(step_low), .step_high(step_high), .lol(lol_int));

  sdm #(.F2(F2), .FB(FB)) u_sdm (
    .dclk(dclk), .rst_n(rst_dclk_n),
    .xfer_int(xfer_int), .xfer_frac(xfer_frac), .xfer_tog(xfer_tog),
    .fine2(fine2));

  lockdet #(.LOCK_N(LOCK_N)) u_lockdet (
    .clk(refclk), .rst_n(rst_ref_n), .fb(fb),
    .track(mode_q == MODE_TRACK && !lol_int), .late(late_q), .f1_step(f1_step),
    .step_low(step_low), .step_high(step_high), .lock(lock));

  assign coarse   = band_q;
  assign trim     = trim_q;
  assign pcnt     = pcnt_q;
  assign scnt     = scnt_q;
  assign pdiv     = pdiv_q;
  assign pump_en  = pump_en_q;
  assign dco_en   = dco_en_q;
  assign oen      = oen_q;
  assign lol      = lol_int;
  assign cal_fail = cal_fail_q;
endmodule
