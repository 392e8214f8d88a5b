# Ten-cycle runs: the loop deck's cost is its time points, not its options

**Seen.** The `cycles` bench at tt on dba9e1a (`signoff sim signoff/ridpll.toml cycles --corner tt`,
schematic, machine shared with eight to ten other ngspice runs) took 43.3 CPU-minutes: quick points
and vrep about 4 minutes, the two K_vp points 3.5, the pre-roll 11.2 (10,837 time points for 241 ns)
and the main run 30.1 (27,552 time points for 607 ns). `step` adds a second main run, so the two
benches cost about three main runs, two pre-rolls and two code searches a corner.

We timed 150 ns pieces of the main deck (tt, band 1, fine-1 42, fine-2 position 4.76, the start of
the cycles run on b14dc83) with `rusage all`, one option changed at a time:

| deck | time points | Newton iterations | a point | CPU s | ring period | edges about a line | fb edges |
|---|---|---|---|---|---|---|---|
| as in the bench | 6,749 | 32,489 | 4.81 | 380 | 1250 ps | 1.91 ps rms | 107.158, 147.146 ns |
| vntol = 1e-4 | 6,733 | 31,020 | 4.61 | 389 | 1251 ps | 2.00 ps rms | 107.086, 147.130 ns |
| abstol = 1e-10, vntol = 1e-5 | 6,769 | 31,990 | 4.73 | 383 | 1252 ps | 1.88 ps rms | 107.088, 147.144 ns |
| reltol = 2e-3 | 6,390 | 30,990 | 4.85 | 362 | 1250 ps | 1.83 ps rms | 107.170, 147.170 ns |
| noopiter | 6,749 | 32,493 | 4.81 | 368 | 1250 ps | 1.91 ps rms | 107.158, 147.146 ns |
| step cap period/40 | 5,745 | 28,790 | 5.01 | 370 | 1253 ps | 5.23 ps rms | 107.390, 147.499 ns |

CPU seconds include about 15 s of reading and expanding the deck and move by about 5 % with the
machine's load; the counts do not.

**Cause.** The deck is as cheap a point as ngspice makes it. Of the transient's time, 72 % is device
evaluation (8.9 ms an iteration for about 1,650 kit transistors, each a BSIM4 with its body-resistor
network), 11 % factoring, 3 % solving, 3 % the truncation check and 10 % the rest, which holds the
XSPICE bridges and d_cosim. The DCO-only deck splits its time the same way (75, 10, 3, 3 and 8 %), so
the bridges and the logic cost a few percent at most. Its 4.92 iterations a point at period/50
(3.83 at period/200) match the loop deck's 4.8: the count follows the step, not the logic.

The step cap sets the points. In the main run of b14dc83, 80 % of the steps are exactly period/50 in
every phase (ring stopped, ring running, TRACK); the rest are the truncation control at clk_out's fast
edges (four or five points a ring period), 6 % rejected points, and about 0.18 breakpoint restarts a
nanosecond (the reference source's corners and fine-2's DAC steps), each costing about three points
(1.3 % of them). The tolerances move the iteration count by 5 % or less, and the looser absolute
tolerances change which state the operating point leaves in the swallow counter (fb's edges move by
70 ps). A cap of period/40 saves 15 % of the points but nearly triples the scatter of the ring's edges
and moves fb by 230..350 ps in 110 ns.

K_vp at the main run's step cost less but read worse. Three levels at period/50 in the order
-50, +50, -50 mV (a linear drift cancels) took 162 CPU-seconds against 225 for the two points at
period/100. At fine-1 40 they gave 48.2 MHz/V against 47.1 (two points, period/100) and 46.9 (six
levels after a 100 ns wait, period/50), but at fine-1 42, in a cycles run with that change, 38.1
against 44.8. Between fine-1 40 and 42 the gap between the -50 and +50 mV levels fell by 19 % at
period/50 (5.14 to 4.16 MHz) and by 5 % at period/100 (4.71 to 4.48 MHz).

**Fix.** The deck's options stay, and so do the two K_vp points at period/100. The saving comes from simulating less ring before the
measurements, in the pre-roll's schedule (bench/cycles.py, PRE-ROLL SCHEDULE):

- the presets take their five reference edges 2.5 ns apart instead of 5 ns, so the ring starts
  7.5 ns earlier in the pre-roll and in every main run. The logic takes the presets in Icarus; the
  analog part only passes the edges through the reference buffer, whose delay read 119.79 ps against
  119.71 ps.
- the first segment lasts 20 dclk periods instead of 24. It still ends over 20 ns after the latest
  first fb edge that the swallow counter allows (62 ring cycles after the ring's start).

The pre-roll side by side (tt, fine-1 42, same machine, scratch runs of bench/cycles.py's pre_roll):

| pre-roll | length | time points | Newton iterations | CPU s | segments (MHz at vrep) | fine-1 step | fine-2 step | start |
|---|---|---|---|---|---|---|---|---|
| presets 5 ns, first segment 24 dclk | 241 ns | 10,689 | 52,380 | 518 | 802.344, 800.636, 804.932, 797.920 | 5.46 ps | 0.886 ps | 42, 5.62 |
| presets 2.5 ns, first segment 20 dclk (40beef9) | 210 ns | 9,374 | 46,050 | 493 | 802.349, 800.461, 804.927, 797.846 | 5.51 ps | 0.980 ps | 42, 5.23 |

The fine-2 step moved by 11 %, less than the spread this measurement shows between neighbouring codes
(1.157, 0.886 and 1.149 ps at fine-1 40, 42 and 43).

The whole bench side by side (`signoff sim signoff/ridpll.toml cycles --corner tt`, schematic, both
with the start's count of bfa1974, run at the same time on one machine):

| cycles at tt | old schedule (bfa1974) | new schedule (40beef9) |
|---|---|---|
| pre-roll: time points, Newton iterations | 10,689, 52,380 | 9,374, 46,050 |
| main run: time points, Newton iterations | 27,957, 137,979 | 27,624, 136,857 |
| cpu_min (wall_min) | 35.06 (35.88) | 31.33 (31.37) |
| kvp800_mhz_per_v | 44.80 | 44.80 |
| start: fine-1, fine-2 position | 42, 5.620 | 42, 5.235 |
| fine1_step_ps, fine2_step_ps | 5.458, 0.886 | 5.512, 0.978 |
| ref_buffer_delay_ps | 119.71 | 119.79 |
| pump_on_error_ps | 27.1 | 14.4 |
| start_error_ps | 83.7 | 40.9 |
| lock_error_ps | 208.9 | 133.9 |
| count_error | 0 | 0 |
| spur_dbc | -50.5 | -59.2 |
| power_mw | 3.562 | 3.561 |
| vp_mean_mv | 7.18 | 2.90 |

The new schedule saves 4 % of the bench's Newton iterations (12 % of the pre-roll's, 1 % of the main
run's). The cpu_min differ by more, 11 %, because the old run shared the machine with more jobs for
longer. In both runs fb lags by a few more picoseconds every cycle: the start's fine-2 position lies
four positions above the segment it is measured from, so the spread of the fine-2 step, more than
the schedule, sets the start error. With
`step`'s two main runs a corner costs about three main runs and two pre-rolls, so the schedule saves
about 3 CPU-minutes a corner.
