# bbpd: the SR latch's state moved the flip point (3.3 ps of hysteresis)

**Seen.** First cut of the bang-bang detector: StrongARM outputs `op`/`on` wired straight to an SR latch
of two NAND2 gates. The `det` bench (schematic, tt, no mismatch) found the flip at +0.25 ps with the latch
preset to `late = 0` in the first reference cycle, and at −3.02 ps with it preset to `late = 1`. Presetting
only fb's rising edge (its falling edge aligned with ref's) gave the same two values, so the memory was
in the latch, not in the sense amplifier's tail node.

**Cause.** A NAND2 input's capacitance depends on the other input (its series node and the Miller
charge of an output that is about to switch). The StrongARM output whose win would flip the latch drives
the gate whose output swings, so it carries more charge than the other side, and the amplifier favours
the state the latch already holds: a dead band of 3.3 ps around the lock point, which a bang-bang loop
turns into extra limit-cycle wander.

**Fix.** Each StrongARM output now drives one identical inverter, whose input load does not depend on
what the latch holds; the inverted (active-high) set and reset go to an SR latch of two NOR2 gates. The
same two presets then gave the same flip point (−1.63 ps both ways, tt, no mismatch; deck `bench/det.sp`
with `pre = ±500 ps`); with the final, skewed input inverters they give −0.46 and +0.22 ps, within about
one 0.5 ps bisection step. Cost: one inverter delay; late falls 361 ps after ref at tt (486 ps at ss).
