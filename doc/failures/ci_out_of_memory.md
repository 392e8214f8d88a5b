# CI: the machine ran out of memory

**Seen.** The first clean-clone CI with every bench measuring its own ring points (commit f7ac91e)
had 21 ngspice runs of the ring at once ten minutes in: the osc sweeps, the model's and the settling
runs' ring fits and the ten-cycle runs' code searches, three corners each. Each held 1.0 to 1.25 GB, the
machine's 23 GB were used up, and the kernel killed runs (model at tt among them). The run was
stopped there.

**Cause.** A deck with the ring holds about 1 GB once the kit's models are expanded, whatever its
length, and up to eight benches run at once, each with up to three ngspice runs. When the osc bench made
the ring's points for the model and settling benches, those two waited instead of simulating, and the
count stayed near nine. Keeping only v(osc) and i(vdd) in the staircase decks took a run from 1.25 to
about 0.98 GB, not enough.

**Fix.** Every ngspice run of the ring or the whole loop that a bench script starts first takes one of
a fixed number of machine-wide slots (bench/slots.py: (memory − 4 GB) / 1.5 GB, 12 on this machine), a
lock file each in the temporary folder, and waits while none is free. Only the count of runs is shared
between benches, never a point or a figure. The staircase decks also save only the measured vectors.
