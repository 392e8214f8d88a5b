# Whole transistor loop: lock not risen in 3.2 µs of TRACK

**Seen.** `make lock-full` at tt on commit dfc512f (schematic, every analog block on transistors,
N = 32) took its start from its own pre-roll and was stopped at 2.5 hours, 3.22 µs into TRACK, with
lock low. The ring ran at 801.65 MHz at the start's codes, and fb came 241 and 323 ps early at the two
reference edges placed on it, so the 400 ps step left fb only 11.7 ps late. The loop held the 1.65 MHz
offset with fb 269 ps early for eight cycles, then surged and swung fb to +985 and −708 ps. It came
within 100 ps 1.84 µs into TRACK and stayed within ±14 ps over the last 15 cycles, with the gear at 3
when the run stopped. The largest |fb − ref| over the last 10 cycles was 13.6 ps.

**Cause.** The start and the acquisition that followed it.
- The pre-roll measures fine-1 at the quick points' count and at one count on either side (39 to 41
  here). All three ran above 800 MHz (813.3, 810.4 and 805.0 MHz at fine-2 1.5), so the start
  extrapolated to count 42 with the mean fine-1 step of 6.33 ps. The steps measured were 4.4 and
  8.3 ps, and the step to 42 came out at about 3.8 ps, so the ring ran fast. The quick points' count
  is taken one load below their own because the ring used to run slower in the loop than in the DCO
  deck. Since the DCO decks load osc as the IP does, the two agree, and that load puts the loop's ring
  fast.
- From a 1.65 MHz offset, the proportional path holds the phase with a standing error, so late does
  not reverse while the integral step creeps at 1/32 of a fine-2 LSB a cycle. After 16 equal decisions
  the step surges to 2 LSBs a cycle (1.5 MHz a cycle) and overshoots by about a fine-1 step before
  the first reversal. The gear then comes down one position a reversal. Lock needs the gear at 2 or
  below for 32 quiet cycles, which lies beyond the 3.22 µs reached.
- The loop model from the same start (`python3 model/run_loop.py --phase-ps 12 --df-mhz -1.65
  --cycles 130`, with its default blocks) has the same shape: a standing error of about −250 ps, a
  swing to +739 and −469 ps, within 100 ps from 1.56 µs, and lock 3.84 µs into TRACK. The transistor
  loop swung 1.3 to 1.5 times wider and came within 100 ps 0.28 µs later.

**Fix.** Open.
- Place the pre-roll's fine-1 counts so that they bracket 800 MHz (the quick points' own count, now
  that the DCO deck carries the IP's load), so the start is interpolated. This lies in
  bench/cycles.py's start_codes, which the ten-cycle runs share.
- Run it again from a start within a fine-2 step, where lock should rise within the 4 µs of TRACK.
  From this start the model locks 3.84 µs into TRACK and the transistor loop settled later, so a
  longer run would be needed, over 2.5 hours beside other simulations (the main run took about 39
  wall-minutes a simulated µs here).
