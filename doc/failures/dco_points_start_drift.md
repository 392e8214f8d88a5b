# DCO points: the ring keeps slowing for tens of nanoseconds after it starts

**Seen.** The ring fit's eleven points at tt (band 1, fine-1 46, vp about vrep = 0.902 V, schematic),
measured once as separate decks (8 settling cycles and 20 periods each, e08435a's bench/dco_meas.py)
and once as one staircase that waited only 8 periods at its start, gave frequencies 0.03 % apart at the
first level of the staircase and 0.08 to 0.12 % apart at every later level. Within the first level the period fell
from 1251.7 ps to 1248.6 ps over 28 periods, and the mean of periods 12..22 lay 0.7 ps below that of
periods 2..12. A level that followed the 20 mV supply step drifted by 0.12 ps between its halves.

**Cause.** After the enable and after a supply step the ring settles in two parts: within a period or
two, and then slowly, over about 40 ns. The separate decks measured every point inside that slow part,
so all their points read about 0.1 % slow, by amounts that differ a little from point to point. A
staircase whose first level is measured after 8 periods mixes one such point with settled ones, which
moved the fine-2 step by 13 % and the supply pushing by 5 %.

**Fix.** A staircase waits 8 periods and at least 40 ns before its first measured period, and a level at
its own supply goes last in its session (bench/dco_meas.py of 53d5b34). The same eleven points then read 0.07 %
faster than the separate decks at the centre, with K_vp 42.08 against 43.69 MHz/V, the fine-2 step
1.211 against 1.149 ps, the mean fine-1 step 5.629 against 5.614 ps and the pushing 611.9 against
610.7 MHz/V. The staircase also drives vp through 2 kOhm instead of the pump's 100 kOhm, and we have not
separated its share of the K_vp change from the drift's.
