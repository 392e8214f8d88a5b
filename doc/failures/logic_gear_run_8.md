# Logic: a gear that doubled after 8 equal decisions stayed at its top step

**Seen.** Loop model at N = 32 (the ring model at the oscillator bench's tt steps), TRACK entered with
the ring 2.7 MHz slow, the integral step doubling after RUN = 8 equal decisions of `late`:
`python3 model/run_loop.py --df-mhz 2.7 --cycles 250 --run 8`. The error fell below 100 ps after
2.16 µs, but then held a limit cycle of ±20 ps (final_err_ps = 18, rms 13.4 ps) with the gear at 5..6
(2^-5..2^-4 LSB) to the end, and lock never rose. On frequency the run was the same: 18 ps, no lock.
With a detector noise of 2 ps rms nothing changed; with 6 ps the gear came down.

**Cause.** The period of a bang-bang loop's limit cycle is set by the loop's linear part (the
proportional path's correction of about a quarter of the error a cycle and the integral path's
1.44-cycle latency), not by the size of the step. At every step the decisions ran in runs of 11..14
equal ones (N = 16..32, no noise). With RUN = 8 each run doubled the step once and the reversal that
ended it halved it once, so the gear stayed wherever it was: at the top, where TRACK starts.

**Fix.** RUN = 16, the top of the range allowed (rtl/ridpll_pkg.sv), above the longest run of the
loop's own limit cycle. The same run now settles below 100 ps at 2.32 µs, ends at 1 ps and locks at
6.56 µs. At N = 16, 24 and 32, with the ring ±3.6 LSB off (±2.7 MHz at N = 32) and ±400 ps at the
start and a detector noise of 0 or 6 ps rms, every run settled below 100 ps within 2.4 µs and locked
within 8.2 µs (400 cycles each). RUN = 12 settled too at N = 32 but leaves no margin over the 14-cycle runs at N = 16.
The gear reopens more slowly as a result: from the tracking step back to the top in 96 cycles (3.8 µs).
