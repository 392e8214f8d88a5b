`timescale 1ns/1ps
// Digital integral path of ridpll: fine-1 acquisition, the geared accumulator, its hand-off and the applied codes.
module integ #(
  parameter int F1       = ridpll_pkg::F1,        // fine-1 loads (thermometer bits)
  parameter int F2       = ridpll_pkg::F2,        // fine-2 loads; fine2 = int + dither in 0..F2
  parameter int FB       = 12,                    // fraction bits of the accumulator (>= 6)
  parameter int KI       = 4,                     // tracking step, fraction LSBs (2^-10 fine-2 LSB)
  parameter int KI_START = 1 << (FB - 3),         // step at TRACK's entry (2^-3 LSB)
  parameter int F1_IN_F2 = ridpll_pkg::F1_IN_F2,  // one fine-1 step in whole fine-2 LSBs
  parameter int RUN      = ridpll_pkg::RUN,       // equal decisions that reopen the step, 8..16
  parameter int SURGE    = ridpll_pkg::SURGE,     // gear positions above KI_START
  parameter int REOPEN   = ridpll_pkg::REOPEN,    // a long run reopens the step to KI_START / 2^REOPEN
  parameter int KP       = ridpll_pkg::KP,        // proportional term in steps, a power of two or 0
  parameter int SPAN     = ridpll_pkg::SPAN,      // steps a surge may take at the top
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
  output logic [F1-1:0]     fine1,      // applied fine-1 thermometer, on the falling edge in TRACK
  output logic [F1W-1:0]    f1_count,   // f1_q: fine-1 loads engaged, 0..F1
  output logic [IW-1:0]     xfer_int,   // applied fine-2 code toward sdm: integer part
  output logic [FB-1:0]     xfer_frac,  //   and fraction
  output logic              xfer_tog,   // flips when the holding register is loaded
  output logic              f1_step,    // f1_q changed at the last edge
  output logic              step_low,   // the step has geared down to 4 KI or less
  output logic              step_high,  // the step has surged above KI_START
  output logic              lol         // f1_q would have stepped past an end in TRACK (sticky until clear)
);
  localparam int MID  = (F2 - 1) / 2;   // fine2 position held in acquisition
  localparam int F1C  = (F1 + 1) / 2;   // fine-1 loads engaged after reset
  localparam int G    = $clog2(KI_START / KI);   // entry position, above KI
  localparam int GT   = G + SURGE;               // top position
  localparam int GW   = $clog2(GT + 1);
  localparam int RW   = $clog2(RUN);
  localparam int SW   = $clog2(SPAN + 1);
  localparam int KPS  = (KP > 0) ? $clog2(KP) : 0;
  localparam int PMAX = (KI << GT) * KP;                      // largest proportional term
  localparam int AW   = $clog2((F2 << FB) + PMAX) + 2;        // signed width of acc plus a term
  localparam int CMAX = (PMAX >> FB) / F1_IN_F2 + 2;          // fine-1 steps the term can spill
  localparam int CW   = $clog2(CMAX + 1) + 1;
  localparam int NW   = F1W + CW;                             // signed width of fine-1 plus a spill
  localparam logic signed [AW-1:0] TOP   = AW'(F2) <<< FB;
  localparam logic signed [AW-1:0] SHIFT = AW'(F1_IN_F2) <<< FB;
  localparam logic signed [AW-1:0] STEP  = AW'(KI);
  localparam logic [IW+FB-1:0] ACQ_ACC = (IW + FB)'(MID) << FB;

  // PARAMETER CHECKS
  // After a hand-off acc lands F2 - F1_IN_F2 >= 2 LSBs from the far end, so the hand-off back needs
  // a real drift of two LSBs and never undoes the one just made. The top step stays within those
  // two LSBs.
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
  if (SURGE < 0 || (KI_START << SURGE) > ((F2 - F1_IN_F2) << FB)) begin : g_bad_surge
    $error("integ: the top step must not pass F2 - F1_IN_F2 fine-2 LSBs");
  end
  if (REOPEN < 0 || REOPEN > G || SPAN < 1) begin : g_bad_reopen
    $error("integ: need REOPEN in 0..G and SPAN >= 1");
  end
  if (KP < 0 || (KP > 0 && (1 << KPS) != KP)) begin : g_bad_kp
    $error("integ: KP must be 0 or a power of two");
  end

  logic [F1W-1:0]    f1_q, f1_d;        // fine-1 loads engaged, 0..F1 (integral)
  logic [IW+FB-1:0]  acc_q, acc_d;      // int.frac in fine-2 LSBs (integral)
  logic              lol_q, lol_d;
  logic [F1W-1:0]    out1_q, out1_d;    // fine-1 applied: the integral and the proportional term
  logic [IW+FB-1:0]  out2_d;            // fine-2 applied
  logic [F1-1:0]     fine1_q, rise_q, fall_q;
  logic              sel_q;             // fine1 from fall_q (TRACK)
  logic [IW+FB-1:0]  xfer_q;            // holding register of the crossing
  logic              tog_q, step_q;
  logic [GW-1:0]     gear_q, gear_d;    // step = KI << gear_q
  logic [RW-1:0]     run_q, run_d;      // equal decisions since the last reversal or reopening
  logic              surge_q, surge_d;  // the present run has passed RUN decisions
  logic [SW-1:0]     spent_q, spent_d;  // steps taken at the top in this surge
  logic              lp_q, lp_d;        // previous TRACK decision
  logic              armed_q, armed_d;  // lp_q holds a TRACK decision
  logic              frozen, spent;
  logic signed [AW-1:0] step, sum, prop, out;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [AW-1:0] rest;           // lands in [0, TOP): its upper bits are always zero
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [CW-1:0] spill;
  logic signed [NW-1:0] out1;
  assign frozen = lol_q || hold;

  always_comb begin
    f1_d    = f1_q;
    acc_d   = acc_q;
    lol_d   = lol_q;
    gear_d  = gear_q;
    run_d   = run_q;
    surge_d = surge_q;
    spent_d = spent_q;
    lp_d    = lp_q;
    armed_d = armed_q;

    // GEAR
    // The edge of a reversal or a reopening already takes the new step.
    if (!track) begin                                     // every entry starts at KI_START
      gear_d  = GW'(G);
      run_d   = '0;
      surge_d = 1'b0;
      spent_d = '0;
      armed_d = 1'b0;
    end else if (!frozen) begin
      lp_d    = late;
      armed_d = 1'b1;
      if (armed_q && late != lp_q) begin                  // reversal: halve
        if (gear_q != '0) gear_d = gear_q - 1'b1;
        run_d   = RW'(1);
        surge_d = 1'b0;
        spent_d = '0;
      end else if (surge_q) begin                         // surge: double every decision
        if (gear_q != GW'(GT))         gear_d  = gear_q + 1'b1;
        else if (spent_q != SW'(SPAN)) spent_d = spent_q + 1'b1;
      end else if (run_q == RW'(RUN - 1)) begin           // RUN equal decisions: reopen and surge
        if (gear_q < GW'(G - REOPEN)) gear_d = GW'(G - REOPEN);
        else if (gear_q != GW'(GT))   gear_d = gear_q + 1'b1;
        run_d   = '0;
        surge_d = 1'b1;
      end else begin
        run_d = run_q + 1'b1;
      end
    end

    // STEP
    // A surge that has spent SPAN steps at the top takes no more: a run that long is a held or
    // stuck decision, and the integral must not walk the ring out of the loop's reach.
    spent = (spent_q == SW'(SPAN)) && (spent_d == SW'(SPAN));
    step  = spent ? '0 : (STEP <<< gear_d);
    sum   = $signed({{(AW-IW-FB){1'b0}}, acc_q}) + (late ? -step : step);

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

    // PROPORTIONAL TERM
    // In TRACK the applied codes carry KP steps toward the last decision on top of the integral.
    // The term spills into fine-1 where fine-2 can't hold it and is clipped at fine-1's ends; it
    // never enters the integral, so the hand-off rules above hold for any step.
    prop = (KP > 0 && armed_d) ? ((STEP <<< gear_d) <<< KPS) : '0;
    out  = $signed({{(AW-IW-FB){1'b0}}, acc_d}) + (lp_d ? -prop : prop);
    spill = '0;
    for (int j = 1; j <= CMAX; j++) begin
      if (out >= TOP + AW'(j - 1) * SHIFT) spill = CW'(j);
      if (out < -(AW'(j - 1) * SHIFT))     spill = -CW'(j);
    end
    rest = out - AW'(spill) * SHIFT;
    out1 = $signed({{(NW-F1W){1'b0}}, f1_d}) + NW'(spill);
    if (out1 < 0) begin
      out1_d = '0;
      out2_d = '0;
    end else if (out1 > NW'(F1)) begin
      out1_d = F1W'(F1);
      out2_d = (IW + FB)'(TOP - 1);
    end else begin
      out1_d = F1W'(out1);
      out2_d = (IW + FB)'(rest);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      f1_q    <= F1W'(F1C);
      acc_q   <= ACQ_ACC;
      lol_q   <= 1'b0;
      out1_q  <= F1W'(F1C);
      xfer_q  <= ACQ_ACC;
      tog_q   <= 1'b0;
      step_q  <= 1'b0;
      gear_q  <= GW'(G);
      run_q   <= '0;
      surge_q <= 1'b0;
      spent_q <= '0;
      lp_q    <= 1'b0;
      armed_q <= 1'b0;
    end else begin
      f1_q    <= f1_d;
      acc_q   <= acc_d;
      lol_q   <= lol_d;
      out1_q  <= out1_d;
      step_q  <= (f1_d != f1_q);
      gear_q  <= gear_d;
      run_q   <= run_d;
      surge_q <= surge_d;
      spent_q <= spent_d;
      lp_q    <= lp_d;
      armed_q <= armed_d;
      // Send a changed value only, with the toggle on the same edge (a preset acc is sent too). sdm
      // takes xfer_q 2..3 dclk cycles after the toggle, so it may move every cycle only while
      // dclk >= 75 MHz: in TRACK alone, where dclk >= 100 MHz.
      if (out2_d != xfer_q) begin
        xfer_q <= out2_d;
        tog_q  <= ~tog_q;
      end
    end
  end

  // FINE-1 IN TRACK ON THE FALLING EDGE
  // fine2 follows the rising edge 3..4 dclk cycles later (15..20 ns at 800 MHz), so in TRACK fine1
  // takes its code half a period after that edge rather than at once: a hand-off then moves both
  // codes within a few ns of each other, where fine1 alone ran the ring a whole fine-1 step off for
  // the crossing's latency (a 90..130 ps phase hit at 800 MHz). ACQUIRE keeps its rising-edge fine1.
  // The select changes on a falling edge, where both registers hold the same code and neither
  // moves, so the mux can't glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rise_q <= therm(F1W'(F1C));
    else        rise_q <= therm(out1_d);
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fall_q <= therm(F1W'(F1C));
      sel_q  <= 1'b0;
    end else begin
      fall_q <= therm(out1_q);
      sel_q  <= track;
    end
  end

  assign fine1_q = sel_q ? fall_q : rise_q;

  function automatic logic [F1-1:0] therm(input logic [F1W-1:0] n);
    for (int i = 0; i < F1; i++) therm[i] = (F1W'(i) < n);
  endfunction

  assign fine1     = fine1_q;
  assign f1_count  = f1_q;
  assign xfer_int  = xfer_q[IW+FB-1:FB];
  assign xfer_frac = xfer_q[FB-1:0];
  assign xfer_tog  = tog_q;
  assign step_low  = (gear_q <= GW'(2));
  assign step_high = (gear_q > GW'(G));
  assign f1_step   = step_q;
  assign lol       = lol_q;
endmodule
