`timescale 1ns/1ps
// Testbench of model/div_model.sv: a 1.25 ns osc, run low, then high at +run_ns=, printing fb's edges.
module tb_div;
  logic osc = 1'b0, rst_n = 1'b0, run = 1'b0, fb, dclk;
  logic [4:0] p;
  logic s;
  int n;
  real run_ns, fall_ns;
  initial begin
    n = 32; run_ns = 30.3; fall_ns = 1.0e9;
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("run_ns=%f", run_ns));
    void'($value$plusargs("fall_ns=%f", fall_ns));
    p = 5'(n / 2); s = 1'(n % 2);
  end
  div_model u_div (.osc(osc), .rst_n(rst_n), .run(run), .p(p), .s(s), .fb(fb), .dclk(dclk));
  always #0.625 osc = ~osc;
  initial #2.1 rst_n = 1'b1;
  initial begin
    #(run_ns) run = 1'b1;
    $display("RUN %0.3f", $realtime);
    if (fall_ns < 1.0e8) begin
      #(fall_ns - run_ns) run = 1'b0;
      $display("FALL %0.3f", $realtime);
    end
  end
  always @(posedge osc) $display("O %0.3f", $realtime);
  always @(fb) $display("F %0.3f %0d", $realtime, fb);
  initial #400 $finish;
endmodule
