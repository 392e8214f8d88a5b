# Logic: lock rose during the pull-in

**Seen.** Loop model, N = 32, TRACK entered with the ring 2 fine-2 LSB slow and the tracking step
K_i = 2^-10 LSB (FB = 12, KI = 4), no gear: `python3 model/run_loop.py --fb 12 --ki 4 --df-lsb 2
--cycles 400` gives lock_time_ns = 1320.8 while the phase error grows to 2.5 ns and is still 1795 ps
after 400 cycles (final_err_ps = 1795, lock_end = 1).

**Cause.** lockdet counts fb edges (one a reference cycle, no fine-1 step): a frequency lock. While
the integral path pulls in a frequency error with a small step, every cycle is quiet although the
phase is far off, so 32 quiet cycles came long before the loop had settled. The small step alone
needs 2048 cycles per LSB of error.

**Fix.** The gear in integ (second review, case 4): TRACK starts at KI_START = 2^-4 LSB, which halves
at each reversal of `late` down to KI; lockdet counts quiet cycles only once the step is KI
(`ki_settled`). The same run now peaks at 641 ps, settles within 30 ps after 67 cycles and locks at
5.8 µs. Benches: `tests/rtl/tb_lockdet.sv` (no count in TRACK before `ki_settled`), `tests/rtl/tb_top.sv`
(lock 32 cycles after the step settles, not before).
