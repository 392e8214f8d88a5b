# Model: the crossover window cannot hold the bandwidth rows against the untrimmed spread

**Seen.** `python3 model/loop_linear.py` (linear z-domain model, defaults): after trim, the
closed-loop -3 dB bandwidth is 1.22..1.25 MHz for f_c 0.95..0.99 MHz, a ratio of 1.24..1.31, not the
1.4..1.6 of the architecture's Loop budget (design review R3). With Icp*R off by x0.75..x1.25 (bias
and res_high_po, which the table trim can't see) the bandwidth at the trimmed codes spans
0.92..1.60 MHz: below the bandwidth_low row (1.0 MHz) at x0.75.

**Cause.** The plan's ratio counted the 12 MHz ripple pole (6 deg) as a continuous-time lag, and
took the bandwidth of a loop with less margin. In the sampled loop the pump's charge lands inside the
cycle that follows it (a = exp(-T_ref/RCr) = 0.05 carries to the next), so the pole costs under 1 deg;
the phase margin is 74..79 deg and the bandwidth about 1.25 f_c. The window's lower part
(f_c 0.75..0.82 MHz) then gives bandwidth < 1.0 MHz, and centring f_c at 0.95 MHz leaves +-19%
of room, less than the +-25% spread.

**Fix (recommended; the architecture's window is the lead's to change).** Aim the trim at the
bandwidth's geometric centre: f_c about 1.13 MHz, window 0.8..1.6 MHz (bandwidth 1.0..2.0 MHz).
`python3 model/loop_linear.py --set fc_window=0.8e6,1.6e6` picks codes 28 (N = 32) .. 57 (N = 16),
bandwidth 1.41..1.45 MHz, PM >= 75 deg, and x0.75..x1.25 of Icp*R stays inside: 1.03..1.88 MHz,
PM >= 72.9 deg. Failing that, the trim has to measure K_vp*Icp*R itself, not K_vp alone.
