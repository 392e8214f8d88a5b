# Bench buf: one run took over 10 minutes

**Seen.** `signoff sim signoff/ridpll.toml buf --corner tt --samples 0`, first deck: still running
after 10 minutes (stopped). The deck searched the code by bisection (5 coarse and 6 fine-1 trials,
each `alterparam` + `reset` + a short transient) before the duty run. A second version (band ends,
interpolation, one secant trial) took 2.5 minutes, and lost its fine-1 code: the value computed
after a run was cleared by `destroy all` with the run's plot.

**Cause.** `reset` reads the whole deck again, the kit's models included: about 40 s each on this
machine, more than a trial's transient (about 25 s for 8 ns of the DCO). Vectors made with `let`
after a run live in that run's plot.

**Fix.** Code pins are plain DC sources changed with `alter` (no reset: the models are read once;
a sample keeps its mismatch); each corner starts from the code a full search found there and the
duty run itself measures the frequency, with at most two corrections of fine-1 when it is more
than 2 % off. Values that must outlive a run go through shell variables (`set`). One run now takes
1.3..1.6 minutes here, most of it reading the models.
