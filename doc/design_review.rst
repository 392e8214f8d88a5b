Design review table
===================

We track every finding of five reviews here. These are the design review of the plan (R1..R12), the
second review of the plan (S1..S5), the review of the first closed loop (L1..L8), the review of the
calibrating loop (M1..M9), the review of the landed loop (N1..N5) and the review of the path to the
whole specification (P1..P8). Each row gives the case that showed the finding, its severity, the fix in
the design or the reason there is none, the test or run that covers it, and its state. The failing
cases are the ones stated in the reviews. Figures from the block benches are schematic, and model
figures are marked as such.

Severity is judged by the effect on the specification's rows:

- **critical** means a row could not be met or the loop could not lock,
- **major** means a degraded figure or a missing check,
- **minor** means a documentation or margin matter.

The state is one of these:

- **met** means the named test or run was made and gave the figure quoted,
- **open** means the finding stands in signoff/pending under the key given,
- **not built** means the test or run does not exist yet, and its key is given.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1. The ring can't reach 800 MHz at ss.
     - At ss with m = 4 and the shortest code, a balanced eight-level NAND2 tree, the enable NAND and
       the fine drivers come to 665 ps before the fine loads (at least 210 ps) and the pfet load (at
       least 117 ps). That is about 990 ps a half period, or 500 MHz.
     - critical
     - A skewed NAND2 tree with t0 two gates from the output, taps of one inverter, and a
       stage-by-stage budget at ss with alpha measured first (cells/dco_line.sp, cells/dco_mux.sp).
     - ``osc`` at ss (``range_top``) and bench/osc_alpha.py at ss.
     - Met. f_max at ss is 979.5 MHz and the shortest loop is 497.5 ps against a budget of 560 ps.
       Alpha is 1.00 against its budget of 0.75, which is not met, so the range is reached with a
       small coarse step instead (doc/blocks/dco.md).
   * - R2. The split formula left out the three fixed fine-2 bits.
     - With l counting every bit, n = l − m − 3. The plan's formula used 2^l where the three fine-2
       bits make it 2^(l−3), which put m 1.5 bits too high.
     - major
     - m = ½·log2(2^(l−3)·C_nor2 / (2·C_inv + 4·C_nand2)), which gives 4.18 at l = 14 from the
       measured capacitances. m = 5 was chosen because it reaches the range with more steps to spare
       than m = 4 and switches the least capacitance of the two.
     - model/split.py from bench/split_caps.sp, and ``osc`` at tt with m and m ± 1
       (``split_least_power``).
     - Met. The powers are 1.67, 2.43 and 2.15 mW at m = 5, 4 and 6, a margin of 28.8 %
       (doc/blocks/dco.md).
   * - R3. The trim aimed the crossover, but the rows bound the closed-loop −3 dB bandwidth.
     - At every corner and N, the integral zero, the ripple pole and the loop delay put the −3 dB
       bandwidth near 1.6·f_c. An f_c of 1.4 MHz then gives 2.24 MHz, and the window's top of
       1.75 MHz gives 2.8 MHz, above the 2.0 MHz limit.
     - critical
     - The sampled-loop model gives a bandwidth of 1.25·f_c (doc/failures/model_bandwidth_ratio.md).
       The trim aims f_c at 0.8..1.6 MHz, so the bandwidth sits inside 1.0..2.0 MHz.
     - ``model`` bench rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` at every
       corner and N.
     - Met at every corner with the 9-unit pump (model). The model bench gives 1.46..1.53 MHz and
       72.5° at tt, 1.47..1.94 MHz and 66.7° at ss, and 1.29..1.48 MHz and 75.8° at ff.
   * - R4. The pump trim could not span the gain.
     - N = 16 with K_vp near 15 MHz/V needs Icp·R of about 6.4 V. A 5-bit pump over codes 8..31 spans
       3.9:1, not the 10:1 needed.
     - critical
     - A 6-bit pump. Its R became nine res_high_po units (about 100 kΩ at tt) and its codes 8..63
       when the proportional load became a MOS capacitor (doc/failures/pump_gain_short_at_ff.md). It
       gives 47..184 µA over codes 16..63 at tt (bench/cp.sp).
     - ``model`` bandwidth rows at every corner and N, from the pump current per code measured at the
       corner.
     - Met at every corner (model), as for R3. The spread of R and bias that the table can't see is
       S5.
   * - R5. The band search could leave the target outside the fine range.
     - At ff and N = 16, counting fb over 32 cycles resolves ±3.1 % against a band step of 5.6 %. The
       search's error is one-sided up to a step and the fine range reached ±0.75 step, so about a
       third of the pairs of N and corner never lock.
     - critical
     - The band search counts dclk over 32 reference cycles (8N counts) wherever a count over 4
       cycles can't decide a probe, and places the nearer bracketing band on full counts of both
       (the fifth probe's choice). The fine span is designed for about two coarse steps (1.80 at least,
       measured). ACQUIRE moves the band when fine-1 pins, with two moves or 256 cycles before
       cal_fail (rtl/band_search.sv, rtl/acquire.sv).
     - tests/rtl/tb_sequence.sv covers the fifth probe both ways and the band moves around a
       behavioural ring. The logic bench (bench/logic.py) runs the band-edge case at every N on each
       corner's fit.
     - Met. The unit cases pass, and the band-edge case passes at every corner (python3
       bench/logic.py on commit 368982b, model): fine-1 enters TRACK at least 14 codes from its
       ends and lock comes within 14.86 µs.
   * - R6. cal_fail rose wrongly at the top of the range.
     - At ss and N = 30..32, the top band counted at fine-mid gives about 740 MHz, though its lightest
       code reaches 800 MHz.
     - critical
     - An end band is judged at its extreme fine-1 code before cal_fail (rtl/band_search.sv). The
       range budget asks for 820 MHz or more at fine-mid of the top band.
     - tests/rtl/tb_sequence.sv (both end bands, cal_fail at both ends), ``osc`` at ss, and the logic
       bench's R6 case at N = 32 on the ss fit.
     - Met. The logic bench judges band 0 at fine-1 0, places it and locks in 16.78 and 16.50 µs
       (doc/blocks/logic.md). Band 0's fine middle is 795.4 MHz on the ss fit, below the 820 MHz
       budget, and the end-band rule carries the case.
   * - R7. A ΣΔ at the reference rate would dither 18 ps rms.
     - At ss and N = 32 in tracking, one fine-2 LSB (about 1.25 MHz) held for one reference period
       moves the phase 62 ps.
     - major
     - The ΣΔ runs at dclk = f_dco/4 (rtl/sdm.sv), at most 8 ps a step and about 0.8 ps in band. The
       deterministic wander is reported apart from random jitter.
     - ``settle`` prints ``wander_ps``, the rms of fb − ref over the last 32 cycles of a noiseless
       run. tests/rtl/tb_integ_sdm.sv checks the mean of fine2 over 2560 dclk cycles.
     - Open, ``budget-wander`` and ``jitter-budget``. The wander is 3.2, 3.6 and 2.5 ps at tt, ss and
       ff against a budget of 1.5 ps. The noise budget's quantisation term is not written.
   * - R8. The fine-2 to fine-1 hand-off ping-ponged.
     - fine2 at 7 steps fine1 and reloads 4. That is +4 LSB, about 5 MHz, and a phase hit of
       0.5..0.7 ns (above 300 ps), after which it steps back.
     - critical
     - ACQUIRE works on fine-1 alone with fine-2 held. At an end fine-2 shifts by F1_IN_F2 = 5 LSBs,
       the whole equivalent of one fine-1 step (5.07 LSBs at tt), and elaboration refuses F1_IN_F2
       above F2 − 2, so a hand-off lands at least two LSBs from the far end (rtl/integ.sv,
       rtl/ridpll_pkg.sv).
     - The drift runs of tests/rtl/tb_integ_sdm.sv (no reversal, bounded code jump), ``fine2_span``
       from ``osc``, and the logic bench's drift case at tt.
     - Met in the model. The unit benches pass, at r = 6.86 too. On the logic bench (commit c38870a)
       the drift of 2^-8 LSB a cycle crosses two fine-1 steps and back with four hand-offs, 69 ps at
       most and lock held: fine-1 now takes its code on the falling edge in TRACK, level with fine-2
       after the crossing (doc/failures/logic_handoff_phase_hit.md), and the surging gear ends the
       runs before lockdet's 64-cycle window.
   * - R9. The spur budget contradicted the detector's.
     - At ss with f_c at 1.75 MHz, a 90 ps offset between the PFD and the bang-bang detector
       (detector 3σ plus pump mismatch) gives −34.9 dBc against the −35 dBc limit.
     - critical
     - R3's lower crossover with a ripple pole at 12 MHz gave −43 dBc at 90 ps in the plan's
       estimate, and the 9-unit R has since lowered the pole to about 5.3 MHz. The systematic offset
       is budgeted at 60 ps or less.
     - ``det`` prints ``offset_signed_ps`` (systematic, without mismatch) beside the mismatch spread.
       ``reference_spur`` is taken from the ten-cycle run ``cycles``.
     - The detector is met, with a systematic offset of −0.5..−1.2 ps (doc/blocks/bbpd.md). The spur
       is not built (``ridpll:spec:reference_spur``). The whole transistor loop gave −21.8 dBc at tt
       before the gear and lock repairs.
   * - R10. Reference loss went unseen.
     - The reference stops while locked. The logic, clocked by it, freezes with lock high, the PFD
       holds DN, vp rails and the clock moves by tens of MHz.
     - major
     - A watchdog (rtl/watchdog.sv) is cleared by synchronised reference toggles. On a trip lock
       drops, lol sets, the pump turns off and the codes hold. A clamp holds vp within vrep ± 100 mV.
       The watchdog counts the always-on wdclk since N3.
     - tests/rtl/tb_watchdog.sv and tests/rtl/tb_control.sv (reference stopped low, stuck high, one
       missing or extra edge), the logic bench's reference-lost case, and the pump bench
       (bench/cp.sp) for the clamp.
     - Open, ``review-R10``. The watchdog passes on the unit benches and on the logic bench (relock
       5.06 µs after the clearing write, logic bench on d5d246a, model). The clamp holds vp within 0.3..0.63 V of vrep, not 100 mV
       (doc/failures/pump_clamp.md).
   * - R11. Register writes and post-divide changes could glitch or deadlock.
     - A post-divide change from 2 to 4 that passes 00 (÷1) sends 800 MHz pulses to a 200 MHz
       system. A write strobe held high restarts the band search every cycle.
     - major
     - The register port is synchronous to ref and writes once a strobe. Refused writes are flagged
       and change nothing else. The post-divide is one-hot and changes only while clk_out is gated
       low (rtl/regs.sv).
     - tests/rtl/tb_regs.sv and tests/rtl/tb_control.sv (held strobe, refused writes, every
       post-divide change through a behavioural output buffer), and the logic bench's register case.
     - Met. On the logic bench the shortest clk_out pulse is 1.00 of the faster half period, and a
       held strobe gives one restart (doc/blocks/logic.md).
   * - R12. The transistor closed loop could take over 30 minutes a corner.
     - At ss and N = 32, 5..6 µs simulated at about 1 ms a time point takes 20..40 minutes.
     - major
     - The specification's two runs. The settling run (``settle``) has the oscillator and dividers
       behavioural, and ten reference cycles on transistors start in lock (``cycles``, ``step``).
     - ``settle`` prints ``sim_time_us`` and ``wall_s`` at every corner. The whole transistor loop
       is ``make lock-full``, outside CI (5825 s at tt, doc/failures/loop_run_time.md).
     - Open, ``review-L7``. The settling run and the ten-cycle runs are in CI (signoff/ridpll.toml).
       A ten-cycle run costs about 25 CPU-minutes a corner (``signoff sim signoff/ridpll.toml cycles
       step --corner tt``): the start lands within 14 ps at the first edge, but the pump's enable
       swing leaves 185 ps (tt) at the first edges of TRACK.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1. The fine range can't follow supply and temperature drift after the band is placed.
     - A band placed at one supply and temperature, then the supply moving over 1.71..1.89 V and the
       temperature over −40..125 °C. At the tt point nearest 800 MHz the ring moves 114 MHz with
       supply and 56 MHz with temperature, while the fine half-span of about 118 MHz also carries
       half a coarse step (51 MHz).
     - critical
     - None yet. The rule for the fine stage is a half-span of at least half a coarse step plus the
       whole drift, which needs about twice the present fine span, and the shortest loop at ss can't
       carry that with alpha at 1.0. A re-band from ACQUIRE when fine-1 reaches an end, or a
       regulated ring supply, are the ways out (doc/blocks/dco.md).
     - bench/osc_drift.py measures the drift at a fixed code. A bench that places the band at one
       extreme and tracks to the other is not built.
     - Open, ``review2-S1``.
   * - S2. Changing the coarse tap in a running ring can inject extra edges.
     - A coarse code changed while the ring runs, by the band search or by one of ACQUIRE's band
       moves.
     - critical
     - The band search and ACQUIRE's band moves stop the ring (dco_en low) before every coarse change
       and restart it after (rtl/band_search.sv, rtl/acquire.sv).
     - tests/rtl/tb_sequence.sv counts coarse changes made while the ring runs or within 5 ns of its
       stop or restart. The logic bench's from-reset cases watch the same.
     - Met on the unit benches and on the logic bench.
   * - S3. ACQUIRE steered frequency from a phase-only detector.
     - ACQUIRE steering fine-1 from ``late``, which gives only the sign of the phase. With the ring
       off frequency the phase slips cycles, and the decisions no longer tell which way the
       frequency is wrong.
     - critical
     - ACQUIRE sets fine-1 from fcount's frequency error, restarts the swallow counter on a reference
       edge through div_en, and then lets ``late`` steer (rtl/acquire.sv). The counter's run pin
       (cells/swc.sp, a kit buffer in ridpll_analog) holds it while div_en is low, and fb's first rise
       comes at the first edge of p after div_en's, with a first period of N.
     - tests/rtl/tb_sequence.sv; the logic bench's from-reset cases, around model/div_model.sv, which
       steps as the cell does; bench/div.sp (two restarts a case); the model bench's divider deck
       (the restart on transistors at each corner) and its lock from reset over 16 phases of the
       count at every N (``lock_phase_misses``, ``lock_time``).
     - Met. Without the restart 16 of 272 runs from reset ended in cal_fail at ss
       (doc/failures/div_no_restart.md).
   * - S4. The tracking K_i was far too small to finish the hand-off.
     - TRACK entered with ACQUIRE's residual of up to half a fine-1 step (±1.9 MHz) and an integral
       step of 2^-10 fine-2 LSB. A residual of 2.7 MHz takes about 3,700 cycles (150 µs).
     - critical
     - A gear in rtl/integ.sv. The step enters TRACK at 2^-3 LSB, halves at each reversal of ``late``
       down to 2^-10 LSB, and doubles again after 16 equal decisions (L1).
     - tests/rtl/tb_integ_sdm.sv (the gear both ways), tests/model/test_loop_settling.py, and the
       logic bench's gear cases.
     - Met for the logic. Lock time from reset stays open as ``ridpll:spec:lock_time``.
   * - S5. The bandwidth trim can't see R or bias spread.
     - ±25 % of Icp·R at a fixed N and band, which a table indexed by N and band can't see. In the
       model it takes the bandwidth out of 1..2 MHz at ss (high N, code 8) and at ff (low N,
       code 63).
     - critical
     - The trim is a table by N and placed band, fitted from the corner fits (model/trim_table.py,
       rtl/pump_trim_table.svh), with an input for an Icp·R scale (rtl/pump_trim.sv). Rather than
       measure Icp·R, the bias makes it: its current is a fraction of the supply over two units of
       the loop filter's res_high_po (cells/bias.sp).
     - tests/rtl/tb_pump_trim.sv (table, scale input, clamps); the model bench's crossing rows at ss
       and ff (``ss_cold_*``, ``ss_rc_low_*``, ``ff_hot_*``, ``ff_rc_high_*``).
     - Met by the bias. The pump's reference current is a fraction of vdd over two units of the
       loop filter's resistor (cells/bias.sp), so Icp·R holds over the bias's spread, R's corner and
       the temperature, and moves only with the supply. The trim's scale input stays at unity. Model
       bench at ss and ff with their crossings (de17f34, model): Icp·R at code 63 over the load on vp
       is 0.86..1.00 of its corner's at every crossing, and every crossing's bandwidth stays inside
       1..2 MHz (doc/crossings.md).

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - L1. The integral path can't remove a realistic frequency error.
     - A tracking step of 2^-10 fine-2 LSB moves 0.73 kHz a cycle at tt. The proportional path holds
       about 200 ps per MHz of residual, so a residual above about 1.5 MHz breaks 300 ps, and ACQUIRE
       leaves up to ±1.9 MHz. 2.7 MHz takes about 3,700 cycles (150 µs), and a reversal from ringing
       or noise shrank the gear for good.
     - critical
     - The step enters TRACK at 2^-3 LSB and halves at each reversal. A run of RUN = 16 equal
       decisions reopens it and surges it to 2 fine-2 LSBs a cycle, with a proportional term of 8
       steps on the applied codes (rtl/integ.sv, rtl/ridpll_pkg.sv). A run of 8 held the gear at its
       top (doc/failures/logic_gear_run_8.md).
     - tests/rtl/tb_integ_sdm.sv (the gear both ways), tests/model/test_loop_settling.py (TRACK
       entered 2.7 MHz off settles below 100 ps in 1.44 µs slow and 1.12 µs fast, model), the
       settling run, and the logic bench's gear cases.
     - Met in the model. The gear case passes at tt, ss and ff (2..3 ps from 5 to 10 µs, logic
       bench on commit c38870a); at ff the +2.7 MHz case ended at 1204 ps with the gear that stopped
       at 2^-3 LSB.
   * - L2. Lock never looked at phase.
     - A quiet cycle was one fb edge and no fine-1 step, so lock rose with a standing error of
       550 ps.
     - major
     - A cycle is quiet only when the integral step has geared down (five reversals of ``late`` from
       the entry step) and ``late`` reversed within the last 64 cycles. Lock falls when the step
       reopens or ``late`` stops reversing. An 8-cycle window missed lock in a settled noiseless loop
       (doc/failures/logic_lock_drops_in_lock.md).
     - tests/rtl/tb_lockdet.sv (``late`` held 64 cycles gives no lock, the flags and the window both
       ways), tests/rtl/tb_top.sv, the logic bench's case with ``late`` held, and lock_out of the
       settling run.
     - Met.
   * - L3. The oscillator bench can't resolve K_vp.
     - Two settling and two measured cycles at a step of period/50 give ±18 ps of crossing error a
       period, while ±50 mV of vp moves the period 9.5 ps at 400 MHz. A run averaging 5..6 periods
       gave K_vp of about +22 MHz/V at 389 MHz (tt) where the bench reported −14.7 MHz/V.
     - major
     - Points of 8 settling cycles and 20 measured periods, with crossings interpolated at period/200
       (bench/measure.py, tested in tests/measure). K_vp is a straight line through five vp offsets
       of 25..100 mV about the corner's vrep. Quick points only place codes. One ring fit near
       800 MHz (bench/ring_fit.py) serves the osc, model, settling and ten-cycle benches, and a point
       is simulated once within a signoff run (bench/dco_meas.py keeps it under its deck's hash).
     - ``osc`` prints ``kvp_min_mhz_per_v``, ``kvp_max_mhz_per_v`` and ``kvp_norm_spread``, and the
       row ``kvp_positive``. ``make osc-bands`` measures every serving band.
     - Open, ``review-L3``. CI measures K_vp at the bands nearest 400 and 800 MHz only (about
       15 CPU-minutes a band), and ``make osc-bands`` has not been run.
   * - L4. K_vp spread more than the pump trim could cover.
     - The pfet resistor load saw V_SG of about 0.9 V, near threshold, so its gain moved e-fold per
       40 mV of vp, Vth or temperature. The 800 MHz figures (93, 64 and 26 MHz/V at ss, tt and ff)
       gave about 5:1 across corners and 10:1 with N, against the trim's 3.9:1. At ss near 417 MHz
       the frequency did not move from vrep − 100 mV to vrep + 50 mV.
     - critical
     - The proportional load is a pfet MOS capacitor on y with its gate on vp (cells/dco_fine.sp),
       whose dQ/dvp = −Cox·A is a slope over the whole vp range
       (doc/failures/dco_rc_load_threshold.md). The pump's R is nine res_high_po units with codes
       8..63, and the trim is a table by N and placed band (doc/failures/pump_gain_short_at_ff.md,
       model/trim_table.py).
     - ``osc`` ``kvp_positive`` at every corner, K_vp / f² by corner in doc/blocks/dco.md, and the
       ``model`` rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` at every corner.
     - Met since N1. The gain is positive and monotonic at every band measured. K_vp at 800 MHz spread
       4.1:1 from ss to ff (CI of 10aa1de); with the LVT load at 7/18 of vdd it spreads 2.08:1 (osc at
       tt on 66dc9d4, ss and ff on 300ce63, schematic), and the trim uses codes 9..54, so neither end
       of the trim is reached at the main corners.
   * - L5. The closed-loop bench did not measure what its figures claimed.
     - TRACK entered with the gear at its floor (the logic enters at its top) and 2.7 MHz off
       frequency. 35 cycles were judged from the last 10 without a check that the error had stopped
       moving, the model was compared from a start without the frequency offset, and the spur was
       taken from an unsettled transient.
     - major
     - The settling run enters TRACK as the logic does, with the gear at its top, a fine-1 step or
       more off frequency and 300..500 ps behind. It runs until the trend over 10 cycles is flat and
       lock is high.
     - ``settle`` prints ``start_freq_error_mhz``, ``start_error_ps`` and ``trend_ps_per_cycle``.
     - Met for the settling run. The ten-cycle runs are built and do not start in lock yet
       (``review-L7``).
   * - L6. The ring is ten times more sensitive to supply than to vp.
     - The DCO drift table gives 746 MHz at 1.71 V and 860 MHz at 1.89 V (about 630 MHz/V) against a
       K_vp of about 64 MHz/V. 1 mV of supply moves the ring about 0.85 fine-2 LSB, and a 2.4 mV step
       breaks 300 ps until the integral path catches up.
     - major
     - The settling run's ring model and the loop model carry the pushing measured at the corner
       (608 MHz/V at 800 MHz at tt, scaled with f²). L1's gear surges on a long run and carries a
       25 mV step without a slip (design review M5). A regulated ring supply is later work.
     - ``osc`` prints ``pushing_800_mhz_per_v`` (607.9 MHz/V at tt) and ``settle`` prints
       ``pushing_mhz_per_v``. tests/model/test_loop_supply_step.py steps the supply by 10 mV after
       lock, the logic bench's supply-step cases by ±10 and ±25 mV at every corner's fit, and the
       model bench prints ``supply_step_max_mv``.
     - Open, ``review-L6``. ±10 and ±25 mV after lock ride at every corner's fit without a slip or
       lol, within 100 ps 2.0..4.2 µs after the step (logic bench, commit c38870a, model). Pushing is
       measured at tt only, and ss and ff carry it.
   * - L7. The transistor loop spent its time before measuring.
     - 470 s went on the first 160 ns with the ring stopped (step capped at T/50), a ten-minute first
       run only corrected the codes that L3 got wrong, and the output driver and post-divider toggled
       only for the power figure.
     - major
     - The specification's two runs at every corner. The settling run has the oscillator and
       dividers behavioural, and ten reference cycles on transistors start in lock, with presets at
       reset release, the ring started near t = 0 and power taken from the ten-cycle run.
     - ``settle`` prints ``wall_s``; ``cycles`` and ``step`` print ``wall_min`` and ``cpu_min``. Both
       ten-cycle benches are in signoff/ridpll.toml at every corner.
     - Met. The ten-cycle runs start in lock at every corner: TRACK's first three edges within 14.8 /
       23.4 / 15.6 ps at tt / ss / ff, 32 ring periods in every feedback period, spur -64.2 / -63.3 /
       -48.7 dBc, power 3.56 mW at tt, the step corrected with the right sign at every corner, each
       run 24..32 CPU-minutes (cycles and step on the cells and benches of commit 7aba09e, schematic).
       model_agreement (27.6 / 15.9 / 47.5 %) stays open with three attempts (doc/attempts).
   * - L8. The logic synthesised was not the IP's.
     - The top's defaults were m = 4 and 15 fine-1 loads, but the IP has m = 5 with 63 fine-1 loads
       and 7 fine-2 loads, so synthesis and the flow timed a different design.
     - major
     - One package holds the split, rtl/ridpll_pkg.sv, read by the RTL, model/ip_split.py and the
       benches. The synthesised top has the IP's 121 port bits.
     - ``make rtl`` (Yosys ``stat``). The flow's netlist is not built.
     - Open, ``review-L8``. The flow is not built.

Review of the calibrating loop
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - M1. Benches read each other's results.
     - bench/dco_meas.py kept every ring point under the hash of its deck in a folder beside the
       benches' own, and osc, model and settle read the points another bench made.
     - critical
     - The shared points are gone (bench/dco_meas.py). Each bench measures the points it uses in its
       own run folder, every run: osc its sweep, model and settle their own ring fit
       (bench/ring_fit.py), cycles and step their code search, K_vp points and pre-roll.
     - Reading bench/dco_meas.py, ring_fit.py, osc.py, loop.py and cycles.py: no file outside the
       run folder is read but the project's sources and the kit. The clean-clone CI runs every bench.
     - Met.
   * - M2. The transistor loop was not in CI.
     - The ten-cycle runs stood in bench/cycles.toml, outside signoff/ridpll.toml, so cycles_count,
       cycles_correction, reference_spur, power and model_agreement were pending as run outside CI.
     - critical
     - ``cycles`` and ``step`` are benches of signoff/ridpll.toml at tt, ss and ff;
       bench/cycles.toml and ``make cycles`` are gone.
     - The clean-clone CI (README, "Results").
     - Met for the configuration. The rows' states are in the README; cycles_correction at ff and
       model_agreement are open on signoff/pending.
   * - M3. A transistor figure cost too much to put the loop in CI.
     - CI took 95.6 minutes on 8 cores without the ten-cycle runs, which cost about 45 minutes each.
       A precise DCO point cost about 3 CPU-minutes.
     - major
     - DCO points are staircases, one transient for each ngspice run (bench/dco_meas.py), each level after
       8 settling periods, a warm-up of 100 ns where the ring drifts, and 20 periods at period/200.
       osc measures only the points its figures use. The ten-cycle runs take their start from their
       own deck (one code search ngspice run, two K_vp points, one pre-roll) instead of a ring fit.
     - Side by side on one machine: the fit's eleven points cost 853 CPU-s as separate decks and
       794 as a staircase (1.07 times), 414 at period/100 (2.06 times, not taken: it reads the ring
       0.12 % slow and the fine-2 step 8 % small); a ten-cycle run at tt 33.2 against 24.6
       CPU-minutes (1.35 times). Every command bench prints ``wall_min`` and ``cpu_min``.
     - Open, ``ci-time``. Neither point reached three times (doc/failures/dco_points_cost.md,
       cycles_time_step.md).
   * - M4. On the real divider the detector read a large lead as late.
     - cells/swc.sp held fb high for three prescaler cycles only and cells/bbpd.sp decides on fb's
       level at ref's rising edge, so fb leading by more than 7.5 ns (N = 32) read late.
     - critical
     - fb is set at the load of P and cleared at count (P >> 1) + 1 (cells/swc.sp), high for
       0.500..0.548 of its period at N = 16..32 (0.58 at most, N = 19), its rising edge 2..3 ps later
       than before. The divider model takes fb's high time (``+div_high=``) and the settling run's
       ring model the duty measured on the transistor divider at its corner.
     - ``python3 bench/div.py`` (every N and corner, and ``--crossings``); logic bench cases with fb
       leading 25 % and 40 % at N = 16 and 32; ``settle`` prints ``div_fb_duty``.
     - Met. With fb high N/2 the four lead cases are back within 100 ps after 2.3..3.0 µs; with the
       old three prescaler cycles +25 mV steps slip 42..44 cycles and the 40 % lead at N = 32 slips
       once (model, doc/blocks/logic.md).
   * - M5. A supply step of a few tens of millivolts slipped cycles.
     - +20 mV after lock at tt (pushing 608 MHz/V, 12 MHz) took the phase to −20 ns with no return
       within 40 µs. The proportional path holds about ±2 MHz and the gear slewed about 2 MHz/µs.
     - critical
     - The integral step reopens at once to 2^-6 LSB on the 16th equal decision and doubles on each
       further one, up to 2 fine-2 LSBs a cycle, then stops after 8 steps at the top; the applied
       codes carry a proportional term of 8 steps toward the last decision (rtl/integ.sv).
     - Logic bench: ±10 and ±25 mV after lock at every corner's fit; the model bench prints
       ``supply_step_max_mv`` and ``prop_hold_fine1_steps``; ``settle`` prints
       ``settle_peak_error_ps``.
     - Met in the model: no slip, back within 100 ps 2.0..4.2 µs after ±25 mV, lock again, no lol
       (logic bench on the merged commit 6e98809). The pushing at ss and ff is tt's (``review-L6``).
   * - M6. lol did not see a lost lock.
     - In M5's +20 mV run lock fell and fb slipped whole cycles while lol stayed low.
     - major
     - lol also rises on a second cycle slip in TRACK before lock is back, and when lock stays low
       for 2048 reference cycles (82 µs) after it had risen (rtl/lockdet.sv, rtl/ridpll_ctrl.sv). A
       single slip raises none, since one extra reference edge can't be told from it.
     - Logic bench ``slip`` case (the ring stepped 5 % in lock); tests/rtl/tb_lockdet.sv and
       tb_control.sv.
     - Met. lol 35 and 38 cycles after the faster and slower steps, and no locking case raises it
       (logic bench on 6e98809, model).
   * - M7. With no reference at reset release nothing was flagged.
     - The watchdog runs on dclk, which needs the ring, which the sequencer enabled only after
       reference edges.
     - major
     - The ring runs at its reset codes, pump off, from reset's release until the reference domain
       leaves reset. Since N3 the watchdog counts the always-on wdclk instead of dclk, so it needs
       neither.
     - The reset test's case with no reference (``noref_lol_us``).
     - Met. lol 0.368 µs after the release at ss's wdclk, lock low, codes at their reset band (reset
       test on d5d246a; 1.425 µs on dclk, 6e98809).
   * - M8. The ten-cycle runs did not start in lock.
     - In TRACK the transistor ring ran 0.1..0.4 % faster than the pre-roll placed it, fb slipped
       150..650 ps in the first cycles, and the step case started earlier than its own step.
     - major
     - Traced (doc/failures/cycles_start_not_in_lock.md): the reference buffer's 120 ps were left out
       of the edge placement, the pump's enable swings vrep by 0.3..0.4 V for about 80 ns, the ring's
       loads pull vp after every code change, and clk_out was gated in the pre-roll. The start is now
       measured in the main run's own deck and step, the reference edge is placed ahead by the
       buffer's delay, and the pump is enabled four edges before TRACK.
     - ``cycles`` and ``step`` print ``start_error_ps`` (first three cycles) and
       ``pump_on_error_ps``.
     - Met. The pump's en now steers running sources and holds vp at vrep while off, so turning it
       on moves vrep by under 0.2 mV and vp by at most 1.3 mV (bench/cp.sp, schematic); the pump
       is enabled one edge before TRACK, and TRACK's first three edges lie within 14.8 / 23.4 / 15.6 ps
       at tt / ss / ff (cycles and step on the cells and benches of commit 7aba09e, schematic).
   * - M9. The corner crossings were not run, and were not listed.
     - No block's shortest bench had run at ss cold, ff hot at low supply, or with the passives
       against the transistors.
     - major
     - ``make crossings`` (bench/crossings.toml) and ``python3 bench/div.py --crossings`` ran them.
       The prescaler divided by one at ff, 1.71 V, 125 °C and 400 MHz, mended in cells/psc.sp
       (doc/failures/div_psc_ff_hot.md).
     - doc/crossings.md and doc/blocks/divider.md give every figure.
     - Open, ``crossing-loop-gain``. Every block works at every crossing, but with the trim table's
       code the loop model misses the bandwidth at ss cold (0.37..0.52 MHz), ff hot (3.4 MHz) and ff
       with res and cap high (2.25 MHz): K_vp follows the temperature, which the placed band does
       not show.

Review of the landed loop
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - N1. The proportional load sat at its threshold, so the loop gain followed the temperature.
     - The crossing runs (doc/failures/crossing_loop_gain.md, commit 79223aa) gave 0.37..0.52 MHz and
       22..28° at ss, −40 °C with the trim table's code, and 3.4 MHz at ff, 1.71 V, 125 °C. The load's
       regular pfet (W = 10, L = 1) at vp = vrep = vdd/2 gave dQ/dvp of 30.6 fF at tt, 39.7 at ss
       125 °C, 8.1 at ss −40 °C, 20.3 at ff −40 °C and 42.2 at ff 1.71 V 125 °C, against 68..75 fF in
       strong inversion.
     - critical
     - The load is pfet_01v8_lvt, W = 2.5, L = 1 (cells/dco_fine.sp), and vrep is 7/18 of vdd from
       the pump's divider taps 10 | 1 | 1 | 6 (cells/cp.sp), where the LVT channel has formed at every
       corner and crossing. Its dQ/dvp there is 18.8 / 18.1 / 17.8 / 19.2 / 17.5 fF at tt, ss,
       ss −40 °C, ff, ff 1.71 V 125 °C (1.10:1; bench/load_cv.py on 9c582d3, schematic), against 5.0:1
       before. R is unchanged; the corner fits and the trim table were refitted (codes 9..54). The
       pump's bias (cells/bias.sp) then became a fraction of vdd over two units of the pump's own
       resistor, so Icp·R no longer follows the temperature or the res corner, and the table was
       refitted again (doc/failures/crossing_loop_gain.md).
     - bench/load_cv.py at the three corners and two crossings; ``osc`` ``kvp_positive`` and K_vp at
       800 MHz by corner; ``model`` ``bandwidth_low``, ``bandwidth_high``, ``phase_margin`` and
       ``lock_time``; ``settle``, ``cycles`` and ``step`` at every corner in CI.
     - Met. K_vp at 800 MHz 43.40 / 63.90 / 30.73 MHz/V at tt / ss / ff (osc, tt on 66dc9d4,
       ss and ff on 300ce63, schematic), 2.08:1 from ss to ff. Model bench (300ce63, model):
       bandwidth 1.457..1.533 / 1.479..1.636 / 1.430..1.485 MHz, phase margin 72.7 / 68.1 / 75.5°,
       lock time 12.58 / 11.66 / 13.62 µs. Settling run: lock error 10.7 / 6.8 / 15.8 ps at tt / ss /
       ff with the lock flag up (tt and ss on 9c582d3, ff on ee96b49, schematic); K_vp's curvature over
       vrep ± 100 mV −3.5 / −11.1 / −56.8 MHz/V² against about −83 at tt before. Step bench at tt
       (ee96b49, schematic): cycles_correction 1, model_agreement 11.27 %, and its unstepped run's
       count error 0, spur −59.85 dBc, power 3.460 mW; the cycles bench at tt (ee96b49) gives the
       same count, spur and power. Cycles and step at ss / ff (5a4c0d8, schematic): count error 0 / 0,
       spur −53.82 / −45.58 dBc, power 3.180 / 4.128 mW, cycles_correction 1 / 1, model_agreement
       3.08 / 20.27 % (ff still open, ``model_agreement``). At the crossings (model bench at ss and
       ff on 096e71b, model) K_vp at 800 MHz is 0.79 (ss −40 °C) and 1.55 (ff 1.71 V 125 °C) times its
       corner's, within 2:1, and every phase margin is at least 66.5°; three bandwidth rows missed
       there on the pump's Icp·R, which followed the temperature. With the bias over the pump's
       resistor (model bench at ss and ff on de17f34, model) every crossing row is met: bandwidth
       1.11..1.47 MHz at ss −40 °C, 1.38..1.47 MHz at ss with res and cap low, 1.47..1.76 MHz at ff
       1.71 V 125 °C and 1.64..1.68 MHz at ff with res and cap high, phase margin at least 70.1°.
       The clean-clone CI of 7a2dd8c gives the same crossing figures, and on this bias cycles and
       step give count error 0 at every corner, spur −49.9 / −52.8 / −40.6 dBc, power 3.48 mW at tt,
       and model_agreement 12.23 / 12.91 / 22.91 % (ff open); the ten-cycle runs' fb settles
       130..200 ps late in TRACK where it stayed within 58..146 ps on the beta multiplier, since
       their start now meets a ring still drifting (doc/failures/cycles_start_op_drift.md).
   * - N2. The ring fit measured a lighter ring at a finer step than the loop runs.
     - tt, the fit's 800 MHz codes (band 1, fine-1 46, fine-2 3): the fit's deck (osc on two buf_2
       inputs and 2 fF) at period/200 gave 801.05 MHz, the same deck at period/50 795.65 MHz, and with
       the loop's own load on osc at period/50 786.08 MHz. The whole transistor loop's pre-roll read
       785.9 MHz, so every fit started the loop about 15 MHz (two fine-1 steps) off.
     - major
     - Every deck that measures the ring (bench/dco_meas.py, used by osc, the ring fits of model and
       settle, and the code searches of cycles and step) loads osc as cells/ridpll_analog.sp does: the
       prescaler at divide-by-2 into a clock inverter and a clkbuf_1, the output buffer at divide-by-1
       into a clkbuf_16 and 100 fF, and the 5 fF wire, on a supply of their own so that i(vdd) is the
       ring's current alone (commit 2b1cb7d; 800.67 against 791.14 MHz at tt, period/200). The ring
       fits of model and settle measure at period/100 (bench/ring_fit.py), the ten-cycle runs take
       their start from a pre-roll in their own deck at their own step, and ``make lock-full`` finds
       its start the same way.
     - tests/measure/test_osc_load.py (the deck's subcircuits and wire on osc are the IP's); the osc,
       model, settle, cycles and step benches at every corner in CI; ``make lock-full`` at tt.
     - Met. The osc figures before and after the load are in the README (CI of e0b2321, old load, and
       the clean-clone CI of 53558e3). ``make lock-full`` ran once on dfc512f from its own start
       (3.22 µs of TRACK in 2.5 hours, last-10 largest \|fb − ref\| 13.6 ps, lock not risen); its start
       missed by one fine-1 load, which start_codes has taken right since bfa1974
       (doc/failures/lock_full_not_in.md, cycles_start_count.md).
   * - N3. A reference that stops while the sequencer holds the ring stopped was never flagged.
     - The logic in Icarus with the ring giving dclk only while dco_en is high: the reference stopped
       at 600 ns (BIAS) or at any of 1190, 1230, 1270, 1630, 1670 .. 3670 ns (a probe's ring stop,
       ACQUIRE's band move) left, 25 µs after reset, dco_en, lock, lol and cal_fail all 0. The
       watchdog counted dclk, which stops with the ring, in about one cycle in eight of the lock
       sequence.
     - major
     - An always-on watchdog oscillator (cells/wdosc.sp: a three-stage ring of L = 2 inverters with
       no enable, 47.4..105.6 MHz and 7.8..20.2 µW over ss..ff) clocks the watchdog, whose limit of 15
       cycles is designed for 30..150 MHz (no trip on one missing edge at the top, every toggle seen
       at the bottom). The ring stays as the sequencer left it; the crossings stay a toggle and two
       level synchronisers, now to wdclk. The ring's forced run in RESET and BIAS while the flag was
       up is gone.
     - Logic bench cases ``reference_lost_bias``, ``_band`` and ``_acquire`` (each at tt, ss and ff);
       tests/rtl/tb_watchdog.sv at 30, 47.4, 105.6 and 150 MHz and tb_control.sv (BIAS); the reset
       test's case with no reference; the wdosc bench and its row ``wdosc_range``.
     - Met. lol 0.17..0.40 µs after the reference's last edge in every case, with lock low, the pump
       off, clk_out gated and the ring stopped at its codes; a status write recalibrates and locks
       7.98..10.82 µs later (logic bench on d5d246a, model). wdosc at 47.44 / 71.98 / 105.59 MHz at
       ss / tt / ff and 62.28 / 66.11 MHz at ss cold / ff hot (commit 53645f4, schematic), the same at
       ss / tt / ff in the clean-clone CI of 53558e3, where the settling and ten-cycle runs, which
       carry wdosc, ran at every corner.
   * - N4. model_agreement compared a stepped transistor run with a drift-free model.
     - The step bench's figure was max\|e_tr − e_mod\| over the 200 ps step with e_tr the stepped run
       itself. With no step the same start moved fb − ref from −19 to +28 ps at tt and from −17 to
       +100 ps at ff (the ring still settling after its start): 23.5 % and 58 % of the step before any
       model error.
     - major
     - The step bench (bench/cycles.py ``run_step``) runs the unstepped and the stepped main run from
       one start, at once, each deck its own; the stepped deck differs only from the step's reference
       edge on (the reference's falls stay on the unstepped run's edges). The runs must agree before
       the step (``ring_gap``, ``step_difference``), the response is their difference, and the model's
       response to the same step is compared with it. The correction's sign compares the two runs' vp
       and accumulator (``correction_sign``; with both runs deciding late at every edge, the stepped
       accumulator must still move toward a faster ring, doc/failures/step_correction_saturated.md).
       The cycles bench's count, spur and power come from its unstepped run, and the step bench
       prints its own unstepped run's alike.
     - tests/measure/test_cycles.py (difference, pairing, accumulator moves, correction sign, model
       error, each with a known answer, both orders and a garbled input); the step bench at every
       corner in CI.
     - Partly met. model_agreement from the difference 10.98 / 22.25 / 26.26 % at tt / ss / ff (the
       clean-clone CI of 53558e3 and the step runs of attempt 4, schematic), against 20.2 / 93.3 /
       78.1 % for the stepped run alone (the model from its first error): pending after four attempts
       (doc/attempts/model_agreement-4.md). In that CI the runs' ring edges agree to 0 ps before the
       step, cycles_correction is 1 at every corner, and the count, spur and power of cycles are met.
       In the clean-clone CI of d2ab9b0 the loop bench (both runs from one start) gives
       model_agreement 9.32 / 5.13 / 10.87 %, met at every corner.
   * - N5. CI cost about 400 CPU-minutes, and every part still to build adds to it.
     - A clean-clone CI of b14dc83 took 3,987 s (66.5 minutes) on 8 cores, and the command benches'
       own cpu_min added to 378 (osc 145.6, model 54.5, settle 54.0, cycles 59.3, step 64.7). The
       ring was characterised five times a corner.
     - major
     - The osc bench runs its points as staircases in a few persistent ngspice processes planned from
       a skeleton, spans at one step and K_vp at period/100 of 800 MHz (bench/osc.py,
       bench/dco_meas.py ``Resident``). The ring fits of model and settle take only the points their
       figures use, at period/100, in one ngspice process each. The ten-cycle runs' presets are 2.5 ns
       apart and their first pre-roll segment 20 dclk periods. The step bench runs both main runs from
       one start, at once.
     - The five command benches' cpu_min at every corner in CI; the benches of b14dc83 and of this
       work at tt, side by side on one machine (README).
     - Open (ci-time, review-N5-one-loop-bench). At tt, side by side on one machine, the five benches
       cost 205.1 CPU-minutes against b14dc83's 323.8 (1.58 times cheaper): osc 46.1 against 108.1,
       model 20.8 against 60.0, settle 27.2 against 64.9, cycles 41.2 against 43.3, step 69.9
       against 47.4. In the clean-clone CI of 53558e3 the command benches' cpu_min add to 610.8 and
       CI took 6335 s (105.6 minutes) on 8 cores, against 240 and 45 asked. The locked rows name
       cycles and step apart, so the two loop benches still each find their own start, and signoff
       starts them last. Out of reach after four recorded attempts (doc/attempts/ci-time-1..4.md):
       the ten-cycle runs' main runs and pre-rolls alone took 294 CPU-minutes of transient in that CI,
       and no deck option or coarser step saves time without moving the edges they measure.

Review of the path to the whole specification
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 22 8 22 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - P1. With the drawn fine stage, the ring at ss tops out at 738 MHz.
     - ss, fastest code (coarse 0, fine-1 0, fine-2 0), osc loaded as in the IP: 1014 MHz on the
       schematic, 819 MHz with the drawn wiring lumped on n1 and osc (34.1 and 37.5 fF), and
       737.9 MHz with the extracted netlist of 548bb52 in the same ring deck. Drivers 1.5 times wider
       give about 905 MHz but cut the fine-1 steps so far that fine_span at ss falls near 1.1.
     - critical
     - Cut the drawn wiring to 14..20 fF a ring node (mirrored loads on one stub, bits away from the
       stubs, trunks on a higher metal), then size the drivers and NOR2 loads for the drawn block:
       code 0 at ss at least 880 MHz and a mean fine-1 step of at least 6.2 ps (7.3 ps at ss,
       −40 °C).
     - The osc bench on the extracted block at every corner (range_top, fine_span), the crossings'
       DCO figures on it, then the fits and the trim table.
     - Partly met. The drawn block is in CI (signoff/dco_fine.toml, SIGNOFF PASS on 96da563:
       DRC, LVS, extraction, fine2_span_drawn 1.322 / 1.165 / 1.310, the layout fault caught) and every
       bench that holds dco_fine simulates its extraction. Speed and step met since 96da563: the
       fine-1 load's nB drains x, so an idle load has no floating node and a lighter gate, and D1 has
       six fingers; in the variants' ring deck at ss 892.4 MHz with a mean fine-1 step of 6.39 ps
       (840.0 MHz and 6.71 ps with nB on o and D1 five fingers), and in the osc bench at ss on
       96da563 range_top 889.7 MHz (11.2 % over 800) and fine_span 1.585. Not met: the fine span at
       ss, −40 °C, 1.423 coarse steps (crossing-fine-span), and the wiring, 25.4 / 29.0 fF on n1 /
       osc (from 34.1 / 37.5), most of it each load's own gate poly and contacts to vdd. The
       variants are in doc/failures/dco_fine_drawn_speed.md (review-P1 on signoff/pending). The
       same change took away the start drift that lost cycles_correction at tt (loop bench at tt on
       96da563: met, fb - ref within ±13 ps); model_agreement at ff was 21.7 % in the CI of
       a2160ec and is 27.6 % in that of 47295c1 (attempt 5).
   * - P2. The reference clock's half-cycle path from late_q into the integral path misses by 11 ns
       at the slow corner.
     - sky130_fd_sc_hd ss_100C_1v60, refclk 40 ns, derate 1.05 / 0.95: late_q, taken on refclk's
       falling edge, feeds the accumulator's sum, the TRACK compares and shifts, the spill and the
       clip (41 cells, 13 maj3), arriving 30.7 ns after the fall against 19.7 ns required. Slack
       −10.96 ns, 84 refclk endpoints failing.
     - critical
     - A full cycle for that path: both branches computed from rising-edge state with late_q on the
       last mux only, or late resampled on the rising edge with its cycle of latency in the model.
     - The flow's refclk worst slack at slow and fast; the logic bench and the loop's rows.
     - Open (flow_setup_slow and the other flow rows, not built).
   * - P3. dclk's sigma-delta carry takes 10.5 ns at the slow corner, against 5 ns in TRACK at
       800 MHz.
     - dclk is 200 MHz in TRACK at 800 MHz, about 252 MHz at the ss top band and 417 MHz at the ff
       top band, which the band search visits. The 12-bit ph + frac carry, the integer add, the
       thermometer and fine2_q (16 cells, 8 maj3) arrive at 10.49 ns: slack −5.80 ns at 5.0 ns and
       −6.84 ns at 3.96 ns (ss_100C_1v60), −0.42 ns at 2.395 ns (ff_n40C_1v95).
     - critical
     - Registered carries between slices of 3..4 bits (one dclk of latency, the same noise shaping)
       or a prefix adder; the SDC constrains dclk at the top band that the search visits at each
       corner.
     - The flow's dclk worst slack at the top band's period at slow and fast; the logic bench.
     - Open (flow rows, not built).
   * - P4. The specification's beta-multiplier bias had been replaced without a line on the pending
       list.
     - cells/bias.sp was a fraction of vdd over two units of the loop resistor's type, and the blocks'
       amplifiers took their currents from a resistor into a diode. No beta multiplier stood in the
       IP and signoff/pending did not name it.
     - major
     - cells/bias.sp holds a beta multiplier (nfet pair 1 : 8 at L = 0.5, res_high_po source resistor
       of about 4.1 kOhm, L = 2 pfet mirror) with a start-up branch that turns itself off once the
       core runs. Its current reaches the V/R's two-stage amplifier (tail and stage-2 sink) and the
       vrep buffer's tail and standing sink through the new port ntail. The pump's reference stays
       the V/R of the loop resistor's type, so Icp·R still holds over temperature and the res corner.
     - The bias bench (``bias``, bench/bias.sp) at tt, ss and ff in CI: reference and beta currents,
       start-up on a 100 ns and a 10 ms supply ramp and on en rising, Icp·R at code 63, Icp after a
       90 mV step; the same deck at the four crossings (bench/crossings.toml); the crossing rows of
       the model bench in CI.
     - Met. bias_reference 19.3 / 15.4 / 24.2 µA and bias_start 196 / 231 / 168 ns at tt / ss / ff
       (``signoff sim signoff/ridpll.toml bias`` on 0fa20af, schematic). The two rows came after the
       clean-clone CI of d2ab9b0, whose model and loop benches ran on the beta multiplier with every
       row met. Beta current 19.7 / 20.8 / 20.2 µA; Icp·R at code 63 within 0.92..1.05 of tt's at
       every corner and crossing (doc/blocks/bias.md).
   * - P5. A supply step landed across the bias resistor, and some size reasons no longer held.
     - +90 mV on vdd in 1 ns at ss: Icp peaked +15 % for about 35 ns, because the divider tap's filter
       capacitor returned to vss. cells/dco_fine.sp credited the LVT load with 68..77 fF (its gate
       capacitance is about 19 fF at tt); cells/cp.sp said su − vp < 0.2 V and about 3 µA a unit.
     - minor
     - The tap's capacitor returns to vdd, so the tap follows a supply step. The comments state the
       load's 17.5..19.2 fF (bench/load_cv.py), the pump's unit current of 2.6 / 2.1 / 3.3 µA at
       tt / ss / ff and su − vp of 0.21..0.50 V at code 63.
     - The bias bench's step figures (step_peak_pct, step_settled_pct) at every corner.
     - Met. Icp's peak after +90 mV in 1 ns is 5.9 / 6.0 / 5.7 % at tt / ss / ff and equals its settled
       change (15.2 % at tt before), in the same run.
   * - P6. CI's time follows the machine, and on a slow day it passes 120 minutes.
     - A clean-clone CI of 396360c on an 8-core machine took 8,074 s (134.6 minutes) with the figures
       of the CI of 7a2dd8c. Its command benches spent 796 CPU-minutes (osc 166.0, model 100.9,
       settle 108.7, cycles 161.7, step 256.0). The locked rows named three closed-loop benches, so
       the blocks were measured four times a corner and the ten-cycle start found twice.
     - critical
     - The lock names two scripts a corner. ``model`` (bench/model_bench.py) measures the pump, the
       ring's fit and the dividers at once, then runs the settling run beside the crossings and the
       model's runs in Icarus. ``loop`` (bench/loop.py) measures the pump beside its start's search,
       then runs the unstepped and stepped main runs at once. What both use is in
       bench/loop_common.py, and neither script imports the other. The osc bench measures only the
       points that a row or a table uses. Every bench prints its CPU minutes by part.
     - The command benches' cpu_min in a clean-clone CI and CI's wall time; the five benches of
       396360c against the three of this work at tt, side by side on one machine (README,
       doc/attempts/ci-time-5.md).
     - Open (ci-time), after a fifth attempt (doc/attempts/ci-time-5.md). The clean-clone CI of
       d2ab9b0 took 2739 s (45.6 minutes) on 8 cores, and its command benches' cpu_min add to 253.0
       (osc 77.1, model 59.0, loop 115.7, logic and reset 1.1) against 200. Side by side at tt the two
       scripts cost 0.60 of the four benches they replace and the whole set about 0.70 of 396360c's,
       against 0.55. Every row met in the CI of 7a2dd8c is met again, and model_agreement now too.
   * - P7. A frequency step larger than one surge's walk froze the integral path with lol low for about
       100 µs.
     - The loop model from reset (tt fits), N = 16, the reference stepped from 25.0 to 25.5 MHz 40
       cycles after lock: fine-1 walked from 42 to 39 and stopped, vp rested on its clamp, fb stayed
       17.1..18.1 ns late for 80 µs, and lol rose only when the phase slipped, 100 µs after the step.
     - major
     - A spent surge (or lock low in TRACK for a few µs) raises lol at once, so the SoC's status write
       recalibrates; the logic datasheet states the surge's walk in per cent at N = 16 and 32.
     - Logic bench cases with the reference stepped by ±2 % after lock at N = 16 and 32 at every
       corner's fit.
     - Open (review-P7): the logic's repair comes with the flow.
   * - P8. A slow drift kept lock low, and after 2048 cycles lol opened a loop that was tracking.
     - The loop model from reset (tt and ff fits), N = 32, the ring's supply ramped +60 mV over 150 µs
       after lock: fb − ref stayed within 13..61 ps, but lock fell 1..2 µs into the ramp, lol rose at
       83..84 µs, turned the pump off and held the codes, and fb ran away to ±13 ns.
     - critical
     - Lock means the phase is inside a window judged every cycle; lol in TRACK comes from slips or
       the phase outside its window for a stated number of cycles and only flags; only the
       watchdog's reference loss holds the codes and stops the pump.
     - Logic bench cases at every corner's fit, N = 16 and 32, with the supply ramped ±60 mV over
       150 µs after lock; the slip, lost-reference and held-decision cases.
     - Open (review-P8): the logic's repair comes with the flow.

