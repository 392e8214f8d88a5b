# ci-time, attempt 6: the order signoff starts the benches in, and where the chain waits

The clean-clone CI of 47295c1 took 7630 s on an 8-core machine, and the project's CI on record for
that commit did not end within its 7200 s, so the submission did not land. This attempt looks at
what set the end of that run rather than at its sum of CPU-minutes.

## The timeline of 47295c1's CI

Read off the run folders of that CI (each folder's first and last file), minutes from the start of
`signoff run signoff/ridpll.toml`:

| bench | tt | ss | ff |
|---|---|---|---|
| osc | 0.0 to 71.0 | 0.0 to 66.1 | 0.0 to 79.8 |
| det, 30 samples a corner | 0.0 to 0.8 | 0.7 to 1.5 | 1.5 to 2.3 |
| buf, 30 samples a corner | 2.3 to 6.6 | 6.4 to 10.8 | 10.7 to 16.4 |
| model | 16.1 to 46.2 | 16.2 to 60.0 | 16.3 to 62.8 |
| loop | 16.4 to 62.0 | 16.4 to 59.2 | **46.3 to 120.0** |
| logic, reset, flow, wdosc, bias | 59.2 to 63.2 | | |

The loop bench at ff set the end. It could start only when one of signoff's eight slots came free
(the model bench at tt, at 46.3 minutes), and then it waited again inside: its first quick points
(the code search) waited about ten minutes for one of the machine-wide ngspice slots (bench/slots.py),
which the osc, model and loop benches' runs held. Its chain was the code search (00:41:46 to
01:00:03, 7.6 CPU-minutes in five runs), the pre-roll (15.0 CPU-minutes) and the two main runs side by
side (40.1 and 39.9 CPU-minutes, 40 minutes of wall time). From 80 to 120 minutes nothing else ran.

## The order signoff starts benches in

A scratch copy of the project (outside it, not committed), with every command bench replaced by a
stub that wrote its name and the time and slept, and every deck bench by a deck that did the same,
ran `signoff run signoff/ridpll.toml --only spec`. The stubs started in the order in which the
locked rows name their benches (osc, det, buf, model, loop, logic, reset, flow), then the benches of
the project's own rows (wdosc, bias): every sample of det and buf before the model and loop benches.
The order in signoff/ridpll.toml did not change it. The locked file fixes that order, so the loop
bench at ff is always the last of the long benches to start, after a slot comes free.

## What was changed

- **The buf deck's start codes.** Each of its 90 samples ran two duty transients in 47295c1's CI:
  the deck started each corner at the codes where the MOS-capacitor ring's samples had ended
  (ss 0/29, tt 2/19, ff 4/19), about 5 % off on the drawn fine stage, and the first run's 2 %
  window sent every sample to a second. It now starts near the middle of the codes where that CI's
  samples ended (ss 0/19, tt 2/10, ff 4/11). `signoff sim signoff/ridpll.toml buf --corner C` on
  b939651: 28 of 30 samples at tt, all 30 at ff, in one run; duty 49.94..52.65 % at tt, 49.45..53.02 %
  at ss and 50.30..52.45 % at ff (49.5..53.2 % over the three corners in 47295c1's CI). buf ran 16
  minutes of that CI's start on five slots, before model and loop could start.
- **Priority for the loop bench's runs.** bench/slots.py now lets a waiting run go first by its
  bench's priority: the loop bench 2, the model bench 1, the osc bench 0. A run waits while a run of
  higher priority waits (a marker file each, removed when the run holds its slot, or by the next
  reader once its process has gone). Nothing that a run computes depends on it. tests/measure/
  test_slots.py has a case for the order and one for a stale marker.

## Tried and not kept: cheaper time points

The loop's main runs cost what their Newton iterations cost. The first 80 ns of 47295c1's pre-roll
decks (its cells, the logic in d_cosim), one change at a time, with one to three other runs beside
them, so that the seconds compare only roughly and the counts exactly:

| deck | Newton iterations | accepted points | rejected | seconds |
|---|---|---|---|---|
| tt, as in the bench (trap, 25 ps largest step) | 17,173 | 3,410 | 200 | 240 |
| tt, method=gear | 20,548 | 3,898 | 615 | 274 |
| ff, as in the bench | 25,883 | 3,578 | 271 | 308 |
| ff, method=gear | 30,091 | 4,545 | 1,560 | 367 |
| ff, gmin=1e-10 | 25,893 | 3,577 | 270 | 302 |
| ff, rshunt=1e12 | 25,983 | 3,580 | 272 | 309 |
| ff, xmu=0.3 | 27,446 | 3,612 | 352 | 313 |
| ff, abstol=1e-11 | 25,876 | 3,578 | 270 | 282 |
| ff, vntol=1e-5 | 25,522 | 3,576 | 280 | 273 |
| ff, abstol=1e-11 and vntol=1e-5 | 25,465 | 3,574 | 275 | 274 |
| ff, largest step 31.25 ps | 25,850 | 3,065 | 359 | 396 |
| ff, largest step 20 ps | 23,474 | 4,222 | 152 | 372 |
| ff, largest step 16.7 ps | 24,938 | 4,999 | 149 | 403 |

At ff each point takes about 7.2 iterations against 5.0 at tt, whatever the options; a longer step
takes fewer points but as many iterations, and no tolerance tried moved the count by more than
1.6 %. Gear took more points and more iterations. None was kept: the iterations come from the ring's
edges, and the ff corner's faster, steeper devices need more of them.

The same 80 ns at tt took 240 s here against 94 to 111 s in attempt 4's runs on another day, so
this machine ran at about 0.4 of that day's speed for one thread; the CI of 47295c1 ran its loop
pre-roll at tt in 593 s for 210 ns, about the same speed.

The loop bench's code search as staircases of one resident ngspice process (bench/dco_meas.py
Resident) in place of five runs: at tt, on the cells of b939651 and beside that commit's CI, it placed
the same codes (band 1, fine-1 about 38) for 3.35 CPU-minutes against the 3.38 of five runs in
47295c1's CI. With signoff's start-up file a run expands the kit's models in a few seconds (3.6 s
here), so the search costs its transients. Not kept.

## Not kept: the clean-clone CI of b939651, stopped

With the two changes above, a clean-clone CI of b939651 started at 04:40 UTC on this machine. Its
start, from its run folders: det and buf ended at 11.0 minutes (16.4 before), model and loop started
at 10.4..11.0, but the model bench at tt ran 36.4 minutes (its ring fit 23.2 minutes, 19.24
CPU-minutes, then a 4-minute wait for a slot before the settling run's start runs), so the loop bench
at ff again started at 46.8 minutes. The run was stopped at 59 minutes, during that bench's pre-roll,
to make the next change; it gave no verdict.

## Changed: the ring fit in two sessions at once

The model bench at tt frees the signoff slot that the loop bench at ff starts in, and its ring fit,
ten precise levels in one staircase, was most of its time. The ring's drift after its start, which
set one staircase and the order of its levels, is nearly gone since the idle fine-1 loads' x is
drained (nB, commit 96da563): a staircase of six equal centre levels at tt (period/100, band 1,
fine-1 38, b939651's cells) read 801.6032, 801.6094, 801.6106, 801.6105, 801.6104 and 801.6118 MHz.
`ring_fit.loop_sessions` now runs the fit as two staircases at once: the start and the five vp
levels, and a start of its own with fine-2, the fine-1 counts and the supply; the model's next-band
point runs beside them. One level more (the second start) in CPU, six levels' time in wall.

The fit alone (`ring_fit.fit_loop` with the model bench's settings, the cells and model headers of
b939651's CI, on a quiet machine) against the one-staircase fit in that CI:

| figure | tt, one staircase | tt, two | ff, one staircase | ff, two |
|---|---|---|---|---|
| f at the centre (MHz) | 801.563 | 801.563 | 805.384 | 805.384 |
| K_vp (MHz/V) | 35.3635 | 35.3635 | 24.5730 | 24.5730 |
| mean fine-1 step (ps) | 5.2060 | 5.2056 | 4.9457 | 4.9608 |
| fine-2 step (ps) | 1.0790 | 1.0738 | 0.8411 | 0.8421 |
| pushing at 800 MHz (MHz/V) | 633.5 | 633.0 | 550.9 | 552.1 |
| wall minutes | 23.2 (in CI) | 10.6 | | 12.7 |

The vp levels are the same staircase as before, so K_vp and the centre are unchanged; the steps and
the pushing move by 0.5 % or less.

## Not tried

- The loop bench at ff cannot start before a signoff slot frees, and its chain (code search,
  pre-roll, two main runs side by side) is about 62 CPU-minutes at ff on a slow day. A run can't be
  continued from another's state with the logic in d_cosim, so the main runs' shared first 260 ns
  still run twice.

## Result: the clean-clone CI of ab60628

`.ci/run` on a clean clone of ab60628 (mktemp -d, empty HOME), 06:50 to 07:17 UTC on 2026-12-26, on
an 8-core machine with nothing else running: green, `49 passed, 7 failed` (every miss pending),
1624 s in all, its command benches 151.2 CPU-minutes. Its timeline, from its run folders (minutes
from the start of `signoff run signoff/ridpll.toml`, 2.1 minutes after the CI's):

| bench | tt | ss | ff |
|---|---|---|---|
| osc | 0.0 to 19.9 | 0.0 to 18.5 | 0.0 to 21.3 |
| det, 30 samples a corner | 0.0 to 0.3 | 0.3 to 0.6 | 0.6 to 0.9 |
| buf, 30 samples a corner | 0.9 to 1.7 | 1.5 to 2.4 | 2.3 to 3.2 |
| model | 3.1 to 9.2 | 3.2 to 14.9 | 3.2 to 16.1 |
| loop | 3.2 to 16.3 | 3.2 to 16.1 | **9.2 to 24.9** |
| logic, reset, flow, wdosc, bias | 14.9 to 16.3 | | |

Every buf sample took one duty run. The model bench at tt took 6.0 minutes (its two staircases 3.5
minutes, then the settling run), and the loop bench at ff started as it ended: code search 2.0
minutes, pre-roll with the K_vp points 4.4, the two main runs side by side 9.3.

The osc and loop benches, whose runs did not change, cost 43.9 and 67.2 CPU-minutes here against 160.6 and 254.0 in
47295c1's CI (0.27 and 0.26): this day's machine ran about 3.7 times as fast, so the two runs' wall
times do not compare directly. By that ratio the same run would take about 100 minutes on 47295c1's
day (an estimate, not a run), against 127.2 for 47295c1: its chain to the loop bench at ff's start
is 9.2 minutes here, against 46.3 there (about 12.5 at this day's speed). The figures of every row
are the same as in 47295c1's CI except duty_cycle (the buf deck's start codes: 49.45..53.02 % against
49.5..53.2) and those that take the model bench's ring fit (lock_time, lock_typical and lock_corners,
the supply step and the settling run's figures; README).
