`timescale 1ns/1ps
// Unit bench of watchdog at its default LIMIT (15): refclk 25 MHz with edges that can be held back,
// dropped or added; wdclk unrelated in phase, at both ends of wdosc's designed range (30 and
// 150 MHz) and at its slowest and fastest corners (ss 47.4 MHz, ff 105.6 MHz: wdosc bench,
// schematic, commit 53645f4). The reference domain's acknowledgement is the module's own. Prints
// one line per check, starting PASS or FAIL.
module tb_watchdog;
  localparam real F_TOP = 150.0, F_BOTTOM = 30.0, F_SS = 47.44, F_FF = 105.59;   // MHz
  logic refclk = 1'b0, wdclk = 1'b0, rst_n = 1'b1;
  logic lost, seen;
  real  wd_half = 500.0 / F_SS;
  bit   ref_run = 1'b1, ref_extra = 1'b0, ref_drop = 1'b0;

  // reference and wdclk resets released through two flops each, as in the top
  logic [1:0] rr_q, rw_q;
  always_ff @(posedge refclk or negedge rst_n) rr_q <= !rst_n ? 2'b00 : {rr_q[0], 1'b1};
  always_ff @(posedge wdclk or negedge rst_n)  rw_q <= !rst_n ? 2'b00 : {rw_q[0], 1'b1};

  watchdog dut (.refclk(refclk), .rst_ref_n(rr_q[1]), .wdclk(wdclk), .rst_wd_n(rw_q[1]),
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
    forever #(wd_half) wdclk = ~wdclk;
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
    real rates[3] = '{F_SS, F_FF, F_BOTTOM};
    realtime t_stop, t_lost;
    #3 rst_n = 1'b0;
    #1 check(lost === 1'b0 && seen === 1'b0, "reset: lost and seen low at once");
    #50 rst_n = 1'b1;
    repeat (4) @(posedge refclk);

    // ------------------------------------------------ no false alarm at either end of the range
    wd_half = 500.0 / F_TOP;
    quiet_for(80000.0, quiet);
    check(quiet, "wdclk 150 MHz, reference running: no alarm in 2000 reference cycles");
    wd_half = 500.0 / F_BOTTOM;
    quiet_for(80000.0, quiet);
    check(quiet, "wdclk 30 MHz, reference running: every toggle seen, no alarm in 2000 reference cycles");

    // ------------------------------------------------ one edge missing or one extra, at 150 MHz
    wd_half = 500.0 / F_TOP;
    ok = 1'b1;
    repeat (5) begin
      @(negedge refclk); ref_drop = 1'b1;
      quiet_for(400.0, quiet);
      ok &= quiet;
    end
    check(ok, "wdclk 150 MHz: a single missing reference edge (80 ns gap), five times: no alarm");
    ok = 1'b1;
    repeat (5) begin
      @(negedge refclk); ref_extra = 1'b1;
      quiet_for(400.0, quiet);
      ok &= quiet;
    end
    check(ok, "wdclk 150 MHz: one extra reference edge, five times: no alarm");

    // ------------------------------------------------ reference stopped (low), at ss, ff and 30 MHz
    foreach (rates[i]) begin
      wd_half = 500.0 / rates[i];
      quiet_for(2000.0, quiet);
      @(posedge refclk); #1;
      ref_run = 1'b0;
      t_stop = $realtime;                    // the last rising edge was 1 ns ago
      n = 0;
      while (!lost && n < 20000) begin #0.1; n++; end
      t_lost = $realtime;
      n = int'((t_lost - t_stop + 1.0) * rates[i] * 1.0e-3);
      check(quiet && lost && !seen && n >= 15 && n <= 20,
            $sformatf("wdclk %.1f MHz, reference stopped: lost %.0f ns (%0d cycles) after its last edge (15..20 cycles), seen low without refclk",
                      rates[i], t_lost - t_stop + 1.0, n));
      #3000;
      check(lost && !seen, $sformatf("wdclk %.1f MHz: lost holds while the reference is away (3 us more)", rates[i]));
      ref_run = 1'b1;
      n = 0;
      while (!seen && n < 10) begin @(posedge refclk); #1; n++; end
      check(seen && n <= 2, $sformatf("wdclk %.1f MHz, reference back: seen at the %0d. edge (2 flops)", rates[i], n));
      n = 0;
      while (lost && n < 10) begin @(posedge refclk); #1; n++; end
      check(!lost && n >= 1 && n <= 4,
            $sformatf("wdclk %.1f MHz: lost falls %0d edges after seen, after the acknowledgement (one edge later) crosses", rates[i], n));
      n = 0;
      while (seen && n < 10) begin @(posedge refclk); #1; n++; end
      check(!seen && n <= 3, $sformatf("wdclk %.1f MHz: seen falls %0d edges after lost", rates[i], n));
    end
    quiet_for(8000.0, quiet);
    check(quiet, "afterwards: no alarm in 200 reference cycles");

    // ------------------------------------------------ reference stuck high, at 150 MHz
    wd_half = 500.0 / F_TOP;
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
          $sformatf("reference stuck high 1 us at 150 MHz: lost; cleared %0d edges after it is back", n));

    $display("watchdog: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end
endmodule
