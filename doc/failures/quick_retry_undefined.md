# Ten-cycle runs: a quick point that failed once crashed the bench

**Seen.** The CI of commit 5ce6506 printed `error` for cycles_count, cycles_correction,
reference_spur and power at every corner; `signoff sim signoff/ridpll.toml cycles --corner tt` on
4477692 stopped in the code search with `NameError: name 'near' is not defined` in bench/dco_meas.py.

**Cause.** Commit 84fb509 gave the resident measurement (dco_meas.Resident) a retry rule: a level that
gave no period runs again at the frequency it showed, unless that lies far from its first guess. The
same line went into the separate-deck path (`_measure`, used by the quick points of cycles and step),
where neither the first guesses nor the ratio exist. The osc, model and settle benches run resident ngspice processes,
and the measurement tests never failed a level in `_measure`, so nothing ran the line before CI.

**Fix.** `_measure` runs a failed level again at the frequency it showed, as it did before 84fb509:
its quick points' guesses can lie far off, and at ss the slowest band (coarse 31) showed about 112 MHz
against a guess of 160 MHz, so a ratio bound (tried first, with the resident runs' 1.33) kept the wrong
guess three times and failed the bench. tests/measure/test_staircase.py runs the retry path of
`_measure` with a stand-in staircase that fails once: a near and a far frequency are taken, and a
level that never gives a period fails.
