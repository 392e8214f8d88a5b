`timescale 1ns/1ps
// Digital integral path of ridpll: fine-1 acquisition, the geared fine-2 accumulator and its hand-off.
module integ #(
  parameter int F1       = ridpll_pkg::F1,        // fine-1 loads (thermometer bits)
  parameter int F2       = ridpll_pkg::F2,        // fine-2 loads; fine2 = int + dither in 0..F2
  parameter int FB       = 12,                    // fraction bits of the accumulator (>= 6)
  parameter int KI       = 4,                     // tracking step, fraction LSBs (2^-10 fine-2 LSB)
  parameter int KI_START = 1 << (FB - 3),         // step at TRACK's entry (2^-3 LSB)
  parameter int F1_IN_F2 = ridpll_pkg::F1_IN_F2,  // one fine-1 step in whole fine-2 LSBs
  parameter int RUN      = ridpll_pkg::RUN,       // equal decisions that double the step, 8..16
  parameter int F1W      = $clog2(F1 + 1),        // width of the fine-1 count 0..F1
  parameter int IW       = $clog2(F2)             // width of int 0..F2-1
) (
  input  logic              clk,        // refclk
  input  logic              rst_n,      // reference-domain reset
  input  logic              acquire,    // mode is ACQUIRE
  input  logic              track,      // mode is TRACK
  input  logic              late,       // detector decision, registered on refclk's falling edge
  input  logic              hold,       // the top's lol: every register holds, as on lol
  input  logic              clear,      // an accepted register write: lol falls
  input  logic              load,       // fine-1 to load_f1 and the accumulator to its middle
  input  logic [F1W-1:0]    load_f1,
  output logic [F1-1:0]     fine1,      // registered thermometer of f1_q
  output logic [F1W-1:0]    f1_count,   // f1_q: fine-1 loads engaged, 0..F1
  output logic [IW-1:0]     xfer_int,   // holding register toward sdm: integer part
  output logic [FB-1:0]     xfer_frac,  //   and fraction
  output logic              xfer_tog,   // flips when the holding register is loaded
  output logic              f1_step,    // fine1 changed at the last edge
  output logic              step_low,   // the step has geared down to 4 KI or less
  output logic              step_high,  // the step has reopened to KI_START / 4 or more
  output logic              lol         // fine1 would have stepped past an end in TRACK (sticky until clear)
);
  localparam int MID = (F2 - 1) / 2;    // fine2 position held in acquisition
  localparam int F1C = (F1 + 1) / 2;    // fine-1 loads engaged after reset
  localparam int AW  = IW + FB + 2;     // signed width that holds acc +/- step without wrapping
  localparam logic signed [AW-1:0] TOP   = AW'(F2) <<< FB;
  localparam logic signed [AW-1:0] SHIFT = AW'(F1_IN_F2) <<< FB;
  localparam logic signed [AW-1:0] STEP  = AW'(KI);
  localparam int G   = $clog2(KI_START / KI);         // gear positions above KI
  localparam int GW  = (G > 0) ? $clog2(G + 1) : 1;
  localparam int RW  = $clog2(RUN);
  localparam logic [IW+FB-1:0] ACQ_ACC = (IW + FB)'(MID) << FB;

  // PARAMETER CHECKS
  // After a hand-off acc lands F2 - F1_IN_F2 >= 2 LSBs from the far end, so the hand-off back needs
  // a real drift of two LSBs and never undoes the one just made.
  if (F1_IN_F2 < 1 || F1_IN_F2 > F2 - 2) begin : g_bad_shift
    $error("integ: F1_IN_F2 must lie in 1..F2-2");
  end
  if (FB < 6 || KI < 1 || KI >= (1 << FB)) begin : g_bad_step
    $error("integ: need FB >= 6 and 1 <= KI < 2^FB");
  end
  if (KI_START < KI || KI_START >= (1 << FB) || (KI << G) != KI_START) begin : g_bad_gear
    $error("integ: KI_START must be KI times a power of two, below 2^FB");
  end
  if (G < 5) begin : g_short_gear
    $error("integ: the lock detector needs KI_START >= 32 KI (five gear positions)");
  end
  if (RUN < 8 || RUN > 16) begin : g_bad_run
    $error("integ: RUN must lie in 8..16");
  end

  logic [F1W-1:0]    f1_q, f1_d;        // fine-1 loads engaged, 0..F1
  logic [IW+FB-1:0]  acc_q, acc_d;      // int.frac in fine-2 LSBs
  logic              lol_q, lol_d;
  logic [F1-1:0]     fine1_q;
  logic [IW+FB-1:0]  xfer_q;            // holding register of the crossing
  logic              tog_q, step_q;
  logic [GW-1:0]     gear_q, gear_d;    // step = KI << gear_q
  logic [RW-1:0]     run_q, run_d;      // equal decisions since the last reversal or doubling
  logic              lp_q, lp_d;        // previous TRACK decision
  logic              armed_q, armed_d;  // lp_q holds a TRACK decision
  logic signed [AW-1:0] step, sum;
  logic              frozen;
  assign frozen = lol_q || hold;

  always_comb begin
    f1_d    = f1_q;
    acc_d   = acc_q;
    lol_d   = lol_q;
    gear_d  = gear_q;
    run_d   = run_q;
    lp_d    = lp_q;
    armed_d = armed_q;

    // GEAR
    // The edge of a reversal or a doubling already takes the new step.
    if (!track) begin                                     // every entry starts at KI_START
      gear_d  = GW'(G);
      run_d   = '0;
      armed_d = 1'b0;
    end else if (!frozen) begin
      lp_d    = late;
      armed_d = 1'b1;
      if (armed_q && late != lp_q) begin                  // reversal: halve
        if (gear_q != '0) gear_d = gear_q - 1'b1;
        run_d = RW'(1);
      end else if (run_q == RW'(RUN - 1)) begin           // RUN equal decisions: double
        if (gear_q != GW'(G)) gear_d = gear_q + 1'b1;
        run_d = '0;
      end else begin
        run_d = run_q + 1'b1;
      end
    end
    step = STEP <<< gear_d;
    sum  = $signed({2'b00, acc_q}) + (late ? -step : step);

    // ACQUIRE: one fine-1 step a cycle
    if (acquire && !frozen) begin
      acc_d = ACQ_ACC;
      if (late) begin
        if (f1_q != '0) f1_d = f1_q - 1'b1;              // fewer loads: faster
      end else begin
        if (f1_q != F1W'(F1)) f1_d = f1_q + 1'b1;
      end

    // TRACK: accumulator, hand-off at fine2's ends
    end else if (track && !frozen) begin
      if (sum < 0) begin
        if (f1_q == '0) lol_d = 1'b1;
        else begin
          f1_d  = f1_q - 1'b1;
          acc_d = (IW + FB)'(sum + SHIFT);
        end
      end else if (sum >= TOP) begin
        if (f1_q == F1W'(F1)) lol_d = 1'b1;
        else begin
          f1_d  = f1_q + 1'b1;
          acc_d = (IW + FB)'(sum - SHIFT);
        end
      end else begin
        acc_d = (IW + FB)'(sum);
      end
    end

    // LOADS AND CLEAR (band search and acquisition, register writes)
    if (load) begin
      f1_d  = load_f1;
      acc_d = ACQ_ACC;
    end
    if (clear) lol_d = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      f1_q    <= F1W'(F1C);
      acc_q   <= ACQ_ACC;
      lol_q   <= 1'b0;
      fine1_q <= therm(F1W'(F1C));
      xfer_q  <= ACQ_ACC;
      tog_q   <= 1'b0;
      step_q  <= 1'b0;
      gear_q  <= GW'(G);
      run_q   <= '0;
      lp_q    <= 1'b0;
      armed_q <= 1'b0;
    end else begin
      f1_q    <= f1_d;
      acc_q   <= acc_d;
      lol_q   <= lol_d;
      fine1_q <= therm(f1_d);
      step_q  <= (f1_d != f1_q);
      gear_q  <= gear_d;
      run_q   <= run_d;
      lp_q    <= lp_d;
      armed_q <= armed_d;
      // Send a changed value only, with the toggle on the same edge (a preset acc is sent too). sdm
      // takes xfer_q 2..3 dclk cycles after the toggle, so acc may move every cycle only while
      // dclk >= 75 MHz: in TRACK alone, where dclk >= 100 MHz.
      if (acc_d != xfer_q) begin
        xfer_q <= acc_d;
        tog_q  <= ~tog_q;
      end
    end
  end

  function automatic logic [F1-1:0] therm(input logic [F1W-1:0] n);
    for (int i = 0; i < F1; i++) therm[i] = (F1W'(i) < n);
  endfunction

  assign fine1     = fine1_q;
  assign f1_count  = f1_q;
  assign xfer_int  = xfer_q[IW+FB-1:FB];
  assign xfer_frac = xfer_q[FB-1:0];
  assign xfer_tog  = tog_q;
  assign step_low  = (gear_q <= GW'(2));
  assign step_high = (gear_q >= GW'(G - 2));
  assign f1_step   = step_q;
  assign lol       = lol_q;
endmodule
