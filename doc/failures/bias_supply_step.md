# Bias: a supply step landed across R_U and moved Icp by 15 %

**Seen.** A +90 mV supply step in 1 ns, on the bias and its pump together, moved the pump's current
at code 63 (up held, vp held at vrep) by up to 15.2 % at tt and 15.6 % at ss, where it settles 5.9 %
and 6.0 % higher since I_ref follows vdd. The deck was bench/bias.sp of commit 3aac0ca with the ntail
ports taken out, on the cells of commit 4a20068, with bench/blocks.py's corner headers, schematic.

**Cause.** The divider's tap vt had its filter capacitor XCT to vss. A fast step moves vdd at once
while vt stays where it was, and the OTA holds R_U's low end at vt, so the whole step lands across
R_U on top of its 5/21 of vdd (about 0.41 V). That is up to +22 % of the reference current until the
divider's 35 ns filter has moved vt.

**Fix.** XCT returns to vdd (commit 3aac0ca). vt then moves with vdd at once and R_U keeps 5/21 of
the old supply, and the filter only carries vt to 5/21 of the new one. On the new cells the bench gives 5.87 %
at tt, 5.97 % at ss and 5.71 % at ff, each within 0.002 points of its settled change, so nothing
overshoots (`signoff sim signoff/ridpll.toml bias --corner tt,ss,ff` on commit 31faf0a; every corner
and crossing in "Bias (datasheet)", section "Figures").

The same capacitor holds vt near vdd while the supply ramps, and the divider then carries it down
in a few of its time constants. On the same deck the reference stays within 5 % of its final value
from 195 ns after the start of a 100 ns ramp at tt and 231 ns at ss, against 226 and 283 ns on the old
cells, whose vt lagged the ramp with its capacitor to vss and let the current overshoot.
