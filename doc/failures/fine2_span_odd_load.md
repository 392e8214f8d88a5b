# Fine-2 at W = 0.6: the span the review asks for, and an integral path tuned in LSBs

**Seen.** At ff the fine-1 loads alternate between 3.5 and 6.8 ps in the ten-cycle deck and fine-2's
seven minimum loads span 5.6 ps, so a frequency can fall between two fine-1 codes
(doc/failures/cycles_start_not_in_lock.md). The review's repair of R8 asks for 7 T_D3 >= 1.5 T_D2; the
osc bench gave 1.32 / 1.43 / 1.30 fine-1 steps at tt / ss / ff (CI of d9ab359), below it.

**Tried.** The fine-2 loads' two devices at W = 0.6 (from 0.42), with the hand-off shift F1_IN_F2 at 4
(from 5). `OSC_WORKERS=2 signoff sim signoff/ridpll.toml osc --corner tt,ss,ff -j 3` (schematic, the
pump already steered by en) gave fine2_span 1.84 / 2.01 / 1.79, fine_span 2.07 / 1.81 / 2.13, range
149.8..1281.5 / 111.7..975.1 / 193.4..1641.4 MHz and split_margin 28.8 % at tt; one fine-1 step is then
3.80 / 3.49 / 3.92 fine-2 LSBs. In the ten-cycle decks (period/50) fine-2 spanned 10.7 / 12.4 / 9.8 ps
against mean fine-1 steps of 5.77 / 6.82 / 4.38 ps. The logic's unit benches (tests/rtl) passed, 241 of
241, with the new steps.

**Broke.** The logic bench (bench/logic.py, model, corner fits regenerated from those osc runs) failed
two of its 21 cases:

- lock with late held (L2): a surge at the larger LSB walked fine-1 five codes during the 64 held
  cycles, the ring slipped after the release and lol rose. SPAN = 5 (from 8) mended it.
- drift across fine-1 steps (R8) at tt: |fb - ref| 113 ps at each hand-off (limit 100) with lock
  falling; at F1_IN_F2 = 3 and 5, 134 and 424 ps. REOPEN 2 or 4 did not help (124, 112 ps). KP = 4
  (from 8) brought the hand-off to 67 ps but lock still fell, for about 30 us at each hand-off: the
  gear surges to its top just before the hand-off and the loop rings.

**Cause.** The integral path's step, surge, span and digital proportional term are counted in
fine-2 LSBs and were tuned at the old LSB; a 1.43 times larger LSB makes every one of them 1.43
times larger in frequency. The drift case is also set in LSBs a cycle.

**State.** Not taken this time: the cells keep fine-2 at W = 0.42 and F1_IN_F2 = 5, and the wider LSB
stays open (fine2-span-odd-load, cycles_correction on signoff/pending) until the integral path is
retuned to it, with the ring model's alternating fine-1 steps in the logic bench.
