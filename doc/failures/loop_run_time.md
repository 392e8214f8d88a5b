# Closed-loop bench: the transistor loop takes over an hour a corner

**Seen.** The first closed-loop runs (bench/loop.py loop, tt, schematic) spent 470 s of wall time on the
first 160 ns with the ring still stopped, and over 10 minutes on a 164 ns first run. ngspice's
statistics (rusage) on a 30 ns slice of the deck: 9,625 equations, about 3 Newton iterations a time
point with the ring stopped and about 4.9 with it running, 12 ms of device evaluation and 8 ms of
matrix factor and solve per iteration with the default solver. A run of 1.5 us with the ring running
(about 60,000 time points at 50 a cycle) is then an hour or more on one core. Design review R12
assumed about 1 ms a time point; this deck takes 40..100 ms.

**Cause.** The deck holds about 1,400 kit transistors (the DCO alone about 680: 32 taps, a one-hot
decoder and two NAND2 a level in the mux, 63 NOR2 loads and their kit inverters, the code buffers),
each a BSIM4 with a body-resistor network, so 6 to 7 equations a transistor. XSPICE devices also cut
ngspice's truncation tolerance from 7 to 1. Ten of the benches' ngspice runs side by side (load 10 on
8 cores) roughly doubled every figure above.

**Fix (partial).** KLU as the solver (factor and solve 32 s to 8 s on the slice), device bypass (about
a fifth less evaluation), `set xtrtol=7` (ngspice's own default tolerance back for the analog part),
the presets taken at a 20 ns reference period while the ring is stopped, and a run that ends 2.5 cycles
after the 32-cycle lock window. That leaves about an hour a corner. The specification's answer for a
run over 30 minutes is its two-run method, whose rows must first be added to the locked limits; until
then CI runs the transistor loop at tt, `make lock-all` runs every corner, and the rows that need ss
and ff stand on signoff/pending.
