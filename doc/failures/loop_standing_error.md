# Closed loop on transistors: lock holds, but with a standing 550 ps phase error

**Seen.** `signoff sim signoff/ridpll.toml loop --corner tt` (schematic, every analog block as
transistors, the logic in d_cosim; wall time 97 minutes, 1.67 us simulated): the loop holds 800.0 MHz
and lock rises 1.24 us after the pump closes the loop, but fb lags ref by 520..577 ps at every edge
after the 400 ps step, instead of settling towards zero: lock_error_ps = 561 (limit 300),
spur_dbc = -21.8 (limit -35), model_error_pct = 182 (the model settles to zero). vp sits 43 mV above
vrep on average, with a 190 mV pulse every cycle.

**Cause.** The preset codes leave the ring about 2.7 MHz (3.5 fine-2 steps) slow at vp = vrep, and the
proportional path alone holds that offset: 43 mV x 62 MHz/V. The first run measured the ring in the
loop at 793.9 MHz and moved the codes by the fine-2 step and the *average* fine-1 step of the whole
fine-1 range (two fine-1 steps down, fine-2 to 2.95); the fine-1 loads alternate between two nodes of
the ring and their local step near code 48 differs from the average, so the move fell about 0.7 of a
fine-1 step short. The tracking step (2^-10 of a fine-2 step a cycle, after the gear) removes 0.03
fine-2 steps in the 35 cycles of the run.

**Fix (not yet run).** Measure the fine-1 step where the code lands (two points around it in the code
search) and, once the codes have moved, take a second first-run to check the frequency in the loop
before the phase step; or preset the gear one or two steps above the tracking step so that the
integral path removes the rest within the run. Either needs a new transistor run (about 80 minutes
at tt), which was not run then; the settling run later met lock_typical with the gear repaired.
