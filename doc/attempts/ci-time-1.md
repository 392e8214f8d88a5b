# ci-time, attempt 1: DCO points as staircases, each bench measuring its own

Runs: the clean-clone CI of commit b14dc83 (8 cores, empty HOME), schematic, and the side-by-side
runs named in doc/blocks/dco.md and doc/failures/cycles_run_cost.md.

Change tried: every DCO point of a bench became a level of one staircase transient in a resident
ngspice process (bench/dco_meas.py), so a bench pays the kit's model expansion and the operating point
once and not once a point; every bench measures its own points, none reads another's; the ten-cycle runs
find their start in their own deck (quick points, two K_vp points, a pre-roll in BAND); the deck takes
KLU, device bypass and `set xtrtol=7`.

Result: CI 3,987 s (66.5 minutes) and 378 CPU-minutes of command benches (osc 145.6, model 54.5,
settle 54.0, cycles 59.3, step 64.7), against 45 minutes and 240 asked. Side by side, the staircase made
the ring fit's eleven points 1.07 times cheaper (853 against 794 CPU-seconds) and the ten-cycle run's own
start made a run 1.35 times cheaper (33.2 against 24.6 CPU-minutes at tt).

Why it fell short: the staircase saves the start-up of each point, about 40 s, while a point at
period/100 to period/200 with 8 settling and 20 measured periods costs one to two minutes of transient
alone; and the ten-cycle runs are one transient each, which the staircase does not touch.
