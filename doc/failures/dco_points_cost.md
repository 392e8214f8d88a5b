# DCO points: the staircase is not three times cheaper

**Seen.** The ring fit's eleven precise points at tt, measured side by side on this machine with the
separate decks of e08435a and the staircase of 53d5b34, cost 853 and 794 CPU-seconds: 1.07 times
cheaper, where we aimed at three (DCO datasheet, 'Measurement cost').

**Cause.** The cost of a point is its time points, about 13 ms each at any step. Reading and expanding
the kit's models costs about 3 s an ngspice run with the sign-off start-up file, so fewer ngspice runs save
little. A separate deck spent 29.5 periods a point and a level spends about 24, but the first level of a
staircase and any level after loads fall idle or the supply steps must wait 100 ns for the ring's slow
drift (dco_points_start_drift.md), which the separate decks never waited for. The step stays at period/200: ngspice holds one maximum step for a
whole run, and a capacitor driven by a steep function of v(osc), meant to make the truncation-error
control take short steps only at osc's crossings, did not shorten them.

**Fix.** Not reached. The same staircase at period/100 costs 414 CPU-seconds (2.06 times cheaper) but
reads the ring 0.12 % slower, the fine-2 step 8 % smaller and the pushing 2 % lower, and breaks the rule
that every crossing is interpolated from points at period/200, so the benches keep period/200. What the
staircase does save is ngspice runs: the osc bench at a corner now runs its quick points in a few ngspice runs
and each precise point once, in its own folder.
