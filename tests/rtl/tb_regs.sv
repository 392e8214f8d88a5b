`timescale 1ns/1ps
// Unit bench of regs (M = 5): writes on the strobe's rising edge, held strobes, refused writes and
// their flag, the status map and the registered read. Port signals change at refclk's falling edge.
// Prints one line per check, starting PASS or FAIL.
module tb_regs;
  localparam int M = 5;
  logic         refclk = 1'b0, rst_n = 1'b1, we = 1'b0;
  logic [1:0]   addr = '0;
  logic [7:0]   wdata = '0, rdata;
  logic         lock = 1'b0, lol = 1'b0, cal_fail = 1'b0;
  logic [2:0]   mode = 3'd0;
  logic [M-1:0] band = '0;
  logic [5:0]   n;
  logic [2:0]   pdiv;
  logic         n_write, pdiv_write, clear;

  regs #(.M(M)) dut (.clk(refclk), .rst_n(rst_n), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
                     .lock(lock), .lol(lol), .cal_fail(cal_fail), .mode(mode), .band(band),
                     .n(n), .pdiv(pdiv), .n_write(n_write), .pdiv_write(pdiv_write), .clear(clear));

  always #20 refclk = ~refclk;

  // pulses counted at every rising edge
  int n_writes = 0, pdiv_writes = 0, clears = 0;
  always @(posedge refclk) begin
    n_writes    <= n_writes + int'(n_write);
    pdiv_writes <= pdiv_writes + int'(pdiv_write);
    clears      <= clears + int'(clear);
  end

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  // a write: strobe high for `held` cycles, then low for 3
  task automatic write(input logic [1:0] a, input logic [7:0] d, input int held);
    @(negedge refclk); addr = a; wdata = d; we = 1'b1;
    repeat (held) @(negedge refclk);
    we = 1'b0;
    repeat (3) @(negedge refclk);
  endtask

  task automatic read(input logic [1:0] a, output logic [7:0] d);
    @(negedge refclk); addr = a;
    @(negedge refclk); d = rdata;
  endtask

  logic [7:0] bad_n[5]    = '{8'd0, 8'd15, 8'd33, 8'd64, 8'd255};
  logic [7:0] bad_pdiv[5] = '{8'd0, 8'd3, 8'd5, 8'd8, 8'd255};
  logic [7:0] r;
  bit         ok;
  int         w0, p0, c0;
  initial begin
    #3 rst_n = 1'b0;
    #1 check(n == 6'd32 && pdiv == 3'b100 && rdata == 8'h00 && !n_write && !pdiv_write && !clear,
             "reset: N 32, post-divide /4, no pulse, read data 0");
    #50 rst_n = 1'b1;
    repeat (3) @(posedge refclk);

    // ------------------------------------------------ a strobe high through reset's release writes nothing
    @(negedge refclk); addr = 2'd0; wdata = 8'd20; we = 1'b1;
    rst_n = 1'b0; #5 rst_n = 1'b1;
    repeat (5) @(negedge refclk);
    we = 1'b0;
    repeat (3) @(negedge refclk);
    check(n == 6'd32 && n_writes == 0, "a strobe already high at reset's release writes nothing");

    // ------------------------------------------------ accepted writes
    write(2'd0, 8'd20, 1);
    read(2'd0, r);
    check(n == 6'd20 && r == 8'd20 && n_writes == 1 && clears == 1 && pdiv_writes == 0,
          "write N = 20: N reads 20, one N pulse, one clear pulse");
    ok = 1'b1;
    for (int v = 16; v <= 32; v++) begin
      write(2'd0, 8'(v), 1);
      ok &= (n == 6'(v));
    end
    check(ok && n_writes == 18, "every N from 16 to 32 is accepted, one pulse each");
    write(2'd1, 8'd1, 1);
    check(pdiv == 3'b001 && pdiv_writes == 1, "post-divide 1: one-hot 001, one pulse");
    write(2'd1, 8'd2, 1);
    check(pdiv == 3'b010 && pdiv_writes == 2, "post-divide 2: one-hot 010, one pulse");
    write(2'd1, 8'd4, 1);
    read(2'd1, r);
    check(pdiv == 3'b100 && pdiv_writes == 3 && r == 8'd4, "post-divide 4: one-hot 100, reads 4");

    // ------------------------------------------------ held strobe: one write
    w0 = n_writes; c0 = clears;
    write(2'd0, 8'd24, 200);
    check(n == 6'd24 && n_writes == w0 + 1 && clears == c0 + 1, "strobe held 200 cycles: one write, one pulse");
    w0 = n_writes;
    @(negedge refclk); addr = 2'd0; wdata = 8'd26; we = 1'b1;
    repeat (10) @(negedge refclk);
    wdata = 8'd28;                          // data changed under a held strobe: not a write
    repeat (10) @(negedge refclk);
    we = 1'b0;
    repeat (3) @(negedge refclk);
    check(n == 6'd26 && n_writes == w0 + 1, "data changed under a held strobe: only the first edge writes");

    // ------------------------------------------------ refused writes change nothing but the flag
    w0 = n_writes; p0 = pdiv_writes; c0 = clears;
    ok = 1'b1;
    foreach (bad_n[i]) begin
      write(2'd0, bad_n[i], 1);
      read(2'd2, r);
      ok &= (n == 6'd26) && r[3];
    end
    foreach (bad_pdiv[i]) begin
      write(2'd1, bad_pdiv[i], 1);
      read(2'd2, r);
      ok &= (pdiv == 3'b100) && r[3];
    end
    write(2'd3, 8'd7, 1);
    read(2'd2, r);
    ok &= r[3];
    check(ok && n_writes == w0 && pdiv_writes == p0 && clears == c0,
          "refused: N 0, 15, 33, 64, 255; post-divide 0, 3, 5, 8, 255; a write to band: flag set, no pulse, nothing changes");
    write(2'd0, 8'd30, 1);
    read(2'd2, r);
    check(!r[3] && n == 6'd30, "an accepted write clears the refused flag");

    // ------------------------------------------------ status write
    w0 = n_writes; p0 = pdiv_writes; c0 = clears;
    write(2'd2, 8'hff, 1);
    check(clears == c0 + 1 && n_writes == w0 && pdiv_writes == p0 && n == 6'd30,
          "a status write is accepted: one clear pulse, nothing else");

    // ------------------------------------------------ status and band reads
    @(negedge refclk); lock = 1'b1; lol = 1'b0; cal_fail = 1'b1; mode = 3'd5; band = 5'd19;
    read(2'd2, r);
    ok = (r == 8'b0_101_0_1_0_1);
    @(negedge refclk); lock = 1'b0; lol = 1'b1; cal_fail = 1'b0; mode = 3'd2;
    read(2'd2, r);
    ok &= (r == 8'b0_010_0_0_1_0);
    read(2'd3, r);
    check(ok && r == 8'd19, "status reads {0, mode, refused, cal_fail, lol, lock}; address 3 reads the band");

    @(negedge refclk); addr = 2'd0;
    @(posedge refclk); #1 r = rdata;
    @(negedge refclk); addr = 2'd3;
    #1 ok = (rdata == r);
    @(posedge refclk); #1;
    check(ok && rdata == 8'd19, "read data is registered: it follows the address one edge later");

    $display("regs: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

endmodule
