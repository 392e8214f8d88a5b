# Closed-loop bench: a 96-bit d_cosim output landed on the wrong nodes

**Seen.** In the first digital-only run of the closed-loop deck (ngspice d_cosim with Icarus, the
analog part left out, dac_bridge outputs written with wrdata), the DCO's band select showed 00010 where
the logic drove 10000, the enables never rose, and the other codes were shifted: the 96-bit output
vector of bench/loop_top.sv reached the listed nodes as its lowest 32 bits, then zeros.

**Cause.** ngspice's Icarus bridge (ivlng) passes a port of more than 32 bits wrongly. A port of at
most 32 bits maps in order, its top bit on the first node (checked with an 8-bit constant and with
ports of 4, 32 and 6 bits: every bit on its node).

**Fix.** bench/loop_top.sv has output ports of at most 32 bits (band, fine-1 high and low halves,
fine-2, and the 21 other bits), listed in the same order in bench/loop.py. The digital-only run then
showed band 01010, trim 011100, dco_en, pump_en and oen as the presets set them.
