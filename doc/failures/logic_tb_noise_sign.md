# Logic: the hand-off drift test failed from a one-sided noise model

**Seen.** The first run of the integ/sdm drift test (a bang-bang frequency model whose target drifts
over several fine-1 steps) reported fine1 stepping down while the target rose, until fine1 reached 0
and lol rose; every later tracking check then failed on the sticky lol.

**Cause.** In the bench, not the logic: the detector noise was `($urandom % 2001) - 1000`. `$urandom`
is unsigned, so the subtraction wrapped to a huge positive number half of the time, and `late` was
forced high on about half of the cycles: a strong bias toward faster codes.

**Fix.** Signed noise from `$random(seed) % 1001` (uniform in -1000..1000, fixed seed). The drift checks
now bound the number of steps by what the accumulator's 7-LSB range allows, and a copy of integ that
re-centres fine2 at its middle on a hand-off (the R8 fault) fails them on the code jump.
