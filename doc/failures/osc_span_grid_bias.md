# osc: points at period/50 read the ring slow

**Seen.** At ff the K_vp points at band 12 (fine-1 31, fine-2 3, period/200) ran at 432.7 MHz, faster
than the same band's fine-0 span point at period/50 (427.9 MHz), although every fine load slows the
ring. The same codes again at period/200 (commit e53dec6's bench/dco_meas.py, header and cells of the
clean-clone CI of 10aa1de, schematic):

| code (coarse, fine-1, fine-2) | period/50 | period/200 | period/50 reads |
|---|---|---|---|
| 12, 0, 0 | 427.9 MHz | 463.6 MHz | 7.7 % slow |
| 12, 63, 7 | 383.5 MHz | 404.3 MHz | 5.1 % slow |
| 13, 0, 0 | 408.7 MHz | 438.0 MHz | 6.7 % slow |
| 4, 0, 0 | 857.8 MHz | 874.2 MHz | 1.9 % slow |
| 4, 63, 7 | 674.4 MHz | 687.0 MHz | 1.8 % slow |
| 5, 0, 0 | 770.5 MHz | 787.6 MHz | 2.2 % slow |

**Cause.** The time step, not only the crossing's interpolation: a step of period/50 is about 50 ps
near 400 MHz, longer than a tap's edge, and with the truncation tolerance at 7 ngspice keeps it across
the edges, so the simulated ring itself runs slow, more so in the slow bands, where more taps switch in
a period.

**Effect on the rows.** fine_span is a ratio of period differences within a band and to the next band,
all at period/50. At period/200 the two bands checked give 2.51 (band 12) and 2.48 (band 4) coarse steps
against 2.47 and 2.40 at period/50, so the row's figure errs low, on the safe side. range_bottom reads
low by about 5 %, the unsafe side, with the row at 400 MHz against 193.5 MHz measured at ff.

**Fix.** Not made yet: every span point at period/200 costs about four times the steps, about an hour
of CPU a corner more in CI (review-L3 on signoff/pending).
