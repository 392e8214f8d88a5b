`timescale 1ns/1ps
// Bench of ridpll_ctrl's sequence from reset around a behavioural ring (ring_model.sv): the band
// search with the bracketing bands placed so that the nearer one is the slower and then the faster
// (design review R5), end bands judged at their extreme fine-1 code (R6), cal_fail on rings that can't
// reach the target at either end, ACQUIRE's hand-over (S3), its band move, its two-move and
// 256-cycle limits, and lock from reset at N = 16, 24, 32. The ring is stopped around every coarse
// change (S2, counted by the ring model). Fixed cases, no random input. Prints one line per check,
// starting PASS or FAIL.
module tb_sequence;
  localparam int M = ridpll_pkg::M, F1 = ridpll_pkg::F1, F2 = ridpll_pkg::F2;
  localparam int MID1 = (F1 + 1) / 2;
  int KICK;
  initial KICK = dut.u_acquire.KICK;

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
  logic          osc, dclk, wdclk, fb, late_ring, late;
  bit            late_force = 1'b0, late_forced = 1'b0;

  assign late = late_force ? late_forced : late_ring;

  ridpll_ctrl dut (
    .refclk(refclk), .dclk(dclk), .wdclk(wdclk), .rst_n(rst_n), .late(late), .fb(fb),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .coarse(coarse), .fine1(fine1), .fine2(fine2), .trim(trim), .pump_en(pump_en), .dco_en(dco_en),
    .div_en(div_en), .pcnt(pcnt), .scnt(scnt), .pdiv(pdiv), .oen(oen), .lock(lock), .lol(lol),
    .cal_fail(cal_fail));

  ring_model ring (
    .refclk(refclk), .en(dco_en), .coarse(coarse), .fine1(fine1), .fine2(fine2), .pump_en(pump_en),
    .div_en(div_en), .pcnt(pcnt), .scnt(scnt), .osc(osc), .dclk(dclk), .wdclk(wdclk), .fb(fb), .late(late_ring));

  always #20 refclk = ~refclk;

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  // ------------------------------------------------------------------ record of a run
  // Probes (coarse and fine-1 count at each rise of dco_en in BAND), the edge counts of each mode's
  // entry, the ACQUIRE hand-over, and violations seen at every edge.
  int      probe_band[$], probe_f1[$];
  int      edge_no, t_band, t_acq, t_track, t_lock, t_calfail;
  int      acq_set_f1, acq_div_edge, acq_pump_edge, f1_jumps, kicks, oen_early;
  realtime t_div_rise, t_fb_first;
  bit      watch_fb;
  int      prev_f1;

  always @(posedge dco_en) if (dut.mode_q == dut.MODE_BAND || dut.mode_q == dut.MODE_TRIM) begin
    probe_band.push_back(int'(coarse));
    probe_f1.push_back(int'(dut.u_integ.f1_q));
  end
  always @(posedge div_en) begin t_div_rise = $realtime; watch_fb = 1'b1; end
  always @(posedge fb) if (watch_fb) begin t_fb_first = $realtime; watch_fb = 1'b0; end

  // acquire's kick at this edge, and the cycle slips it sees, read before the edge's updates
  bit kick_prev;
  int slips, slips_taken;
  always @(posedge refclk) begin
    kick_prev = dut.u_acquire.kick_c;
    if (dut.mode_q == dut.MODE_ACQUIRE && dut.u_acquire.state_q == dut.u_acquire.S_STEER
        && !dut.u_acquire.fb_once && dut.u_acquire.reversal) begin
      slips++;
      if (dut.u_acquire.kick_c || dut.u_acquire.rev_d > dut.u_acquire.rev_q) slips_taken++;
    end
  end

  always @(posedge refclk) begin
    #0.5;
    edge_no++;
    if (dut.mode_q == dut.MODE_BAND && t_band < 0)     t_band = edge_no;
    if (dut.mode_q == dut.MODE_ACQUIRE && t_acq < 0) begin
      t_acq = edge_no;
      acq_set_f1 = -1;
    end
    if (dut.mode_q == dut.MODE_ACQUIRE && acq_set_f1 < 0 && dut.u_acquire.state_q == dut.u_acquire.S_RESTART)
      acq_set_f1 = int'(dut.u_integ.f1_q);
    if (dut.mode_q == dut.MODE_ACQUIRE && div_en && acq_div_edge < 0)  acq_div_edge = edge_no;
    if (dut.mode_q == dut.MODE_ACQUIRE && pump_en && acq_pump_edge < 0) acq_pump_edge = edge_no;
    // One fine-1 step a cycle while steering, and 2 KICK + 1 at a kicked reversal unless an end stops it.
    if (dut.u_acquire.state_q == dut.u_acquire.S_STEER && prev_f1 >= 0) begin
      if (kick_prev) begin
        kicks++;
        if (!(int'(dut.u_integ.f1_q) - prev_f1 == 2 * KICK + 1 || prev_f1 - int'(dut.u_integ.f1_q) == 2 * KICK + 1
              || dut.u_integ.f1_q == 0 || dut.u_integ.f1_q == F1))
          f1_jumps++;
      end else if (int'(dut.u_integ.f1_q) - prev_f1 > 1 || prev_f1 - int'(dut.u_integ.f1_q) > 1) begin
        f1_jumps++;
      end
    end
    prev_f1 = int'(dut.u_integ.f1_q);
    if (dut.mode_q == dut.MODE_TRACK && t_track < 0)   t_track = edge_no;
    if (lock && t_lock < 0)                            t_lock = edge_no;
    if (cal_fail && t_calfail < 0)                     t_calfail = edge_no;
    if (oen && dut.mode_q != dut.MODE_TRACK)           oen_early++;
  end

  // a fresh start: ring parameters, N by a register write during BIAS, then reset's release
  task automatic start(input real t0, input real td1, input int n);
    ring.t0_ps = t0; ring.td1_ps = td1; ring.drift_ps = 0.0;
    ring.alpha = 0.5; ring.prop_max_ps = 10.0;
    late_force = 1'b0;
    @(negedge refclk); rst_n = 1'b0;
    #100;
    @(negedge refclk); rst_n = 1'b1;
    probe_band.delete(); probe_f1.delete();
    edge_no = 0; t_band = -1; t_acq = -1; t_track = -1; t_lock = -1; t_calfail = -1;
    acq_set_f1 = -1; acq_div_edge = -1; acq_pump_edge = -1; f1_jumps = 0; kicks = 0; oen_early = 0;
    slips = 0; slips_taken = 0;
    prev_f1 = -1; watch_fb = 1'b0;
    ring.s2_errors = 0;
    ring.coarse_changes = 0;
    repeat (4) @(negedge refclk);
    reg_addr = 2'd0; reg_wdata = 8'(n); reg_we = 1'b1;
    @(negedge refclk); reg_we = 1'b0;
  endtask

  task automatic run_until_settled(input int max_edges);
    while (edge_no < max_edges && t_calfail < 0 && !(t_lock > 0 && edge_no > t_lock + 20))
      @(posedge refclk);
    #1;
  endtask

  // the ring's frequency (MHz) at a band and fine-1 count, fine-2 at its middle, no drift
  function automatic real f_mhz(input int band, input int f1);
    return 1.0e6 / (ring.t0_ps + ring.td1_ps * band + ring.td2_ps * f1 + ring.td3_ps * ((F2 - 1) / 2));
  endfunction

  // Whether the search may place a band: the nearer of the two bands bracketing N * 25 MHz at
  // fine-1's middle. A full count reads the ring's 8 f / f_ref over 32 cycles within one either way,
  // so a bracket within one count of the target may count on either side, and two distances within
  // two counts of each other may place either band (the rule of model/trim_table.py). A truncated
  // count held an exact answer where the ring's own figures were 0.16 counts apart (N = 16 below).
  function automatic bit band_ok(input int n, input int band);
    int  top;
    real c_top, c_next, target;
    bit  ok;
    target = 8.0 * n;
    ok = 1'b0;
    for (int sure = 0; sure < 2; sure++) begin
      top = -1;
      for (int b = 0; b < 2 ** M; b++)
        if (f_mhz(b, MID1) * 8.0 / 25.0 >= target + (sure ? 1.0 : -1.0)) top = b;
      if (top >= 0 && top < 2 ** M - 1) begin
        c_top  = f_mhz(top, MID1) * 8.0 / 25.0;
        c_next = f_mhz(top + 1, MID1) * 8.0 / 25.0;
        if (band == top && c_top - target <= target - c_next + 2.0)     ok = 1'b1;
        if (band == top + 1 && c_top - target >= target - c_next - 2.0) ok = 1'b1;
      end
    end
    return ok;
  endfunction

  // The probes of a search that ends inside the range: five of the binary search from band
  // 2^(M-1), then full counts of the brackets (none, one or both), then the placed band; every one
  // at fine-1's middle.
  function automatic bit search_shape_ok();
    bit ok;
    ok = probe_band.size() >= 6 && probe_band.size() <= 8 && probe_band[0] == 2 ** (M - 1)
         && probe_band[probe_band.size() - 1] == int'(coarse);
    foreach (probe_band[i]) begin
      ok &= probe_f1[i] == MID1;
      if (i >= 5) ok &= probe_band[i] - int'(coarse) <= 1 && int'(coarse) - probe_band[i] <= 1;
    end
    return ok;
  endfunction

  // fine-1 count that puts the ring nearest N * 25 MHz in a band
  function automatic int ideal_f1(input int band, input int n);
    real t_want;
    t_want = 1.0e6 / (25.0 * n) - ring.t0_ps - ring.td1_ps * band - ring.td3_ps * ((F2 - 1) / 2)
           - ring.drift_ps;
    return int'($floor(t_want / ring.td2_ps + 0.5));
  endfunction

  function automatic string probes();
    string s = "";
    foreach (probe_band[i]) s = {s, $sformatf(" %0d/%0d", probe_band[i], probe_f1[i])};
    return s;
  endfunction

  // ------------------------------------------------------------------ one lock from reset
  task automatic lock_case(input string name, input real t0, input real td1, input int n,
                           input int want_band, input string want_probes);
    int err, want_f1, ideal;
    start(t0, td1, n);
    run_until_settled(800);
    check(t_calfail < 0 && (want_band < 0 ? band_ok(n, int'(coarse)) : coarse == want_band)
          && (want_probes == "" ? search_shape_ok() : probes() == want_probes),
          $sformatf("%s: band %0d placed; ring starts in BAND (band/fine-1):%s", name, coarse, probes()));
    check(ring.s2_errors == 0 && ring.coarse_changes > 0,
          $sformatf("%s: the ring was stopped around each of %0d coarse changes", name, ring.coarse_changes));
    err     = int'(dut.u_band.error_q);
    want_f1 = MID1 + int'($floor(real'(err) * real'((16 * 846 + n * n / 2) / (n * n)) / 16.0 + 0.5));
    want_f1 = want_f1 < 0 ? 0 : want_f1 > F1 ? F1 : want_f1;
    ideal   = ideal_f1(coarse, n);
    check(acq_set_f1 == want_f1 && acq_set_f1 - ideal <= 3 && ideal - acq_set_f1 <= 3,
          $sformatf("%s: ACQUIRE sets fine-1 to %0d from the count error %0d (ideal %0d)", name,
                    acq_set_f1, err, ideal));
    check(acq_div_edge > t_acq && acq_pump_edge == acq_div_edge + 1 && scnt == n % 2 && pcnt == n / 2
          && t_fb_first - t_div_rise < 2.0 * 1.0e3 / (25.0 * n),
          $sformatf("%s: swallow counter restarts at a ref edge (%0d after entry), fb %.2f ns later, pump a cycle after",
                    name, acq_div_edge - t_acq, t_fb_first - t_div_rise));
    check(f1_jumps == 0 && t_track > 0 && t_track - t_acq < 256 && dut.u_acquire.moves_q == 0,
          $sformatf("%s: late steers fine-1 one step a cycle, %0d more at each of %0d kicked reversals; TRACK %0d cycles after ACQUIRE's entry, no band move",
                    name, 2 * KICK, kicks, t_track - t_acq));
    check(t_lock > 0 && t_lock <= 500 && !lol && oen_early == 0 && oen && trim == dut.u_trim.code,
          $sformatf("%s: lock %0d cycles (%.1f us) from reset, no lol, clk_out gated until TRACK, trim %0d",
                    name, t_lock, t_lock * 0.04, trim));
  endtask

  // ------------------------------------------------------------------ calibration that can't succeed
  task automatic fail_case(input string name, input real t0, input real td1, input int n,
                           input int end_band, input string want_probes);
    bit ok;
    start(t0, td1, n);
    run_until_settled(600);
    check(t_calfail > 0 && dut.mode_q == dut.MODE_BAND && probes() == want_probes,
          $sformatf("%s: cal_fail in BAND; ring starts (band/fine-1):%s", name, probes()));
    ok = 1'b1;
    repeat (200) begin
      @(posedge refclk); #1;
      ok &= cal_fail && !lock && !pump_en && !oen && dut.mode_q == dut.MODE_BAND && coarse == end_band
            && dco_en;
    end
    check(ok && ring.s2_errors == 0,
          $sformatf("%s: the sequence stays stopped 200 cycles: lock low, pump off, output gated, ring running", name));
  endtask

  initial begin
    int b0, f_set;
    bit ok;
    #3 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // ---------------------------------------------- R5: counts at fine-1 middle, N = 32 (256 counts)
    // Every probe is a ring start in BAND; the last one places the band at fine-1's middle.
    // T0 800 ps: band 1 counts 278, band 2 counts 244: the search keeps band 1, band 2 is nearer.
    // Band 2's short count is 30 or 31 by the prescaler's phase. The ring's start at the release
    // leaves it at 30, 16 from the target once scaled, so the probe decides short and band 2 is
    // counted again in full as the nearer bracket before it is placed.
    lock_case("R5 nearer is the slower bracket", 800.0, 157.3, 32, 2, " 16/32 8/32 4/32 2/32 1/32 2/32 2/32");
    // T0 880 ps: band 1 counts 260, band 2 counts 230: band 1 is nearer.
    lock_case("R5 nearer is the faster bracket", 880.0, 157.3, 32, 1, " 16/32 8/32 4/32 2/32 1/32 1/32");
    // tt-like ring (T0 813.7 ps) at three N, the band checked against the ring's own counts
    lock_case("N = 16, tt ring", 813.7, 157.3, 16, -1, "");
    lock_case("N = 24, tt ring", 813.7, 157.3, 24, -1, "");
    lock_case("N = 32, tt ring", 813.7, 157.3, 32, -1, "");

    // ---------------------------------------------- R6: end bands at their extreme fine-1 code
    // T0 1100 ps: band 0 at fine-1 middle counts 247 < 256, at fine-1 0 it counts 290.
    lock_case("R6 fast end", 1100.0, 157.3, 32, 0, " 16/32 8/32 4/32 2/32 1/32 0/32 0/0 0/32");
    // TD1 40 ps, T0 1000 ps, N = 16 (128 counts): band 31 counts 131 at the middle, 122 at fine-1 63.
    lock_case("R6 slow end", 1000.0, 40.0, 16, 31, " 16/32 24/32 28/32 30/32 31/32 31/63 31/32");

    // ---------------------------------------------- cal_fail: the target beyond either end
    fail_case("cal_fail, ring too slow (T0 1300 ps, N = 32)", 1300.0, 157.3, 32, 0,
              " 16/32 8/32 4/32 2/32 1/32 0/32 0/0");
    fail_case("cal_fail, ring too fast (TD1 40 ps, T0 800 ps, N = 16)", 800.0, 40.0, 16, 31,
              " 16/32 24/32 28/32 30/32 31/32 31/63");

    // ---------------------------------------------- ACQUIRE: one band move
    // late is forced slow from ACQUIRE's entry, as a ring drifted slow would drive it, until fine-1
    // pins at 0 and the band moves; the ring then drifts 100 ps, which puts band 1's target at
    // fine-1 32, and the ring's own detector takes over.
    start(800.0, 157.3, 32);
    wait (dut.mode_q == dut.MODE_ACQUIRE);
    b0 = coarse;
    late_forced = 1'b1;
    late_force  = 1'b1;
    wait (dut.u_acquire.state_q == dut.u_acquire.S_MOVE);
    #1 ok = !dco_en && !pump_en && !div_en && int'(dut.u_integ.f1_q) == 0;
    wait (dut.u_acquire.state_q == dut.u_acquire.S_START);
    #1 f_set = int'(dut.u_integ.f1_q);
    ok &= !dco_en && coarse == b0 - 1;
    ring.drift_ps = 100.0;
    late_force = 1'b0;
    run_until_settled(800);
    check(b0 == 2 && coarse == 1 && ok && dut.u_acquire.moves_q == 1 && t_calfail < 0 && ring.s2_errors == 0,
          $sformatf("ACQUIRE band move: fine-1 pinned at 0 in band %0d; ring, pump and divider stopped, band %0d loaded",
                    b0, coarse));
    check(t_lock > 0 && !lol && f_set == MID1 && int'(dut.u_integ.f1_q) - ideal_f1(coarse, 32) <= 3
          && ideal_f1(coarse, 32) - int'(dut.u_integ.f1_q) <= 3,
          $sformatf("ACQUIRE band move: fine-1 re-centred to %0d, TRACK and lock %0d cycles from reset at fine-1 %0d",
                    f_set, t_lock, dut.u_integ.f1_q));

    // ---------------------------------------------- ACQUIRE: a third pin after two moves
    start(813.7, 157.3, 24);
    wait (dut.mode_q == dut.MODE_ACQUIRE);
    b0 = coarse;
    late_forced = 1'b1;
    late_force  = 1'b1;
    run_until_settled(800);
    late_force = 1'b0;
    check(t_calfail > 0 && dut.mode_q == dut.MODE_ACQUIRE && dut.u_acquire.moves_q == 2 && coarse == b0 - 2
          && b0 - 2 > 0 && t_calfail - t_acq < 256 && ring.s2_errors == 0,
          $sformatf("ACQUIRE two moves (band %0d to %0d), pinned again: cal_fail %0d cycles after entry",
                    b0, coarse, t_calfail - t_acq));
    ok = 1'b1;
    repeat (100) begin @(posedge refclk); #1; ok &= cal_fail && !lock && !pump_en && !oen && dco_en; end
    check(ok, "ACQUIRE cal_fail: lock low, pump off, output gated, ring running, for 100 cycles");

    // ---------------------------------------------- ACQUIRE: hand-over with the loop model's pump
    // A quarter of the error a cycle within +-3 ps of period, about what vp's clamp at vrep +-100 mV
    // gives at 60 MHz/V: the steering's limit cycle runs several fine-1 steps each way, and TRACK
    // must start from its middle, not from the code at the fourth reversal.
    for (int t = 0; t < 3; t++) begin
      start(800.0 + 4.0 * t, 157.3, 32);
      ring.alpha = 0.25;
      ring.prop_max_ps = 3.0;
      wait (dut.mode_q == dut.MODE_TRACK || t_calfail >= 0);
      #1;
      b0 = int'(dut.u_integ.f1_q) - ideal_f1(coarse, 32);
      check(t_calfail < 0 && b0 <= 1 && b0 >= -1,
            $sformatf("ACQUIRE with a clamped pump (T0 %.0f ps): TRACK entered at fine-1 %0d, ideal %0d",
                      ring.t0_ps, dut.u_integ.f1_q, ideal_f1(coarse, 32)));
    end

    // ---------------------------------------------- ACQUIRE: a ring 200 ps (14 %) slow after BAND
    // late slips a cycle every few cycles and flips as a reversal would. A slip is neither counted
    // nor kicked, so no slipping loop is handed to TRACK, and the kicks at the real reversals all
    // push the ring faster: fine-1 pins at 0 and the band moves one step (157 ps), which brings the
    // ring back within fine-1's reach. Steering one step a cycle alone never pinned, and the same
    // ring ended in cal_fail at the 256-cycle limit.
    start(800.0, 157.3, 32);
    wait (dut.mode_q == dut.MODE_ACQUIRE);
    b0 = coarse;
    ring.drift_ps = 200.0;
    run_until_settled(800);
    check(slips > 0 && slips_taken == 0 && t_calfail < 0 && dut.u_acquire.moves_q == 1 && coarse == b0 - 1
          && t_lock > 0 && !lol && int'(dut.u_integ.f1_q) - ideal_f1(coarse, 32) <= 3
          && ideal_f1(coarse, 32) - int'(dut.u_integ.f1_q) <= 3,
          $sformatf("ACQUIRE with the ring 14 %% slow: %0d cycle slips, %0d counted or kicked; band %0d to %0d, lock at fine-1 %0d (ideal %0d)",
                    slips, slips_taken, b0, coarse, dut.u_integ.f1_q, ideal_f1(coarse, 32)));

    // ---------------------------------------------- ACQUIRE: 256-cycle limit
    // late is forced: slow until two band moves are spent, then it sweeps fine-1 between 1 and 62,
    // reversing only at those ends, so fewer than four reversals come before cycle 256.
    start(800.0, 157.3, 32);
    wait (dut.mode_q == dut.MODE_ACQUIRE);
    late_forced = 1'b1;
    late_force  = 1'b1;
    while (t_calfail < 0 && edge_no < 800) begin
      @(negedge refclk);
      if (dut.u_acquire.moves_q == 2 && dut.u_acquire.state_q == dut.u_acquire.S_STEER) begin
        if (late_forced && dut.u_integ.f1_q <= 1)       late_forced = 1'b0;
        else if (!late_forced && dut.u_integ.f1_q >= 62) late_forced = 1'b1;
      end
    end
    late_force = 1'b0;
    check(t_calfail > 0 && dut.u_acquire.moves_q == 2 && dut.u_acquire.cycles_q == 256
          && dut.u_acquire.rev_q < 4 && dut.mode_q == dut.MODE_ACQUIRE,
          $sformatf("ACQUIRE 256-cycle limit: cal_fail at the acquisition's cycle %0d, %0d reversals counted, two moves",
                    dut.u_acquire.cycles_q, dut.u_acquire.rev_q));

    $display("sequence: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

  // a hang is a failure
  initial begin
    #2ms;
    $display("FAIL sequence bench did not finish in 2 ms");
    $display("sequence: %0d passed, %0d failed", n_pass, n_fail + 1);
    $finish;
  end
endmodule
