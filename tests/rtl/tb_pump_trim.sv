`timescale 1ns/1ps
// Unit bench of pump_trim: the default table (the loop model's tt code for each N, in every band),
// the Icp*R scale and its clamps, and a table with one marked entry to catch a wrong index.
// Prints one line per check, starting PASS or FAIL.
module tb_pump_trim;
  localparam int M = 5;
  logic [5:0]   n = 6'd16;
  logic [M-1:0] band = '0;
  logic [4:0]   scale = 5'd16;
  logic [5:0]   code, code_marked;

  pump_trim #(.M(M)) dut (.n(n), .band(band), .icpr_scale(scale), .code(code));

  // every entry 40 except N = 21 in band 6 (entry 5 * 32 + 6), which is 40 | 23 = 63
  localparam logic [17*32*6-1:0] MARKED = {(17*32){6'd40}} | ((17*32*6)'(6'd23) << (6 * (5 * 32 + 6)));
  pump_trim #(.M(M), .TABLE(MARKED)) dut_marked (.n(n), .band(band), .icpr_scale(5'd16), .code(code_marked));

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  // the loop model's codes at tt for N = 16..32 (model/loop_linear.py, trim)
  int model_code[17] = '{50, 47, 44, 42, 40, 38, 36, 34, 33, 31, 30, 29, 28, 27, 26, 25, 24};
  int bands[4]        = '{0, 9, 16, 31};
  int scales[5]       = '{8, 13, 16, 20, 31};

  initial begin
    bit ok;
    int want, hits;

    ok = 1'b1;
    for (int k = 16; k <= 32; k++) begin
      foreach (bands[b]) begin
        n = 6'(k); band = M'(bands[b]); #1;
        ok &= (code == 6'(model_code[k - 16]));
      end
    end
    check(ok, "default: the loop model's code for each N = 16..32, the same in bands 0, 9, 16, 31");

    ok = 1'b1;
    for (int k = 16; k <= 32; k++) begin
      foreach (scales[s]) begin
        n = 6'(k); band = 5'd3; scale = 5'(scales[s]); #1;
        want = (model_code[k - 16] * scales[s] + 8) / 16;
        want = (want < 16) ? 16 : (want > 63) ? 63 : want;
        ok &= (int'(code) == want);
      end
    end
    check(ok, "Icp*R scale 8, 13, 16, 20, 31 (in 1/16): code = round(table * scale / 16), clamped to 16..63");

    n = 6'd16; band = '0; scale = 5'd31; #1;
    ok = (code == 6'd63);
    n = 6'd32; scale = 5'd8; #1;
    check(ok && code == 6'd16, "clamps: N = 16 at scale 31/16 gives 63; N = 32 at 8/16 gives 16");
    scale = 5'd16;

    hits = 0;
    for (int k = 16; k <= 32; k++)
      for (int b = 0; b < 32; b++) begin
        n = 6'(k); band = 5'(b); #1;
        if (code_marked == 6'd63) hits++;
        if (code_marked == 6'd63 && !(k == 21 && b == 6)) hits += 100;
      end
    check(hits == 1, "a table marked at (N = 21, band 6) reads the mark there and nowhere else");

    $display("pump_trim: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

endmodule
