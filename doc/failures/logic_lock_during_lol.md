# Logic: lock stayed high after loss of lock

**Seen.** In the first top-level cut, integ raised `lol` when fine1 would have stepped past an end in
TRACK and held every code; lockdet kept counting. With the codes held, fine1 no longer stepped, and
while the feedback still gave one edge a cycle every cycle stayed quiet, so `lock` could stay high next
to `lol`. The architecture ("Sequencer, modes and faults") says lock is low on lol. Found when
the top-level unit bench (tests/rtl/tb_top.sv) gained its lol case, before it ran.

**Cause.** lockdet was told only whether the mode was TRACK, not whether the integral path had given up.

**Fix.** ridpll_ctrl counts lock only in TRACK without lol (`trk = mode is TRACK and not lol`), so lol
drops lock at the next reference edge and keeps it low. Check: tb_top "TRACK, fine1 at 0, late: lol
high, lock low, codes held" and "lol stays (sticky until reset) and lock stays low" (`bash
tests/rtl/run.sh`).
