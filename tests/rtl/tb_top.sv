`timescale 1ns/1ps
// Unit bench of ridpll_ctrl at its defaults: the preset names that a closed-loop bench wrapper uses,
// the enables in each mode, the crossing of the accumulator to sdm, lock in TRACK, acquisition, lol.
// fb follows ref 0.3 ns late (one edge a cycle); late is a fixed-seed pseudo-random bit or held.
// Prints one line per check, starting PASS or FAIL.
module tb_top;
  localparam int M = ridpll_pkg::M, F1 = ridpll_pkg::F1, F2 = ridpll_pkg::F2;
  logic refclk = 1'b0, dclk = 1'b0, wdclk = 1'b0, rst_n = 1'b1, late = 1'b0, fb = 1'b0;
  logic [M-1:0]  coarse;
  logic [F1-1:0] fine1;
  logic [F2-1:0] fine2;
  logic [5:0]    trim;
  logic          pump_en, dco_en, scnt, oen, lock, lol, cal_fail;
  logic [4:0]    pcnt;
  logic [2:0]    pdiv;
  bit            late_fixed = 1'b0, late_val = 1'b0;

  ridpll_ctrl dut (
    .refclk(refclk), .dclk(dclk), .wdclk(wdclk), .rst_n(rst_n), .late(late), .fb(fb),
    .reg_we(1'b0), .reg_addr(2'b00), .reg_wdata(8'h00), .reg_rdata(),
    .coarse(coarse), .fine1(fine1), .fine2(fine2), .trim(trim), .pump_en(pump_en), .dco_en(dco_en),
    .div_en(), .pcnt(pcnt), .scnt(scnt), .pdiv(pdiv), .oen(oen), .lock(lock), .lol(lol),
    .cal_fail(cal_fail));

  always #20  refclk = ~refclk;
  always #2.5 dclk = ~dclk;
  always #6.95 wdclk = ~wdclk;                // wdosc at tt, 72.0 MHz
  integer seed = 3;
  always @(posedge refclk) begin
    #0.3 fb = 1'b1;
    #0.2 late = late_fixed ? late_val : ($random(seed) & 1);
    #10  fb = 1'b0;
  end

  // the registered decision at each rising edge, for the reversal window
  bit hist[$];
  always @(posedge refclk) hist.push_back(dut.late_q);

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  initial begin
    int n, n_start, f1_0, gmax;
    bit ok;
    #3 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    repeat (4) @(posedge refclk);
    #1;
    check(dut.mode_q == dut.MODE_BIAS && !pump_en && !dco_en && !oen && !lock,
          "after reset: mode BIAS (RESET for one cycle), pump, DCO and output off");
    check(coarse == M'(1) << (M - 1) && $countones(fine1) == (F1 + 1) / 2 && $countones(fine2) == (F2 - 1) / 2,
          $sformatf("after reset: coarse %0d, fine1 %0d loads, fine2 %0d loads (the IP's split)",
                    coarse, $countones(fine1), $countones(fine2)));

    // ------------------------------------------------ preset as the closed-loop wrapper does
    @(negedge refclk);
    dut.mode_q        = dut.MODE_TRACK;
    dut.band_q        = M'(11);
    dut.trim_q        = 6'd40;
    dut.pcnt_q        = 5'd16;
    dut.scnt_q        = 1'b0;
    dut.pdiv_q        = 3'b001;
    dut.u_integ.f1_q  = 6'd20;
    dut.u_integ.acc_q = 15'((3 << 12) + 2048); // 3.5 fine-2 LSBs (FB = 12)
    @(posedge refclk); #1;
    n_start = hist.size();
    check(coarse == 11 && trim == 40 && pcnt == 16 && !scnt && pdiv == 3'b001,
          "preset: band, trim, P, S and post-divide reach the outputs");
    @(negedge refclk); #1;           // in TRACK fine1 follows on the falling edge
    check(pump_en && dco_en && oen && $countones(fine1) == 20 && fine1[19:0] == 20'hfffff,
          "TRACK: pump, DCO and output on; fine1 at the preset 20 loads");
    repeat (4) @(posedge dclk); #0.2;
    check(dut.u_sdm.int_q == dut.u_integ.xfer_q[14:12] && dut.u_sdm.frac_q == dut.u_integ.xfer_q[11:0],
          "crossing: sdm holds integ's last value within 4 dclk cycles");
    // Lock needs 32 consecutive cycles with one fb edge, the step geared down and a recent reversal.
    n = 1;
    while (!lock && n < 400) begin @(posedge refclk); #1; n++; end
    check(lock && n >= 33 + 5 && dut.u_integ.gear_q <= 2,
          $sformatf("TRACK, random late: lock %0d cycles after the preset, once the step has geared down", n));
    ok = 1;
    repeat (100) begin
      @(posedge refclk); #1;
      ok &= lock && !lol && $countones(fine1) == 20;
    end
    check(ok, "TRACK, random late: lock held 100 cycles (a reversal within every 32)");

    // ------------------------------------------------ late held: the gear reopens and lock drops
    @(negedge refclk);
    dut.u_integ.gear_q = '0;
    late_fixed = 1'b1; late_val = 1'b0;
    n = 0;
    while (lock && n < 100) begin @(posedge refclk); #1; n++; end
    check(!lock && n <= 66, $sformatf("late held: lock drops %0d cycles later (64 without a reversal)", n));
    gmax = 0;
    ok = 1;
    repeat (7 * ridpll_pkg::RUN + 8) begin
      @(posedge refclk); #1;
      ok &= !lock;
      if (dut.u_integ.gear_q > gmax) gmax = dut.u_integ.gear_q;
    end
    check(ok && gmax == 7 + ridpll_pkg::SURGE,
          $sformatf("late held %0d more cycles: lock low, the step surges to its top (gear %0d)",
                                     7 * ridpll_pkg::RUN + 8, gmax));
    late_fixed = 1'b0;

    // ------------------------------------------------ acquisition
    // preset the acquisition at its steering step (after fine-1's setting and the divider restart),
    // with no decision of its own yet, as S_WAIT leaves it, and late already taken at 1: a stale or a
    // changing decision would read as a reversal and kick fine-1 by 2 KICK + 1
    late_fixed = 1'b1; late_val = 1'b1;
    @(posedge refclk);
    @(negedge refclk);
    dut.mode_q            = dut.MODE_ACQUIRE;
    dut.u_acquire.state_q = dut.u_acquire.S_STEER;
    dut.u_acquire.armed_q = 1'b0;
    @(posedge refclk); #1;
    check(!lock && pump_en && dco_en && !oen, "ACQUIRE: lock and output drop, pump and DCO stay on");
    f1_0 = $countones(fine1);
    repeat (3) @(posedge refclk); #1;
    check($countones(fine1) == f1_0 - 3, "ACQUIRE: late removes one fine1 load a cycle");
    repeat (6) @(posedge dclk); #0.2;
    check(fine2 == 7'b0000111, "ACQUIRE: fine2 held at 3 loads");

    // ------------------------------------------------ lol: fine1 at an end while tracking
    @(negedge refclk);
    dut.mode_q        = dut.MODE_TRACK;
    dut.u_integ.f1_q  = 6'd0;
    dut.u_integ.acc_q = 15'd8;
    late_val = 1'b1;
    repeat (3) @(posedge refclk); #1;
    check(lol && !lock && fine1 == '0, "TRACK, fine1 at 0, late: lol high, lock low, codes held");
    late_fixed = 1'b0;
    repeat (50) @(posedge refclk); #1;
    check(lol && !lock, "lol stays (sticky until a register write) and lock stays low");

    // ------------------------------------------------ the enables of the other modes
    @(negedge refclk); dut.mode_q = dut.MODE_BAND;
    @(posedge refclk); #1;
    check(!pump_en && dco_en && !oen, "BAND: DCO on, pump off, output gated");
    @(negedge refclk); dut.mode_q = dut.MODE_BIAS;
    @(posedge refclk); #1;
    check(!pump_en && !dco_en && !oen, "BIAS: DCO, pump and output off");

    $display("top: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end
endmodule
