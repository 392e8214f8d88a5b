# Logic: lock from reset took 21.7 µs at ff, over the 20 µs row

**Seen.** `python3 model/run_start.py --corner C --all-n` on commit f2c6988 (block models, the corner
fits): the longest lock from reset's release over N = 16..32 was 16.66 µs at tt, 16.78 µs at ss and
21.66 µs at ff (N = 17). The logic bench failed the from-reset case at ff and the band-edge cases at
ff (N = 16..19, 20.1..22.0 µs) and at tt (N = 27, 20.8 µs). At ff and N = 17 the release and BIAS took
1.1 µs, BAND 7.7 µs, ACQUIRE 3.0 µs and TRACK 9.8 µs until lock.

**Cause.** Three parts, each too long.

- BAND counted every probe over the full 32 reference cycles, 38 cycles a probe and 193 for the five
  of the search and the placing (7.72 µs; 9.24 and 10.76 µs with the end probes at ss). Most probes
  are several bands from the target, where a count of a few cycles already decides the bit.
- In ACQUIRE fine-1 is steered by the sign of the phase alone, an integrator behind the ring's own,
  and only the pump damps the pair. At ff and low N the pump at code 63 and its clamp holds less than
  one fine-1 step (K_vp · 100 mV is about 0.6 MHz at N = 17, a fine-1 step 0.9 MHz), so the swing grew
  to ten steps each way and four reversals took up to 3 µs.
- The last reversal is seen a cycle after the phase crossed zero. That cycle ran at the turn's code,
  ten steps off, and left TRACK 0.5..2.6 ns of phase. The pump pulled it in at its clamp while the
  integral step ran at its top for about 50 cycles, crossed a fine-1 hand-off and swung back, so the
  gear came down 6..10 µs after TRACK's entry at ff.

**Fix.**

- rtl/band_search.sv counts each probe over 4 cycles first (10 cycles a probe) and over the full
  window only when the short count lies within 9 of the target, where it can't decide the bit. The
  placed band's own count is always a full one, and a bracket decided on a short count is counted
  again in full when it looks the nearer or when the short counts leave the nearer in doubt, so the
  band placed and the error handed to ACQUIRE are those of full counts.
- rtl/acquire.sv adds a proportional term of KICK = 2 fine-1 steps on the sign of `late`: at each
  counted reversal fine-1 jumps 2 KICK steps beyond the cycle's own step. The term alternates from turn
  to turn, so the 1, 2, 1 centre of the turns cancels it. A cycle slip takes no kick.
- Before TRACK, one cycle at the last turn mirrored 1.5 times about the centre takes back the drift of
  the detection cycle and centres what is left on zero. The centre is loaded a cycle later.

The same runs on commit 368982b give 12.66 µs at tt, 11.82 µs at ss and 15.54 µs at ff (N = 16):
BAND 3.48..6.20 µs, ACQUIRE 0.60..1.44 µs, TRACK until lock 3.44..6.84 µs, and the phase at TRACK's
entry within 0.45 ns. What is left at ff is the gear's descent: at N ≤ 18 the loop's own limit cycle
runs 14..19 equal decisions, about RUN, so a run often doubles the step that the reversal after it
halves ("Control logic: ridpll_ctrl and its blocks", Open).

With the former band search we also ran other settings at ff. Without the mirror cycle, KICK = 1
left up to 1.5 ns at the hand-over and KICK = 3 gave 18.8 µs; with it, KICK = 1 gave 17.5 µs and
KICK = 2 17.1 µs.
