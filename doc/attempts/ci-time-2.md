# ci-time, attempt 2: one start for both main runs of step, fewer ring points, shorter pre-roll

Runs: the clean-clone CI of commit 53558e3 (8 cores, empty HOME, 6,335 s), schematic; the side-by-side
run at tt of the five benches of b14dc83 and 53558e3 on one machine (README, 'Results').

Change tried: review N5's fix where the locked rows allow it. The step bench runs its unstepped and its
stepped main run from one start, two ngspice processes at once; the model and settling benches fit the
ring from one quick run and one staircase of nine levels at period/100; the osc bench plans its
staircases from a skeleton of quick levels and runs them in two resident processes, with the spans at one
time step; the presets take their edges 2.5 ns apart and the pre-roll's first segment 20 dclk periods
(doc/failures/cycles_run_cost.md).

Result: side by side at tt the five benches cost 205.1 CPU-minutes against b14dc83's 323.8 (1.58 times
cheaper; osc 46.1 against 108.1, model 20.8 against 60.0, settle 27.2 against 64.9, cycles 41.2 against
43.3, step 69.9 against 47.4). The clean-clone CI, with every deck now loading osc as the IP does (review
N2) and step running the unstepped run that the difference needs (review N4), took 105.6 minutes and
610.8 CPU-minutes (osc 141.3, model 56.5, settle 79.5, cycles 128.0, step 203.4, logic and reset 2.2).

Why it fell short: the review's fix has each of two scripts a corner characterise the ring once, one for
the blocks and the model, one for the loop (the settling run and both ten-cycle runs). signoff takes each
row's figure from the bench the row names, and the locked rows name osc, model, settle, cycles and step
apart, while benches share no results; so the ring is still characterised five times a corner, and the
ten-cycle runs cost three main runs and two pre-rolls a corner (review-N5-one-loop-bench on
signoff/pending). The IP's load on osc made every ring point dearer than in attempt 1.
