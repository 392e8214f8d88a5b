`timescale 1ns/1ps
// The IP's DCO split and the integral path's constants, read by the RTL, the benches and the model.
package ridpll_pkg;
  // A top built at another split leaves some of these unused.
  /* verilator lint_off UNUSEDPARAM */
  localparam int M        = 5;    // coarse bits
  localparam int F1       = 63;   // fine-1 loads
  localparam int F2       = 7;    // fine-2 loads
  // Seven fine-2 loads span 1.38 fine-1 steps at tt, so one fine-1 step is 5.07 fine-2 LSBs.
  localparam int F1_IN_F2 = 5;    // hand-off shift, whole fine-2 LSBs
  // The loop's own bang-bang limit cycle runs 12..14 equal decisions at the larger steps (loop
  // model, N = 16..32): a shorter RUN doubles inside it and holds the step there.
  localparam int RUN      = 16;   // equal decisions that double the integral step
  /* verilator lint_on UNUSEDPARAM */
endpackage
