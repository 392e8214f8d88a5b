# Divider: the prescaler divides by 1 at ff, 1.71 V, 125 °C, 400 MHz

**Seen.** `python3 bench/div.py --crossings`, case ff models at 1.71 V and 125 °C with osc at
0.4 GHz (psc + swc, schematic): fb's rising edges came 8 and 24 osc cycles apart at N = 16, and
every N tried was wrong. Sampled after each p edge, the counter stepped P, P-1, .., 1 correctly,
but p rose at every osc edge. dclk still divided by 4. The same corner was right at 0.6, 0.8 and
1.1 GHz and wrong again at 0.5 GHz. The swc with the three-cycle fb failed in the same way at
0.4 GHz, so the fault was in the prescaler.

**Cause.** In the first stage of each TSPC flip-flop the clocked pfet sat at the supply end, with
the logic's pfets between it and x. When q1 fell just after ck rose, its pfet joined x1 to the
pfet node, which still held the supply, and x1 rose to about 0.65 V. With the ff models at 125 °C
that is above the threshold of the second stage's evaluating nfet, so y1 discharged within about
1 ns and q1 rose again in the same clock-high phase. At 0.5 GHz and below the phase is long enough
for that, and p then rises at every osc edge.

**Fix.** The clocked pfet of every first stage now sits next to x and the logic's pfets next to the
supply, so x is cut off from the pfet node while ck is high. The sizes did not change.
`python3 bench/div.py --crossings` then counts right in all four crossed cases, and the ff case at
0.4 GHz gives fb 643 ps after osc. `python3 bench/div.py` passes every case. The prescaler alone
at ss now divides correctly up to 2.5 GHz and wrongly at 3.0 GHz, where it was right before. That
is still more than twice the 1.1 GHz required.
