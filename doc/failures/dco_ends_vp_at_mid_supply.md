# Crossing DCO bench: its points sat at vp = vdd/2 after vrep moved to 7/18 of vdd

**Seen.** `bench/dco_ends.py`, the DCO bench of `bench/crossings.toml`, set vp to vdd/2 for every
point, its spans and K_vp. Since the LVT proportional load the pump holds vp at vrep, 7/18 of vdd, so
the crossing table's range, spans and K_vp were read 0.19 V away from where the loop runs (run on
commit 034be86: K_vp at 800 MHz 40.8 MHz/V at ss -40 C at vdd/2).

**Cause.** The bench's vp was written when vrep was vdd/2, and the move of vrep did not reach it.

**Fix.** vp is 7/18 of vdd, the pump's tap (commit 5689576), where the crossing table's DCO rows were
run again (K_vp at 800 MHz 59.3 MHz/V at ss -40 C, precise span 1.495 coarse steps). Since commit
801e412 the bench reads vrep from the bias and pump's own operating point (`ring_fit.vrep_at`), so a
later move of vrep reaches it.
