# osc: a band jump started a second edge in the ring

**Seen.** In the first run of the session-based osc bench at tt (`signoff sim signoff/ridpll.toml osc
--corner tt`, working tree before 77890e2, schematic), the skeleton's quick level at band 11 read
1185 MHz, faster than band 5 before it. Its periods ran 0.7 to 1.0 ns for about 14 ns, then 2.74 ns.
The period law drawn through it gave the range bottom's level a negative period, and ngspice was
asked for a transient with a negative step.

**Cause.** The skeleton stepped the band from 5 to 11 in one level change. The forward line keeps
running past the selected tap, so a longer path switched in while an edge runs between the two taps
hands the mux the old level again and starts a second edge in the ring, which takes several periods
to die out. The loop's own band changes are one band at a time and were not looked at here.

**Fix.** The skeleton's bands fall from level to level (11, 5, 1), which only shortens the path, and
the skeleton checks that its periods rise with the band. Every precise level whose measured periods
lie more than 2 % apart, or which runs more than a third away from its guess, runs again in a
staircase of its own (bench/dco_meas.py, Session). The span staircase still raises the band one step
at a time; its levels are checked the same way.
