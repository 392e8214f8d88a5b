`timescale 1ns/1ps
// Bench of ridpll_ctrl's register port, output gate and loss of lock, closed around the behavioural
// ring (ring_model.sv) and a behavioural output buffer: the post-divide is taken from the ring by
// running /2 and /4 dividers through a one-hot select, and oen is latched while the selected clock is
// low, as in the output buffer's circuit. Cases: clk_out gated until TRACK; every post-divide change
// in lock (one-hot, changed only while gated, no pulse shorter than the faster setting's); refused
// writes; the reference stopped (watchdog) and one extra reference edge; lol sticky until a write,
// from the watchdog and from fine-1 at its end; a held strobe writing N (one restart, relock at the
// new N); cal_fail cleared by a write of N; cycle slips in TRACK; no reference at the release of
// reset, then a late one; the reference stopped in BIAS, where the ring is stopped. Fixed cases. Prints one line per check, PASS or FAIL.
module tb_control;
  localparam int M = ridpll_pkg::M, F1 = ridpll_pkg::F1, F2 = ridpll_pkg::F2;

  logic refclk = 1'b0, rst_n = 1'b1, reg_we = 1'b0;
  logic [1:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0, reg_rdata;
  logic [M-1:0]  coarse;
  logic [F1-1:0] fine1;
  logic [F2-1:0] fine2;
  logic [5:0]    trim;
  logic          pump_en, dco_en, div_en, scnt, oen, lock, lol, cal_fail;
  logic [4:0]    pcnt;
  logic [2:0]    pdiv;
  logic          osc, dclk, wdclk, fb, late;

  ridpll_ctrl dut (
    .refclk(refclk), .dclk(dclk), .wdclk(wdclk), .rst_n(rst_n), .late(late), .fb(fb),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .coarse(coarse), .fine1(fine1), .fine2(fine2), .trim(trim), .pump_en(pump_en), .dco_en(dco_en),
    .div_en(div_en), .pcnt(pcnt), .scnt(scnt), .pdiv(pdiv), .oen(oen), .lock(lock), .lol(lol),
    .cal_fail(cal_fail));

  ring_model ring (
    .refclk(refclk), .en(dco_en), .coarse(coarse), .fine1(fine1), .fine2(fine2), .pump_en(pump_en),
    .div_en(div_en), .pcnt(pcnt), .scnt(scnt), .osc(osc), .dclk(dclk), .wdclk(wdclk), .fb(fb), .late(late));

  // REFERENCE: stopped (held low) while ref_run is low; ref_extra adds one edge 8 ns after a rise
  bit ref_run = 1'b1, ref_extra = 1'b0;
  initial begin
    forever begin
      #20;
      if (ref_run) begin
        refclk = 1'b1;
        if (ref_extra) begin ref_extra = 1'b0; #4 refclk = 1'b0; #4 refclk = 1'b1; #12; end
        else #20;
        refclk = 1'b0;
      end else #20;
    end
  end

  // OUTPUT BUFFER
  logic       div2 = 1'b0;
  logic [1:0] div4 = 2'b00;
  logic       selected, gate_en = 1'b0, clk_out;
  wire        div4_out = div4[1];
  always @(posedge osc) begin
    div2 <= ~div2;
    div4 <= {div4[0], ~div4[1]};
  end
  always_comb begin
    case (pdiv)
      3'b001:  selected = osc;
      3'b010:  selected = div2;
      3'b100:  selected = div4_out;
      default: selected = 1'bx;
    endcase
  end
  always @(selected or oen) if (selected === 1'b0) gate_en = oen;
  assign clk_out = selected & gate_en;

  // MONITORS
  realtime t_rise = 0, t_fall = 0, t_oen_fall = -1.0e6, t_oen_rise = -1.0e6, t_pdiv = -1.0e6;
  real     min_high = 1.0e9, min_low = 1.0e9;
  int      not_onehot = 0, pdiv_open = 0, pdiv_soon = 0, oen_soon = 0, oen_outside = 0;
  int      clk_edges = 0, oen_falls = 0, band_entries = 0;
  always @(posedge clk_out) begin
    clk_edges++;
    if (t_fall > 0 && $realtime - t_fall < min_low) min_low = $realtime - t_fall;
    t_rise = $realtime;
  end
  always @(negedge clk_out) begin
    if ($realtime - t_rise < min_high) min_high = $realtime - t_rise;
    t_fall = $realtime;
  end
  always @(pdiv) if ($realtime > 200.0) begin
    if (!$onehot(pdiv)) not_onehot++;
    if (oen !== 1'b0) pdiv_open++;
    if ($realtime - t_oen_fall < 79.0) pdiv_soon++;
    t_pdiv = $realtime;
  end
  always @(negedge oen) begin t_oen_fall = $realtime; oen_falls++; end
  always @(posedge oen) begin
    t_oen_rise = $realtime;
    if ($realtime - t_pdiv < 79.0) oen_soon++;
  end
  always @(posedge refclk) begin
    #0.5;
    if (oen && dut.mode_q != dut.MODE_TRACK) oen_outside++;
  end
  always @(dut.mode_q) if (dut.mode_q == dut.MODE_BAND) band_entries++;

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  task automatic write(input logic [1:0] a, input logic [7:0] d, input int held);
    @(negedge refclk); reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    repeat (held) @(negedge refclk);
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [1:0] a, output logic [7:0] d);
    @(negedge refclk); reg_addr = a;
    @(negedge refclk); d = reg_rdata;
  endtask

  task automatic cycles_until_lock(input int max, output int n);
    n = 0;
    while (!lock && n < max) begin @(posedge refclk); #1; n++; end
  endtask

  // clk_out's period (ns), averaged over 16 rising edges
  task automatic clk_period(output real p);
    realtime t0;
    @(posedge clk_out); t0 = $realtime;
    repeat (16) @(posedge clk_out);
    p = ($realtime - t0) / 16.0;
  endtask

  int         ratios[7] = '{4, 1, 2, 4, 2, 1, 4};   // post-divides in turn, from reset's /4
  logic [9:0] refused_writes[5] = '{{2'd0, 8'd15}, {2'd0, 8'd33}, {2'd1, 8'd3}, {2'd1, 8'd0}, {2'd3, 8'd5}};   // {address, data}
  logic [7:0] r;
  bit         ok;
  int         n, c0, e0, f0, band0, trim0, acc0, int0, frac0;
  real        p, want;

  initial begin
    ring.t0_ps = 813.7;
    #3 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    oen_falls = 0;                               // the fall from x at reset

    // ---------------------------------------------- gate closed until TRACK
    cycles_until_lock(800, n);
    check(lock && clk_edges > 0 && oen_outside == 0 && oen_falls == 0,
          $sformatf("from reset: lock after %0d cycles; oen only in TRACK, clk_out starts there (%0d edges so far)",
                    n, clk_edges));
    clk_period(p);
    check(pdiv == 3'b100 && p > 4.9 && p < 5.1, $sformatf("clk_out at the reset post-divide /4: period %.3f ns", p));
    read(2'd2, r);
    ok = (r == {1'b0, 3'd5, 1'b0, 1'b0, 1'b0, 1'b1});
    read(2'd3, r);
    check(ok && r == 8'(coarse), "status reads TRACK and lock; address 3 reads the placed band");

    // ---------------------------------------------- every post-divide change, in lock
    for (int i = 1; i < 7; i++) begin
      min_high = 1.0e9; min_low = 1.0e9;
      c0 = band_entries; e0 = oen_falls;
      write(2'd1, 8'(ratios[i]), 1);
      repeat (12) @(posedge refclk);
      #1 want = 0.625 * ((ratios[i] < ratios[i - 1]) ? ratios[i] : ratios[i - 1]);
      clk_period(p);
      check(lock && oen && pdiv == 3'(ratios[i]) && not_onehot == 0 && pdiv_open == 0 && pdiv_soon == 0
            && oen_soon == 0 && oen_falls == e0 + 1 && band_entries == c0
            && min_high > 0.97 * want && min_low > 0.97 * want && p > 1.24 * ratios[i] && p < 1.26 * ratios[i],
            $sformatf("post-divide /%0d -> /%0d: changed with oen low, shortest pulse %.3f ns (faster half period %.3f), period %.3f ns, lock held",
                      ratios[i - 1], ratios[i], (min_high < min_low) ? min_high : min_low, want, p));
    end

    // ---------------------------------------------- refused writes change nothing but the flag
    c0 = band_entries; e0 = oen_falls;
    ok = 1'b1;
    foreach (refused_writes[i]) begin
      write(refused_writes[i][9:8], refused_writes[i][7:0], 1);
      read(2'd2, r);
      ok &= r[3] && lock && oen;
    end
    read(2'd0, r);
    ok &= (r == 8'd32);
    read(2'd1, r);
    check(ok && r == 8'd4 && pdiv == 3'b100 && band_entries == c0 && oen_falls == e0 && lock,
          "refused writes (N 15, 33; post-divide 3, 0; address 3): flagged in status, N, post-divide, lock and clk_out untouched");

    // ---------------------------------------------- one extra reference edge
    @(negedge refclk); ref_extra = 1'b1;
    repeat (5) @(posedge refclk);
    cycles_until_lock(400, n);
    check(!lol && lock, $sformatf("one extra reference edge: no lol, lock back %0d cycles later", n));

    // ---------------------------------------------- the reference stops for 4 us
    @(posedge refclk); #1;
    #20 ref_run = 1'b0;                          // the edge above is the last
    #100;
    band0 = coarse; f0 = int'(dut.u_integ.f1_q); trim0 = trim; acc0 = int'(dut.u_integ.acc_q);
    int0 = int'(dut.u_sdm.int_q); frac0 = int'(dut.u_sdm.frac_q);
    #400;
    check(!lock && lol && !pump_en && dco_en && oen,
          "reference stopped: within 0.5 us lock low, lol high, pump off; ring on, clk_out still enabled");
    c0 = clk_edges;
    n = 0;
    repeat (100) begin @(posedge osc); n++; end
    #1000;
    check(clk_edges > c0 + 100 && coarse == band0 && int'(dut.u_integ.f1_q) == f0 && trim == trim0
          && int'(dut.u_sdm.int_q) == int0 && int'(dut.u_sdm.frac_q) == frac0
          && ring.period_ps() > 1246.0 && ring.period_ps() < 1254.0,
          $sformatf("reference stopped: codes held, the ring runs in its band (%.1f ps), clk_out keeps running",
                    ring.period_ps()));
    #2000 ref_run = 1'b1;
    // The two edges that carry lost through the synchroniser still run the integral path: at most
    // two steps of 2^-3 fine-2 LSB (512 fraction LSBs each).
    ok = 1'b1;
    repeat (2) begin
      @(posedge refclk); #1;
      ok &= !lock && !pump_en && lol;
    end
    acc0 = acc0 - int'(dut.u_integ.acc_q);
    ok &= (acc0 <= 1024 && acc0 >= -1024);
    acc0 = int'(dut.u_integ.acc_q);
    repeat (200) begin
      @(posedge refclk); #1;
      ok &= lol && !lock && !pump_en && dut.mode_q == dut.MODE_TRACK && oen && coarse == band0
            && int'(dut.u_integ.f1_q) == f0 && trim == trim0 && int'(dut.u_integ.acc_q) == acc0;
    end
    check(ok, "reference back: lol held, lock low, pump off; every code held from the third edge, 200 cycles");
    read(2'd2, r);
    ok = r[1] && !r[0];
    write(2'd0, 8'd40, 1);                      // refused
    read(2'd2, r);
    ok &= r[1] && r[3];
    repeat (20) @(posedge refclk);
    check(ok && lol && !lock, "lol survives a status read and a refused write");
    write(2'd2, 8'h00, 1);
    repeat (3) @(posedge refclk); #1;
    ok = !lol && pump_en;
    cycles_until_lock(400, n);
    check(ok && lock && dut.mode_q == dut.MODE_TRACK,
          $sformatf("a status write clears lol: the pump is back and lock returns %0d cycles later", n));

    // ---------------------------------------------- lol from fine-1 at its end
    // fine-1 is preset to one load, the ring's offset keeping the frequency, then the ring drifts
    // slower until the integral path runs out of fine-1.
    @(negedge refclk);
    ring.drift_ps = ring.drift_ps + ring.td2_ps * (int'(dut.u_integ.f1_q) - 1);
    dut.u_integ.f1_q = 1;
    n = 0;
    while (!lol && n < 20000) begin
      @(posedge refclk);
      ring.drift_ps = ring.drift_ps + 0.05;
      n++;
    end
    #1 f0 = int'(dut.u_integ.f1_q); acc0 = int'(dut.u_integ.acc_q);
    ok = lol && !lock && !pump_en && f0 == 0;
    repeat (100) begin
      @(posedge refclk); #1;
      ok &= lol && !lock && int'(dut.u_integ.f1_q) == f0 && int'(dut.u_integ.acc_q) == acc0;
    end
    check(ok, $sformatf("fine-1 at 0 in TRACK: lol after %0d cycles of drift; it holds 100 cycles with the codes", n));
    c0 = band_entries;
    write(2'd1, 8'd1, 1);
    repeat (3) @(posedge refclk); #1;
    ok = !lol && dut.mode_q == dut.MODE_BAND && band_entries == c0 + 1;
    cycles_until_lock(800, n);
    check(ok && lock && pdiv == 3'b001,
          $sformatf("a post-divide write clears lol and, fine-1 being spent, restarts at BAND: lock %0d cycles later", n));

    // ---------------------------------------------- a held strobe writes N once
    c0 = band_entries;
    @(negedge refclk); reg_addr = 2'd0; reg_wdata = 8'd24; reg_we = 1'b1;
    repeat (3) @(posedge refclk); #1;
    check(!lock && !oen && !pump_en && dut.mode_q == dut.MODE_BAND && band_entries == c0 + 1,
          "write of N = 24: within 3 cycles lock low, clk_out gated, pump off, BAND");
    n = 0;
    while (!lock && n < 800) begin @(posedge refclk); #1; n++; end
    reg_we = 1'b0;
    clk_period(p);
    check(lock && band_entries == c0 + 1 && pcnt == 5'd12 && !scnt && p > 1.656 && p < 1.678,
          $sformatf("strobe held %0d cycles: one restart, lock at N = 24, clk_out period %.3f ns (/1)", n, p));

    // ---------------------------------------------- cal_fail, then a write of N
    ring.t0_ps = 1300.0;
    ring.drift_ps = 0.0;
    write(2'd0, 8'd32, 1);
    n = 0;
    while (!cal_fail && n < 800) begin @(posedge refclk); #1; n++; end
    repeat (50) @(posedge refclk);
    read(2'd2, r);
    check(cal_fail && !lock && !oen && r[2] && r[6:4] == 3'd2,
          $sformatf("ring too slow for N = 32: cal_fail after %0d cycles, status shows it in BAND", n));
    ring.t0_ps = 813.7;
    write(2'd0, 8'd32, 1);
    repeat (3) @(posedge refclk); #1;
    ok = !cal_fail;
    cycles_until_lock(800, n);
    check(ok && lock && !cal_fail && coarse == 2,
          $sformatf("a write of N clears cal_fail and restarts: lock %0d cycles later", n));

    // ---------------------------------------------- cycle slips in TRACK
    // The ring steps 5 % fast in lock: fb gains an edge every 20 cycles, far more than the
    // proportional path's 10 ps holds.
    repeat (100) @(posedge refclk);
    @(negedge refclk);
    f0 = int'(dut.u_integ.f1_q); band0 = coarse;
    ring.drift_ps = -62.5;
    n = 0;
    while (!lol && n < 400) begin @(posedge refclk); #1; n++; end
    ok = lol && !lock;
    @(posedge refclk); #1;
    ok &= !pump_en && dut.mode_q == dut.MODE_TRACK;
    c0 = int'(dut.u_integ.f1_q);
    repeat (100) begin
      @(posedge refclk); #1;
      ok &= lol && !lock && !pump_en && coarse == band0 && int'(dut.u_integ.f1_q) == c0;
    end
    check(ok && n <= 64 && c0 > 0 && c0 < F1,
          $sformatf("ring 5 %% fast in lock: lol %0d cycles after the step (fine-1 %0d, not at an end), lock low, pump off a cycle later, codes held 100 cycles", n, c0));
    ring.drift_ps = 0.0;
    c0 = band_entries;
    write(2'd2, 8'h00, 1);
    repeat (3) @(posedge refclk); #1;
    ok = !lol && dut.mode_q == dut.MODE_BAND && band_entries == c0 + 1;
    cycles_until_lock(800, n);
    check(ok && lock && !lol, $sformatf("a status write clears the slip's lol and restarts at BAND: lock %0d cycles later", n));

    // ---------------------------------------------- no reference at the release of reset
    ref_run = 1'b0;
    #100 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #1 ok = dco_en && !pump_en && !lol && !lock && !cal_fail;
    n = 0;
    while (!lol && n < 4000) begin #1; n++; end
    c0 = 0;
    repeat (200) begin @(posedge osc); c0++; end
    check(ok && lol && n < 2000 && !lock && !pump_en && !cal_fail && dco_en && coarse == 5'd16
          && int'(dut.u_integ.f1_q) == (F1 + 1) / 2 && fine2 == 7'b0000111 && trim == 6'd22
          && dut.mode_q == dut.MODE_RESET,
          $sformatf("no reference: the ring starts at the release at its reset codes (%.1f ps), lol %.2f us later, lock low, pump off",
                    ring.period_ps(), n * 1.0e-3));
    #8000 ref_run = 1'b1;
    repeat (8) @(posedge refclk);
    #1 ok = lol && !dco_en && !pump_en && dut.mode_q == dut.MODE_BIAS;
    read(2'd2, r);
    repeat (100) @(posedge refclk);
    #1 ok &= lol && !dco_en && dut.mode_q == dut.MODE_BIAS && r[1] && !r[0];
    check(ok, "the reference arrives 10 us late: lol held and read in status, the ring stopped with the reference domain's release, BIAS holds");
    c0 = band_entries;
    write(2'd2, 8'h00, 1);
    repeat (3) @(posedge refclk); #1;
    ok = !lol;
    cycles_until_lock(800, n);
    check(ok && lock && band_entries == c0 + 1 && !cal_fail,
          $sformatf("a status write clears lol: BIAS runs on to BAND and lock %0d cycles after the write", n));

    // ---------------------------------------------- the reference stops in BIAS, the ring stopped (N3)
    @(negedge refclk);
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    repeat (12) @(posedge refclk);
    #1 ok = dut.mode_q == dut.MODE_BIAS && !dco_en && !lol;
    #19 ref_run = 1'b0;                          // the edge above is the last
    n = 0;
    while (!lol && n < 2000) begin #1; n++; end
    #2000 ok &= lol && !dco_en && !lock && !pump_en && dut.mode_q == dut.MODE_BIAS && coarse == 5'd16
                && int'(dut.u_integ.f1_q) == (F1 + 1) / 2;
    check(ok && n < 700, $sformatf("reference stopped in BIAS, ring stopped: lol %.2f us after the last edge, the ring stays stopped at the reset codes",
                                   (n + 20) * 1.0e-3));
    ref_run = 1'b1;
    repeat (100) @(posedge refclk);
    #1 ok = lol && !dco_en && dut.mode_q == dut.MODE_BIAS;
    c0 = band_entries;
    write(2'd2, 8'h00, 1);
    cycles_until_lock(800, n);
    check(ok && lock && !lol && band_entries == c0 + 1,
          $sformatf("reference back: lol held, BIAS held; a status write runs BIAS on to BAND and lock %0d cycles later", n));

    check(oen_outside == 0 && not_onehot == 0 && pdiv_open == 0,
          "whole run: oen never high outside TRACK, pdiv always one-hot and never changed with oen high");

    $display("control: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end


  // a hang is a failure
  initial begin
    #3ms;
    $display("FAIL control bench did not finish in 3 ms");
    $display("control: %0d passed, %0d failed", n_pass, n_fail + 1);
    $finish;
  end
endmodule
