# Divider: the prescaler divides by 1 at ff, 1.71 V, 125 °C, 400 MHz

**Seen.** `python3 bench/div.py --crossings`, case ff models at 1.71 V and 125 °C with osc at
0.4 GHz (psc + swc, schematic): fb's rising edges come 8 and 24 osc cycles apart at N = 16, and
every N tried is wrong. Sampled after each p edge, the counter steps P, P-1, .., 1 correctly and
fb is high for half of its P states, but p rises at every osc edge. dclk still divides by 4. The
same case is right at 0.6, 0.8 and 1.1 GHz and wrong again at 0.5 GHz. The previous swc fails in
the same way at 0.4 GHz, so the fault is in the prescaler.

**Cause.** Not found yet. The prescaler's flip-flops are TSPC cells, whose internal nodes are
dynamic while the clock holds. The fault appears only at the slow end of the band with the fast,
hot, low-supply models, which points at a dynamic node of the 2/3 stage losing its level through
leakage within half an osc period.

**Fix.** Open. The specification's corners (ss 1.71 V 125 °C, ff 1.89 V -40 °C) and tt are right
at every frequency tried, and this crossing lies outside them. The candidates are a keeper on the
2/3 stage's dynamic nodes and a static 2/3 stage behind the same clock buffer. Either needs the
toggle margin at ss measured again.
