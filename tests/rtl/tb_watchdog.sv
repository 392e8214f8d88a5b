`timescale 1ns/1ps
// Unit bench of watchdog (LIMIT = 63): refclk 25 MHz with edges that can be held back, dropped or
// added; dclk from 62.5 to 420 MHz, unrelated in phase, and stopped as the ring is between probes.
// The reference domain's acknowledgement is the module's own. Prints one line per check, starting
// PASS or FAIL.
module tb_watchdog;
  logic refclk = 1'b0, dclk = 1'b0, rst_n = 1'b1;
  logic lost, seen;
  real  dclk_half = 2.5;
  bit   dclk_run = 1'b1, ref_run = 1'b1, ref_extra = 1'b0, ref_drop = 1'b0;

  // reference and dclk resets released through two flops each, as in the top
  logic [1:0] rr_q, rd_q;
  always_ff @(posedge refclk or negedge rst_n) rr_q <= !rst_n ? 2'b00 : {rr_q[0], 1'b1};
  always_ff @(posedge dclk or negedge rst_n)   rd_q <= !rst_n ? 2'b00 : {rd_q[0], 1'b1};

  watchdog #(.LIMIT(63)) dut (.refclk(refclk), .rst_ref_n(rr_q[1]), .dclk(dclk), .rst_dclk_n(rd_q[1]),
                              .lost(lost), .seen(seen));

  // refclk: held while ref_run is low; ref_drop skips one rising edge; ref_extra adds one 8 ns after
  // a rising edge
  initial begin
    forever begin
      #20;
      if (ref_run) begin
        if (ref_drop) begin ref_drop = 1'b0; #40; end
        refclk = 1'b1;
        if (ref_extra) begin ref_extra = 1'b0; #4 refclk = 1'b0; #4 refclk = 1'b1; end
      end
      #20 refclk = 1'b0;
    end
  end
  initial begin
    #0.61;
    forever begin #(dclk_half); if (dclk_run) dclk = ~dclk; end
  end

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  // lost and seen over a stretch of reference time (ns)
  bit lost_seen = 1'b0, seen_seen = 1'b0;
  always @(posedge lost) lost_seen = 1'b1;
  always @(posedge seen) seen_seen = 1'b1;
  task automatic quiet_for(input real ns, output bit quiet);
    lost_seen = 1'b0; seen_seen = 1'b0;
    #(ns);
    quiet = !lost_seen && !seen_seen && !lost && !seen;
  endtask

  initial begin
    bit  quiet, ok;
    int  n;
    realtime t_stop, t_lost;
    #3 rst_n = 1'b0;
    #1 check(lost === 1'b0 && seen === 1'b0, "reset: lost and seen low at once");
    #50 rst_n = 1'b1;
    repeat (4) @(posedge refclk);

    // ------------------------------------------------ no false alarm at either end of dclk's range
    dclk_half = 500.0 / 420.0;
    quiet_for(80000.0, quiet);
    check(quiet, "dclk 420 MHz, reference running: no alarm in 2000 reference cycles");
    dclk_half = 500.0 / 62.5;
    quiet_for(80000.0, quiet);
    check(quiet, "dclk 62.5 MHz, reference running: no alarm in 2000 reference cycles");

    // ------------------------------------------------ one edge missing or one extra, at 420 MHz
    dclk_half = 500.0 / 420.0;
    ok = 1'b1;
    repeat (5) begin
      @(negedge refclk); ref_drop = 1'b1;
      quiet_for(400.0, quiet);
      ok &= quiet;
    end
    check(ok, "dclk 420 MHz: a single missing reference edge (80 ns gap), five times: no alarm");
    ok = 1'b1;
    repeat (5) begin
      @(negedge refclk); ref_extra = 1'b1;
      quiet_for(400.0, quiet);
      ok &= quiet;
    end
    check(ok, "dclk 420 MHz: one extra reference edge, five times: no alarm");

    // ------------------------------------------------ ring stopped, reference running
    dclk_half = 2.5;
    @(posedge refclk);
    dclk_run = 1'b0;
    quiet_for(4000.0, quiet);
    ok = quiet;
    dclk_run = 1'b1;
    quiet_for(4000.0, quiet);
    check(ok && quiet, "dclk stopped 4 us with the reference running, then restarted: no alarm");

    // ------------------------------------------------ reference stopped (low), dclk 200 MHz
    @(posedge refclk); #1;
    ref_run = 1'b0;
    t_stop = $realtime;                      // the last rising edge was 1 ns ago
    t_lost = 0;
    n = 0;
    while (!lost && n < 20000) begin #0.1; n++; end
    t_lost = $realtime;
    n = int'((t_lost - t_stop + 1.0) / 5.0);
    check(lost && !seen && n >= 63 && n <= 68,
          $sformatf("reference stopped: lost rises %0d dclk cycles after its last edge (63..68), seen low without refclk", n));
    #3000;
    check(lost && !seen, "lost holds while the reference is away (3 us more)");
    ref_run = 1'b1;
    n = 0;
    while (!seen && n < 10) begin @(posedge refclk); #1; n++; end
    check(seen && n <= 2, $sformatf("reference back: seen at the %0d. edge (2 flops)", n));
    n = 0;
    while (lost && n < 10) begin @(posedge refclk); #1; n++; end
    check(!lost && n >= 1 && n <= 2,
          $sformatf("lost falls %0d edges after seen, after the acknowledgement (one edge later) crosses", n));
    n = 0;
    while (seen && n < 10) begin @(posedge refclk); #1; n++; end
    check(!seen && n <= 3, $sformatf("seen falls %0d edges after lost", n));
    quiet_for(8000.0, quiet);
    check(quiet, "afterwards: no alarm in 200 reference cycles");

    // ------------------------------------------------ reference stopped high, dclk 420 MHz
    dclk_half = 500.0 / 420.0;
    @(posedge refclk); #2;
    ref_run = 1'b0;
    force refclk = 1'b1;
    #1000;
    ok = lost && !seen;
    release refclk;
    ref_run = 1'b1;
    n = 0;
    while ((lost || seen) && n < 20) begin @(posedge refclk); #1; n++; end
    check(ok && !lost && !seen && n <= 6,
          $sformatf("reference stuck high 1 us at 420 MHz: lost; cleared %0d edges after it is back", n));

    $display("watchdog: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end
endmodule
