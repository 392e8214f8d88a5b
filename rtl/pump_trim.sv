`timescale 1ns/1ps
// Pump-current trim of ridpll: the pump code from a table indexed by N and the placed band.
`include "pump_trim_table.svh"
module pump_trim #(
  parameter int M  = ridpll_pkg::M,          // coarse bits
  // Pump codes, entry (N - 16) * 2^MT + band, N = 32 first, fitted at a split of MT coarse bits by
  // model/trim_table.py from the corner fits: the placed band stands for the ring's corner.
  parameter int MT = pump_trim_table::M,
  parameter logic [17*(2**MT)*6-1:0] TABLE = pump_trim_table::TABLE
) (
  input  logic [5:0]   n,               // 16..32 (the register block refuses any other)
  input  logic [M-1:0] band,            // placed band
  input  logic [4:0]   icpr_scale,      // nominal Icp*R over the measured, in 1/16: 16 = unity
  output logic [5:0]   code             // 8..63
);
  localparam int IW = $clog2(17 * (2**MT));

  // TABLE
  // A top built at another split reads, for band b, the code of band b * 2^MT / 2^M of the table's
  // split, which covers the same share of the coarse range.
  logic [4:0]    row;
  logic [MT-1:0] column;
  logic [IW-1:0] index;
  logic [5:0]    entry;
  assign row = (n < 6'd16) ? 5'd0 : (n > 6'd32) ? 5'd16 : 5'(n - 6'd16);
  generate
    if (MT >= M) begin : g_wider
      assign column = MT'(band) << (MT - M);
    end else begin : g_narrower
      assign column = MT'(band >> (M - MT));
    end
  endgenerate
  assign index = IW'(row) * IW'(2**MT) + IW'(column);
  assign entry = TABLE[6 * index +: 6];

  // SPREAD OF ICP*R
  // A hook for the measurement that design review S5 asks for (a scaled pump current through a
  // matching res_high_po against a fraction of the supply): the table's code is multiplied by
  // icpr_scale / 16, rounded and clamped to the codes in use.
  logic [6:0] rounded;
  assign rounded = 7'((11'(entry) * 11'(icpr_scale) + 11'd8) >> 4);
  assign code    = (rounded < 7'd8) ? 6'd8 : (rounded > 7'd63) ? 6'd63 : 6'(rounded);
endmodule
