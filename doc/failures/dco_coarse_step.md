# DCO: coarse step of two inverters and a two-gate mux level was too large for the fine span

**Seen.** First build (ring of dco_line cells of two inverters, taps into a caterpillar NAND2 mux with a
through gate and a combine gate per level, ss corner, scratch ring decks at code 0..3): the coarse step was
205 ps of half period (cells 0.84/1.26 um) and 93 ps at best with larger gates, 113..153 ps with smaller
ones. With the fine loads' idle delay at alpha = 1.4 (failure note on the NOR2 load's idle delay) a fine span of two such steps costs
about 3x the step in the shortest loop: 250 ps base + 3 x 205 ps gives about 580 MHz at ss.

**Cause.** A skewed tree that keeps t0 two gates from the output cannot give steps smaller than one 2:1 level:
with t0 at depth 1, Kraft's inequality puts every other tap at depth >= 2, so tap k's path grows by at least
one level per step (a caterpillar). A level of a through NAND and a combine NAND plus a cell of two inverters
is four gate delays a step.

**Fix.** One forward inverter per tap (the line is cells of two inverters tapped after each inverter) and a
return chain of one NAND per level: T(k) = NAND(t(k), a(k)), R(k) = NAND(r(k+1), T(k)), one-hot a(k). The
step is two gate delays (105..115 ps at ss, 65 at ff). The return chain above the turn is static; its far
input is sel0, which makes r(c+1) = 1 for odd and even codes. Polarity is 2c+2 inversions from t0 for every
code. Cost: 32 taps (m = 5) for the ff range instead of 16.
