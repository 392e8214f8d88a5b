# osc at ff near its time-out beside the ten-cycle runs

**Seen.** In the clean-clone CI of 53558e3 the osc bench at ff was still running 75 minutes in, with its
110-minute time-out near. Its three ngspice processes had used 10, 14 and 23 CPU-minutes in 72
minutes, and eight ngspice runs of cycles and step at nice 0 held the cores.

**Cause.** bench/osc.py starts its ngspice processes at nice 10, so that det and buf's mismatch
samples and the settling runs got the cores first. Since the ten-cycle runs work at every corner, they
run beside osc for most of the bench's life and take the cores from it.

**Fix.** The osc bench's time-out is 150 minutes (signoff/ridpll.toml). In that CI the three processes
were set to nice 0 by hand, and the bench ended at 79.7 wall-minutes (56.0 CPU-minutes). The priority
itself stays, since the ten-cycle runs end CI and osc never did.
