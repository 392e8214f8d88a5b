# ci-time, attempt 3: the loop deck's options and step on the loaded ring, and the cost floor

Runs: the first 200 ns of the unstepped main deck of the step bench at tt in the clean-clone CI of
commit 53558e3 (band 1, fine-1 42, fine-2 position 4.48, every analog block on transistors, the logic
in d_cosim), schematic, six ngspice runs side by side on an idle 8-core machine, one option changed in each; and
the `Total analysis time` of every ten-cycle run in the logs of that CI.

Change tried: the options that the unloaded ring's runs had ruled out (doc/failures/cycles_run_cost.md)
again on the IP's load. Ring period and the scatter of its edges about a line from 120 to 195 ns, and
fb's edges:

| deck | time points | Newton iterations | analysis CPU s | ring period | edges about a line | fb edges (ns) |
|---|---|---|---|---|---|---|
| as in the bench (trap, bypass, KLU, xtrtol 7) | 8,592 | 44,616 | 401 | 1250.29 ps | 1.35 ps rms | 101.643, 141.652, 181.663 |
| no device bypass | 8,587 | 44,563 | 454 | 1248.50 ps | 2.13 ps rms | 101.844, 141.815, 181.763 |
| reltol 2e-3 | 8,375 | 42,476 | 372 | 1250.74 ps | 1.57 ps rms | 101.643, 141.663, 181.688 |
| gear | 10,173 | 55,429 | 458 | 1254.11 ps | 6.95 ps rms | 101.959, 142.144, 182.271 |
| abstol 1e-10, vntol 1e-5, chgtol 1e-13 | 8,268 | 41,224 | 351 | 1243.22 ps | 31.60 ps rms | 116.916, 156.831, 196.555 |
| xtrtol 10 | 8,435 | 43,171 | 382 | 1250.10 ps | 1.29 ps rms | 101.619, 141.618, 181.622 |

Result: no option pays. reltol 2e-3 and xtrtol 10 save 7 % and 5 % but move fb's third edge by 25 and
41 ps in two reference periods, the size of the start errors the runs measure (41 to 91 ps); the looser
absolute tolerances put fb's first edge 15 ns later, run the ring 0.6 % fast and scatter its edges by
32 ps; gear takes more points. Each point takes about 5.2 Newton
iterations in every deck, and device evaluation is about three quarters of the time, so the cost follows
the time points, which the step cap of period/50 sets (doc/failures/cycles_time_step.md: period/40 and
period/25 spoil the edges).

The floor. In the CI of 53558e3 the ten-cycle benches' main runs took 1,492 + 1,529 + 1,523 s at tt,
1,405 + 1,423 + 1,406 s at ss and 1,988 + 1,769 + 1,764 s at ff of transient analysis, 238.3
CPU-minutes, and their two pre-rolls a corner 55.9 more: 294 CPU-minutes for cycles and step alone,
over the 240 asked for every bench, before any code search or K_vp point. The same runs set CI's time:
in that CI step at ff took 51.9 wall-minutes, one part after the other: its code search 6, its two K_vp
points 3.5, its pre-roll 12.5 and its two main runs at once 30, on a machine shared with other benches.
A bench cannot spread one ngspice run over cores, so CI lasts at least such a chain.

So under the locked rows' bench names (three main runs and two pre-rolls a corner) and at the step the
edges need, neither 240 CPU-minutes nor 45 minutes can be met by the benches' planning alone. One loop
bench a corner for the cycles and step rows (review-N5-one-loop-bench) would save one main run and one
pre-roll a corner, about 109 CPU-minutes of transient over the three corners, and still leave about 185
beside the osc bench's 141. The rest needs a ring that costs less a period to simulate, that is fewer kit
transistors in the ring and its loads, a change of the circuit that every DCO row would have to meet again.
