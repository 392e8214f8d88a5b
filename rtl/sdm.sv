`timescale 1ns/1ps
// First-order sigma-delta of ridpll's fine-2 code, clocked at dclk = f_dco / 4.
module sdm #(
  parameter int F2 = ridpll_pkg::F2,   // fine-2 loads
  parameter int FB = 12,               // fraction bits
  parameter int IW = $clog2(F2)        // width of int 0..F2-1
) (
  input  logic          dclk,
  input  logic          rst_n,         // dclk-domain reset (asynchronous assert, synchronised release)
  input  logic [IW-1:0] xfer_int,      // reference-domain holding register (see integ)
  input  logic [FB-1:0] xfer_frac,
  input  logic          xfer_tog,
  output logic [F2-1:0] fine2          // thermometer, bit i = load i engaged (slower)
);
  localparam int MID = (F2 - 1) / 2;   // same reset value as integ's acquisition position
  localparam int VW  = $clog2(F2 + 1); // width of int + carry, 0..F2

  // A toggle handshake, not Gray code: acc moves by a step of many LSBs. s3_q is the last level taken;
  // the holding register was loaded two dclk cycles before s2_q shows the new level.
  logic          s1_q, s2_q, s3_q;     // toggle synchroniser and last level taken
  logic [IW-1:0] int_q;                // value taken from the holding register
  logic [FB-1:0] frac_q;
  logic [FB-1:0] ph_q, ph_d;           // phase accumulator
  logic          carry;
  logic [F2-1:0] fine2_q;

  // carry of the phase accumulator dithers fine2
  assign {carry, ph_d} = {1'b0, ph_q} + {1'b0, frac_q};

  always_ff @(posedge dclk or negedge rst_n) begin
    if (!rst_n) begin
      s1_q    <= 1'b0;
      s2_q    <= 1'b0;
      s3_q    <= 1'b0;
      int_q   <= IW'(MID);
      frac_q  <= '0;
      ph_q    <= '0;
      fine2_q <= therm(VW'(MID));
    end else begin
      s1_q <= xfer_tog;
      s2_q <= s1_q;
      s3_q <= s2_q;
      if (s2_q != s3_q) begin
        int_q  <= xfer_int;
        frac_q <= xfer_frac;
      end
      ph_q    <= ph_d;
      fine2_q <= therm(VW'(int_q) + VW'(carry));
    end
  end

  function automatic logic [F2-1:0] therm(input logic [VW-1:0] n);
    for (int i = 0; i < F2; i++) therm[i] = (VW'(i) < n);
  endfunction

  assign fine2 = fine2_q;
endmodule
