# Ten-cycle runs: the start's fine-1 count fell outside the pre-roll's segments

**Seen.** `signoff sim signoff/ridpll.toml cycles --corner tt` on dba9e1a (schematic): the quick
points gave fine-1 40, the pre-roll measured 39, 40 and 41 (813.3, 810.4 and 805.0 MHz at vrep) and
extrapolated the start to 42. fb met the reference 241 ps early at the pump's first edge and 324 to
449 ps early through TRACK: start_error_ps 402.6, lock_error_ps 448.6, spur_dbc -38.1 (limit -35).

**Cause.** Since the DCO decks load osc as the IP does (2b1cb7d), the quick points read the ring
slower than the loop deck does, where before they read it faster. Their line over the fine-1 range put
800 MHz at fine-1 41.4; the pre-roll puts it near 42.5. start_codes still took one load below the
quick points' count, which was right for the old decks, so 800 MHz lay two loads above the middle
segment. The extrapolation by the mean fine-1 step misses the alternating loads (4.4 and 8.3 ps
here) by picoseconds a period, which add up over the ring periods before fb's first edge.

**Fix.** start_codes takes one load above the quick points' count (bfa1974). The same bench on bfa1974
measured 41, 42 and 43 and started at 42 (measured), fine-2 at 5.62: pump_on_error_ps 27.1,
start_error_ps 83.7, lock_error_ps 208.9, spur_dbc -50.5, count_error 0, power_mw 3.56. fb now lags
by a steady 15 ps more every cycle, so the main ring runs about 0.5 ps a period slower than the start
predicts. fine-2's position lies 4.1 positions above the segment it is measured from, and the fine-2
step that carries it there reads 0.89 ps here against 1.16 and 1.15 ps at fine-1 40 and 43.
ss and ff have not been run with this change.
