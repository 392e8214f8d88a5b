# Ten-cycle runs: the bias's new operating point moves fb's first edge earlier, and the ring still drifts

**Seen.** With the bias that sets vdd over the pump's resistor, the clean-clone CI of 7a2dd8c
(schematic) gives the ten-cycle runs a start that does not hold: at tt fb - ref climbs from 29 ps when
the pump starts to 157 ps at the twelfth edge, and at ff to about 200 ps, where it stays. The spur is
-49.9 / -52.8 / -40.6 dBc at tt / ss / ff, against -59.9 / -53.8 / -45.6 in the CI of 44634f6, and
model_agreement at ff 22.91 against 20.27 %. Every row still holds. The `cycles` bench at tt run
again on 77cb8b3, the parent of the bias change, on the same machine (`signoff sim
signoff/ridpll.toml cycles --corner tt`), gives the earlier figures exactly: fb - ref 46, 58, then
down to 2 ps, spur -59.85 dBc.

Side by side, the two tt runs differ before the loop does anything:

| | 77cb8b3 | 7a2dd8c |
|---|---|---|
| the main run's operating point at t = 0 | vp 0.856 V, vrep 0.691 V, osc 0.99 V, ref 0.88 V | vp = vrep = 0.7015 V, osc 1.80 V, ref 0 V |
| fb's first edge in the main run | 102.08 ns | 74.84 ns |
| pre-roll segments at the same codes (MHz) | 801.70, 799.59, 804.71, 796.31 | 802.77, 800.97, 805.77, 797.31 |
| fine-2 position at the start | 3.92 | 6.11 |

**Cause.** The same as doc/failures/cycles_divider_preset_drift.md, reached another way. The old
bias's deck converged to an operating point with its digital nodes near mid-rail, from which the
swallow counter happened to give fb's first edge 102 ns after t = 0. The new bias's deck converges to
a clean operating point, from which it comes 27 ns earlier. The ring's period keeps falling for about
100 ns after its start while the floating inner nodes of the idle loads settle, so the main run now
begins on a ring that is still speeding up relative to what the pre-roll's windows read. The loop
then spends its ten cycles catching up, with vp 11 mV above vrep at tt where it was 3 mV below.
That the counter's start state decides this was not checked by a run with the counter's state forced.

**Fix.** Not made yet; the deck's change has no CI run behind it. The start should not rest on the
counter's operating point. A preset of the swallow counter for a late first edge (about 100 ns after
the ring starts, the opposite of the withdrawn preset), or a ring warm-up before the divider counts,
gives the ring's drift time to die in every deck. The case stands on signoff/pending as
cycles-start-drift.

**Fix (96da563).** The floating inner node was found: an idle fine-1 load's x, between pB (off) and
pA, which the deck's operating point left near vdd and which then sank toward |Vtp| over hundreds of
ns while the ring ran (+622 ppm in 560 ns at tt, extracted; doc/failures/cycles_correction_tt_drawn.md).
The load's nB now drains x, which it holds at vss when idle, so no node of the ring floats. The loop
bench at tt on 96da563's cells: the unstepped run's fb - ref within -13.0..+12.4 ps over thirteen
edges, spur -58.2 dBc (from -85.1 ps drift and -50.7 dBc in the clean-clone CI of 630b0af).
