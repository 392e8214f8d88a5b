# model_agreement, attempt 2

Run: `signoff sim signoff/ridpll.toml cycles step --corner tt,ss,ff -j 6` on the working tree after
commit 1194365 with the changes below (schematic); ff was stopped before its end when the next change
was made, so it has no figure.

Change tried: the pump's en steers its running sources instead of switching them (no kick on
enable, cells/cp.sp), the pump enabled one edge before TRACK (PUMP_LEAD = 1), and the fine-2 loads
at W = 0.6 (tried and not kept, doc/failures/fine2_span_odd_load.md).

Result: model_error_pct 8.6 % (tt) and 21.6 % (ss); start error 42 and 79 ps; spur -56.6 and
-54.7 dBc; correction_sign 1 and 1.

Cause of what remained: vp sat 10..13 mV below vrep when the pump came on (it follows vrep's start
through R and Cr only), so the ring ran up to 1 MHz slow at ss as the loop closed, and the step came
on that drift.
