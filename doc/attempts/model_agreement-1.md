# model_agreement, attempt 1

Run: `signoff sim signoff/ridpll.toml cycles step --corner tt,ss,ff -j 6` on commit 07c2653 (schematic,
every analog block as transistors, the logic in d_cosim), recorded from that run's figures and its
failure note.

Change tried: the ten-cycle runs find their start in their own deck (a pre-roll in BAND with clk_out
running, the reference placed ahead of fb by its buffer's measured delay) and enable the pump four
reference edges before TRACK (bench/cycles.py).

Result: model_error_pct 6.7 / 36.9 / 81.6 % at tt / ss / ff (limit 20); |fb - ref| over TRACK's
first three edges 174 / 448 / 79 ps.

Cause: enabling the pump kicked vrep by about half a volt for 80 ns, so the step came while the loop
still pulled in its start, which the model, started in lock, does not have
(doc/failures/cycles_start_not_in_lock.md, doc/failures/pump_enable_kick.md).
