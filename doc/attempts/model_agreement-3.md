# model_agreement, attempt 3

Run: `signoff sim signoff/ridpll.toml cycles step --corner tt,ss,ff -j 6` on the cells and benches of
commit 7aba09e (schematic, run from its working tree before the commit); the clean-clone CI of
e0b2321 gave the same figures to the last digit. The same benches with the wider fine-2 loads (not
kept) are given after.

Change tried: besides attempt 2's quiet enable, a transmission gate holds vp at vrep while the pump
is off (cells/cp.sp), so the pump starts from vp = vrep; fine-2 back at W = 0.42.

Result: model_error_pct 27.6 / 15.9 / 47.5 % at tt / ss / ff (limit 20): met at ss only. The start
is in lock: |fb - ref| over TRACK's first three edges 14.8 / 23.4 / 15.6 ps, the step is corrected
with the right sign at every corner (cycles_correction 1 / 1 / 1), spur -64.2 / -63.3 / -48.7 dBc,
count error 0. With fine-2 at W = 0.6 the same benches gave 31.9 / 18.9 / 83.1 %.

Cause of what remains: after the start the ring drifts slow by a few hundredths of a percent over
the ten cycles, with no step (cycles: fb - ref from -19 to +28 ps at tt, from -17 to +100 ps at ff,
vp 13 mV above vrep at ff at the end, the loop holding the drift). The pre-roll measures the ring 30
to 200 ns after its start, and the ring keeps slowing after that (the slow start drift of
doc/failures/dco_points_start_drift.md). The model, started in lock, has no drift: at tt the
transistors hold 86 ps where the model has decayed to 31 ps, at ff 124 against the model's fall.
The drift is the bench's start, not the loop's response to the step; a start taken later in the
ring's run, or a model given the drift measured before the step, is the next thing to try.
