# Ten-cycle runs: the start one load fast after the DCO decks took the loop's loads

**Seen.** `signoff sim signoff/ridpll.toml step --corner tt` on commit db43e4e (schematic): the quick
points gave fine-1 40 (one load below their own count of 41), and the pre-roll read 810.36 MHz there,
805.0 MHz at 41 and 813.3 MHz at 39. 800 MHz lay beyond the measured counts, so the start was
extrapolated to fine-1 42 with the mean fine-1 step (6.33 ps), while the loads alternate between 4.4 and
8.3 ps. fb led ref by 241 ps at the pump's first edge and by 327, 372 and 409 ps at TRACK's first
three edges; the pump held vp 25..32 mV below vrep. With fb early at every edge of both runs, the
detector said early throughout, so the step moved the accumulator no differently from the unstepped
run and correction_sign was 0.

**Cause.** start_codes took one fine-1 load below the quick points' count because the ring ran slower
in the loop, with its heavier loads, than in the DCO deck. Since commit 2b1cb7d the DCO deck loads osc
as the IP does (the prescaler, the output buffer and the wire), so the quick points already see the
loop's loads and the extra load was taken twice.

**Fix.** start_codes returns the quick points' own count, so that the pre-roll's three counts bracket
800 MHz and the start is a measured count.
