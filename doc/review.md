# Review table

Each finding of the design review of the plan (R1..R12), each case of the second review of the plan
(S1..S5) and each finding of the review of the first closed loop (L1..L8), with the test or run that
covers it and its state. "Met" means the named run was made and gave the figure quoted; "open" items stand in
signoff/pending under the key given. Figures from block benches are schematic; model figures say so.

## Design review of the plan

| finding | fix in the design | test or run that covers it | state |
|---|---|---|---|
| R1 ring can't reach 800 MHz at ss | skewed NAND2 chain (t0 two gates from the output), one-inverter taps, stage-by-stage ss budget, alpha measured first | `osc` at ss: f_max 1013.9 MHz, band 0 at fine-mid 825 MHz; alpha 1.00 (budget 0.75, not met) and shortest loop 497.5 ps (budget 560) at ss (bench/osc_alpha.py) | range_top met |
| R2 split formula forgot the fine-2 bits | m = 1/2 log2(2^(l-3) C_nor2 / (2 C_inv + 4 C_nand2)) = 4.18 at l = 14 | model/split.py from bench/split_caps.sp; `osc` at tt: 1.71 / 2.43 / 2.11 mW (chosen m = 5 / m - 1 / m + 1) | split_least_power met (23.5 %) |
| R3 trim aimed the crossover, rows bound the -3 dB bandwidth | the model gives bandwidth = 1.25 f_c in the sampled loop (doc/failures/model_bandwidth_ratio.md); the trim aims f_c at 0.8..1.6 MHz so the bandwidth sits at 1.0..2.0 MHz | `model` bench: at tt 1.009..1.448 MHz, PM >= 77.2 deg; no figure at ss and ff (K_vp near 400 MHz is negative or near zero at ss) | open (pending rows bandwidth_low, bandwidth_high, phase_margin) |
| R4 pump trim could not span the gain | 6-bit pump, codes 16..63, 47..184 uA at tt (bench/cp.sp) | `model` bench bandwidth rows, from the pump current of every code measured at the corner | built; the untrimmed R/bias spread question is S5 |
| R5 band search could leave the target outside fine range | counting dclk over 32 reference cycles, a fifth probe picks the nearer bracketing band, fine span >= 2 steps, ACQUIRE band moves (rtl/band_search.sv, rtl/acquire.sv) | tests/rtl/tb_sequence.sv (the fifth probe both ways, band moves, behavioural ring); fine span: `osc`; every N on each corner's fitted model: `logic` bench, not built | unit cases met; `review-R5` open for the logic bench |
| R6 cal_fail at the top of the range | an end band is judged at its extreme fine-1 code before cal_fail (rtl/band_search.sv); the range top at ss | tests/rtl/tb_sequence.sv (both end bands, cal_fail at both ends); `osc` at ss; `logic` case at N = 32 on the ss fit not built | unit cases met; `review-R6` open for the logic bench |
| R7 ΣΔ at the reference would dither 18 ps rms | ΣΔ at dclk = f_dco/4 (rtl/sdm.sv) | `settle` prints wander_ps (rms of fb - ref over its last 32 cycles, a noiseless run: not random jitter); tests/rtl/tb_integ_sdm.sv (mean of fine2 over 2560 dclk cycles) | built; the noise budget's quantisation term is `jitter-budget` (open) |
| R8 fine-2/fine-1 hand-off ping-ponged | acquire on fine1 alone; F1_IN_F2 = 5 whole-step shift (one fine-1 step is 5.07 fine-2 LSBs at tt), elaboration refuses F1_IN_F2 > F2 - 2, so a hand-off lands at least 2 LSBs from the far end; lock holds across a hand-off | tests/rtl/tb_integ_sdm.sv drift runs (no reversal, jump <= |r-2| + K_i); fine2_span row (`osc`) | unit bench met (`bash tests/rtl/run.sh`); the `logic` case on the ring model is `review-R8` (open) |
| R9 spur budget contradicted the detector's | f_c lowered, ripple pole 12 MHz, systematic offset budget 60 ps | `det` prints offset_signed_ps (systematic, no mismatch: -0.5..-1.2 ps) beside the mismatch spread; `loop` spur_dbc | det met; reference_spur not met at tt (-21.8 dBc, from the standing error of lock_typical) |
| R10 reference loss went unseen | dclk watchdog (rtl/watchdog.sv): ref toggles synchronised into dclk clear a counter; on a trip lock drops, lol sets, the pump turns off and the codes hold; vp clamp to vrep +- 100 mV | tests/rtl/tb_watchdog.sv, tb_control.sv (reference stopped low, stuck high, one missing or extra edge); the pump bench shows the clamp holds 0.3..0.63 V, not 100 mV (doc/failures/pump_clamp.md) | watchdog met; clamp open: `review-R10` |
| R11 register writes and post-divide changes could glitch | register port synchronous to ref, one write per strobe, refused writes flagged and changing nothing else, one-hot pdiv changed only while clk_out is gated (rtl/regs.sv) | tests/rtl/tb_regs.sv, tb_control.sv (held strobe, refused writes, every post-divide change through a behavioural output buffer); `logic` cases on the fitted models not built | unit cases met; `review-R11` open for the logic bench |
| R12 transistor loop could take over 30 minutes a corner | the specification's two runs: the settling run with the oscillator and dividers behavioural (`settle`), and ten cycles on transistors started in lock (`cycles`, `step`) | `settle` prints sim_time_us and wall_s at every corner; the whole transistor loop took 5825 s at tt (doc/failures/loop_run_time.md) and is `make lock-full`, outside CI | settling run built; the ten-cycle runs are open (`review-L7`) |

## Second review of the plan (cases S1..S5)

| case | what held for the plan | state |
|---|---|---|
| S1 fine range can't follow supply and temperature drift after the band is placed | Held: the fine half-span is sized for half a coarse step plus margin, not for the drift of a ring from 1.89 V to 1.71 V and over temperature (measured drift in doc/blocks/dco.md). Rule for the fine stage: half-span >= 0.5 coarse step + full supply/temperature drift; a bench that places the band at one extreme and tracks to the other. | still open: `review2-S1` |
| S2 changing the coarse tap in a running ring can inject extra edges | the band search and ACQUIRE's band moves stop the ring (dco_en low) before every coarse change and restart it after (rtl/band_search.sv, rtl/acquire.sv) | tests/rtl/tb_sequence.sv: no coarse change while the ring runs | unit cases met; `review2-S2` open for the logic bench |
| S3 ACQUIRE steers frequency from a phase-only detector | ACQUIRE sets fine-1 from fcount's frequency error, restarts the swallow counter on a reference edge, then lets `late` steer (rtl/acquire.sv) | tests/rtl/tb_sequence.sv (the hand-over, behavioural ring) | unit cases met; the divider has no restart input yet: `review2-S3` open |
| S4 tracking K_i far too small to finish the hand-off | Held. Fixed in rtl/integ.sv: the step starts at 2^-4 LSB on entry to TRACK, halves at each reversal of `late` down to 2^-10 LSB, and doubles again after 16 equal decisions (L1). | fixed (logic); lock time from reset is `lock_time` (open) |
| S5 bandwidth trim can't see R or bias spread | the trim is a table by N and placed band (rtl/pump_trim.sv, typical-corner values) with an input for an Icp*R scale; the measurement itself (a scaled pump current through a matching res_high_po against a fraction of the supply) is not built | tests/rtl/tb_pump_trim.sv (table, hook, clamps) | `review2-S5` open |

## Review of the first closed loop (L1..L8)

| finding | fix in the design | test or run that covers it | state |
|---|---|---|---|
| L1 the integral path can't remove a realistic frequency error | the step enters TRACK at 2^-3 LSB, halves at each reversal and doubles again, up to its entry step, after 16 equal decisions (RUN in rtl/ridpll_pkg.sv; 8 held the gear at its top, doc/failures/logic_gear_run_8.md) | tests/rtl/tb_integ_sdm.sv (the gear both ways); tests/model/test_loop_settling.py (model: TRACK entered 2.7 MHz off settles below 100 ps in 1.44 us slow, 1.12 us fast); the settling run | met at tt and ss (logic bench: 2 and 5 ps); the logic bench's gear case fails at ff (+2.7 MHz: 1133 ps, the clamped proportional path), `review-L1` |
| L2 lock never looks at phase | a quiet cycle needs the integral step geared down (five reversals of `late` from the entry step, none undone by a run) and a reversal within 64 cycles; lock falls when the step reopens or late stops reversing; an 8-cycle window missed lock in a settled noiseless loop (doc/failures/logic_lock_drops_in_lock.md) | tests/rtl/tb_lockdet.sv (late held 64 cycles: no lock; the flags and the window both ways); tests/rtl/tb_top.sv; lock_out of the settling run | met |
| L3 the oscillator bench can't resolve K_vp | points of 8 settling cycles and 20 measured periods, crossings interpolated between points at period/200 (bench/measure.py, its tests in tests/measure); the `osc` bench takes every figure from them: K_vp (five vp offsets 25..100 mV about the corner's vrep), the range top and the steps near 800 MHz at period/200, the fine spans and the range bottom at period/50 (differences of hundreds of ps, at most 1.8 ps off a period); quick points only place codes; the `model` bench's K_vp and fine-2 step and the settling run's ring fit use the same points | `osc` prints kvp_min_mhz_per_v, kvp_max_mhz_per_v, kvp_norm_spread; the project's row kvp_positive | CI measures K_vp at the bands nearest 400 and 800 MHz (each band costs about 15 CPU-minutes); every serving band only by `make osc-bands`, not run yet: `review-L3` open |
| L4 K_vp spreads more than the trim can cover | the proportional load is a pfet MOS capacitor on y with its gate on vp (cells/dco_fine.sp): dQ/dvp = -Cox*A, a slope over the whole vp range (doc/failures/dco_rc_load_threshold.md); the pump's R is nine res_high_po units and its codes 8..63, and the trim is a table by N and placed band (doc/failures/pump_gain_short_at_ff.md, model/trim_table.py) | `osc` kvp_positive at every corner; K_vp / f^2 by corner in the DCO datasheet; `model` bandwidth_low, bandwidth_high, phase_margin at every corner | gain positive and monotonic; spread over corners about 4:1 against 3:1 (it follows y's driver), `review-L4` open; the bandwidth rows are met at every corner in the model with the ss end at code 8 and the ff end at code 63 |
| L5 the closed-loop bench did not measure what it claims | the settling run enters TRACK as the logic does (gear at its top), starts a fine-1 step or more off frequency and 300..500 ps behind, and runs until the trend over 10 cycles is flat and lock is high | `settle` prints start_freq_error_mhz, start_error_ps, trend_ps_per_cycle | settling run met; ten-cycle runs open (`review-L7`) |
| L6 the ring is ten times more sensitive to supply than to vp | the settling run's ring model carries the pushing measured at its corner; the loop model's ring carries it too (K_vdd = 608 MHz/V at 800 MHz, f^2 law) | `osc` prints pushing_800_mhz_per_v (607.9 MHz/V at tt); `settle` prints pushing_mhz_per_v; the logic bench's supply-step case (model, tt: +-10 mV after lock recovered without lol, within 100 ps 12.5 / 12.1 us after the step) | recovered, but the phase swings 17 ns first: `review-L6` open |
| L7 the transistor loop spent its time before measuring | two runs: settling run (behavioural ring and dividers), ten cycles on transistors | `settle` wall time; `cycles` and `step` not built | `review-L7` open |
| L8 the logic synthesised is not the IP's | one package for the split, rtl/ridpll_pkg.sv, read by the RTL, model/ip_split.py and the benches; the synthesised top has the IP's 101 port bits | `make rtl`; the flow's netlist is not built | `review-L8` open (flow) |
