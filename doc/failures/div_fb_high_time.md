# Divider: fb high for three prescaler cycles only

**Seen.** The first swc held fb high for three prescaler cycles, 7.5 ns at N = 32 and 15 ns at
N = 16 (`bench/div.sp` on that swc: 0.187 and 0.375 of the period at tt 800 MHz and at ss 1.1 GHz).
The bang-bang detector (cells/bbpd.sp) decides on fb's level at ref's rising edge, so a lead of
more than fb's high time read as late and the integral path moved the ring the wrong way. With the
counter's waveform in the logic bench's divider model, the reference-lost relock never came, and
after a +10 mV supply step the ring stayed about 22 MHz fast with fine-1 moving the wrong way. The
settling run's ring model gave fb a 50 % duty and hid the fault.

**Cause.** fb was registered from count in 1..3, a fixed count of prescaler cycles, while the
detector needs fb high for about half of the feedback period to read either sign over half a
reference period.

**Fix.**
- fb's flip-flop now takes tc or (fb and count[3:0] != (P >> 1) + 1). fb is set at the load of P
  and cleared at the edge that leaves count (P >> 1) + 1, so it is high for P - (P >> 1) prescaler
  cycles. The divider bench measures 0.500, 0.529, 0.548 and 0.500 of the period at N = 16, 17,
  31 and 32 at ss 1.1 GHz, and the same within 0.001 at every other case.
- The rising edge is still the same flip-flop's output through the same two inverters. It moved
  4 ps later at tt 800 MHz and at ss 1.1 GHz with this change alone, from the small loads that the
  set/hold gate adds to tc and the fb pin, and 2 to 3 ps later together with the prescaler's fix
  ("Divider: the prescaler divides by 1 at ff, 1.71 V, 125 °C, 400 MHz"). Power at tt 800 MHz
  went from 315 µW to 325 µW.
- The count stays right at ss up to 1.35 GHz at N = 32 against the 1.1 GHz required. On the
  previous prescaler the compare's gate inputs on the count bits and on tc cost the count at
  1.4 GHz for N = 17. With the prescaler's fix N = 17 is right up to 1.5 GHz again.
- The settling run's ring model takes fb's high fraction from the divider on transistors at the
  corner (`divider_delays` in bench/loop.py), with its rising edge where it was. With both cells
  changed, `signoff sim signoff/ridpll.toml settle --corner tt` (ring model, the rest on
  transistors) measured div_fb_duty 0.4998, lock_error_ps 2.27 with lock high, and
  settle_peak_error_ps 1690 from a start 409 ps and 7.2 MHz off.
