# fine bench: a drive period the block can't follow, and the idle loads' drift

**Seen.** The first fine bench (bench/fine.py) drove y at 800 MHz, the top of the ring's range, and
took each level's mean delay. On the extracted block it gave fine-1 steps of 0.56 ps (osc load) and
3.15 ps (n1 load) and a fine-2 span of 0.89 ps at ss, against 2.07, 5.52 and 4.76 ps at tt; engaging
the seven fine-2 loads made the rising edge faster at ss. The same deck at tt gave an osc-load step
of 2.07 ps from the levels' means and 2.60 ps from their ends.

**Cause.** At 800 MHz the block at ss takes 640 to 705 ps from the buffer's input to osc, more than
half the period: n1 swung over 0.13..1.59 V only, and each edge started from where the last one
left off, so the steps measured the block's ringing rather than its loads. At tt the block takes
430 ps of the 625, and its steps read 60 to 70 % of the settled ones (tt at 400 MHz: 4.35, 8.68 and
7.05 ps). Separately, the idle loads' floating nodes still move the falling delay by about
0.01 ps a nanosecond 30 ns after the start, 0.3 ps over a level, which the mean of each level
carries into a step of 2 to 5 ps.

**Fix.** y toggles at 400 MHz, the bottom of the ring's range, where every node of the block
completes its swing at every corner (n1 -0.005..1.726 V at ss). Each step is read at its code step
from straight lines through the delays of the levels on either side, so a drift that runs on
through the step cancels. At tt and 800 MHz this read the steps within 1 % at a time step of
6.25, 2.5 and 1 ps; at 400 MHz period/200 (12.5 ps) read them within 2.3 % of period/400.
