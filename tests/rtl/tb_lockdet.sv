`timescale 1ns/1ps
// Unit bench of lockdet (LOCK_N = 32, REV_WINDOW = 64, LOW_LIMIT = 2048), with the gear's two flags driven by hand. fb is a 25 MHz clock whose rising edge sits
// near ref's, with edges that can be dropped or added, a seeded timing jitter, and a frequency offset;
// late changes at ref's falling edge, as the top's register does, in runs of a set length.
// Prints one line per check, starting PASS or FAIL.
module tb_lockdet;
  logic refclk = 1'b0, rst_n = 1'b1, fb = 1'b0, trk = 1'b0, f1_step = 1'b0, late = 1'b0;
  logic step_low = 1'b1, step_high = 1'b0;
  logic lock, lost;

  lockdet #(.LOCK_N(32), .REV_WINDOW(64), .LOW_LIMIT(2048))
  dut (.clk(refclk), .rst_n(rst_n), .fb(fb), .track(trk), .late(late), .f1_step(f1_step),
       .step_low(step_low), .step_high(step_high), .fb_once(), .lock(lock), .lost(lost));

  // lost pulses seen since the last clear, and the edge count at the first
  int lost_count = 0, edge_count = 0, lost_edge = -1;
  always @(posedge refclk) begin
    edge_count++;
    #0.5 if (lost === 1'b1) begin
      if (lost_count == 0) lost_edge = edge_count;
      lost_count++;
    end
  end
  task automatic clear_lost();
    lost_count = 0;
    lost_edge  = -1;
  endtask

  always #20 refclk = ~refclk;

  // late: runs of late_run equal decisions (1 = alternating, 0 = held)
  int late_run = 1, late_count = 0;
  always @(negedge refclk) begin
    if (late_run != 0 && ++late_count >= late_run) begin
      late = ~late;
      late_count = 0;
    end
  end

  // fb: rising edge at ref's rising edge + skew (+/- jitter), high 20 ns; controls below.
  real    fb_period = 40.0, fb_skew = 0.3, fb_jit = 0.0;
  bit     fb_drop = 0, fb_extra = 0;
  int     fb_skip = 0;                 // edges to leave out in a row
  integer seed = 7;
  initial begin
    real t_nom, t_edge;
    t_nom = 20.0;                      // ref rises at 20 ns, 60 ns, ...
    forever begin
      t_edge = t_nom + fb_skew + fb_jit * ($random(seed) % 1001) / 1000.0;
      #(t_edge - $realtime);
      if (fb_skip > 0) fb_skip--;
      else if (fb_drop) fb_drop = 0;   // one missing edge
      else begin
        fb = 1'b1; #10 fb = 1'b0;
        if (fb_extra) begin fb_extra = 0; #5 fb = 1'b1; #3 fb = 1'b0; end
      end
      t_nom = t_nom + fb_period;
    end
  end

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  // quiet cycles seen in TRACK (the detector's own decision, taken before each edge)
  int quiet_seen = 0;
  always @(posedge refclk) quiet_seen <= quiet_seen + int'(trk && dut.quiet);

  // Reference cycles from now until lock rises (limit: max), sampled after each rising edge.
  task automatic cycles_to_lock(input int max, output int n);
    n = 0;
    while (!lock && n < max) begin @(posedge refclk); #1; n++; end
  endtask

  task automatic lock_held(input int ncyc, output bit held);
    held = 1;
    repeat (ncyc) begin @(posedge refclk); #1; held &= lock; end
  endtask

  initial begin
    int  n, e0;
    bit  held, ok;
    #5 rst_n = 1'b0; #1;
    check(lock === 1'b0, "reset: lock low at once");
    #50 rst_n = 1'b1;
    repeat (10) @(posedge refclk);

    // ------------------------------------------------ counts only in TRACK
    ok = 1;
    repeat (100) begin @(posedge refclk); #1; ok &= !lock && dut.cnt_q == 0; end
    check(ok, "no lock and no count outside TRACK (100 cycles, alternating late)");

    // ------------------------------------------------ no reversal of late: no lock
    @(negedge refclk); late_run = 0; trk = 1'b1;
    ok = 1;
    repeat (64) begin @(posedge refclk); #1; ok &= !lock && dut.cnt_q == 0; end
    check(ok, "TRACK, late held for 64 cycles, one fb edge a cycle, step geared down: no lock and no count");

    // ------------------------------------------------ lock after exactly 32 quiet cycles
    @(negedge refclk); trk = 1'b0;
    @(negedge refclk); late_run = 1; trk = 1'b1; quiet_seen = 0;
    cycles_to_lock(200, n);
    // the first TRACK edge has no earlier TRACK decision to reverse
    check(quiet_seen == 32 && n == 33,
          $sformatf("alternating late: lock rises at the 32nd quiet cycle (%0d quiet, edge %0d in TRACK)",
                    quiet_seen, n));
    lock_held(200, held);
    check(held, "lock held over 200 quiet cycles");

    // ------------------------------------------------ the gear's flags and the reversal window
    late_run = 48;
    lock_held(300, held);
    check(held, "locked, runs of 48 equal decisions (sparse dither pulses): lock held 300 cycles");
    @(negedge refclk); late_run = 0;
    n = 0;
    while (lock && n < 120) begin @(posedge refclk); #1; n++; end
    check(!lock && n >= 17 && n <= 65, $sformatf("locked, late held: lock falls once 64 cycles pass without a reversal (%0d)", n));
    late_run = 1;
    cycles_to_lock(200, n);
    check(n == 32, $sformatf("alternating again: lock 32 quiet cycles later (%0d)", n));
    @(negedge refclk); step_high = 1'b1;
    @(posedge refclk); #1;
    check(!lock, "locked, the step reopens (step_high): lock falls at the next edge");
    step_high = 1'b0; step_low = 1'b0;
    ok = 1;
    repeat (200) begin @(posedge refclk); #1; ok &= !lock && dut.cnt_q == 0; end
    check(ok, "alternating late with the step not geared down: no count and no lock over 200 cycles");
    @(negedge refclk); step_low = 1'b1;
    cycles_to_lock(200, n);
    check(n == 32, $sformatf("the step geared down: lock 32 quiet cycles later (%0d)", n));
    @(negedge refclk); step_low = 1'b0;
    lock_held(100, held);
    check(held, "locked, the step between low and reopened: lock held 100 cycles");
    step_low = 1'b1;

    // ------------------------------------------------ a missing fb edge drops lock
    fb_drop = 1;
    n = 0;
    while (lock && n < 10) begin @(posedge refclk); #1; n++; end
    check(!lock && n <= 3, $sformatf("a missing fb edge drops lock (%0d cycles)", n));
    cycles_to_lock(200, n);
    check(n >= 32 && n <= 34, $sformatf("lock again after 32 quiet cycles (%0d)", n));
    check(lost_count == 0, "a single missing fb edge, lock back after it: no lost lock");

    // ------------------------------------------------ an extra fb edge drops lock
    fb_extra = 1;
    n = 0;
    while (lock && n < 10) begin @(posedge refclk); #1; n++; end
    check(!lock && n <= 3, $sformatf("an extra fb edge drops lock (%0d cycles)", n));
    cycles_to_lock(200, n);
    check(n >= 32 && n <= 34, $sformatf("lock again after the extra edge (%0d)", n));
    check(lost_count == 0, "a single extra fb edge, lock back after it: no lost lock");

    // ------------------------------------------------ a fine1 step: held in lock, restarts the count before it
    @(negedge refclk); f1_step = 1'b1; @(negedge refclk); f1_step = 1'b0;
    lock_held(50, held);
    check(held, "locked, a fine1 step (a hand-off): lock held");
    @(negedge refclk); trk = 1'b0; @(negedge refclk); trk = 1'b1;
    repeat (20) @(posedge refclk);
    @(negedge refclk); f1_step = 1'b1; @(negedge refclk); f1_step = 1'b0;
    #1;
    check(!lock && dut.cnt_q == 0, "not locked, a fine1 step restarts the count of quiet cycles");
    cycles_to_lock(200, n);
    check(n == 32, $sformatf("lock 32 quiet cycles after the step (%0d)", n));

    // ------------------------------------------------ leaving TRACK drops lock and clears the count
    @(negedge refclk); trk = 1'b0; @(posedge refclk); #1;
    check(!lock && dut.cnt_q == 0, "leaving TRACK drops lock at the next edge");
    @(negedge refclk); trk = 1'b1;
    cycles_to_lock(200, n);
    check(n == 33, $sformatf("back in TRACK: lock at the 33rd edge, the 32nd quiet cycle, again (%0d)", n));

    // ------------------------------------------------ fb edge on either side of ref's edge, with jitter
    fb_jit = 2.0;                      // fb rises 1.7 ns before to 2.3 ns after ref
    lock_held(500, held);
    check(held, "jitter of +/- 2 ns around ref's rising edge: lock held 500 cycles");

    // ------------------------------------------------ frequency error: never 32 quiet cycles in a row
    fb_jit = 0.0;
    fb_period = 38.0;                  // 5% fast: one extra edge every 19 cycles
    n = 0;
    ok = 1;
    repeat (400) begin @(posedge refclk); #1; ok &= !(lock && n > 40); n++; end
    check(ok && !lock, "fb 5% fast: lock drops and stays low over 400 cycles");
    fb_period = 42.0;                  // 5% slow: one missing edge every 20 cycles
    ok = 1;
    repeat (400) begin @(posedge refclk); #1; ok &= !lock; end
    check(ok, "fb 5% slow: no lock over 400 cycles");

    // ------------------------------------------------ a second slip before lock is back
    fb_period = 40.0;
    @(negedge refclk); trk = 1'b0; @(negedge refclk); trk = 1'b1;
    cycles_to_lock(200, n);
    clear_lost();
    fb_drop = 1;
    repeat (20) @(posedge refclk);
    check(!lock && lost_count == 0, "locked, one missing fb edge: lock falls, no lost lock");
    e0 = edge_count;
    fb_drop = 1;
    repeat (10) @(posedge refclk);
    check(lost_count == 1 && lost_edge - e0 >= 1 && lost_edge - e0 <= 4,
          $sformatf("a second missing edge 20 cycles later, lock still low: lost for one cycle, %0d edges after the edge it was due at",
                    lost_edge - e0));
    cycles_to_lock(200, n);
    clear_lost();
    fb_extra = 1;
    repeat (20) @(posedge refclk);
    fb_extra = 1;
    repeat (10) @(posedge refclk);
    check(lost_count == 1, "an extra fb edge, then another 20 cycles later before lock is back: lost");
    cycles_to_lock(200, n);
    clear_lost();
    fb_drop = 1;
    cycles_to_lock(200, n);
    fb_drop = 1;
    repeat (40) @(posedge refclk);
    check(lost_count == 0, "a missing edge, lock back, another missing edge: no lost lock");
    cycles_to_lock(200, n);
    clear_lost();
    fb_period = 38.0;
    repeat (60) @(posedge refclk);
    check(lost_count >= 1, $sformatf("locked, fb 5%% fast (an extra edge every 19 cycles): lost %0d times in 60 cycles", lost_count));
    fb_period = 40.0;
    @(negedge refclk); trk = 1'b0; @(negedge refclk); trk = 1'b1;
    clear_lost();
    fb_drop = 1;
    repeat (20) @(posedge refclk);
    fb_drop = 1;
    repeat (10) @(posedge refclk);
    check(lost_count == 1, "two missing edges in TRACK before lock ever rose: lost");
    @(negedge refclk); trk = 1'b0;
    clear_lost();
    fb_drop = 1;
    repeat (20) @(posedge refclk);
    fb_drop = 1;
    repeat (10) @(posedge refclk);
    check(lost_count == 0, "two missing edges outside TRACK: no lost lock");
    @(negedge refclk); fb_skip = 6;
    repeat (3) @(negedge refclk);
    trk = 1'b1;
    cycles_to_lock(200, n);
    check(lock && lost_count == 0,
          $sformatf("TRACK entered before fb runs (its first three cycles see no fb edge): no lost lock, lock %0d cycles later", n));
    clear_lost();
    fb_skip = 3;
    repeat (10) @(posedge refclk);
    check(lost_count >= 1, "locked, three fb edges missing in a row: lost");

    // ------------------------------------------------ lock low too long after it had risen
    @(negedge refclk); trk = 1'b1;
    cycles_to_lock(200, n);
    clear_lost();
    @(negedge refclk); step_high = 1'b1; step_low = 1'b0;
    repeat (2000) @(posedge refclk);
    @(negedge refclk); step_high = 1'b0; step_low = 1'b1;
    cycles_to_lock(200, n);
    repeat (50) @(posedge refclk);
    check(lock && lost_count == 0, $sformatf("lock low 2000 cycles and %0d more to relock, under 2048: no lost lock", n));
    @(negedge refclk); step_high = 1'b1; step_low = 1'b0;
    @(posedge refclk); #1 e0 = edge_count;
    check(!lock, "the step reopens: lock falls");
    repeat (2100) @(posedge refclk);
    check(lost_count >= 1 && lost_edge - e0 == 2049,
          $sformatf("lock held low: lost %0d edges after lock fell (LOW_LIMIT + 1)", lost_edge - e0));
    @(negedge refclk); trk = 1'b0;
    @(negedge refclk); trk = 1'b1;
    clear_lost();
    repeat (2200) @(posedge refclk);
    check(lost_count == 0 && !lock, "back in TRACK, lock never rose, 2200 cycles: no lost lock");
    step_high = 1'b0; step_low = 1'b1;

    $display("lockdet: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end
endmodule
