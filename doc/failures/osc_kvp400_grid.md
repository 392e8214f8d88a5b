# osc: K_vp near 400 MHz at the band's own period/50

**Seen.** The osc bench on resident ngspice processes at tt (working tree before 77890e2, schematic) measured K_vp at
band 9, fine-1 31, fine-2 3, at the band's own period/50 (a 49 ps step): 14.79 MHz/V at 390.2 MHz. The
old bench at dba9e1a, same corner and machine, gave 11.38 MHz/V at 407.7 MHz at period/200.

**Cause.** A step of 49 ps reads the ring 4 % slow there, and K_vp near 400 MHz moves the period by
only about 9 ps over the five vp levels, so the grid's error in single crossings is a large share of
it. The comparison that allowed period/50 for K_vp was made at 800 MHz, where period/50 is a 25 ps
step.

**Fix.** Every K_vp staircase runs at the time step of period/50 at 800 MHz, so the band near 400 MHz
runs at its period/100 (bench/osc.py, KVP).

**Seen again.** At ff the fix is not enough: the ff run on 84fb509 read K_vp at band 13 as 3.70 MHz/V at
the 25 ps step, while the same staircase gave 5.88 at 12.5 ps and 5.73 at 6.25 ps (a scratch driver on
the Resident class, the ff run's header and cells). The ring's edges at ff are fast enough that a 25 ps step
moves single periods by up to 0.3 %.

**Fix, second part.** K_vp's staircases at every corner now run at period/100 of 800 MHz (12.5 ps), and
the fine staircase at period/200, for about twice the cost of those staircases (bench/osc.py, KVP and
FINE). Its figures at every corner are the CI's (README).
