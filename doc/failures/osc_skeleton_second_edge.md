# osc: a band jump started a second edge in the ring

**Seen.** In the first run of the osc bench on resident ngspice processes at tt (`signoff sim signoff/ridpll.toml osc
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
staircase of its own (bench/dco_meas.py, Resident). The span staircase still raises the band one step
at a time; its levels are checked the same way.

**Seen again.** The osc bench at ff on 60ef2a0 failed: the span staircase's fast end of band 16, after
band 15's, gave no period, and its two reruns took the frequency it had shown, about 990 MHz against a
guess of 400 MHz, so that each rerun ended before the ring's third crossing. The band changes of that
staircase also show single short periods (950 ps among 1425 ps ones) where the new path took over.

**Fix, second part.** A level that failed runs again at the frequency it showed only when that lies
within a third of its first guess, else at its first guess (84fb509).
