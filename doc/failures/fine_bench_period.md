# fine bench: a drive period the block can't follow, and the idle loads' drift

**Seen.** The first fine bench (bench/fine.py) drove y at 800 MHz, the top of the ring's range, and
took each level's mean delay. On the extracted block (`signoff sim signoff/dco_fine.toml fine --corner
ss`) it gave fine-1 steps of 0.56 ps (osc load) and 3.15 ps (n1 load) and a fine-2 span of 0.89 ps,
and engaging the seven fine-2 loads made the rising edge 1 ps faster. At tt the same deck read an
osc-load step of 2.07 ps from the levels' means and 2.60 ps from their ends.

**Cause.** At 800 MHz the block at ss takes 640 to 705 ps from the buffer's input to osc, more than
half the period. In a scratch run of the same deck, n1 swung over 0.13..1.59 V only, so each edge
started where the last one had left off and the steps measured that rather than the loads. At tt
the block takes 430 of the 625 ps, and its steps read 60 to 70 % of the settled ones. Separately, 30 ns
after the start the idle loads' floating nodes still move the falling delay by about 0.01 ps a
nanosecond, 0.3 ps over a level, which the mean of each level carries into a step of 2 to 5 ps.

**Fix.** y toggles at 400 MHz, the bottom of the ring's range, where every node of the block completes
its swing at every corner (n1 over -0.005..1.726 V at ss in the scratch run). Each step is read at its
code step from straight lines through the delays of the levels on either side, so a drift that runs
on through the step cancels. In scratch runs of the deck at tt, this read the steps within 1 % at time
steps of 6.25, 2.5 and 1 ps (800 MHz), and within 2.3 % of period/400 at period/200 (400 MHz). At
400 MHz the signed-off run reads 4.45, 8.68 and 7.01 ps at tt (doc/blocks/dco_fine_layout.md).
