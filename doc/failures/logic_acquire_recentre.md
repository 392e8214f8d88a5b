# Logic: re-centring fine-1 on each segment's mean handed TRACK a wrong code

**Seen.** A first attempt at a damped acquisition (rtl/acquire.sv, not committed) jumped fine-1 at
every reversal of `late` to the mean of the segment just ended, the midpoint of the code it started
from and the turn. `python3 model/run_start.py --corner ff --all-n` (block models, ff fit, the former
band search): the phase at TRACK's entry fell to 0.5..1.2 ns, but lock came at 16.1..35.3 µs where it
had been 15.8..21.7 µs. At N = 17 TRACK started at fine-1 29 with the right code near 26.5, and the
integral path ran at its top step for 2.5 µs and two fine-1 hand-offs before the phase turned.

**Cause.** A segment's mean is the right code only when the phase is near zero at both of its ends.
The jump comes a cycle after the crossing, when the phase has already run 0.2..1 ns past zero at the
turn's code, so the segment that follows must first undo that error and its mean leans the other way. The
1, 2, 1 centre of three turns of an undisturbed swing is free of this, because the two half swings
lean equally and oppositely.

**Fix.** Fine-1 keeps its swing and its 1, 2, 1 centre. The damping is a proportional term that jumps
2 KICK steps at each counted reversal, which the centre cancels, and the phase left by the detection
cycle is taken back by one mirror cycle before TRACK (failure note "Logic: lock from reset took
21.7 µs at ff, over the 20 µs row").
