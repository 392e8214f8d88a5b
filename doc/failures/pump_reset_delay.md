# pfd: the first reset delay made a 600 ps reset pulse at ff

**Symptom.** The first PFD (three inverters of L=0.5 in the reset path) gave a 598 ps reset pulse
at ff (PFD bench), for a 150 ps floor; ss would have been ~1.5 ns (pump noise and mismatch
charge both scale with it).

**Cause.** The logic around the delay already takes ~250 ps at ff: flip-flop output, its
complement (which also drives the output inverter), the AND as a NOR of the complements, the
reset driver for both flip-flops and the flip-flops' reset-to-output time.

**Fix.** One minimum inverter in the reset path: 252 ps at ff, 338 ps at tt, 478 ps at ss.

Also found on the way: the AND's series pfet stack made the reset 20 ps faster after a late ref
than after a late fb (a static offset); it is now two half stacks with the inputs in opposite
order (lead/lag reset-only widths 258/247 ps at ff). And the first bench fed all three PFDs'
ref from one buffer, which made up 45 ps later than dn; each PFD input now has its own buffer.
