`timescale 1ns/1ps
// Unit bench of lockdet (LOCK_N = 32). fb is a 25 MHz clock whose rising edge sits near ref's, with
// edges that can be dropped or added, a seeded timing jitter, and a frequency offset.
// Prints one line per check, starting PASS or FAIL.
module tb_lockdet;
  logic refclk = 1'b0, rst_n = 1'b1, fb = 1'b0, trk = 1'b0, f1_step = 1'b0, ki_settled = 1'b0;
  logic lock;

  lockdet #(.LOCK_N(32)) dut (.clk(refclk), .rst_n(rst_n), .fb(fb), .trk(trk), .f1_step(f1_step),
                              .ki_settled(ki_settled), .lock(lock));

  always #20 refclk = ~refclk;

  // fb: rising edge at ref's rising edge + skew (+/- jitter), high 20 ns; controls below.
  real    fb_period = 40.0, fb_skew = 0.3, fb_jit = 0.0;
  bit     fb_drop = 0, fb_extra = 0;
  integer seed = 7;
  initial begin
    real t_nom, t_edge;
    t_nom = 20.0;                      // ref rises at 20 ns, 60 ns, ...
    forever begin
      t_edge = t_nom + fb_skew + fb_jit * ($random(seed) % 1001) / 1000.0;
      #(t_edge - $realtime);
      if (fb_drop) fb_drop = 0;        // one missing edge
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
    int  n;
    bit  held, ok;
    #5 rst_n = 1'b0; #1;
    check(lock === 1'b0, "reset: lock low at once");
    #50 rst_n = 1'b1;
    repeat (10) @(posedge refclk);

    // ------------------------------------------------ counts only in TRACK
    ok = 1;
    repeat (100) begin @(posedge refclk); #1; ok &= !lock && dut.cnt_q == 0; end
    check(ok, "no lock and no count outside TRACK (100 cycles)");

    // ------------------------------------------------ no count in TRACK until the step has geared down
    @(negedge refclk); trk = 1'b1;
    ok = 1;
    repeat (100) begin @(posedge refclk); #1; ok &= !lock && dut.cnt_q == 0; end
    check(ok, "TRACK, step not settled: no lock and no count (100 quiet cycles)");

    // ------------------------------------------------ lock after exactly 32 quiet cycles
    @(negedge refclk); ki_settled = 1'b1;
    cycles_to_lock(200, n);
    check(n == 32, $sformatf("lock rises at the 32nd quiet cycle after ki_settled (%0d)", n));
    lock_held(200, held);
    check(held, "lock held over 200 quiet cycles");

    // ------------------------------------------------ a missing fb edge drops lock
    fb_drop = 1;
    n = 0;
    while (lock && n < 10) begin @(posedge refclk); #1; n++; end
    check(!lock && n <= 3, $sformatf("a missing fb edge drops lock (%0d cycles)", n));
    cycles_to_lock(200, n);
    check(n >= 32 && n <= 34, $sformatf("lock again after 32 quiet cycles (%0d)", n));

    // ------------------------------------------------ an extra fb edge drops lock
    fb_extra = 1;
    n = 0;
    while (lock && n < 10) begin @(posedge refclk); #1; n++; end
    check(!lock && n <= 3, $sformatf("an extra fb edge drops lock (%0d cycles)", n));
    cycles_to_lock(200, n);
    check(n >= 32 && n <= 34, $sformatf("lock again after the extra edge (%0d)", n));

    // ------------------------------------------------ a fine1 step drops lock
    @(negedge refclk); f1_step = 1'b1; @(negedge refclk); f1_step = 1'b0;
    check(!lock, "a fine1 step drops lock at the next edge");
    cycles_to_lock(200, n);
    check(n == 32, $sformatf("lock again 32 quiet cycles after the step (%0d)", n));

    // ------------------------------------------------ leaving TRACK drops lock and clears the count
    @(negedge refclk); trk = 1'b0; @(posedge refclk); #1;
    check(!lock && dut.cnt_q == 0, "leaving TRACK drops lock at the next edge");
    @(negedge refclk); trk = 1'b1;
    cycles_to_lock(200, n);
    check(n == 32, $sformatf("back in TRACK: lock after 32 cycles again (%0d)", n));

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

    $display("lockdet: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end
endmodule
