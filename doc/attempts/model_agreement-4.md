# model_agreement, attempt 4

Run: `signoff sim signoff/ridpll.toml step --corner tt` (and ss, ff) on the cells and benches of
commit ec375cf (tt, ff) and c478246 (ss), schematic, one bench a corner with `cycles` beside it on a
shared machine. The benches' measurement code of the two commits differs only in a retry rule of the
code search, which the ss run needed.

Change tried: the review's fix (N4). The step bench runs the unstepped and the stepped main run from
one start, two ngspice processes at once with one deck each, the stepped deck differing from the
unstepped one only from the step's reference edge on (its reference falls kept on the unstepped run's,
so the logic's falling-edge registers see the same edges up to the step). The runs' ring edges agree
to 0 ps before the step at every corner. The step response is the difference d(k) of the two runs'
fb - ref, compared with the nonlinear loop model's response to the same 200 ps step from lock.

Result: model_error_pct 10.98 / 22.25 / 26.26 % at tt / ss / ff (limit 20): met at tt. Against the
stepped run alone (the model started from the stepped run's own first error), the same runs give
20.2 / 93.3 / 78.1 %, so the difference removes most of the drift. The difference and the model, edge by edge after the step (ps):

| edge | tt: d | tt: model | ss: d | ss: model | ff: d | ff: model |
|---|---|---|---|---|---|---|
| 0 | 200.0 | 200.0 | 199.8 | 200.0 | 202.8 | 200.0 |
| 2 | 155.9 | 140.3 | 141.6 | 115.2 | 164.3 | 128.2 |
| 4 | 109.5 | 87.7 | 87.6 | 44.2 | 127.8 | 75.3 |
| 6 | 75.3 | 53.3 | 53.5 | 10.7 | 64.2 | 43.7 |
| 8 | 50.0 | 32.1 | 37.3 | -0.4 | 45.9 | 25.0 |

Cause of what remains: the transistors' difference decays more slowly than the model's. At tt d falls
by about 16 % a cycle against the model's 20 %; at ss by about 19 % a cycle, while the model falls
nearly linearly, by 30..45 ps a cycle, to zero at edge 8. The proportional path of the transistor loop
therefore corrects less per cycle than the model's K_vp, Icp and R give. The integral path
cancels in the difference: the detector decided late at every edge of both runs at every corner, and
both accumulators moved by the same -0.0088 fine-2 LSB. A scratch recomputation of the model as a
difference of its own two runs from the unstepped run's state at the step (its phase error, and a
frequency offset of 0.07 MHz at tt, 0.87 MHz at ss fitted to the unstepped run) gave 10.85 % and
22.15 %, the same as the model from lock, so the model's integral path and the start's drift are not
what the gap is made of.

The drift that the difference removes was traced in the unstepped runs. After the pump's first edge
(12.6 / 18.6 / 16.8 ps off at tt / ss / ff) fb falls late by 8..40 ps a cycle over TRACK's first three
edges and then by a few ps a cycle while vp rises to hold it: to 44.8 ps at tt, 148.3 ps at ss and
ff (vp 3.8 and 21.8 mV above vrep over the last ten cycles at ss and ff). The ring runs slower than
the pre-roll measured it. At ss the pre-roll's first segment, from which the fine-2 position is
interpolated, was read with vp 10.2 mV below vrep and its edges 7.8 ps rms off a line (the other
segments 0.7..0.9 ps), so the K_vp correction of 0.89 MHz carried that segment's error into the
start. At ff the start's fine-2 position (1.05) lies below the two positions measured (1.5, 4.5), on
a fine-2 step taken from them.

Next: a pump and ring model of the proportional path measured on the loop's own pulse (the pump's
charge per ps of phase error into the loop's vp node with the ring loading it, at the start's codes),
rather than Icp, R and K_vp from separate operating points; and a pre-roll segment 0 that waits for vp
to settle after the ring's start.
