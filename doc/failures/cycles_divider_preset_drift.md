# Ten-cycle runs: an early first feedback edge starts the main run while the ring still drifts

**Seen.** To shorten the ten-cycle runs we preset the swallow counter's flip-flops with `.ic` at
count 18 (fb and mc low) in every transistor loop deck, so that fb's first edge came 39 ns after the
ring's start instead of 74, and cut the pre-roll's first segment from 20 to 12 dclk periods. The
`cycles` bench at tt (schematic, commit bb9c23c with that change, run folder outside the
project) put fb's first edge at 66.83 ns in the pre-roll and 66.88 ns in the main run, as planned,
and saved 41 ns of the pre-roll and 35 ns of the main run. But the main run no longer started in
lock: fb - ref grew from 10 ps at the pump's start to 152 ps at the tenth edge (the same bench
without the preset: 13, 45, then back to 17 ps), the spur rose from -58.0 to -55.2 dBc, and the
pre-roll's segments 1 to 3 read the ring 0.07 % faster than before. `step` at ff placed its start
outside the measured fine-1 counts, with fine-2 pinned at 0.

**Cause.** After its start the ring's period keeps falling by about 0.04 % over 100 ns while the
floating inner nodes of the idle loads and of the mux settle (bench/osc.py, WARMUP). The late first
edge of the counter's own start had hidden this: it gave the ring 74 ns before the main run's first
reference edge. Started 35 ns earlier, the main run meets a ring that is still slowing, which the
pre-roll's segments, taken earlier too, do not show, and the loop spends its ten cycles catching up.

**Fix.** Withdrawn: the counter starts from its operating point again and the first segment keeps
its 20 dclk periods. The run's cost stays with its time points (doc/failures/cycles_run_cost.md).
