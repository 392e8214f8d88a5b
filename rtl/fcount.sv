`timescale 1ns/1ps
// Frequency counter of ridpll: dclk edges while a gate from the reference domain is open.
module fcount #(
  parameter int CW = 10                 // count width: a window must see fewer than 2^CW edges
) (
  input  logic          dclk,
  input  logic          rst_n,          // dclk-domain reset (asynchronous assert, synchronised release)
  input  logic          gate,           // reference-domain flop: count while high
  output logic [CW-1:0] count           // modulo 2^CW, never cleared
);
  // dclk reaches about 420 MHz in the top band at ff, so only the gate synchroniser and a two-flop
  // Johnson prescaler run at dclk, each flop behind one gate. The upper bits count at dclk / 4,
  // clocked by the prescaler's second flop.

  // GATE, REFERENCE TO DCLK
  // A level from one refclk flop, taken through two flops. Opening and closing pass the same two
  // flops, so the window is the gate's length to within one dclk period.
  logic g1_q, g2_q;
  always_ff @(posedge dclk or negedge rst_n) begin
    if (!rst_n) begin
      g1_q <= 1'b0;
      g2_q <= 1'b0;
    end else begin
      g1_q <= gate;
      g2_q <= g1_q;
    end
  end

  // PRESCALER: 00 -> 01 -> 11 -> 10, held while the gate is closed
  logic [1:0] j_q;
  always_ff @(posedge dclk or negedge rst_n) begin
    if (!rst_n)    j_q <= 2'b00;
    else if (g2_q) j_q <= {j_q[0], ~j_q[1]};
  end

  // UPPER BITS, one count each time j_q enters 11
  logic [CW-3:0] hi_q;
  always_ff @(posedge j_q[1] or negedge rst_n) begin
    if (!rst_n) hi_q <= '0;
    else        hi_q <= hi_q + 1'b1;
  end

  // DCLK TO REFERENCE
  // Quasi-static: the reference domain reads count only while the gate has been closed for two
  // refclk cycles (the band search's rule), when no bit moves. Only differences of two readings are
  // used, so the prescaler's phase at reset (count 2) does not matter.
  assign count = {hi_q, ~j_q[1], j_q[1] ^ j_q[0]};
endmodule
