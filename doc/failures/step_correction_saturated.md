# Step bench: no integral correction by difference while both runs decide late

**Seen.** `signoff sim signoff/ridpll.toml step --corner tt` on commit ec375cf and at ss on c478246 (schematic):
correction_sign 0. The pump's share was right (mean vp - vrep after the step 6.92 mV stepped against
-1.26 mV unstepped at tt, 9.20 against 4.18 mV at ss), and the stepped run's accumulator moved toward a
faster ring, but by exactly as much as the unstepped run's (-0.0088 fine-2 LSB over nine edges at tt).

**Cause.** The integral path's detector is bang-bang. The unstepped run starts with fb late (start
error 41.5 ps at tt, 58.7 ps at ss) and the ring slows for a few cycles after its start, so fb stays
17..45 ps late over the whole run and the detector says late at every edge in both runs. The late step
cannot add a decision the unstepped run did not already make, so the difference of the accumulators is
zero by construction, and a rule asking the step to move the accumulator further than the unstepped
run read a working loop as a wrong one.

**Fix.** correction_sign (bench/cycles.py) asks of the integral path that the stepped run's
accumulator moves toward a faster ring, and at least as far as the unstepped run's; the pump's share
is still the rise of the mean vp - vrep against the unstepped run. A dead integral path (no move), a
move toward a slower ring, or a move smaller than the unstepped run's gives 0
(tests/measure/test_cycles.py). A start that dithers about fb = ref before the step would let the
difference show the integral path's own response; it needs a start accurate to a few picoseconds,
which the ring's drift after its start prevents today (doc/attempts/model_agreement-3.md).
