# ci-time, attempt 4: where a loop point's time goes, an earlier first feedback edge, and the side runs

Runs: 80 ns of the pre-roll deck of the `cycles` bench at tt (commit bb9c23c: band 1, fine-1 42,
every analog block on transistors, the logic in d_cosim), schematic, with signoff's ngspice start-up
file, one change at a time, on an 8-core machine with one to three other benches running; then the
`cycles` and `step` benches at tt (`signoff sim`, run folders outside the project). CPU seconds move by
about 10 % with the machine's load; the counts of time points and iterations do not.

## Where the time goes

| deck | equations | time points | Newton iterations | CPU s |
|---|---|---|---|---|
| as in the bench | 10,351 | 3,549 | 16,925 | 94..111 |
| no device bypass | 10,351 | 3,521 | 16,794 | 152 |
| gmin 1e-11 | 10,351 | 3,513 | 16,737 | 108 |
| dclk and wdclk into the logic held low | 10,351 | 3,541 | 16,831 | 113 |
| swc's clock input held (its 340 transistors idle) | 10,351 | 3,548 | 16,901 | 90 |
| psc's input held (psc and swc idle) | 10,351 | 3,512 | 16,534 | 81 |
| 200 idle kit inverters added (400 transistors) | 12,551 | 3,569 | 16,993 | 133 (105 beside it) |
| band decoder and code buffers as ideal sources (about 380 transistors fewer) | 8,317 | 3,560 | 16,989 | 96 (111 beside it) |

Six copies of the deck side by side took 106 to 117 CPU-s each, against about 100 alone.

Each point takes 4.8 Newton iterations whatever the options, and an idle transistor costs nearly as
much as a switching one: the body-resistor network gives every kit transistor five to six equations,
and a bypassed device is still checked and stamped at every iteration. The decoder, the DCO's code
buffers and the analog part's code buffers are idle in every loop run and cost about 13 % of a point.
Taking them out of the transistor netlist means a one-hot band select and an active-low fine-1 code
from the logic, a change of every DCO port and every bench that drives them; not tried here.

A deck run without signoff's start-up file (`set ngbehavior=hsa`, `set ng_nomodcheck`) spent 66 s
expanding the kit's subcircuits against 4 to 5 s with it. The benches' ngspice runs inherit that file
from signoff's environment; the `cycles` bench's pre-roll and main run logs show 4.3 and 3.7 s.

## An earlier first feedback edge

The swallow counter starts from its operating point, and fb's first edge came 74 ns after the ring's
start, so every main run spent 101 ns before its first reference edge and the pre-roll's first segment
20 dclk periods. Presetting the counter put that edge at 66.8 ns and saved 41 ns of the pre-roll and
35 ns of each main run (about 8 % of the ten-cycle benches' transients), but the main run no longer
started in lock: fb - ref grew to 152 ps over the ten cycles at tt, since the ring still drifts in its
first 100 ns (doc/failures/cycles_divider_preset_drift.md). Withdrawn.

## Kept: the side runs beside the long ones

`cycles` and `step` now run their two K_vp points beside the pre-roll, which needs K_vp only after its
run, and `step` runs the pump's deck beside its two main runs. Neither changes a figure: the `step`
bench at tt placed the same start (band 1, fine-1 42, fine-2 4.4834, fb's first edge 101.518 ns).
At tt the K_vp points took 2.1 of the pre-roll's 4.7 minutes, so each bench's chain is about two
minutes shorter there and more at ss and ff, where step at ff sets CI's end.

## Result

CI's cost is still the ten-cycle benches' time points on a netlist of about 1,800 kit transistors; the
row stays out of reach. The rest needs fewer kit transistors in the loop's netlist (the idle decoder
and code buffers first) or one loop bench for the cycles and step rows (review-N5-one-loop-bench).
