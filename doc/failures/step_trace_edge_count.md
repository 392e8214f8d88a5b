# Step run: no accumulator trace found around the step

**Seen.** `signoff sim bench/cycles.toml step` (commit ebd7edf, tt and ss) failed with "no accumulator
trace around the step". The ngspice log held eleven trace lines, stamped 184688000 ps for an edge at
184.688 ns.

**Cause.** loop_top printed `$realtime * 1000` with `%0t`, which formats a real as a time in the
module's units and prints it in the precision's, so every stamp was a thousand times the deck's time
and all the lines fell after the step.

**Fix.** Each trace line names its reference edge by count (`at reference edge N`), and
bench/cycles.py takes the edge's time from its own deck. The preset lines print `$realtime` in ns.
Checked on a short Icarus run of loop_top (the first TRACK line names edge 7).
