# Ten-cycle runs: the pre-roll wrote a register that had become a multiplexer

**Seen.** In the clean-clone CI of commit d9ab359 every `cycles` and `step` run failed before its
pre-roll: Icarus refused bench/loop_top.sv ("Variable 'fine1_q' cannot be driven by a continuous
assignment") when it compiled the logic with the pre-roll's segments.

**Cause.** The pre-roll sets fine-1 for each segment by writing integ's fine-1 register directly. The
integral path now applies fine-1 on the falling edge in TRACK, from a rising-edge and a falling-edge
register (rise_q, fall_q, both from the applied count out1_q), and fine1_q became the multiplexer
between them. The ten-cycle runs had been made on the earlier integ, and the settling run, which
presets only the count f1_q, compiled and ran.

**Fix.** Each segment now sets f1_q, out1_q, rise_q and fall_q (bench/loop_top.sv), as the loop model's
bench does (model/tb_loop.sv). Both compiles of loop_top (with and without LOCKED and SEGMENTS) pass in
Icarus.
