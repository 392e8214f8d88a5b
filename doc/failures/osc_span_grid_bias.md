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

**Seen again.** With the IP's load on osc, the old bench at dba9e1a (`signoff sim signoff/ridpll.toml osc
--corner tt`, schematic) printed fine_span 1.960 coarse steps, from band 9, whose next band's fast end
ran at its own period/50 with a step 9 % longer than band 9's. The same bands measured again in one
staircase (a scratch driver on bench/dco_meas.py's Resident, working tree before 77890e2, tt, two
measured periods a level):

| bands 8 and 9, coarse steps | band 8 | band 9 |
|---|---|---|
| each level at its own period/50, 20 periods (dba9e1a) | 2.328 | 1.960 |
| one step for every level, 22 ps (period/50 of the fastest span level) | 2.484 | 2.495 |
| one step, 22 ps, 20 periods | 2.500 | 2.486 |
| one step, 11 ps | 2.530 | 2.521 |
| one step, 5.5 ps (reference) | 2.537 | 2.535 |

**Fix.** Every span level runs at one time step, period/50 of the fastest span level (bench/osc.py,
SPAN), and fine_span reads about 2 % low against the 5.5 ps reference, the safe side of the row. The
range bottom is still read at period/100 of its own period, which reads the ring slow (see the DCO
datasheet, 'Measurement cost').
