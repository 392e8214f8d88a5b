# Loop benches' ring fit: the start level and idle loads tilt the fit

**Seen.** The model bench of dba9e1a at tt (`signoff sim signoff/ridpll.toml model --corner tt`,
schematic, period/200, no warm-up, levels in rising code order over two ngspice runs) read the fine-2
step 0.79 ps, against 1.089 ps in a run of b14dc83 at tt (whose levels waited 100 ns after the
start), and a fine-1 step of 6.27 ps against 5.63 ps. Seven fine-2 loads
then span less than one fine-1 step, lock did not rise within 40 us at N = 20, 30 and 32, and the bench
stopped at its supply step ("the supply step of 5 mV did not happen"). In the first try of the period/50
fit that replaced it, whose first level was the vp offset +50 mV, K_vp read 38.95 MHz/V: that level
lay 0.9 MHz below the parabola through the other four.

**Cause.** A started ring runs fast-changing for its first 20 ns (tt, 800 MHz code, period/50: 799.4 to
801.2 MHz over the first level's 20 periods) and then drifts up by about 0.15 MHz a 30 ns level, slowing
down. A level after loads fall idle starts a drift of its own: the centre read 0.22 MHz low after fine-1
went from 47 back to 45. The fit of dba9e1a took fine-2 at 0 after fine-1 had fallen by one count, and
each difference between levels far apart in time.

**Fix.** The loop benches' fit (ring_fit.loop_points of this change) starts at the centre and uses
that level for nothing, then takes the five vp offsets in an order that neither a linear nor a bending
drift tilts (ring_fit.vp_order), then fine-2 from 3 to 6 loads and the fine-1 counts above k, so that
every step after the start engages loads only and each difference is between neighbouring levels. At
tt the fine-2 step reads 1.093 ps at period/100 and 1.096 ps at period/200, and lock_time_us 13.54.

**Seen again.** With that order at period/50, the settling run's fit at ff read the fine-2 step
0.577 ps, against 1.054 ps at period/100, so seven fine-2 loads spanned 0.78 of a fine-1 step. At
period/50 some levels' periods jump from one period to the next by up to 2.9 MHz peak to peak (tt,
the same nine levels: 0.01 to 0.90 MHz rms by level, 0.05 to 0.14 at period/100), and 20 periods do
not average it out.

**Fix.** Both benches fit at period/100 (bench/loop.py FIT_PARTS, ring_fit.LOOP_GRID).
