# Logic: lock fell now and then in a settled loop

**Seen.** Loop model at N = 32 (`python3 model/run_loop.py --all-n`, the lock detector counting a
cycle only with a reversal of `late` within 8 cycles, and lock falling at the first cycle that was
not quiet): with the phase held within 5 ps, lock fell 1 to 4 times in 800 cycles and was up only
62..95 % of the time, depending on the detector noise; N = 32 at +400 ps ended with lock low.

**Cause.** When the accumulator sits near a whole fine-2 LSB, the sigma-delta's rare dither pulse
moves the phase by about 5 ps, and the decisions then run one way for 9..14 cycles, past the
8-cycle window. A fine-1 hand-off dropped lock as well, although a loop tracking a drift across
fine-1 steps must hold it.

**Fix.** Hysteresis in rtl/lockdet.sv. Lock still rises on 32 quiet cycles (one fb edge, no fine-1
step, a reversal within 8 cycles). Once up, it falls on a wrong fb count, on leaving TRACK or lol,
or when `late` has not reversed for 32 cycles (LOSS_WINDOW), and it holds across a hand-off. The
same `run_loop.py --all-n` now ends locked at every N and both signs (runs_not_settled = 0);
tests/rtl/tb_lockdet.sv holds lock over runs of 31 equal decisions and over a fine-1 step, and
drops it 32 cycles after the last reversal.
