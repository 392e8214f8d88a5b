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

**Fix.** Not made in this session. The figure's rule stays as it is. What remains: a start that does
not drift on the extracted ring (the pre-roll's segments read the ring at vrep; the drift after the
start is the open cycles-start-drift), then the loop bench at tt again.
