# DCO points: the ring keeps slowing for tens of nanoseconds after it starts

**Seen.** The ring fit's eleven points at tt (band 1, fine-1 46, vp about vrep = 0.902 V, schematic),
measured once as separate decks (8 settling cycles and 20 periods each, e08435a's bench/dco_meas.py)
and once as one staircase that waited only 8 periods at its start, gave frequencies 0.03 % apart at the
first level of the staircase and 0.08 to 0.12 % apart at every later level. Within the first level the period fell
from 1251.7 ps to 1248.6 ps over 28 periods, and the mean of periods 12..22 lay 0.7 ps below that of
periods 2..12. A level that followed the 20 mV supply step drifted by 0.12 ps between its halves.

**Cause.** After the enable and after a supply step the ring settles in two parts: within a period or
two, and then slowly, over about 100 ns, most of it in the first 40 ns. The separate decks measured every point inside that slow part,
so all their points read about 0.1 % slow, by amounts that differ a little from point to point. A
staircase whose first level is measured after 8 periods mixes one such point with settled ones, which
moved the fine-2 step by 13 % and the supply pushing by 5 %.

**Fix.** A staircase waits 8 periods and at least 40 ns before its first measured period, and a level at
its own supply goes last in its ngspice run (bench/dco_meas.py of 53d5b34). The same eleven points then read 0.07 %
faster than the separate decks at the centre, with K_vp 42.08 against 43.69 MHz/V, the fine-2 step
1.211 against 1.149 ps, the mean fine-1 step 5.629 against 5.614 ps and the pushing 611.9 against
610.7 MHz/V. The staircase also drives vp through 2 kOhm instead of the pump's 100 kOhm, and we have not
separated its share of the K_vp change from the drift's.

**Seen again.** The osc bench at tt on 53d5b34 (`signoff sim signoff/ridpll.toml osc --corner tt`,
schematic) printed fine_span 1.83 coarse steps and a pushing of 556 MHz/V, against 2.07 and 610.0 in
the CI of 10aa1de. The span points shared ngspice runs within 15 % of frequency, so a slow band end ran at
the fast end's period/50, a finer step than its own, and the ring's slowdown at period/50 fell on the
two ends unequally. The supply level came right after the fine-1 count had dropped by 8 loads. On
76466f0, which gives each span point an ngspice run at its own period/50 and waits 40 ns after loads fall
idle or the supply steps, fine_span came back to 2.09, but K_vp at 800 MHz read 40.5 MHz/V and the
pushing 579 MHz/V: the vp levels were split over two ngspice runs, and the first level of the second,
measured after its 40 ns, was still drifting.

**Fix, second part.** The start and every step that leaves the ring drifting wait 100 ns (0bc6254).
In the staircase of the eleven points, the levels that began 100 ns or more after the start differed
between the halves of their periods by 0.01 to 0.02 ps.

**Still open.** With the 100 ns wait, the osc bench at ff on 0bc6254 read K_vp at 800 MHz 8 % below
the CI of 10aa1de (20.6 against 22.3 MHz/V). The drift alone does not explain that, and the 2 kOhm vp
source of the staircases has not been compared with the pump's 100 kOhm on the same levels.

**Seen a third time.** Levels of two or four measured periods show the drift plainly. A staircase at
tt (band 1, fine-1 27, 43 and 43 with fine-2 full, period/200, a scratch driver on bench/dco_meas.py's
Resident, working tree before 77890e2) whose first level waited its 8 periods gave the fine-2 span as
7.449 ps; the same staircase whose first level waited 30 ns gave 7.750 ps, and the old bench at
dba9e1a 7.72 ps. In a span staircase at tt the first level's periods fell from 2106.8 to 2101.3 ps over
its first ten periods.

**Fix, third part.** The first level of every staircase that gives a figure waits 30 ns
(bench/osc.py, WARMUP), and K_vp's staircases begin at vrep, a level that no figure uses, before the
five offsets in balanced() order.
