# Closed-loop bench: the ring ran 1 % slower in the loop than at the codes found for it

**Seen.** The loop bench found the codes for 800 MHz on the DCO alone (bench/dco_meas.py: osc loaded by
two kit buf_2 inputs), 799.3 MHz at coarse 1, fine-1 49, fine-2 1 (tt, schematic). In the closed-loop
deck, with the pump off, the same codes ran at 787.9..789.8 MHz: 12 fine-2 steps slow, which the
proportional path would hold as a standing error of about 1.6 ns and the tracking step (2^-10 of a
fine-2 step a cycle) could not remove in the run.

**Cause.** In the loop the ring drives the prescaler's clock buffer and the output buffer's widened
first inverter (about 6 fF) with clk_out toggling into its load, not two buf_2 inputs; and for its first
30 ns the sigma-delta holds fine-2 at its reset value until dclk has run. The ring's frequency also
settles over its first 20..30 cycles after start.

**Fix.** The first (pump-off) run of the loop bench now measures the ring's frequency in the loop, from
30 ns after its start, and sets fine-2's position, integer and fraction (the sigma-delta dithers the
fraction), from the fine-2 step measured in the code search; fine-1 takes whole steps if fine-2 would
leave 1..5. The feedback edge that the first run found is moved by the new frequency from the ring's
start, and the reference's edges are placed on it.
