`timescale 1ns/1ps
// Reset test of ridpll_ctrl in Icarus. Each reset_case instance has its own clocks and reset, so
// each starts from unknown flops at time 0. Every output bit is checked for x or z after rst_n
// asserts (asynchronously, with the clocks frozen where the case says so) and after its release
// plus the synchronisers' latency, at each edge of both clocks over 20 reference cycles; the values
// are also compared with the documented reset state. Prints figures only at the end.
module reset_case #(
  parameter int  M = ridpll_pkg::M, parameter int F1 = ridpll_pkg::F1, parameter int F2 = ridpll_pkg::F2,
  parameter bit  DCLK_STOPPED = 1'b0,   // dclk (and fb) stand still through reset, start later
  parameter real DCLK_HALF = 2.5,       // dclk half period: 2.5 ns = 800 MHz / 4
  parameter real WD_HALF = 6.95,        // wdclk half period, always running: wdosc at tt, 72.0 MHz
  parameter bit  NO_REF = 1'b0          // no reference ever; dclk runs while dco_en is high
) ();
  localparam int NOUT = M + F1 + F2 + 6 + 2 + 5 + 1 + 3 + 4;
  localparam int LOL_BIT = 1, DCO_EN_BIT = 13;
  // The wdclk domain's reset synchroniser, the watchdog's 15 cycles and its own synchronisers take
  // 22 wdclk cycles, 0.73 us at 30 MHz (the bottom of wdosc's designed range); lol must be up within
  // 1 us of the release.
  localparam real NOREF_LOL_US = 1.0, NOREF_WATCH_US = 10.0;

  logic refclk = 1'b0, dclk = 1'b0, wdclk = 1'b0, rst_n = 1'bx, late = 1'bx, fb = 1'b0;
  bit   ref_run = !NO_REF, dclk_run = 1'b0;

  logic [M-1:0]  coarse;
  logic [F1-1:0] fine1;
  logic [F2-1:0] fine2;
  logic [5:0]    trim;
  logic          pump_en, dco_en, scnt, oen, lock, lol, cal_fail;
  logic [4:0]    pcnt;
  logic [2:0]    pdiv;

  ridpll_ctrl #(.M(M), .F1(F1), .F2(F2)) dut (
    .refclk(refclk), .dclk(dclk), .wdclk(wdclk), .rst_n(rst_n), .late(late), .fb(fb),
    .reg_we(1'b0), .reg_addr(2'b00), .reg_wdata(8'h00), .reg_rdata(),
    .coarse(coarse), .fine1(fine1), .fine2(fine2), .trim(trim), .pump_en(pump_en), .dco_en(dco_en),
    .div_en(), .pcnt(pcnt), .scnt(scnt), .pdiv(pdiv), .oen(oen), .lock(lock), .lol(lol),
    .cal_fail(cal_fail));

  wire [NOUT-1:0] outs = {coarse, fine1, fine2, trim, pump_en, dco_en, pcnt, scnt, pdiv, oen,
                          lock, lol, cal_fail};

  function automatic logic [NOUT-1:0] reset_state();
    logic [F1-1:0] f1 = '0;
    logic [F2-1:0] f2 = '0;
    for (int i = 0; i < (F1 + 1) / 2; i++) f1[i] = 1'b1;
    for (int i = 0; i < (F2 - 1) / 2; i++) f2[i] = 1'b1;
    return {M'(1) << (M - 1), f1, f2, 6'd22, 1'b0, 1'b0, 5'd16, 1'b0, 3'b100, 1'b0, 1'b0, 1'b0, 1'b0};
  endfunction

  // Clocks: ref 25 MHz; dclk gated by dclk_run; wdclk from time 0, never frozen (wdosc has no
  // enable); fb follows ref 0.3 ns late while dclk runs (the divider counts the DCO); late is a
  // fixed-seed pseudo-random bit, valid 0.5 ns after ref rises.
  always begin #20; if (ref_run) refclk = ~refclk; end
  always begin #(DCLK_HALF); if (dclk_run) dclk = ~dclk; end
  initial begin #0.29; forever #(WD_HALF) wdclk = ~wdclk; end
  integer seed = 11;
  always @(posedge refclk) begin
    #0.3 if (dclk_run) fb = 1'b1;
    #0.2 late = $random(seed) & 1;
    #10  fb = 1'b0;
  end

  logic [NOUT-1:0] bad_unknown = '0, bad_value = '0;
  int cases = 0;
  bit done = 1'b0;

  // Without a reference the ring runs at the reset codes from the release, and lol rises by
  // NOREF_LOL_US; every other output keeps its reset value.
  realtime t_release = 0.0, t_lol = -1.0;
  always @(posedge lol) if (NO_REF && rst_n === 1'b1 && t_lol < 0.0) t_lol = $realtime;

  task automatic sample(input string where);
    logic [NOUT-1:0] want, care;
    want = reset_state();
    care = '1;
    if (NO_REF && rst_n === 1'b1) begin
      want[DCO_EN_BIT] = 1'b1;
      want[LOL_BIT]    = 1'b1;
      if ($realtime - t_release < NOREF_LOL_US * 1.0e3) care[LOL_BIT] = 1'b0;
    end
    for (int i = 0; i < NOUT; i++) begin
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!bad_unknown[i]) $display("unknown output bit %0d %s", i, where);
        bad_unknown[i] = 1'b1;
      end else if (care[i] && outs[i] !== want[i]) begin
        if (!bad_value[i]) $display("output bit %0d not at its reset value %s", i, where);
        bad_value[i] = 1'b1;
      end
    end
  endtask

  // ncyc reference cycles of samples after each edge of either clock (no fork: Icarus 12 on this
  // machine aborts on join_any with disable).
  bit    watching = 1'b0;
  string where_now = "";
  always @(posedge dclk) if (watching) #0.2 sample(where_now);
  task automatic watch(input string where, input int ncyc);
    where_now = where;
    watching  = 1'b1;
    repeat (ncyc) begin @(posedge refclk); #1 sample(where); end
    watching  = 1'b0;
  endtask

  // ---------------------------------------------------- no reference at all
  // The ring, and so dclk, runs while dco_en is high. Outputs are checked at every dclk edge and
  // every 100 ns for NOREF_WATCH_US after the release.
  real noref_lol_us = -1.0;
  if (NO_REF) begin : g_no_ref
    always @(dco_en) dclk_run = (dco_en === 1'b1);
    initial begin
      #1 rst_n = 1'b0;
      #0.1 sample("at power-up assertion, no reference");
      #400.7;
      rst_n     = 1'b1;
      t_release = $realtime;
      #0.1 sample("at the release, no reference");
      where_now = "after the release, no reference";
      watching  = 1'b1;
      repeat (int'(NOREF_WATCH_US * 10.0)) begin #100; sample(where_now); end
      watching  = 1'b0;
      noref_lol_us = t_lol < 0.0 ? NOREF_WATCH_US : (t_lol - t_release) * 1.0e-3;
      if (t_lol < 0.0) $display("no reference: lol did not rise in %.1f us", NOREF_WATCH_US);
      cases++;
      done = 1'b1;
    end
  end else begin : g_ref
  initial begin
    dclk_run = !DCLK_STOPPED;
    // ---------------------------------------------------- power-up reset
    #1 rst_n = 1'b0;                   // x to 0: asserts at once
    #0.1 sample("at power-up assertion");
    #400.7;                            // 10 reference cycles, released off any edge
    rst_n = 1'b1;
    repeat (3) @(posedge refclk);      // reference synchroniser: 2 edges, and one more
    if (!DCLK_STOPPED) repeat (3) @(posedge dclk);
    // BIAS lasts 25 reference cycles after the release, and every output holds its reset value
    // through it: the watches stay inside it (the band search then starts the ring by design)
    watch("after release", DCLK_STOPPED ? 10 : 20);
    cases++;
    if (DCLK_STOPPED) begin            // the DCO starts later: dclk domain leaves reset now
      dclk_run = 1'b1;
      repeat (3) @(posedge dclk);
      watch("after dclk starts", 8);
      cases++;
    end

    // ---------------------------------------------------- reset from a running state, clocks frozen
    // Preset the state that a closed-loop bench wrapper would (names in the logic datasheet),
    // run 200 reference cycles so the codes move, then freeze both clocks and assert rst_n.
    @(negedge refclk);
    dut.mode_q         = dut.MODE_TRACK;
    dut.band_q         = 1;
    dut.trim_q         = 50;
    dut.pcnt_q         = 9;
    dut.scnt_q         = 1;
    dut.pdiv_q         = 3'b001;
    dut.u_integ.f1_q   = 2;
    dut.u_integ.acc_q  = 5 << 12;      // 5.0 fine-2 LSBs (FB = 12)
    repeat (200) @(posedge refclk);
    #1 if (outs === reset_state() || pump_en !== 1'b1 || dco_en !== 1'b1)
      $fatal(1, "the preset state did not take");
    #6 ref_run = 1'b0; dclk_run = 1'b0;
    #3 rst_n = 1'b0;
    #0.1 sample("at assertion with the clocks frozen");
    #50 ref_run = 1'b1; dclk_run = 1'b1;
    repeat (5) @(posedge refclk);
    #3.3 rst_n = 1'b1;
    repeat (3) @(posedge refclk);
    watch("after release from a running state", 20);
    cases++;
    done = 1'b1;
  end
  end
endmodule

module reset_tb;
  initial begin                        // a hang is a failure: 2000 reference cycles at most
    repeat (2000) #40;
    $fatal(1, "reset test did not finish in 2000 reference cycles");
  end

  // the IP's split (rtl/ridpll_pkg.sv) and its two neighbours
  reset_case #(.DCLK_STOPPED(1'b0))                                    c_run ();
  reset_case #(.DCLK_STOPPED(1'b1))                                    c_stop ();
  reset_case #(.M(4), .F1(127), .DCLK_STOPPED(1'b0), .DCLK_HALF(5.0))  c_run_m4 ();
  reset_case #(.M(6), .F1(31),  .DCLK_STOPPED(1'b1), .DCLK_HALF(5.0))  c_stop_m6 ();

  // no reference: the reset band's dclk and wdosc at ss (183 MHz / 4, 47.4 MHz) and at ff
  // (343 MHz / 4, 105.6 MHz); wdosc bench, schematic, commit 53645f4
  reset_case #(.NO_REF(1'b1), .DCLK_HALF(10.94), .WD_HALF(10.54))      c_noref_ss ();
  reset_case #(.M(6), .F1(31), .NO_REF(1'b1), .DCLK_HALF(5.83), .WD_HALF(4.735)) c_noref_m6 ();

  initial begin
    int unknown, wrong;
    wait (c_run.done && c_stop.done && c_run_m4.done && c_stop_m6.done && c_noref_ss.done && c_noref_m6.done);
    unknown = $countones(c_run.bad_unknown) + $countones(c_stop.bad_unknown)
            + $countones(c_run_m4.bad_unknown) + $countones(c_stop_m6.bad_unknown)
            + $countones(c_noref_ss.bad_unknown) + $countones(c_noref_m6.bad_unknown);
    wrong   = $countones(c_run.bad_value) + $countones(c_stop.bad_value)
            + $countones(c_run_m4.bad_value) + $countones(c_stop_m6.bad_value)
            + $countones(c_noref_ss.bad_value) + $countones(c_noref_m6.bad_value);
    $display("unknown_outputs = %0d", unknown);
    $display("reset_value_errors = %0d", wrong);
    $display("cases = %0d", c_run.cases + c_stop.cases + c_run_m4.cases + c_stop_m6.cases
                            + c_noref_ss.cases + c_noref_m6.cases);
    $display("noref_lol_us = %.3f", c_noref_ss.noref_lol_us > c_noref_m6.noref_lol_us
                                    ? c_noref_ss.noref_lol_us : c_noref_m6.noref_lol_us);
    $display("reset test finished");
    $finish;
  end
endmodule
