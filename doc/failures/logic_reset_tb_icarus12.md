# Logic: the reset bench aborted under the older Icarus on this machine

**Seen.** `python3 bench/reset.py` passed with the Icarus first on PATH (/usr/local/bin, version 13);
run with /usr/bin first (version 12.0), vvp aborted:
`vvp: vthread.cc:3779: bool of_JOIN_DETACH(...): Assertion ... failed.` The script exited 1, as it must
for a crashed simulation.

**Cause.** The bench's sampling task forked a process on dclk, joined with `join_any` and killed it with
`disable`; the time-out used `fork ... join_any` too. Icarus 12 aborts on that pattern.

**Fix.** No fork in the bench: a flag enables an `always @(posedge dclk)` sampler, and the time-out is
its own initial block that calls `$fatal` after 2000 reference cycles. The bench now gives the same
figures under both versions. The RTL itself compiles under both; ngspice's d_cosim loads its own vvp
library (/usr/local/lib/ngspice), which a closed-loop bench should keep in mind.
