# osc: K_vp points at 400 MHz run twice

**Seen.** In `signoff sim signoff/ridpll.toml osc --corner tt` (working tree before ebd7edf) every one of
the six points of the range top and the 400 MHz K_vp band ran a second time: the ring measured 438 MHz
where the guess said 413 MHz.

**Cause.** The points took their frequency guess from the quick point of their code (two cycles at
period/50, pump loads settling), which reads up to 6 % slow near 400 MHz. A precise point allows 5 %
(its time step must stay within period/200), so each ran again with the frequency it showed. The
clean-clone CI of f2c6988 paid the same reruns at every corner before its time-out.

**Fix.** The spans (period/50, both fine ends of every serving band) run first, and a point inside a
band takes the period interpolated between its band's precise ends. The fine-1 and fine-2 points about
800 MHz take the ring fit's period law. The model bench's coarse-step point takes the quick search's
ratio of the two bands.
