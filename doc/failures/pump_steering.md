# pump: a reset pulse left +4 fC in vp (break-before-make in the steering pairs)

**Symptom.** In lock (PFD bench, ref and fb in phase, pump at code 40, tt, schematic) the mean of
vp - vrep over a cycle was +4.8 mV: a net up charge of ~4.3 fC a cycle, ~38 ps of equivalent
static phase error and 13% of the 340 ps reset pulse (the spur budget allows 10%). The DC
currents had dn 1..2% above up, so the charge came from the switching.

**Cause.** The steering pairs sit near mid-rail (up pair's source node ~1.05 V, dn pair's ~0.86 V).
With full-swing, centred gate edges (an inverter for the complement, a transmission gate for the
true signal) both switches of a pair are off around the crossing; the source node floats (the up
node rose 200 mV, the dn node fell 300 mV in the waveforms) and its trapped charge goes to
whichever side turns on next, differently for the pfet (up) and nfet (dn) pairs.

**Fix.** Skewed complement inverters: up's with a strong pull-up (pfet W=4, nfet 0.42), dn's with a
strong pull-down (pfet 0.42, nfet W=2). PFD bench in lock, mean of vp - vrep: +1.45 mV (tt),
+2.73 mV (ss), +0.05 mV (ff): 1.3, 2.0 and 0.05 fC a cycle, 3..4% of the reset pulse.
Cost: the dip of vp inside the reset pulse grew from -17 mV to -41 mV (tt) and -55 mV (ss).
A limited-swing driver (gates moving only across the switches' conduction region) would remove
both, and is the remedy if the spur row needs it.
