# ci-time, attempt 5: two scripts a corner, and the oscillator bench's points

The lock now names two closed-loop benches a corner, `model` and `loop`, in place of `settle`, `cycles`
and `step`. We built them and tried to halve the osc bench. Every figure here is from the schematic.

## What changed

- `model` (bench/model_bench.py) measures the pump, one ring fit near 800 MHz and the dividers at once,
  then runs the settling run beside the crossings and the model's Icarus runs. One fit serves both
  the model and the settling run: its fine-1 levels at k + 1 and k + 2 give the settling run's own
  load steps and the model's mean step alike, and the supply and next-band levels are the model's.
  The settling run's divider deck is driven at 800 MHz instead of the fit's centre, so it need not
  wait for the fit.
- `loop` (bench/loop.py) runs the pump's deck beside its start's search, then the unstepped and the
  stepped main runs at once. The unstepped run gives the count, the spur and the power, which
  `cycles` used to find with a start and a main run of its own.
- bench/loop_common.py holds what both scripts use, and neither imports the other.
- Every ngspice run's CPU time is booked by part (bench/cost.py reads each child in /proc before it
  is reaped), and each bench prints its parts on `# cost:` lines.
- osc: its points and steps stay as they were. Four periods a K_vp level and one shared staircase
  at the 800 MHz point read K_vp at 800 MHz 15 % high at ff, and ten periods a level read fine2_span
  1.075 against 1.264 (doc/failures/osc_kvp_short_levels.md, osc_cost_half.md). The sweep now keeps
  at most two sessions and prints its cost by part.

## Side by side at tt

Old: the five benches of 396360c (`signoff sim signoff/ridpll.toml osc model settle cycles step
--corner tt` in a worktree), 07:00 to 07:46 UTC on 2026-12-24 on an 8-core machine. New: `model` and
`loop` of adfac82 at tt in the same window, with the old benches and two other workers beside them
(load 8 to 13). The new osc has the old one's points; it was not rerun at tt here.

| bench at tt | 396360c: wall / CPU minutes | this work: wall / CPU minutes |
|---|---|---|
| osc | 37.8 / 26.2 | same points as before |
| model and settle | 24.5 / 11.7 and 16.8 / 13.3 | model 16.7 / 15.2 |
| cycles and step | 27.5 / 24.3 and 27.7 / 38.8 | loop 25.5 / 38.1 |
| sum | 114.3 | 79.5, with osc at 26.2 |

The model and loop benches cost 0.60 of the four benches they replace (53.3 against 88.1 CPU-minutes),
and the whole set about 0.70 of 396360c's, against the 0.55 asked. On a quieter machine, with the
beta-multiplier bias merged (commit 17b8bc4, 08:29 to 09:15 UTC), model took 11.9 CPU-minutes and loop
32.9.

## Where the time goes (tt, quiet machine, commit 17b8bc4)

| bench | part | CPU minutes |
|---|---|---|
| loop | stepped main run | 13.4 |
| loop | unstepped main run | 13.0 |
| loop | pre-roll | 3.6 |
| loop | code search (six quick DCO runs) | 1.4 |
| loop | K_vp points | 1.2 |
| model | ring fit (ten precise levels at period/100) | 6.7 |
| model | settling run | 2.4 |
| model | next band's point | 1.0 |
| model | ring probe | 0.6 |
| model | divider deck | 0.6 |

The two main runs of the loop bench are 80 % of it, and each repeats the same first 260 ns up to the
step, since ngspice can't continue a transient from another run's state with the logic in d_cosim.

## Result

The clean-clone CI of d2ab9b0 (`bash .ci/run` with an empty HOME, 8 cores, nothing else running,
09:16 to 10:02 UTC) took 2739 s, 45.6 minutes, and ended `41 passed, 6 failed` with SIGNOFF OPEN (the
six misses are random_jitter and the five flow rows, all not built). Its command benches' cpu_min:

| bench | tt | ss | ff | sum |
|---|---|---|---|---|
| osc | 26.5 | 23.1 | 27.4 | 77.1 |
| model | 13.0 | 20.3 | 25.7 | 59.0 |
| loop | 37.1 | 34.3 | 44.3 | 115.7 |
| logic, reset | 1.1 | | | 1.1 |
| sum | | | | 253.0 |

Against 7a2dd8c's CI on a machine of the same kind (343.8 CPU-minutes, 57.9 minutes), this is 0.74 of
the cost and 0.79 of the time, but it is still over the 200 CPU-minutes asked, and 45.6 minutes is just
over the 45 asked. The target stays missed: ci-time stays on signoff/pending. Halving what is left
needs the loop's main runs cheaper a point (fewer idle kit transistors in the loop's netlist) or the
step's shared first 260 ns run once.
