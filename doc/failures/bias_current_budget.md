# Bias over the pump's resistor: its first tap put the current outside the plan's budget at ff

**Seen.** The first V/R bias held 6/22 of vdd across its two resistor units. `signoff sim
bench/crossings.toml bias cp` at the seven conditions on commit 034be86 (schematic) gave 22.1 uA at
tt, 17.6 at ss and 27.6 at ff, and the architecture budgets the reference at 20 uA +-25 % (15..25 uA).

**Cause.** The current now follows 1/R by design, and R spans -16..+19 % over the corners on top of
the supply's +-5 %. A nominal of 22 uA left no room for that at ff.

**Fix.** The tap moved to 5/21 of vdd (commit f4c898a): 19.3 / 15.4 / 24.2 uA at tt / ss / ff and
16.7..20.5 uA at the crossings, the same run on that commit. The pump's figures and the trim table were
refitted to it (codes 13..54).
