# Model: an integral step of 1/16 LSB wanders 21 ps rms

**Seen.** The closed loop in Icarus (`python3 model/run_loop.py`, ridpll_ctrl at its defaults
FB = 8, KI = 16, i.e. K_i = 1/16 fine-2 LSB a cycle) settles from a 400 ps step, but then holds a
bang-bang limit cycle of +-30 ps (23 ps rms over the last 10 cycles). The per-cycle Python model gives
21 ps rms at the same K_i, and shows the wander growing in proportion to K_i (about 340 ps x K_i),
against a budget of 1.2 ps for the limit cycle (architecture, Budgets).

**Cause.** K_i was set for speed at the entry to TRACK. At the detector's linearised gain
(sigma_t = 6 ps) 1/16 LSB puts the integral zero near 8 MHz, above the crossover: the linear loop is
unstable and the bang-bang loop settles into a limit cycle whose amplitude sets its own gain.

**Fix (recommended to the logic).** K_i = 2^-10 LSB in tracking (FB = 12, KI = 4): integral zero
133 kHz at N = 32 (<= f_c/6), PM >= 74 deg (>= 58 deg even at sigma_t = 2 ps), limit cycle 0.2..0.3 ps
rms (no noise). That step alone removes a 2-LSB error at TRACK's entry in 2048 cycles, and the vp clamp lets the
pump hold only about 1.6 LSB, so the phase runs to 2.5 ns first: keep a larger step, 2^-4 LSB, for the
first 64 cycles of TRACK (a gear): the same case then peaks at 427 ps and stays within 300 ps
after 20 cycles (model).
