`timescale 1ns/1ps
// Unit bench of fcount (CW = 10): a gate of 32 reference cycles from a refclk flop, read two cycles
// after it closes, as the band search does, at dclk rates from 62.5 MHz (slowest band, ss) to
// 420 MHz (top band, ff), with dclk stopped while the gate is closed, and across the count's wrap.
// Prints one line per check, starting PASS or FAIL.
module tb_fcount;
  localparam int CW = 10;
  logic refclk = 1'b0, dclk = 1'b0, rst_n = 1'b1, gate = 1'b0;
  logic [CW-1:0] count;
  real  dclk_half = 1.19;
  bit   dclk_run = 1'b1;

  fcount #(.CW(CW)) dut (.dclk(dclk), .rst_n(rst_n), .gate(gate), .count(count));

  always #20 refclk = ~refclk;
  initial begin
    #0.37;                                   // dclk unrelated to refclk's phase
    forever begin #(dclk_half); if (dclk_run) dclk = ~dclk; end
  end

  real rates[4] = '{420.0, 200.0, 100.0, 62.5};   // MHz
  int  n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  // One window: read, open for 32 refclk cycles, close, read two cycles later. Returns the
  // difference of the readings and whether count moved while the gate was closed.
  task automatic window(output int counted, output bit still);
    logic [CW-1:0] first, again;
    @(posedge refclk); first = count;
    still = 1'b1;
    repeat (3) begin @(posedge refclk); again = count; still &= (again === first); end
    first = count;
    gate <= 1'b1;
    repeat (32) @(posedge refclk);
    gate <= 1'b0;
    repeat (2) @(posedge refclk);
    counted = int'(CW'(count - first));
  endtask

  initial begin
    int  c, total;
    bit  still, ok, known;
    real want;
    #3 rst_n = 1'b0;
    #1 check(count === CW'(2), "reset: count 2 (prescaler at 00), known at once");
    #50 rst_n = 1'b1;
    repeat (3) @(posedge refclk);

    // ------------------------------------------------ counts at four dclk rates
    foreach (rates[i]) begin
      dclk_half = 500.0 / rates[i];
      repeat (2) @(posedge refclk);
      window(c, still);
      want = 1280.0 * rates[i] / 1000.0;
      check(still && c >= $floor(want) - 1 && c <= $ceil(want) + 1,
            $sformatf("dclk %.1f MHz: %0d counts in 32 cycles (%.1f expected, +-1), still while closed",
                      rates[i], c, want));
    end

    // ------------------------------------------------ across the wrap of 2^CW
    dclk_half = 500.0 / 419.7;
    ok = 1'b1;
    total = 0;
    repeat (4) begin
      window(c, still);
      ok &= still && c >= 536 && c <= 538;
      total += c;
    end
    check(ok && total > 1024, $sformatf("four windows at 419.7 MHz: %0d counts in all (past 2^10), each 536..538", total));

    // ------------------------------------------------ dclk stopped while closed (ring off between probes)
    dclk_half = 500.0 / 200.0;
    @(posedge refclk);
    dclk_run = 1'b0;
    c = int'(count);
    repeat (10) @(posedge refclk);
    ok = (int'(count) == c);
    dclk_run = 1'b1;
    repeat (3) @(posedge refclk);
    ok &= (int'(count) == c);
    window(c, still);
    check(ok && still && c >= 255 && c <= 257,
          $sformatf("dclk stopped 10 cycles with the gate closed: count held; the following window %0d", c));

    // ------------------------------------------------ no unknown bit in any reading
    known = 1'b1;
    repeat (40) begin @(posedge dclk); known &= !$isunknown(count); end
    check(known, "count never unknown after reset");

    $display("fcount: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end
endmodule
