`timescale 1ns/1ps
// Control logic of ridpll, top level: the sequencer's mode, the applied codes, resets and enables.
module ridpll_ctrl #(
  parameter int M           = ridpll_pkg::M,         // coarse bits (band select, binary)
  parameter int F1          = ridpll_pkg::F1,        // fine-1 loads (thermometer)
  parameter int F2          = ridpll_pkg::F2,        // fine-2 loads (thermometer)
  parameter int FB          = 12,                    // accumulator fraction bits
  parameter int KI          = 4,                     // tracking integral step, fraction LSBs
  parameter int KI_START    = 1 << (FB - 3),         // integral step at TRACK's entry
  parameter int F1_IN_F2    = ridpll_pkg::F1_IN_F2,  // hand-off shift, whole fine-2 LSBs
  parameter int RUN         = ridpll_pkg::RUN,       // equal decisions that double the integral step
  parameter int LOCK_N      = 32,                    // quiet cycles before lock
  parameter int LOW_LIMIT   = 2048,                  // cycles of lock low, after it had risen, before lol
  parameter int BIAS_CYCLES = 25                     // BIAS: 1 us of refclk
) (
  input  logic refclk, dclk, rst_n,
  input  logic wdclk,             // wdosc: always on, the watchdog's clock
  input  logic late,              // bang-bang detector: 1 = fb lags ref
  input  logic fb,                // feedback divider output (25 MHz)
  input  logic          reg_we,   // register port, synchronous to refclk: write on we's rising edge
  input  logic [1:0]    reg_addr,
  input  logic [7:0]    reg_wdata,
  output logic [7:0]    reg_rdata,
  output logic [M-1:0]  coarse,   // band (binary); larger = slower
  output logic [F1-1:0] fine1,    // thermometer, bit i = load i engaged (slower)
  output logic [F2-1:0] fine2,    // thermometer, F2 equal loads
  output logic [5:0]    trim,     // pump code (8..63 used)
  output logic          pump_en, dco_en,
  output logic          div_en,   // 0 holds the swallow counter at its start; rises on a refclk edge
  output logic [4:0]    pcnt,     // P of the swallow counter (N = 2P + S)
  output logic          scnt,     // S
  output logic [2:0]    pdiv,     // one-hot post-divide: bit 0 = /1, bit 1 = /2, bit 2 = /4
  output logic          oen,
  output logic          lock, lol, cal_fail);

  // Modes of the sequencer
  typedef enum logic [2:0] {
    MODE_RESET   = 3'd0,
    MODE_BIAS    = 3'd1,
    MODE_BAND    = 3'd2,
    MODE_TRIM    = 3'd3,
    MODE_ACQUIRE = 3'd4,
    MODE_TRACK   = 3'd5
  } mode_t;

  localparam int IW  = $clog2(F2);
  localparam int F1W = $clog2(F1 + 1);
  localparam int CW  = 10;                       // fcount: 538 counts at 420 MHz of dclk
  localparam int BW  = $clog2(BIAS_CYCLES);

  // RESETS
  // rst_n asserts everywhere at once and is released through a two-flop synchroniser per domain.
  logic [1:0] rref_q, rdclk_q, rwd_q;
  logic       rst_ref_n, rst_dclk_n, rst_wd_n;
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) rref_q <= 2'b00;
    else        rref_q <= {rref_q[0], 1'b1};
  end
  always_ff @(posedge dclk or negedge rst_n) begin
    if (!rst_n) rdclk_q <= 2'b00;
    else        rdclk_q <= {rdclk_q[0], 1'b1};
  end
  always_ff @(posedge wdclk or negedge rst_n) begin
    if (!rst_n) rwd_q <= 2'b00;
    else        rwd_q <= {rwd_q[0], 1'b1};
  end
  assign rst_ref_n  = rref_q[1];
  assign rst_dclk_n = rdclk_q[1];
  assign rst_wd_n   = rwd_q[1];

  // RING START AT THE RELEASE
  // The ring runs at its reset codes, pump off, from the release of rst_n until the reference domain
  // leaves reset: two reference periods at most, which release the dclk domain before the first
  // probe. With no reference it keeps running there; the watchdog counts on wdclk either way.
  logic ring_start;
  assign ring_start = rst_n && !rst_ref_n;

  // LATE
  // Taken on refclk's falling edge: the sense amp resolves 0.2..0.5 ns after ref's rising edge.
  logic late_q;
  always_ff @(negedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) late_q <= 1'b0;
    else            late_q <= late;
  end

  mode_t        mode_q, mode_d;   // preset name: mode_q
  logic [M-1:0] band_q;           // band_q
  logic [5:0]   trim_q;           // trim_q
  logic [4:0]   pcnt_q;           // pcnt_q (P)
  logic         scnt_q;           // scnt_q (S)
  logic [2:0]   pdiv_q;           // pdiv_q (one-hot)
  logic         cal_fail_q;
  logic         pump_en_q, dco_en_q, div_en_q, oen_q;
  logic         lock_int, lol_int;

  // REGISTER BLOCK
  logic [5:0] n;
  logic [2:0] pdiv_req;
  logic       n_write, pdiv_write, reg_clear;
  logic       lol_status;

  regs #(.M(M)) u_regs (
    .clk(refclk), .rst_n(rst_ref_n),
    .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .lock(lock_int), .lol(lol_status), .cal_fail(cal_fail_q), .mode(3'(mode_q)), .band(band_q),
    .n(n), .pdiv(pdiv_req), .n_write(n_write), .pdiv_write(pdiv_write), .clear(reg_clear));

  // WATCHDOG AND LOSS OF LOCK
  // wd_lost is a wdclk flop: it masks lock and pump_en at once while the reference is away, when
  // nothing in the reference domain moves. wd_seen is the same flag in the reference domain, where
  // it sets the sticky wd_lol_q. Any lol holds every code and the sequence, turns the pump off and
  // drops lock; a running ring keeps running in its band, a stopped one stays stopped, and clk_out
  // keeps running in TRACK.
  logic wd_lost, wd_seen, wd_lol_q, lost_lock, lost_lol_q, hold;

  watchdog u_watchdog (
    .refclk(refclk), .rst_ref_n(rst_ref_n), .wdclk(wdclk), .rst_wd_n(rst_wd_n),
    .lost(wd_lost), .seen(wd_seen));

  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      wd_lol_q   <= 1'b0;
      lost_lol_q <= 1'b0;
    end else begin
      wd_lol_q   <= wd_seen || (wd_lol_q && !reg_clear);
      lost_lol_q <= lost_lock || (lost_lol_q && !reg_clear);
    end
  end
  assign hold       = lol_int || lost_lol_q || wd_lol_q || wd_seen;
  assign lol_status = hold;

  // FREQUENCY COUNT AND BAND SEARCH
  logic [CW-1:0]      count;
  logic               gate, bs_ring, bs_band_load, bs_f1_load, bs_done, bs_fail;
  logic [M-1:0]       bs_band;
  logic [F1W-1:0]     bs_f1;
  logic signed [CW:0] bs_error;
  logic               enter_band, enter_acquire, restart;

  fcount #(.CW(CW)) u_fcount (.dclk(dclk), .rst_n(rst_dclk_n), .gate(gate), .count(count));

  band_search #(.M(M), .F1(F1), .CW(CW)) u_band (
    .clk(refclk), .rst_n(rst_ref_n),
    .start(enter_band), .active(mode_q == MODE_BAND), .hold(hold),
    .target(CW'(n) << 3), .count(count), .gate(gate), .ring_run(bs_ring),
    .band_load(bs_band_load), .band_value(bs_band), .f1_load(bs_f1_load), .f1_value(bs_f1),
    .done(bs_done), .fail(bs_fail), .error(bs_error));

  // PUMP TRIM
  // The bias holds Icp*R over temperature and R's corner (cells/bias.sp), so the scale stays at unity.
  logic [5:0] trim_code;
  pump_trim #(.M(M)) u_trim (.n(n), .band(band_q), .icpr_scale(5'd16), .code(trim_code));

  // ACQUISITION
  logic           acq_f1_load, acq_band_load, acq_steer, acq_ring, acq_div, acq_pump;
  logic           acq_done, acq_fail, fb_once;
  logic [F1W-1:0] acq_f1, f1_count;
  logic [M-1:0]   acq_band;

  acquire #(.M(M), .F1(F1), .CW(CW)) u_acquire (
    .clk(refclk), .rst_n(rst_ref_n),
    .start(enter_acquire), .active(mode_q == MODE_ACQUIRE), .hold(hold), .late(late_q), .fb_once(fb_once),
    .f1_count(f1_count), .band(band_q), .error(bs_error), .n(n),
    .f1_load(acq_f1_load), .f1_value(acq_f1), .band_load(acq_band_load), .band_value(acq_band),
    .steer(acq_steer), .ring_run(acq_ring), .div_run(acq_div), .pump_run(acq_pump),
    .done(acq_done), .fail(acq_fail));

  // MODE
  // A write of N restarts at BAND from any later mode. So does any write that clears a lol, unless
  // the watchdog alone raised it in TRACK: the held codes are still right once the reference is back,
  // but fine-1 at its end needs another band, a lock lost in TRACK leaves codes that no longer hold
  // the ring, and a count or an acquisition that lost its reference has nothing to resume.
  logic [BW-1:0] bias_q;
  logic          looping;
  assign looping = (mode_q != MODE_RESET) && (mode_q != MODE_BIAS);
  assign restart = looping
                   && (n_write || (reg_clear && hold && (mode_q != MODE_TRACK || lol_int || lost_lol_q)));

  always_comb begin
    mode_d        = mode_q;
    enter_band    = 1'b0;
    enter_acquire = 1'b0;
    if (restart) begin
      mode_d     = MODE_BAND;
      enter_band = 1'b1;
    end else if (mode_q == MODE_RESET) begin
      mode_d = MODE_BIAS;
    end else if (!hold && !cal_fail_q) begin
      case (mode_q)
        MODE_BIAS:
          if (bias_q == BW'(BIAS_CYCLES - 1)) begin
            mode_d     = MODE_BAND;
            enter_band = 1'b1;
          end
        MODE_BAND:
          if (bs_done) mode_d = MODE_TRIM;
        MODE_TRIM: begin
          mode_d        = MODE_ACQUIRE;
          enter_acquire = 1'b1;
        end
        MODE_ACQUIRE:
          if (acq_done) mode_d = MODE_TRACK;
        default: ;
      endcase
    end
  end

  // APPLIED CODES
  // BAND runs with S = 0; P and S take N on entry to ACQUIRE, before the swallow counter restarts.
  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      mode_q     <= MODE_RESET;
      bias_q     <= '0;
      band_q     <= M'(1) << (M - 1);  // middle band
      trim_q     <= 6'd22;             // geometric middle of the used codes 8..63
      pcnt_q     <= 5'd16;             // N = 32, the top of the range
      scnt_q     <= 1'b0;
      cal_fail_q <= 1'b0;
    end else begin
      mode_q <= mode_d;
      if (mode_q == MODE_BIAS && !hold) bias_q <= bias_q + 1'b1;
      if (bs_band_load)                     band_q <= bs_band;
      else if (acq_band_load && !restart)   band_q <= acq_band;
      if (mode_q == MODE_TRIM && mode_d == MODE_ACQUIRE) trim_q <= trim_code;
      if (enter_band) begin
        pcnt_q <= n[5:1];
        scnt_q <= 1'b0;
      end else if (enter_acquire) begin
        pcnt_q <= n[5:1];
        scnt_q <= n[0];
      end
      if (restart)                   cal_fail_q <= 1'b0;
      else if (bs_fail || acq_fail)  cal_fail_q <= 1'b1;
    end
  end

  // POST-DIVIDE CHANGE
  // oen falls first; pdiv changes after two cycles with oen low (the buffer gates clk_out on the
  // selected clock's following low phase, within 10 ns), and oen may rise two cycles after that.
  logic       change_q;
  logic [2:0] settle_q;
  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      change_q <= 1'b0;
      settle_q <= '0;
      pdiv_q   <= 3'b100;              // /4: the slowest clock, should the gate ever open
    end else if (pdiv_write) begin
      change_q <= 1'b1;
      settle_q <= '0;
    end else if (change_q) begin
      if (!oen_q)                         settle_q <= settle_q + 1'b1;
      if (!oen_q && settle_q == 3'd2)     pdiv_q   <= pdiv_req;
      if (settle_q == 3'd4)               change_q <= 1'b0;
    end
  end

  // ENABLES
  // Registered, so each reaches the analog blocks as one clean edge. The pump is on in ACQUIRE once
  // the swallow counter has restarted, and in TRACK; lol and a restart turn it off at once.
  always_ff @(posedge refclk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      pump_en_q <= 1'b0;
      dco_en_q  <= 1'b0;
      div_en_q  <= 1'b0;
      oen_q     <= 1'b0;
    end else begin
      pump_en_q <= !hold && !restart
                   && ((mode_q == MODE_TRACK) || (mode_q == MODE_ACQUIRE && acq_pump));
      div_en_q  <= (mode_q == MODE_TRACK) || (mode_q == MODE_ACQUIRE && acq_div);
      oen_q     <= (mode_q == MODE_TRACK) && !restart && !change_q;   // clk_out gated outside TRACK
      case (mode_q)
        MODE_BAND:               dco_en_q <= bs_ring;
        MODE_TRIM, MODE_TRACK:   dco_en_q <= 1'b1;
        MODE_ACQUIRE:            dco_en_q <= acq_ring;
        default:                 dco_en_q <= 1'b0;
      endcase
    end
  end

  // INTEGRAL PATH, DITHER, LOCK
  logic [IW-1:0] xfer_int;
  logic [FB-1:0] xfer_frac;
  logic          xfer_tog, f1_step, step_low, step_high, f1_load;
  logic [F1W-1:0] f1_value;
  assign f1_load  = bs_f1_load || (acq_f1_load && !restart);
  assign f1_value = bs_f1_load ? bs_f1 : acq_f1;

  integ #(.F1(F1), .F2(F2), .FB(FB), .KI(KI), .KI_START(KI_START), .F1_IN_F2(F1_IN_F2), .RUN(RUN))
  u_integ (
    .clk(refclk), .rst_n(rst_ref_n),
    .acquire(acq_steer), .track(mode_q == MODE_TRACK), .late(late_q),
    .hold(hold), .clear(reg_clear), .load(f1_load), .load_f1(f1_value),
    .fine1(fine1), .f1_count(f1_count), .xfer_int(xfer_int), .xfer_frac(xfer_frac),
    .xfer_tog(xfer_tog), .f1_step(f1_step), .step_low(step_low), .step_high(step_high),
    .lol(lol_int));

  sdm #(.F2(F2), .FB(FB)) u_sdm (
    .dclk(dclk), .rst_n(rst_dclk_n),
    .xfer_int(xfer_int), .xfer_frac(xfer_frac), .xfer_tog(xfer_tog),
    .fine2(fine2));

  lockdet #(.LOCK_N(LOCK_N), .LOW_LIMIT(LOW_LIMIT)) u_lockdet (
    .clk(refclk), .rst_n(rst_ref_n), .fb(fb),
    .track(mode_q == MODE_TRACK && !hold), .late(late_q), .f1_step(f1_step),
    .step_low(step_low), .step_high(step_high), .fb_once(fb_once), .lock(lock_int), .lost(lost_lock));

  // OUTPUTS
  // The two masks by wd_lost mix domains on purpose: with the reference stopped nothing else can
  // drop lock or the pump. lost is one flop and the registers it masks are still while it moves.
  assign coarse   = band_q;
  assign trim     = trim_q;
  assign pcnt     = pcnt_q;
  assign scnt     = scnt_q;
  assign pdiv     = pdiv_q;
  assign pump_en  = pump_en_q && !wd_lost;
  assign dco_en   = dco_en_q || ring_start;
  assign div_en   = div_en_q;
  assign oen      = oen_q;
  assign lock     = lock_int && !wd_lost;
  assign lol      = hold || wd_lost;
  assign cal_fail = cal_fail_q;
endmodule
