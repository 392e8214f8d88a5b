# Logic: a reference lost while the ring was stopped was never flagged

**Seen.** The logic in Icarus, with the ring model giving dclk only while dco_en is high: a reference
stopped in BIAS, in a probe's ring stop of BAND or in a band move of ACQUIRE left lock, lol and
cal_fail low for as long as it stayed away (design review N3). The logic bench's new cases show the
same on the RTL of commit d5d246a with the watchdog's clock tied back to dclk in a copy: no lol at
tt, ss or ff in any of the three states, and a status read after the reference returned showed none.

**Cause.** The watchdog counted dclk = f_dco / 4. The sequencer stops the ring on purpose in those
states, because a coarse change in a running ring can launch extra edges into it (design review S2),
and with the ring stopped the counter stood still. The ring's forced run in RESET and BIAS while the
flag was up only helped once the flag had been raised.

**Fix.** The watchdog counts wdclk from its own always-on oscillator (cells/wdosc.sp, no enable), whose
frequency the row `wdosc_range` holds to the 30..150 MHz that the limit of 15 cycles is designed for.
The three logic bench cases now flag lol 0.17..0.40 µs after the last reference edge at every corner
(commit d5d246a, model), and the ring stays stopped at its codes while the reference is away.
