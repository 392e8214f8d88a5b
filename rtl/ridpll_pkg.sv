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
  localparam int RUN      = 16;   // equal decisions that reopen the integral step
  // The reopened step doubles on every further equal decision of the run (a surge) up to 2 fine-2
  // LSBs a cycle, which catches a 25 mV supply step before the phase slips. It takes SPAN more steps
  // at the top, so a surge walks about 20 LSBs (15 MHz at tt) at most and a held decision can't
  // walk the ring out of reach.
  localparam int REOPEN   = 3;    // a run reopens the step to at least KI_START / 2^REOPEN
  localparam int SURGE    = 4;    // gear positions above KI_START
  localparam int SPAN     = 8;    // steps a surge takes at its top
  localparam int KP       = 8;    // proportional term on the sign of late, in steps
  /* verilator lint_on UNUSEDPARAM */
endpackage
