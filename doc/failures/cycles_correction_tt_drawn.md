# loop bench: cycles_correction lost at tt with the drawn fine stage

**Seen.** In the clean-clone CI of 630b0af (dco_fine extracted in every bench, the corner fits and
trim table refitted), the loop bench at tt gave correction_sign = 0 (row cycles_correction asks 1);
ss gave 1. The start was band 1, fine-1 26, pump code 23. After the 200 ps step of the reference
the stepped run's difference from the unstepped run decayed as the model said (201.9, 160.1, 118.5,
67.7 ps at edges 0..3 against the model's 200.0, 153.9, 104.8, 66.0 ps; model_error_pct 7.4), and
the pump raised vp against the unstepped run (mean vp - vrep after the step -3.39 mV against
-14.24 mV). But the stepped run's accumulator ended 0.001 LSB up (the unstepped run's 0.0088 up),
and the figure asks that the stepped run's own move be down, toward a faster ring.

**Cause.** The unstepped run drifts early from its start: fb - ref goes from -3.8 ps at the first edge
to -85.1 ps twelve cycles later, and the detector decides early at every edge, so its accumulator
walks up. In the stepped run the step makes four edges late (late = 0, 1, 1, 1, 1, 0, 0, 0, 0) and
then the same drift brings five early decisions, which outweigh them by the end of the window. The
correction against the step is there (less up than the unstepped run by 0.0078 LSB); its absolute
direction is set by the start's drift (cycles-start-drift on signoff/pending, which was late by 27..126
ps in earlier CIs and is early now).

**Why the start drifted.** In the fine-1 load as drawn at 630b0af (nB draining o, as a NOR2), an idle
load's inner node x, between pB and pA, is held by nothing: pB is off, and x reaches o (held at vss
by nB) only through pA, which conducts only while the ring node stands below x - |Vtp|. The deck's
operating point leaves x near vdd, and once the ring runs x sinks toward |Vtp| over hundreds of ns,
while pA's channel on each low half-cycle shrinks with it: a scratch run of the extracted ring alone
(tt, band 1, fine-1 25, fine-2 3, vp at vrep 0.7015 V, on 352d5ef's cells) read 802.626 MHz in its
first 100 ns window and 803.403 MHz 500 ns later, +970 ppm (whether that run had signoff's ngspice
start-up file was not recorded; doc/failures/scratch_runs_without_start_file.md). Run again with
it on 2026-12-25 (352d5ef's extracted cells, band 1, fine-1 37, fine-2 1, vp at vrep 0.7005 V, 80 ns
windows), the ring read 767.3113 MHz 21 ns after its start and 767.7888 MHz 560 ns later: +622 ppm. On
96da563's extracted cells, the same run at the same codes read 806.9944 MHz at 21 ns and 806.9943 MHz
560 ns later: flat within 0.2 ppm. The pre-roll reads the ring early, while
it is still slow, and the main run, which goes on for longer, then runs early of the reference. In the
product the same memory follows every fine-1 code that turns a load off: its full effect comes
hundreds of ns after the code.

**Fix.** In the circuit (96da563): nB drains x instead of o, so an idle load holds x at vss and pA,
its source and drain both at vss, forms no channel. There is no floating node left in a fine-1 load
and the idle load is lighter (the failure note on the drawn stage's speed gives the ring figures).
The loop bench at tt on 96da563's cells (`signoff sim signoff/ridpll.toml loop --corner tt`,
extracted dco_fine): the unstepped run's fb - ref stays within -13.0..+12.4 ps over its thirteen
edges (from -3.8 to -85.1 ps before), both accumulators move down (-0.0049 LSB unstepped, -0.0068
stepped), correction_sign = 1 (met), model_error_pct 13.19 (met), spur -58.2 dBc. The figure's rule
is unchanged.
