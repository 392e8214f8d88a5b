# Planted circuit fault: the detector slips were not caught cleanly by the det bench

**Seen.** A planted slip in cells/bbpd.sp was to fail the row static_phase_error (det bench). Run with
`signoff sim signoff/ridpll.toml det --corner C --samples 0` on a patched copy:
- late taken from the latch's q instead of qb (inverted sense): the bench's resolution-time measures
  (t_rise, t_fall) find nothing and the run ends as a crash, which a fault check does not count as a
  catch;
- the fb path's first nfet at L = 1.5 um instead of 0.15: offset 112 ps (tt), 130 ps (ff), a crash at ss;
- the fb path's first nfet at the pfet's width (0.42 um): 38.7 ps (tt); one regenerative nfet ten
  times wide: 0.46 ps (tt).

**Cause.** The detector compares fb against ref through matched buffers and a balanced sense amplifier,
so one sizing slip moves its offset little; a slip that inverts it breaks the bench's own timing
measures before it can print the offset.

**Fix (open).** The det bench should print offset_ps even when its resolution-time measures find
nothing (those measures in the bench's may_fail, their figures printed only when found), and then the
inverted-output slip is a clean catch; or the circuit fault goes on another row. Until then
fault-circuit stands on signoff/pending.
