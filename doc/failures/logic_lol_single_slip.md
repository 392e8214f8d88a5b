# Logic: lol on every cycle slip flagged one extra reference edge

**Seen.** With lockdet raising its lost-lock output on every cycle slip in TRACK (a reference period
with no fb edge or two), the logic bench's reference-lost case (R10) failed at tt, N = 32: the run with
one extra reference edge in lock ended with lol high and lock low, and in the run with the reference
stopped for 4 µs lock never came back after the clearing write. The cycle-slip case passed, with lol
14 and 15 cycles after the ring's 5 % step. The variant was commit 04de9cc's RTL with that one line of
rtl/lockdet.sv changed, run through the bench's case functions (`reference_lost`, `slip`).

**Cause.** An extra reference edge splits one reference period in two, and the shorter one holds no
fb edge. lockdet counts fb edges against reference periods, so this is the same pattern as fb losing
an edge, while the ring is still on frequency. After the reference stop, the clearing write resumes
TRACK at the held codes from whatever phase the free-running ring had reached. A slip in that
pull-in, 4.4 µs after the write, raised lol again, which held the loop.

**Fix.** A slip drops lock as before, but lol rises only on a second slip before lock has come back.
A ring that is really off frequency keeps slipping and meets that at its second slip (35..38 cycles
after a 5 % step on the logic bench). A single slip after which the loop stays unlocked is left to
the lost-lock bound.
