# Logic: a 20 mV supply step after lock slipped cycles

**Seen.** Logic bench cases on commit e08435a (model, Icarus, block models at each corner's row of
`model/corner_fits.csv`, pushing 608 MHz/V): a step of +-25 mV on the ring's supply 100 cycles after
lock at N = 32 ran the phase to the edge of the reference period and slipped at tt, ss and ff, with
lock low and lol low to the end of the run. +20 mV did the same at every corner, and at ff +-10 mV
already slipped. At tt the error grew by about 630 ps a cycle and reached 10.8 ns after 16 cycles,
before the gear had moved at all.

**Cause.** 25 mV moves the ring 15 MHz, 20 fine-2 LSBs at tt. The clamped proportional path holds
about 3 MHz at tt and under 2 MHz at ff. The integral path reopened its step by one gear position
every 16 equal decisions and stopped at 2^-3 LSB a cycle, so it needed 112 cycles to reach that top
and about 2 MHz a microsecond after that, while the phase slips in about 30 cycles.

**Fix.** The run that reaches 16 equal decisions now surges (`rtl/integ.sv`). The step reopens at
once to 2^-6 LSB at least, doubles on every further equal decision up to 2 LSBs a cycle and takes 8
steps there. The applied codes carry a proportional term of 8 steps toward the last decision, which
damps the overshoot. Both signs of 25 mV now ride at every corner's row with a peak of 8.6..16.2 ns,
back within 100 ps 2.0..4.2 us after the step (`python3 bench/logic.py`, model).

The first versions of the surge failed in other cases, each kept here.

- With no bound at the top, `late` held for 64 cycles (the L2 case) walked fine-1 from 19 to 0 and
  raised lol. The bound of 8 more steps at the top keeps a held decision to about 20 LSBs plus the
  proportional term.
- With the proportional term inside the accumulator, a kick near fine-2's end handed off to fine-1,
  and the unit bench's drift at a fine-1 step of 6.86 LSBs ping-ponged. The term now only shapes the
  applied codes, and the integral's hand-off rule is the one it had.
- A proportional kick past fine-1's end raised lol with fine-1 one code short of it. The kick is
  clipped at the end, and lol still rises only when the integral would step past it.
