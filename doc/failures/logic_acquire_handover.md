# Logic: ACQUIRE handed over at a turn of its limit cycle, several fine-1 steps off

**Seen.** The loop of the block models from reset (model/tb_start.sv, the ring model at its defaults,
the pump model with its clamp at vrep ± 100 mV), N = 32: the band search placed band 2 and ACQUIRE set
fine-1 21 from the count, one step from the right code 20. Steering one step a cycle, fine-1 then swung
between 15 and 26 with the phase error at ±3 ns, and the fourth reversal of `late` handed over to
TRACK at fine-1 25, about 19 MHz fast. In TRACK vp sat at its clamp, the phase slipped a whole reference
period every 2.3 µs, and lock had not risen 28 µs after the release. The unit bench's behavioural ring
never showed it: its proportional path removed half the error a cycle, up to 320 ps, and damped the swing.

**Cause.** Fine-1 steered by the sign of the phase error alone is an integrator behind an integrator.
Only the proportional path damps it, and the pump's clamp bounds that to about 100 ps a cycle at 800 MHz,
against 190 ps a cycle for each fine-1 step of frequency error. The steering runs a limit cycle about
the right code, and every reversal of `late` comes at one of its turns, so the code at the fourth
reversal is an extreme of the swing, not its centre.

**Fix.** rtl/acquire.sv keeps fine-1 at the last two counted reversals and hands over at the centre
of the last three turns, weighted 1, 2, 1 (the code at the handing reversal is the third). The weights
also cancel a swing that grows or shrinks steadily. The load is on the same edge as the mode's change
to TRACK, with the accumulator at 3.0. The new case of tests/rtl/tb_sequence.sv ("ACQUIRE with a clamped
pump": the ring's correction a quarter of the error within ±3 ps of period, T0 800, 804 and 808 ps,
N = 32) entered TRACK at fine-1 28, 25 and 26 against the ideal 22, 22 and 21 before the fix, and at
the ideal code after it. The same model run now enters TRACK at fine-1 20 and locks 15.5 µs after
the release. The sequence bench's other lock times fell from 14.2..17.3 µs to 12.8..15.7 µs.
