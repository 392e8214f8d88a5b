# Logic: slips counted before fb ran in a preset TRACK

**Seen.** `make rtl-test` with lol on a second cycle slip: 4 of the 37 model tests failed. The loop
model's settling cases ended 15 and 17 ns off with lol high, and the supply-step cases found lock had
never risen before the step. `python3 model/run_loop.py` gave `lol_end = 1` and no settling.

**Cause.** model/tb_loop.sv presets TRACK after reset and starts the ring about a cycle later. fb's
first edge reaches lockdet through its two-flop synchroniser two cycles after that, so the first two
cycles in TRACK saw no fb edge and counted as two slips. From ACQUIRE the divider has been running for
many cycles, so the sequence itself never meets this.

**Fix.** Slips count only once a cycle in TRACK has seen one fb edge; leaving TRACK or lol clears
that. The model tests pass again, and run_loop settles as before (below 100 ps from 199.7 ns, lock at
the end). tb_lockdet checks a TRACK whose first three cycles have no fb edge (no lol) against three
edges missing in lock (lol).
