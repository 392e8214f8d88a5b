# Model: the closed-loop bench slipped 87 ps a cycle from an unreset dither

**Seen.** The first run of `model/tb_loop.sv` (real-number models around ridpll_ctrl, N = 32, preset
in TRACK at the codes for 800 MHz) never settled: fb came 87 ps earlier each reference cycle and vp sat
on its clamp. The ring model's period was 1243.3 ps, not 1250, and `fine2` read `xxxxxxx`.

**Cause.** In the bench. `rst_n` was declared with the initial value 0, so no falling edge ever
happened; the dclk-domain flops (reset synchroniser and sdm) are cleared only by that edge, and dclk
was stopped until the ring started, so they stayed unknown. The ring model counts only ones as loads:
three fine-2 loads short, 5.85 ps fast (0.47%). A second, smaller fault of the same kind: with sdm not
preset, the first cycle ran at sdm's reset value (fine2 = 3) instead of the preset accumulator, a
27 ps kick at N = 16 that showed as a 10% gap to the per-cycle Python model.

**Fix.** `rst_n` starts high and falls at 0.5 ns (a real edge). The bench presets sdm with the
accumulator (`u_sdm.int_q`, `frac_q`, `fine2_q`, `u_integ.xfer_q`) and releases the dclk-domain
synchroniser (`rdclk_q`). The Icarus loop and `loop_linear.step_response(..., nonlinear=True)` now
agree within 2.1% of a 400 ps step at N = 16 and 32 (K_i = 2^-10).
