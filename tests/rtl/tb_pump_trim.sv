`timescale 1ns/1ps
// Unit bench of pump_trim: the generated table where each corner lands, the Icp*R scale and its clamps,
// and a table with one marked entry to catch a wrong index, at the IP's split and at M = 4 and 6.
// Prints one line per check, starting PASS or FAIL.
module tb_pump_trim;
  localparam int M = 5;
  logic [5:0]   n = 6'd16;
  logic [M-1:0] band = '0;
  logic [4:0]   scale = 5'd16;
  logic [5:0]   code, code_marked, code_m4, code_m6;
  logic [3:0]   band_m4 = '0;
  logic [5:0]   band_m6 = '0;

  pump_trim #(.M(M)) dut (.n(n), .band(band), .icpr_scale(scale), .code(code));

  // every entry 40 except N = 21 in band 6 (entry 5 * 32 + 6), which is 40 | 23 = 63
  localparam logic [17*32*6-1:0] MARKED = {(17*32){6'd40}} | ((17*32*6)'(6'd23) << (6 * (5 * 32 + 6)));
  pump_trim #(.M(M), .TABLE(MARKED)) dut_marked (.n(n), .band(band), .icpr_scale(5'd16), .code(code_marked));
  pump_trim #(.M(4), .TABLE(MARKED)) dut_m4 (.n(n), .band(band_m4), .icpr_scale(5'd16), .code(code_m4));
  pump_trim #(.M(6), .TABLE(MARKED)) dut_m6 (.n(n), .band(band_m6), .icpr_scale(5'd16), .code(code_m6));

  int n_pass = 0, n_fail = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin n_pass++; $display("PASS %s", what); end
    else    begin n_fail++; $display("FAIL %s", what); end
  endtask

  // Codes of rtl/pump_trim_table.svh as python3 model/trim_table.py prints them where each corner
  // lands (ss, tt, ff at N = 16, 24, 32), one band between two landings (N = 16, band 7: 33 and 47
  // log-interpolated) and one beyond them (N = 32, band 31). They change with the table.
  int cell_n[10]    = '{16, 16, 16, 24, 24, 24, 32, 32, 32, 16};
  int cell_band[10] = '{ 4,  9, 12,  1,  3,  6,  0,  1,  3,  7};
  int cell_code[10] = '{33, 47, 59, 22, 31, 39, 16, 23, 29, 41};
  int scales[5]     = '{8, 13, 16, 20, 31};

  initial begin
    bit ok;
    int want, hits;

    ok = 1'b1;
    foreach (cell_n[k]) begin
      n = 6'(cell_n[k]); band = M'(cell_band[k]); #1;
      if (code != 6'(cell_code[k])) begin
        ok = 1'b0;
        $display("  N %0d band %0d: code %0d, generated %0d", cell_n[k], cell_band[k], code, cell_code[k]);
      end
    end
    n = 6'd32; band = 5'd31; #1;
    check(ok && code == 6'd29, {"generated table: the code where ss, tt and ff land at N = 16, 24, 32, ",
                                "a band between two landings and one beyond them"});

    ok = 1'b1;
    foreach (cell_n[k]) begin
      foreach (scales[s]) begin
        n = 6'(cell_n[k]); band = M'(cell_band[k]); scale = 5'(scales[s]); #1;
        want = (cell_code[k] * scales[s] + 8) / 16;
        want = (want < 8) ? 8 : (want > 63) ? 63 : want;
        ok &= (int'(code) == want);
      end
    end
    check(ok, "Icp*R scale 8, 13, 16, 20, 31 (in 1/16): code = round(table * scale / 16), clamped to 8..63");

    n = 6'd16; band = 5'd12; scale = 5'd31; #1;
    ok = (code == 6'd63);
    n = 6'd32; band = 5'd0; scale = 5'd8; #1;
    ok &= (code == 6'd8);
    scale = 5'd7; #1;
    ok &= (code == 6'd8);
    scale = 5'd6; #1;
    check(ok && code == 6'd8, {"clamps: 59 x 31/16 is held at 63; 16 x 8/16 gives 8; 16 x 7/16 (7) and ",
                               "16 x 6/16 (6) are held at 8"});
    scale = 5'd16;

    hits = 0;
    for (int k = 16; k <= 32; k++)
      for (int b = 0; b < 32; b++) begin
        n = 6'(k); band = 5'(b); #1;
        if (code_marked == 6'd63) hits++;
        if (code_marked == 6'd63 && !(k == 21 && b == 6)) hits += 100;
      end
    check(hits == 1, "a table marked at (N = 21, band 6) reads the mark there and nowhere else");

    hits = 0;
    for (int k = 16; k <= 32; k++) begin
      for (int b = 0; b < 16; b++) begin
        n = 6'(k); band_m4 = 4'(b); #1;
        if (code_m4 == 6'd63) hits += (k == 21 && b == 3) ? 1 : 100;
      end
      for (int b = 0; b < 64; b++) begin
        n = 6'(k); band_m6 = 6'(b); #1;
        if (code_m6 == 6'd63) hits += (k == 21 && (b == 12 || b == 13)) ? 1 : 100;
      end
    end
    check(hits == 3, {"other splits read the table's band of the same share of the coarse range: the mark ",
                      "at band 3 of M = 4 and bands 12, 13 of M = 6"});

    $display("pump_trim: %0d passed, %0d failed", n_pass, n_fail);
    $finish;
  end

endmodule
