# buf bench: a shortened run left 44 of 90 samples without a figure

**Seen.** To make CI shorter the buf bench's duty run was cut from 11 ns (cycles 3 to 8) to 6.5 ns
(cycles 2 to 5). In the clean-clone `signoff run` 44 of its 90 runs (30 mismatch samples at tt, ss and
ff) printed no duty: the measures of the fifth rising edge found nothing, so duty_cycle failed.

**Cause.** At 800 MHz the ring's fifth rising edge comes at about 6.45 ns; the one trial run before the
change (tt, no mismatch, 802 MHz) fitted with 50 ps to spare, and any slower sample missed it.

**Fix.** The run is 8.5 ns (about two periods of margin at 800 MHz, and room for a ring 20 % slow),
still cycles 2 to 5; `signoff sim signoff/ridpll.toml buf --corner tt,ss,ff` with its 30 samples a
corner was run on it before it was committed.
