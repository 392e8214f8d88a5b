# Ten-cycle runs: the start is not in lock

**Seen.** `signoff sim bench/cycles.toml cycles --corner tt,ss,ff` (commit ebd7edf, schematic). Every run
counted 32 ring periods in each feedback period, but fb slipped early from the first edge: at tt from
-150 to -380 ps in four cycles and then about -240 ps, at ss to -690 ps and -610 ps at the end, at ff
to -440 ps. The spur at ss (-33.6 dBc) and ff (-33.1 dBc) is over the -35 dBc limit, and the ring ran
800.47 MHz (ss) and 800.35 MHz (ff) over the ten cycles.

**First suspect.** The start took the fine-2 step from quick points (two cycles at period/50, a
crossing error near 18 ps against a fine-2 range of 8 ps), so fine-2's position could be off by an LSB.
The runs above take the steps from the precise ring fit near 800 MHz (bench/ring_fit.py) instead. At
tt that moved fine-2's position from 3.97 to 3.44, but the slip did not shrink: the run with the quick
steps went from -136 to -289 ps in three cycles, the run with the fit's from -152 to -376 ps.

**Second suspect.** The pre-roll's reference kept its edges after the presets, so loop_top moved it to
TRACK at about 130 ns and part of its measurement window (110..183 ns) ran with the pump on an unaligned
phase. The pre-roll now has no reference edge after the presets' five (bench/loop.py, band_pre_roll).
At tt its frequency moved only from 793.196 to 793.416 MHz, and the run (e53dec6's benches) still went
from -163 to -341 ps in three cycles and then held near -165 ps (spur -48.0 dBc).

**Measured in the ebd7edf runs.** Over the last 150 ns vp sits 21 mV (tt), 34 mV (ss) and 71 mV (ff)
below vrep (mean of v(vp) - v(vrep) in the runs' waveforms), so the proportional path is holding back
a ring that would run faster still, by about 0.9 MHz at tt, 2.9 MHz at ss and 1.5 MHz at ff at the
corners' K_vp.

**Open.** The ring in TRACK is faster than the frequency the pre-roll placed, by 0.1..0.4 %. The
pre-roll holds fine-2 at an integer code with the pump off, and TRACK runs the sigma-delta at a
fractional position, with fine-1 moved by up to two loads and the pump on, so the offset lies between
the two states. It has not been traced yet (review-L7 on signoff/pending).
