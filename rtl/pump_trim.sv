`timescale 1ns/1ps
// Pump-current trim of ridpll: the pump code from a table indexed by N and the placed band.
module pump_trim #(
  parameter int M = ridpll_pkg::M,      // coarse bits
  // Pump codes, entry (N - 16) * 2^M + band, N = 32 first. The values are to be fitted from the
  // oscillator and pump benches at each corner, where the placed band stands for the ring's corner,
  // and committed with their generator. Until then every band holds the code that the loop model
  // picks at tt for that N (the pump's current per code and K_vp at tt): f_c 0.95..0.99 MHz.
  parameter logic [17*(2**M)*6-1:0] TABLE = {
    {(2**M){6'd24}}, {(2**M){6'd25}}, {(2**M){6'd26}}, {(2**M){6'd27}},   // N = 32..29
    {(2**M){6'd28}}, {(2**M){6'd29}}, {(2**M){6'd30}}, {(2**M){6'd31}},   // N = 28..25
    {(2**M){6'd33}}, {(2**M){6'd34}}, {(2**M){6'd36}}, {(2**M){6'd38}},   // N = 24..21
    {(2**M){6'd40}}, {(2**M){6'd42}}, {(2**M){6'd44}}, {(2**M){6'd47}},   // N = 20..17
    {(2**M){6'd50}}}                                                      // N = 16
) (
  input  logic [5:0]   n,               // 16..32 (the register block refuses any other)
  input  logic [M-1:0] band,            // placed band
  input  logic [4:0]   icpr_scale,      // nominal Icp*R over the measured, in 1/16: 16 = unity
  output logic [5:0]   code             // 16..63
);
  localparam int IW = $clog2(17 * (2**M));

  // TABLE
  logic [4:0]    row;
  logic [IW-1:0] index;
  logic [5:0]    entry;
  assign row   = (n < 6'd16) ? 5'd0 : (n > 6'd32) ? 5'd16 : 5'(n - 6'd16);
  assign index = IW'(row) * IW'(2**M) + IW'(band);
  assign entry = TABLE[6 * index +: 6];

  // SPREAD OF ICP*R
  // A hook for the measurement that design review S5 asks for (a scaled pump current through a
  // matching res_high_po against a fraction of the supply): the table's code is multiplied by
  // icpr_scale / 16, rounded and clamped to the codes in use.
  logic [6:0] rounded;
  assign rounded = 7'((11'(entry) * 11'(icpr_scale) + 11'd8) >> 4);
  assign code    = (rounded < 7'd16) ? 6'd16 : (rounded > 7'd63) ? 6'd63 : 6'(rounded);
endmodule
