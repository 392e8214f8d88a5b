# Ten-cycle runs: a step of period/25 is too coarse for the loop deck

**Seen.** To cut the cost of the ten-cycle runs we ran the same pre-roll (bench/cycles.py, tt,
schematic, band 1, fine-1 43) at time steps of period/50 and period/25:

| step | time points | analysis time | ring at fine-1 43, fine-2 1.5 | rms of ring edges about a line |
|---|---|---|---|---|
| period/50 | 14,294 | 633 s | 797.37 MHz | 0.6..1.8 ps |
| period/25 | 9,757 | 504 s | 786.51 MHz | 5.5..8.7 ps |

At period/25 the fine-2 step read 1.36 ps against 0.89 ps, and the start search moved fine-1 six loads
on an extrapolation.

**Cause.** Most of the loop deck's time points are not set by the step cap: the PFD, the logic's events
and the ring's own edges cut the step anyway. Halving the cap removed a third of the points, and each
point took more Newton iterations (5.2 against 4.6). The ring itself ran 1.4 % slower, and each crossing
moved by several picoseconds, which is the size of the fine-2 step.

**Fix.** The pre-roll and the main run stay at period/50, where the ring's edges lie within 2 ps of a
line and the spur's floor, from the crossings' scatter, is far below the -35 dBc limit. The saving a
coarser step could give (about a fifth) does not pay for the figures it would spoil.

**Seen again.** The main run of the cycles bench on b14dc83 (tt, schematic) took 80 % of its steps at
exactly period/50, in every phase of the run, so the cap does set most of the points; the ring's own
edges add four or five points a period and the logic's breakpoints about 1 %. A 150 ns piece of the
main deck at period/40 (tt, fine-1 42) took 15 % fewer points and 11 % fewer Newton iterations, but
the ring's edges lay 5.2 ps rms about a line against 1.9 ps, the period read 0.2 % longer and fb's
second edge came 353 ps later. period/50 stays (Ten-cycle runs: the loop deck's cost is its time
points, not its options).
