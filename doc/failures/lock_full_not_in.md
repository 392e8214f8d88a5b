# Whole transistor loop: not within 300 ps after 35.5 cycles of TRACK

**Seen.** `make lock-full` at tt on commit 4494d7b (schematic, every analog block on transistors,
N = 32) ended 1.57 µs in with the largest |fb − ref| over the last 10 cycles at 442 ps, lock low and
a noiseless wander of 180.7 ps. On commit e08435a, before the gear that reopens at once and fb of
half a period, the same run ended at 194 ps with a wander of 11.0 ps.

**Cause.** Not traced yet. The ring ran 785.9 MHz in the run's BAND pre-roll at the codes that the
ring fit put at 800 MHz, so TRACK starts about 14 MHz slow; the gear's steps in this run were not
read. The settling runs, with the ring as a fitted phase model, lock at
every corner (lock_error 6.3..6.8 ps in the CI of d9ab359), so the difference lies between the
transistor ring and its fit, or in the gear's size against the transistor ring's steps.

**Fix.** Open. Next: run the whole loop longer than 35.5 cycles after TRACK and print the gear's
step a cycle, and place the pre-roll's codes from the ring measured in the same deck, as the
ten-cycle runs do (bench/cycles.py).
