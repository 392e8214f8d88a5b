# Divider: the counter is too slow at 1.5 GHz at ss

**Seen.** `python3 bench/div.py`, first version, case ss at 1.5 GHz (N = 17, psc + swc, schematic):
fb never rose in the measuring window; the counter's state, sampled after each p edge, stepped
30, 31, 28, 29, .. (bits 0 and 1 wrong). The same case at 1.1 GHz and 1.3 GHz counts right.

**Cause.** At 1.5 GHz one p period is 1.33 ns. The counter's longest path (clock to bit 0, the
borrow chain of three NOR2/INV pairs, the XOR AOI22, the load mux AOI22, set-up) is about 1.2 ns at
ss, 125 °C, and the swc clock itself comes one psc clock-to-output and two inverters after osc.

**Fix.** None in the circuit: the requirement is 1.1 GHz at ss (in lock the ring runs at 800 MHz
at most; the band search counts dclk, which the prescaler alone makes), so 1.3 GHz is the margin. The runner's over-speed case is 1.3 GHz; the prescaler's own
toggle margin is measured alone (`bench/psc_toggle.sp`: correct to 3 GHz at ss), since at 1.5 GHz
the counter, not the prescaler, fails.
