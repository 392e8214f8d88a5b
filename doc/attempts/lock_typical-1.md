# lock_typical, attempt 1

Run: `signoff sim signoff/ridpll.toml loop --corner tt` (schematic, every analog block as transistors,
rtl/ in d_cosim through bench/loop_top.sv), run to t5 + 38 reference cycles; CI's run of the same bench
ends at t5 + 35.5 cycles.

Set-up: codes from the ring alone (coarse 1, fine-1 49, fine-2 1 at 799.3 MHz), corrected by a first
pump-off run in the loop (793.9 MHz there) to fine-1 47, fine-2 2.948; pump code 29 (model: f_c
1.127 MHz, bandwidth 1.448 MHz, phase margin 77.1 deg); two reference edges on the feedback's, then a
400 ps step.

Result: lock_out 1 (lock 1.24 us after the pump closed the loop), f 800.0 MHz, lock_error_ps 561
(limit 300), spur -21.8 dBc, power 3.95 mW, wander 25 ps rms (noiseless run), wall time 5825 s.

Cause and fix: doc/failures/loop_standing_error.md (the preset leaves the ring 3.5 fine-2 steps
slow at vp = vrep; the proportional path holds it as a standing error).
