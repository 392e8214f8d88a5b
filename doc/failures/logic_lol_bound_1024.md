# Logic: a lost-lock bound of 1024 cycles raised lol while the loop followed a drift

**Seen.** With lol on lock low for 1024 reference cycles (41 µs) after it had risen in TRACK, the logic
bench's drift past the fine range failed at tt, N = 32: lol rose at 59.1 µs with fine-1 at 56, where
the case expects it at fine-1's end (82.7 µs, fine-1 at 63). The supply steps (±10 mV) and the R8 drift
gave the same results as with 2048. The variant was commit 04de9cc's RTL with LOW_LIMIT = 1024 in
rtl/ridpll_ctrl.sv.

**Cause.** The ring drifts at 2^-4 fine-2 LSB a cycle. The integral path follows it with its gear
opened, `late` runs mostly one way, and lock stays low from the drift's start at 18.0 µs until fine-1
runs out 64.7 µs later, while the ring stays on frequency within a few hundred ps of phase.

**Fix.** LOW_LIMIT = 2048 cycles (81.92 µs), beyond the longest stretch of lock low in any case of the
logic bench where the loop is on frequency. lol then comes from fine-1's end in this case, as before.
