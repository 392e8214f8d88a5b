# Oscillator bench: quick points read the ring 1.3 % slow

**Seen.** At tt, band 2, fine-1 20, fine-2 3, vp = 0.9 V, the `osc` bench's point gave 802.76 MHz
(`signoff sim signoff/ridpll.toml osc --corner tt`); the same code measured over 20 periods after 8
settling cycles, each crossing between points at period/200 (bench/measure.py, `dco_meas.measure_precise`),
gave 813.46 MHz. The settling run's code search, which starts from quick points, placed fine-1 two to
three loads away from the 800 MHz crossing at ff.

**Cause.** A quick point settles two cycles after the enable and measures two more on a period/50
grid: the ring is still leaving its start-up state, and each crossing carries up to ±18 ps of grid
error (design review L3).

**Fix.** Every figure the settling run fits is taken from precise points, and its second round places
fine-1 from a precise point before the fine-1 steps are measured; quick points only pick the band.
The `osc` bench still reports from quick points (`review-L3` on signoff/pending).

**Seen again.** With the figures taken from points of 8 + 20 periods (`signoff sim signoff/ridpll.toml osc
--corner tt,ss,ff`), the smallest fine span at tt is 2.05 coarse steps where quick points had printed 1.74
(1.80 against 1.56 at ss, 1.98 against 1.47 at ff, the load on y changed in between): a quick point reads the
two ends of a band unequally, and a span is their difference. Quick points now only place codes.
