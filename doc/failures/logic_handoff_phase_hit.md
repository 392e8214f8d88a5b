# Logic: a fine-1 hand-off hit the phase by 90..140 ps

**Seen.** The logic bench's R8 drift case at tt, N = 32 (the ring drifting two fine-1 steps slower at
2^-8 fine-2 LSB a cycle and back): largest |fb - ref| 88 ps on commit e08435a, and 137 ps with the
first surge of the integral step, against 100 ps. Every peak fell on the cycle of a hand-off, when the
error jumped by about 130 ps in one reference period.

**Cause.** fine1 moved on the refclk edge that took the hand-off, while fine2 follows the accumulator
through the crossing to sdm 3..4 dclk cycles later (15..20 ns at 800 MHz). For that time the ring ran
a whole fine-1 step, 5 LSBs or 3.7 MHz, off: 3.7 MHz / 800 MHz x 20 ns is about 90 ps.

**Fix.** In TRACK fine1 now takes its code on the falling edge, 20 ns after the rising edge, which
lines it up with fine2 at 800 MHz and halves the lead at 400 MHz (`rtl/integ.sv`). The same case gives
69 ps with lock held. Outside TRACK fine1 keeps the rising edge: with the falling edge everywhere
ACQUIRE steered half a cycle late, and the unit bench's ring 14 % slow ended in cal_fail instead of
moving a band and locking. The select between the two registers changes on a
falling edge, where both hold the same code.
