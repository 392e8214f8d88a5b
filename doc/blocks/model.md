# Loop model: equations, block models and the loop numbers

Note on the logic's defaults: the Icarus runs quoted on this page were made when the logic defaulted to
FB = 8, KI = 16. The logic now defaults to FB = 12, KI = 4 (2^-10 of a fine-2 step) with a gear that
starts at 2^-3 on entry to TRACK (doc/blocks/logic.md), and model/run_loop.py and model/tb_loop.sv build
with those. `python3 model/run_loop.py` (N = 32, +400 ps, model) after that change: settled, lock high at
the end, largest |fb - ref| over the last 10 cycles within 10 ps (rms 4.0 ps), under 300 ps after 2 cycles.

Since then tb_loop and the ring model take the IP's split from rtl/ridpll_pkg.sv (M = 5, 63 fine-1 and
7 fine-2 loads; model/ip_split.py reads it for run_loop.py), the ring model's default steps are the
oscillator bench's at tt (fine-2 LSB 0.745 MHz at 800 MHz, one fine-1 step 5.08 LSBs), run() gives
loop_linear the same LSB, and the logic's gear also reopens (RUN = 16). The Icarus figures below this
note predate those changes; the present ones, the 2.7 MHz settling case among them, are in the logic
datasheet (doc/blocks/logic.md, "The loop model with this logic").

Everything on this page comes from the model (Python phase-domain model and SystemVerilog real-number
models in Icarus), at the architecture's first-cut block numbers. None of it is from a transistor
simulation yet: each model takes its parameters from arguments, so that the block benches' fitted
figures replace the defaults at each corner.

| file | what it is |
|---|---|
| `model/loop_linear.py` | the loop sampled at f_ref (z-domain): gains, f_c, PM, -3 dB bandwidth, step response, pump trim |
| `model/dco_model.sv` | ring: period from coarse, fine-1 and fine-2 counts, vp and the supply; exact phase integration |
| `model/div_model.sv` | N = 2P + S feedback divider as the cells count, prescaler cycle by prescaler cycle, with the swallow counter's restart, and dclk = osc/4 |
| `model/pfd_cp_model.sv` | tri-state PFD with reset pulse, 6-bit pump into R ‖ Cr to vrep, vp clamp, exact RC solution |
| `model/bbpd_model.sv` | bang-bang detector: late = fb lags ref at ref's rising edge, offset, seeded noise |
| `model/tb_loop.sv` | the closed loop of those models around `ridpll_ctrl` (rtl/files.f), preset in TRACK |
| `model/run_loop.py` | compiles and runs tb_loop in Icarus, prints lock time, final error, settling, the answer to a supply step |
| `model/plots.py` | the four figures below |
| `model/ring_model.sp` | the ring and dividers of the settling run as an ngspice phase model, fitted at each corner (below) |
| `model/fit_table.py`, `model/corner_fits.csv` | the corner-fit table (ring law and pump at tt, ss, ff) and its generator, from the osc and model benches' printed figures |
| `model/trim_table.py` | the pump trim table by N and placed band (`rtl/pump_trim_table.svh`), fitted from the corner fits with `trim` |
| `model/tb_start.sv`, `model/run_start.py` | the same models around `ridpll_ctrl` from reset, with register writes, reference loss, drift, supply steps and fb's phase stepped at TRACK's entry (`+track_lead=` osc cycles); `lock_from_reset(fit, n)`, `rides_supply_step(fit, mv)`, `largest_step(rides)`, `slip_count(trace)` |

## Ring model of the settling run

The settling run (part of the model bench, `signoff sim signoff/ridpll.toml model`, bench/model_bench.py;
alone at tt, `make`) keeps the pump, PFD,
detector and bias on transistors and the logic in d_cosim, and replaces the ring and its dividers by
`model/ring_model.sp`, an ngspice subcircuit whose numbers the script fills in from transistor runs at
the same corner:

- f = 1/T + K1·(vp − vrep) + K2·(vp − vrep)², with T = T_base plus the step of every engaged
  fine-1 load and fine-2 load. The fine-1 loads k and k + 1 have their own steps; the others take the
  mean step of their node (they alternate between n1 and osc, 6.8 and 4.8 ps at tt). K1 and K2 are a
  quadratic fit over vrep −100..+100 mV. The run's supply is a fixed source, so the model has no
  supply term.
- The points are precise (8 settling periods at the start, 2 after each later step, 20 measured
  periods) and run at period/100 as two staircases at once (`ring_fit.loop_sessions`): the start and
  the five vp offsets in one, a start of its own, fine-2 and fine-1 and the supply in the other. With
  the idle loads' x drained the started ring hardly drifts (six equal levels at tt, period/100, band 1,
  fine-1 38, extracted dco_fine of b939651: 0.006 MHz after the start level, then within 0.0015 MHz a
  level), so the levels of the two staircases compare as levels of one. Period/50, the step of the transistor runs that
  this model stands for, scatters the ring's period from one period to the next too much for the
  fine-2 step (below, "Which step"). One quick run first places the band and k: every band 0..3 at fine-1 mid and band 1 at
  its fine-1 top. Each staircase starts at the centre (a level used for nothing, since a started
  ring changes fast over its first 20 ns); the first takes the five vp offsets in an order that
  neither a linear nor a bending drift tilts, the second fine-2 from 3 to 6 loads and fine-1 at k + 1
  and k + 2, so that every step after the start engages loads only
  (doc/failures/loop_fit_start_level.md).
- The phase is the voltage on a 1 pF capacitor charged by 1 mA per GHz of f − N·f_ref, so it stays
  within a few cycles; fb rises every N cycles, the dividers' delay (psc and swc on transistors at
  the corner, modulo a ring period) after the ring edge; dclk every 4 cycles. The ring runs only while
  dco_en is high.
- fb stays high for the fraction of its period that the same divider run measures (its falling
  crossing after each counted rise), about half. The bang-bang detector reads fb's level, so a 50 %
  model duty would hide a divider whose fb is high for only part of the period.
- The vp node carries the load pfet's gate (35 fF, an estimate); fb leaves through a kit clkbuf_4.

## Ten-cycle runs on transistors

The loop bench (`loop`, bench/loop.py, signoff/ridpll.toml; until commit adfac82 the benches `cycles`
and `step` of bench/cycles.py) runs every analog block on
transistors (cells/ridpll_analog.sp) with the logic in d_cosim, N = 32 at 800 MHz, at period/50. They
start in lock from a state that the script finds at the corner, in the main run's own deck:

- quick DCO points place the band and a fine-1 count, one ngspice run a stage, and the logic's
  table gives the pump code. Two precise DCO points at vrep -+ 50 mV give K_vp.
- a pre-roll holds the ring in BAND with clk_out running and steps it through four segments (fine-1
  k at fine-2 1.5 and 4.5, then k - 1 and k + 1). Each segment's period is brought to vp = vrep with
  K_vp and the mean vp - vrep of its window, since the ring's loads pull vp by up to 11 mV (tt) and
  125 mV (ss) after each code change. The segments give fine-1 and fine-2's position for 800 MHz.
- fb's edge in the main run is predicted from the pre-roll's ring edges, and the reference source's
  edge is placed ahead of it by the reference buffer's delay, measured on the presets' edges.
- the pump turns on four reference edges before TRACK, and TRACK is entered as in lock (gear at its
  bottom, lock high). Ten cycles follow. `step` moves the reference 200 ps early from the third edge
  of TRACK on and compares fb - ref with `step_response` (nonlinear) from the transistors' gap at the
  step, with the pump measured at the corner, the two-point K_vp and the pre-roll's fine-2 step.

Results (schematic, `signoff sim signoff/ridpll.toml cycles step` at tt, ss and ff on commit 6096313):

| figure | tt | ss | ff |
|---|---|---|---|
| count_error | 0 | 0 | 0 |
| spur_dbc | -64.5 | -43.1 | -41.5 |
| power_mw | 3.55 | 3.07 | 4.40 |
| start_error_ps, first three edges of TRACK | 184.6 | 489.8 | 104.6 |
| pump_on_error_ps, while the pump settles | 136.6 | 375.0 | 116.9 |
| correction_sign (step) | 1 | 1 | 0 |
| model_error_pct (step) | 25.1 | 94.0 | 77.4 |
| cpu_min / wall_min (cycles) | 24.6 / 26.6 | 24.2 / 26.4 | 32.8 / 32.8 |

The first edge now lands within 14 ps (tt) and 30 ps (ss) of the reference. What is left of the start
error comes after it. Enabling the pump swings vrep by several hundred millivolts for about 80 ns
(doc/failures/cycles_start_not_in_lock.md), and at ss the ring's own start still holds vp tens of
millivolts low when the reference begins. The loop then pulls the phase in over the ten cycles (tt:
185 ps to 37 ps), which also leaves the step's transistor response above the model's by up to 50 ps
at tt and 190 ps at ss, where the start's own 490 ps decays more slowly than the model's response. At
ff fine-2 starts at 0 (doc/failures/cycles_start_not_in_lock.md), the first late decision hands fine-1
off and fb jumps 139 ps early, so the step finds fb already early, late changes sign and the
accumulator does not move toward a faster ring.

### Cost

Side by side on one machine (8 cores shared with other jobs, three of these runs at once), tt,
schematic, the whole `signoff sim` process for the old bench and the bench's own count of itself and
its simulators for the new one:

| ten-cycle run at tt | CPU | wall |
|---|---|---|
| before: ring fit (11 precise points), pump bench, code search, pre-roll, main run | 33.2 min | 35.5 min |
| now: code search, two K_vp points, pre-roll, main run | 24.6 min | 26.6 min |

The run is 1.35 times cheaper; the main transient sets the floor. It
took 1023 s of the 1474 s (32,998 time points for 720 ns), the pre-roll 338 s and everything else
113 s. Dropping the ring fit and the pump bench took the work outside the two transients from 8.9 to
1.9 CPU-minutes, and the four edges of pump lead added 160 ns to the main run (one edge since the pump enables quietly). A coarser step buys little (doc/failures/cycles_time_step.md): at period/25 the
same deck took a fifth less time and spoiled the ring's edges.

## Cost of the model and settling benches

Both benches measure their own ring points, and those points were most of their cost: at dba9e1a a
quick band search of seven or eight ngspice runs, then eleven precise points at period/200 in two
runs, and for the model one more point in a run of its own. Each bench now runs one quick run
(`ring_fit.place`: bands 0..3 at fine-1 mid and band 1 at its fine-1 top) and one staircase of nine
levels at period/100 (`ring_fit.fit_loop`, order above); the model's next-band point runs beside it at
the same time step. The settling run keeps its 10 us and its time points, with device bypass on.

### Which step

The same nine levels at tt (the model's set), one ngspice run each on this machine, schematic, band 1,
fine-1 42, K_vp carried from the centre's frequency to 800 MHz by f² as the model does:

| step | f centre (MHz) | K_vp (MHz/V) | fine-1 step (ps) | fine-2 step (ps) | pushing (MHz/V) | period-to-period scatter (MHz rms) | CPU |
|---|---|---|---|---|---|---|---|
| period/50 | 801.40 | 39.30 | 5.845 | 1.098 | 599.5 | 0.01..0.90 | 455 s |
| period/100 | 806.20 | 40.52 | 6.149 | 1.087 | 609.8 | 0.05..0.14 | 769 s |
| period/200 | 807.31 | 40.99 | 6.103 | 1.096 | 612.2 | 0.01..0.18 | 1192 s |

Period/50 reads K_vp and the fine-1 step 4 % below period/200, more than the 1.3 % that single K_vp
runs at fine-1 46 showed, and on some levels the period jumps from one period to the next by up to
±1.4 MHz, so a level's 20 periods keep a few tenths of a MHz of it. The settling run's first fits at
period/50 read the fine-2 step at ff 0.577 ps, 36 % under period/100's 1.054 ps, and seven fine-2
loads then spanned 0.78 of a fine-1 step. Both benches therefore take period/100 (K_vp 1.1 % low, the
steps and the pushing within 1 %).

### Side by side at tt

One machine, shared with 6..10 other processes, tt, schematic. Old is dba9e1a (staircases without
warm-up, levels in rising code order); each bench's own cpu_min and wall_min. A run of b14dc83 on the
same machine earlier (100 ns warm-up, osc loaded by two buf_2 inputs rather than the IP's next stages)
is given for its figures and cost.

| model bench | b14dc83 | dba9e1a | new, period/50 | new |
|---|---|---|---|---|
| K_vp at 800 MHz (MHz/V) | 41.82 | 41.85 | 39.30 | 40.52 |
| fine-2 LSB at 800 MHz (MHz) | 0.697 | 0.507 | 0.703 | 0.700 |
| coarse step at 800 MHz (MHz) | 105.74 | 106.26 | 110.50 | 107.50 |
| bw_min / bw_max (MHz) | 1.456 / 1.526 | 1.450 / 1.524 | 1.461 / 1.528 | 1.456 / 1.527 |
| pm_min_deg | 72.73 | 73.63 | 72.76 | 72.60 |
| lock_time_us | 12.10 | 40 (no lock at N = 20, 30, 32) | 11.02 | 13.54 |
| supply_step_max_mv | 33.1 | not reached | 33.1 | 33.1 |
| prop_hold_fine1_steps | 0.449 | not reached | 0.429 | 0.416 |
| cpu_min / wall_min | 54.4 / 38.2 | exit 1 after 35.1 wall minutes | 11.4 / 10.3 | 17.1 / 15.2 |

At dba9e1a the fine-2 step read 27 % low and the bench failed (doc/failures/loop_fit_start_level.md).
The period/50 run took its next-band point at that band's own period/50, a coarser step than the
fit's; the point now runs at the fit's own step.

| settling run at tt | dba9e1a | new, period/50 | new |
|---|---|---|---|
| ring model's K_vp, fine-1 step, fine-2 step | 41.85 MHz/V, 6.27 ps, 0.79 ps | 39.44 MHz/V, 5.84 ps, 1.10 ps | 41.15 MHz/V, 6.13 ps, 1.09 ps |
| start_error_ps / start_freq_error_mhz | 385.3 / −5.43 | 392.3 / −6.03 | 403.2 / −6.47 |
| lock_error_ps / lock_out | 5.71 / 1 | 3.62 / 1 | 5.56 / 1 |
| settle_peak_error_ps | 1564 | 1579 | 1555 |
| wander_ps | 3.30 | 3.14 | 2.80 |
| lock_rise_us | 8.32 | 3.68 | 4.08 |
| cpu_min / wall_min | 42.1 / 29.3 | 16.7 / 17.9 | 20.5 / 21.4 |

The old ring model's seven fine-2 loads spanned 0.88 of a fine-1 step, so lock rose late.

### All corners

The model bench (`signoff sim signoff/ridpll.toml model --corner C`, schematic, this change's code at
period/100, machine shared as above), with the clean-clone CI of e0b2321 beside it. Its bandwidth and
phase margin take, for each N, the code that `trim` picks from the corner's own pump and ring figures,
not the logic's table code for the band placed (`rtl/pump_trim_table.svh`), which the chip applies;
only the crossing rows take the table's code:

| model | tt | ss | ff | CI of e0b2321 (tt / ss / ff) |
|---|---|---|---|---|
| bw_min_mhz (row ≥ 1.0) | 1.456 | 1.449 | 1.117 | 1.46 / 1.46 / 1.10 |
| bw_max_mhz (row ≤ 2.0) | 1.527 | 1.770 | 1.476 | 1.53 / 1.79 / 1.47 |
| pm_min_deg (row ≥ 55) | 72.60 | 67.52 | 75.43 | 72.7 / 67.0 / 75.9 |
| lock_time_us (row ≤ 20) | 13.54 | 12.98 | 11.78 | 12.1 / 11.9 / 14.3 |
| supply_step_max_mv | 33.1 | 37.8 | 33.1 | 33.1 / 36.6 / 33.7 |
| prop_hold_fine1_steps | 0.416 | 0.394 | 0.340 | 0.45 / 0.42 / 0.29 |
| K_vp at 800 MHz (MHz/V) | 40.52 | 82.83 | 21.81 | |
| coarse step at 800 MHz (MHz) | 107.5 | 173.0 | 83.6 | |
| cpu_min / wall_min | 17.1 / 15.2 | 16.2 / 14.7 | 20.3 / 18.2 | CPU 28.3 / 24.8 / 28.5 |

The settling run, same runs:

| settle | tt | ss | ff | CI of e0b2321 (tt / ss / ff) |
|---|---|---|---|---|
| lock_error_ps (row ≤ 300) | 5.56 | 12.46 | 5.83 | 5.8 / 9.4 / 4.2 |
| lock_out (row ≥ 1) | 1 | 1 | 1 | 1 / 1 / 1 |
| start_error_ps | 403.2 | 391.8 | 402.2 | |
| start_freq_error_mhz (fine-1 step at 800 MHz) | −6.47 (3.9) | −7.29 (4.7) | −5.71 (3.1) | |
| settle_peak_error_ps | 1555 | 1658 | 2819 | 1595 / 2194 / 2553 |
| wander_ps | 2.80 | 5.35 | 2.29 | 2.9 / 4.2 / 2.3 |
| lock_rise_us | 4.08 | 3.68 | 4.20 | 3.76 / 4.44 / 4.60 |
| fine2_span_fine1_steps | 1.25 | 1.34 | 1.54 | |
| main run (s, time points) | 275, 48,070 | 283, 45,350 | 484, 56,051 | |
| cpu_min / wall_min | 20.5 / 21.4 | 19.6 / 20.4 | 25.8 / 26.8 | CPU 25.9 / 23.2 / 27.4 |

Every row is met at every corner, and each run starts a fine-1 step or more slow and about 400 ps
late. Neither bench reaches its budget (about 8 and 10 CPU-minutes a corner): at period/100 the
staircase alone costs about 13 CPU-minutes on this machine, and the settling run's 10 us 5..8.

### Where the time goes now

At tt on the loaded machine: the pump's two decks 0.5 minute, the quick run 1.5..3, the staircase about
13 (period/100), the model's next-band point beside it, the Icarus runs 0.5, the divider deck 1.3..2,
the settling run's start runs 0.3..0.5 and its 10 us 6..8.

- Icarus: 17 runs from reset in 9..11 CPU-seconds (each ends when lock rises), 12..15 supply-step runs
  in 18..26. Nothing there was worth cutting.
- The divider deck: a run of 3.2 fb periods in place of 4.3, counting from the first fb edge where the
  counter reloads, read the same delays and duty at tt (fb 669.62 ps, dclk 328.73 ps, duty 0.4998,
  5,340 against 7,175 time points), but at ff the first fb edge came 62 ring periods after the start
  and only two followed, so the deck keeps its 4.3 periods. A step of period/20 read fb 18 ps late.
- The settling run's time points: about 100 of its 200 a reference cycle lie within 1 ns of the
  reference edge, set by the comb of 100 ps corners (bench/settle.sp); 38 come from the 1 ns largest
  step and about 4 from each dclk edge. In 4 us runs of one deck at tt: device bypass took 154 s
  against 199 s for the same points, with fb's edges as close to the phase model's (3 ps rms); corners
  200 ps apart gave 15,908 points against 19,634 but left fb's edges 7 ps off; a charge tolerance of
  1e-16 in place of the comb cost a fifth more points and left fb's edges 39 ps off where fb was
  far from ref; an RC on fb's model edge in its place left them 36 ps off and the loop out of lock; a
  2 ns largest step left the loop out of lock. Only bypass was kept.
- A precise level costs its 8 or 2 waiting and 20 measured periods, about 24 periods of 800 MHz at
  period/100. The count and the DCO deck's options belong to bench/dco_meas.py.

## Equations

Phase error e[k] = t_fb[k] − t_ref[k] at reference edge k (s, positive: fb late, the ring must speed
up). f = N·f_ref, T = 1/f_ref.

Gains of the blocks (defaults in brackets; all are arguments):

- pfet load: K_vp(f) = K_vp800·(f/800 MHz)² [60 MHz/V; 15 MHz/V at 400 MHz], a fixed period step per
  volt K_T = K_vp/f² = 93.75 ps/V. A measured K_vp at each N replaces the law (`kvp`).
- supply pushing (ring model only): K_vdd(f) = K_vdd800·(f/800 MHz)² [608 MHz/V], the ring's
  frequency moving by K_vdd·(vdd − vdd0); a fixed period step K_Tdd = 950 ps/V.
- fine-2 LSB: LSB_Hz(f) = 1.25 MHz·(f/800 MHz)² (a fixed period step T_D3 = 1.95 ps). In vp terms one
  LSB is LSB_Hz/K_vp = 20.8 mV at every N.
- pump: Icp = code·I_unit [3 µA, codes 8..63] or a measured table per code (`icp_table`).
- filter: R ‖ Cr to vrep [100 kΩ, 0.3 pF: τ = 30 ns, pole 5.3 MHz], vp clamped to vrep ± 100 mV.
- detector: d = ±1, linearised about zero for input jitter σ_t: E[d] = erf(e/(√2·σ_t)) ≈ 2·K_bb·e,
  K_bb = 1/(√(2π)·σ_t) [σ_t = 6 ps: K_bb = 6.65·10¹⁰ /s]. The factor 2 is the ±1 output (the
  accumulator adds −K_i when late and +K_i when early).

Proportional path. A pulse of width |e| puts Icp·e on Cr; vp relaxes to vrep with τ; the ring gains
K_vp·∫(vp − vrep)dt = K_vp·Icp·R·e cycles, a share 1 − a in the next cycle and a(1 − a), a²(1 − a), …
after, a = exp(−T/τ) = 0.052. As time at the fb edge:

    Kpc = K_vp·Icp·R / f                       (share of the error corrected per cycle)
    P(z) = Kpc·(1 − a) / (1 − a·z⁻¹)

Integral path. The decision at edge k moves fine2 d_i = max(t_late, n_lat) + dclk_lat·4/N periods
later: `late` taken on ref's falling edge (t_late = 0.5), the accumulator at the next rising edge
(n_lat = 1), then 3..4 dclk cycles of the crossing and fine2's register (dclk_lat = 3.5; the logic
datasheet, sdm): d_i = 1.44 T at N = 32, 1.88 T at N = 16. With d_i = m + φ:

    Kic = 2·K_bb·K_i·LSB_Hz·T / f
    I(z) = Kic·((1 − φ)·z⁻ᵐ + φ·z⁻⁽ᵐ⁺¹⁾) / (1 − z⁻¹)

Loop: e[k+1] = e[k] − p[k] − i[k] + (reference disturbance), so

    L(z) = (P(z) + I(z)) / (z − 1),      H(z) = L / (1 + L)   (t_ref → t_fb)

f_c is where |L(e^{jωT})| = 1, PM = 180° + ∠L there, the bandwidth is where |H| falls through −3 dB
past its peak. In the continuous limit these read as the architecture's Loop budget:

    f_c = Icp·R·K_vp / (2π·N)
    f_z = 2·K_bb·K_i·LSB_Hz / (2π·K_vp·Icp·R)          (integral zero, kept ≤ f_c/6)
    PM ≈ 90° − 360°·f_c·T/2 − (under 1° for the ripple pole) − atan(f_z/f_c)

Note Kpc = 2π·f_c/f_ref: at f_c ≈ 1 MHz every N corrects about a quarter of the error per cycle.

`step_response(..., nonlinear=True)` steps the same loop one cycle at a time with the detector as a
sign (offset, seeded noise), the pump's pulse integrated exactly into R ‖ Cr with the clamp, and K_i
steps; this is the model that the transistor loop's phase-step response is compared with. The linear
form overstates the integral path for errors well beyond σ_t (the detector saturates), see loop_step.png.

### What the model leaves out

Noise (the noise budget is a separate script; σ_t here is an assumption, stated, not a result); the
pulse's position inside the cycle and its own width (≤ 0.5 ns against 40 ns); the PFD reset pulse
(up and dn cancel in the linear model; the SV model has it); pump up/dn mismatch, leakage and the
PFD-to-BBPD zero offset (they move the static error, not the dynamics); the clamp except in the
per-cycle model; the ΣΔ's quantisation (its mean is taken) and the fine-2/fine-1 hand-off; the
divider's and detector's delays (a fixed skew); the supply, except the ring's pushing in the ring
model; terms beyond first order in Δf/f.

## Python API (`model/loop_linear.py`)

Every function takes a dict `p` of overrides of `DEFAULTS` (keys: f_ref, kvp800, kvp_exp, kvp, r, cr,
i_unit, icp_table, code_min, code_max, vclamp, lsb800, k_i, sigma_t, bb_offset, bb_noise, t_late,
n_lat, dclk_lat, fc_window, bw_window, pm_min, fc_target).

| function | returns |
|---|---|
| `params(p)` | DEFAULTS updated with p |
| `kvp(n, p)`, `lsb_hz(n, p)`, `icp(code, p)`, `k_bb(p)`, `delay_i(n, p)` | the gains above |
| `coeffs(n, icp, p)` | Kpc, a, Kic, m, φ, T |
| `fc_formula(n, icp, p)`, `fz_formula(n, icp, p)` | continuous-limit f_c and f_z (Hz) |
| `open_loop(n, icp, freq, p)`, `closed_loop(...)` | complex L and H at freq (Hz array) |
| `crossover(n, icp, p)`, `phase_margin(...)`, `bandwidth(...)`, `peaking_db(...)` | f_c (Hz), PM (deg), −3 dB (Hz), peak (dB) |
| `analyse(n, code, p)` | dict of every figure at one (N, code) |
| `trim(n, p, kvp_measured=None)` | (code, analyse-dict, ok): the code that centres f_c and the bandwidth in their windows (log distance) with PM ≥ pm_min |
| `ki_max(p)` | largest K_i = 2^−k with f_z ≤ f_c/6 at every N after trim |
| `step_response(n, code, p, step, cycles, nonlinear, seed, df, ki_gear)` | (k, e[k], vp[k]); df: ring slow by df Hz; ki_gear = (K_i, cycles) |
| `prop_hold_hz(n, code, p, err)` | the frequency offset (Hz) the proportional path alone holds with a standing error err, clamp included |
| `settling(e, tol, last)` | (largest \|e\| over the last cycles, cycle after which \|e\| ≤ tol) |
| `table(p)`, `spread(n, code, p, icpr, kv)` | trim over N; figures at an untrimmed Icp·R and K_vp spread |
| `print_table`, `print_kvp_trim`, `print_spread` | the printed tables of `python3 model/loop_linear.py [--set KEY=VALUE ...]` (exit 1 if some N has no code that fits) |

`model/run_loop.py`: `dco_defaults()`, `codes_for(n, dco, m, f1, f2, fb)` → (coarse, fine-1 count,
accumulator int.frac as an integer), `build(workdir, params)` → vvp image (raises on an Icarus error),
`run(n, phase_ps, cycles, build_params, plusargs, df_lsb, loop_params, df_mhz=..., vdd_step_mv=...,
vdd_step_cycle=...)` → trace arrays (with the gear) and summary, `summary(trace)` (also
settle_100ps_ns), `supply_step(trace)` (peak error, time until |err| stays within 100 and 30 ps,
lock before the step, when lock fell and rose again, lol at any edge), `lsb_hz(n, dco)`; `BUILD` holds
the split of `model/ip_split.py` with FB = 12, KI = 4. df_lsb starts the accumulator that many LSBs
above the right code; df_mhz makes the ring that many MHz slower than its codes (its T0 moves), so the
logic starts at the right code for a nominal ring; vdd_step_mv steps the ring's supply at reference
edge vdd_step_cycle (a run that ends before that edge raises). Command line `python3 model/run_loop.py
[--n N] [--phase-ps P] [--cycles C] [--df-lsb D] [--df-mhz F] [--fb FB] [--ki KI] [--run R]
[--vdd-step-mv V --vdd-step-cycle K] [--trace] [--all-n] [+plusarg=value ...]`, exit 2 when Icarus
fails or the step did not happen, 1 when a run ends without lock, with more than 300 ps over its last
10 cycles, or with lol raised after a supply step.

## Block models (SystemVerilog, Icarus, `timescale 1ns/1ps`)

Each has parameters with the defaults below and reads a plusarg of the same meaning, so that a bench
passes the corner's fitted figures without recompiling.

- `dco_model #(M, F1, F2, T0_PS, TD1_PS, TD2_PS, TD3_PS, KVP800, VREP, KVDD800, VDD0) (en, coarse,
  fine1, fine2, vp, vdd → osc, period_ps)`: T = T0 + coarse·T_D1 + n1·T_D2 + n2·T_D3 − K_T·(vp − vrep)
  − K_Tdd·(vdd − vdd0), n1, n2 the counts of ones; vdd unconnected is VDD0 (1.8 V). Phase is banked
  and the following edge rescheduled at every change of a code, vp or vdd, so the phase is exact for a
  piecewise-constant frequency (±0.5 ps an edge from the 1 ps grid, not accumulated).
  Defaults: the package's M = 5, F1 = 63, F2 = 7; T_D1 = 157.3 ps, T_D2 = 5.91 ps, T_D3 = 1.164 ps,
  the oscillator bench's coarse, fine-1 and fine-2 steps at tt near 800 MHz (101.4, 3.81 and 0.75 MHz
  at 802.8 MHz); T0 = 813.708 ps puts 800 MHz at that point (coarse 2, fine1 20, fine2 3), and the
  linear model then spans 164..1229 MHz (bench: 156..1323). K_vp800 stays 60 MHz/V (tt measured 64.3).
  K_vdd800 = 608 MHz/V (below, "Supply step at N = 32"). The input dt_ps (0 when unconnected) adds to
  the period, for drift. Plusargs `+dco_t0_ps= +dco_td1_ps=
  +dco_td2_ps= +dco_td3_ps= +dco_kvp800= +dco_vrep= +dco_kvdd800= +dco_vdd0=`.
- `div_model #(DLY_PS, HIGH, PHASE) (osc, rst_n, run, p[4:0], s → fb, dclk)`: the prescaler and the
  swallow counter as cells/psc.sp and cells/swc.sp step. p rises every 2 osc rises, or 3 where mc
  was high, and at each rise of p the counter takes tc = (cnt = 1), go = run and not rq,
  cnt ← (tc or not (rq or fb)) ? P : cnt − 1, fb ← go or rq and (tc or (fb and cnt[3:0] ≠ (P >> 1) + 1)),
  mc ← S and (tc or (fb and not rq)), rq ← run and (rq or fb). So fb rises every N = 2P + S osc
  cycles and is high P − (P >> 1) prescaler cycles (8 of 16, 9 of 17, 17 of 31, 16 of 32); with run
  (the logic's div_en) low the counter is held with fb low, and fb's first rise comes at the first
  rise of p that sees run, with a first period of N. HIGH > 0 overrides fb's high time in osc cycles.
  dclk toggles every second osc edge. The detector reads fb's level, so fb leading by more than its
  high time reads late. At rst_n's release the divider is held, or with PHASE ≥ 0 it counts from
  fb's rise moved on by PHASE osc cycles; `skip(k)` moves the count on by k osc cycles at once.
  tb_start's `+div_free=1` ties run high, a counter without the restart. `+div_dly_ps= +div_high=
  +div_phase=`.
- `pfd_cp_model #(I_UNIT, I_ZERO, R, CR, VREP, VCLAMP, T_RST_PS, MISMATCH, DV_MV) (ref_clk, fb, en, trim[5:0] →
  up, dn, vp)`: flip-flop PFD with a T_RST (200 ps) reset; I = en·(up − dn·(1 + mismatch))·(trim·I_unit + I_zero);
  v(t) = I·R + (v0 − I·R)·e^(−t/RCr) between events, clipped at ±VCLAMP. vp is published as the exact
  mean of v over the coming step (v moves ≤ 5 mV in it, 1 ps..2 ns), so the ring model sees each
  pulse's exact area. `+cp_i_unit= +cp_i_zero= +cp_r= +cp_cr= +cp_vrep= +cp_vclamp= +cp_t_rst_ps= +cp_mismatch=`.
- `bbpd_model #(OFFSET_PS, T_RES_PS, SIGMA_PS, SEED) (ref_clk, fb → late)`: late = 1 when fb's rising
  edge comes after ref's + offset (+ Gaussian noise from a fixed seed), shown T_RES (300 ps) after ref.
  `+bb_offset_ps= +bb_t_res_ps= +bb_sigma_ps= +bb_seed=`.
- `tb_loop #(M, F1, F2, F1_IN_F2, RUN, FB, KI)` (the first five from the package): resets ridpll_ctrl,
  presets TRACK by the logic datasheet's names (mode_q, band_q, trim_q, pcnt_q, scnt_q,
  u_integ.f1_q/out1_q/rise_q/fall_q/sel_q/acc_q/xfer_q, u_sdm.int_q/frac_q/fine2_q, rdclk_q, late_q, the enables, and
  u_integ.gear_q if `+gear=` is given), arms the detectors one ref edge ahead and starts the ring so
  that fb's first edge lags ref by `+phase_ps=`. `+vdd_step_mv= +vdd_step_cycle=` step the ring's
  supply from `+dco_vdd0=` at that reference edge after the start. Prints one `E` line per fb edge
  (with the gear), a `V` line at the supply step and an `END` summary.

## Results (model)

### Trim over N — `python3 model/loop_linear.py`

Defaults above, K_i = 2^−10 LSB, σ_t = 6 ps, f_c window 0.75..1.2 MHz (architecture), bandwidth window
1.0..2.0 MHz, PM ≥ 55°:

| N | f (MHz) | code | Icp (µA) | Icp·R (V) | K_vp (MHz/V) | Kpc | f_c (MHz) | f_z (kHz) | −3 dB (MHz) | PM (°) |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 400 | 50 | 150 | 6.75 | 15.0 | 0.253 | 0.99 | 63.8 | 1.23 | 78.5 |
| 20 | 500 | 40 | 120 | 5.40 | 23.4 | 0.253 | 0.99 | 79.7 | 1.24 | 77.6 |
| 24 | 600 | 33 | 99 | 4.46 | 33.8 | 0.251 | 0.98 | 96.7 | 1.25 | 76.6 |
| 28 | 700 | 28 | 84 | 3.78 | 45.9 | 0.248 | 0.97 | 113.9 | 1.25 | 75.6 |
| 32 | 800 | 24 | 72 | 3.24 | 60.0 | 0.243 | 0.95 | 132.9 | 1.24 | 74.4 |

Over N = 16..32: bandwidth 1.22..1.25 MHz, PM ≥ 74.4°, peaking ≤ 0.9 dB; every N fits. The bandwidth
is 1.24..1.31·f_c, not the 1.4..1.6 of the Loop budget: in the sampled loop the pump's charge acts
inside the next cycle, so the 12 MHz ripple pole costs under 1°, and the margin is higher than the
budget's 66°. Consequence (doc/failures, "the crossover window cannot hold the bandwidth rows"):
the f_c window's lower end gives less than 1.0 MHz, and an untrimmed ±25% of Icp·R (bias, R) takes
the bandwidth to 0.92..1.60 MHz at these codes — below bandwidth_low.

With the window moved to the bandwidth's centre — `python3 model/loop_linear.py --set
fc_window=0.8e6,1.6e6` — the codes are 57 (N = 16) .. 28 (N = 32), f_c ≈ 1.13 MHz, bandwidth
1.40..1.45 MHz, PM ≥ 75.4°, and Icp·R × 0.75..1.25 stays inside: 1.03..1.88 MHz, PM ≥ 72.9°.

The pump's range against a measured K_vp (same command, second table): the trim finds a code for
K_vp from 0.7× to 1.4× the f² law at every N; at N = 16 and 0.7× it is at code 63 already (bandwidth
1.07 MHz), and at 0.6× nothing fits (0.92 MHz). The top of the code range, not the window, sets the
lowest K_vp the trim can take at N = 16, with either window.

### Trim table by N and band — `python3 model/trim_table.py`

The logic's pump table (`rtl/pump_trim_table.svh`, the logic datasheet's pump_trim section) is this
script's output. For each corner of `model/corner_fits.csv` and each N it places the band as the band
search does and runs `trim` with that corner's K_vp (f² from 800 MHz), R, Cr, fine-2 step and pump
current per code (codes 8..63, the line through codes 16 and 63), f_c window 0.8..1.6 MHz. The R it
uses is the 9-unit design's estimate (the 4-unit figure × 9/4). Where each corner lands (model):

| corner | codes (N = 16 → 32) | f_c (MHz) | −3 dB (MHz) | PM (°) | at Icp·R × 0.75..1.25 (MHz) |
|---|---|---|---|---|---|
| ss | 14 → 8 (8 from N = 26) | 1.01..1.24 | 1.45..1.92 | ≥ 67.9 | 1.05..2.47 |
| tt | 39 → 19 | 1.06..1.10 | 1.45..1.53 | ≥ 73.4 | 1.04..2.01 |
| ff | 63 → 42 (63 up to N = 21) | 0.83..1.12 | 1.02..1.46 | ≥ 76.3 | 0.76..1.93 |

Every cell is inside the windows at the fitted Icp·R; the ±25 % of Icp·R that the band does not see
leaves the bandwidth window at ss (high N) and ff (low N), where the codes reach the ends of the range.

The pump model's default R (`pfd_cp_model`) is now 100 kΩ, the 9-unit estimate, with a ripple pole of
5.3 MHz at 0.3 pF. `run_loop.py` passes the loop model's R, Cr and unit current to it, so its runs
keep the R that chose their code; the Icarus figures on this page were made with 45 kΩ.

### Loop numbers recommended

| quantity | N = 32 (800 MHz, K_vp 60 MHz/V) | N = 16 (400 MHz, K_vp 15 MHz/V) |
|---|---|---|
| pump code, architecture window (f_c ≈ 0.95..0.99 MHz) | 24 (72 µA) | 50 (150 µA) |
| pump code, recommended window (f_c ≈ 1.13 MHz) | 28 (84 µA) | 57 (171 µA) |
| R, Cr | 45 kΩ, 0.3 pF in this first cut; 100 kΩ, 0.3 pF and codes 8..63 since the MOS-capacitor load (failure note on the pump's gain at ff) | same |
| Kpc = K_vp·Icp·R/f (correction per cycle) | 0.243 (0.284) | 0.253 (0.289) |
| static error per LSB of residual frequency | 257 ps | 125 ps |
| K_i in tracking | 2^−10 fine-2 LSB (FB = 12, KI = 4) | same |
| K_i for the first 64 TRACK cycles (gear) | 2^−4 LSB | same |

- The correction per cycle is sensible: Kpc ≈ 0.25 (= 2π·f_c/f_ref) at every N, well below the
  sampled loop's limit of 2; a 400 ps step is under 300 ps after 1..2 cycles and under 30 ps after
  about 9 (loop_step.png). The peak of vp for a 400 ps pulse is Icp·e/Cr = 96 mV at N = 32 and 200 mV at
  N = 16: at N ≤ 20 the clamp (±100 mV) limits the pulses of errors above about 200..250 ps; the step
  still settles (Icarus, below).
- The clamp also bounds what the proportional path can hold: the mean of vp over a cycle is at most
  about 100 mV·τ/T = 34 mV, 1.6 fine-2 LSB at any N. A residual of 2 LSB at the entry to TRACK runs the
  phase to 2.5 ns before a K_i of 2^−10 catches it (loop_wander.png, right) — hence the gear.
- K_i: at σ_t = 6 ps (the random-jitter budget at ss, Budgets) K_i = 2^−10 puts f_z at 64..133 kHz,
  ≤ f_c/6 at every N (`ki_max()` returns 2^−10). Less jitter raises K_bb: PM is still ≥ 66° at
  σ_t = 3 ps and ≥ 58.5° at 2 ps. The noiseless bang-bang limit cycle is 0.2..0.3 ps rms at 2^−10,
  1.35 ps at 2^−8, 21.6 ps at 2^−4 (about 345 ps × K_i at N = 32; budget 1.2 ps), loop_wander.png left.
  The logic's default KI = 16/2^8 = 2^−4 wanders 23 ps rms in the Icarus loop.
- Detector gain assumed: K_bb = 1/(√(2π)·σ_t) = 6.65·10¹⁰ /s at σ_t = 6 ps, so the ±1 output's mean
  moves by 2·K_bb per second of error. σ_t = 6 ps because that is the random-jitter budget at ss
  (Budgets: in-band plus the DCO outside the loop), which the detector sees as the fb − ref spread;
  a figure from the noise budget and the detector bench replaces it.

### Closed loop in Icarus — `python3 model/run_loop.py`

Real-number models around ridpll_ctrl (rtl/files.f as of this run, its defaults FB = 8, KI = 16),
N = 32, preset in TRACK at coarse 0, fine1 8, accumulator 3.0, trim 24, fb 400 ps late:

    lock_time_ns = 1359.6   final_err_ps = 31.0   rms_last_ps = 22.9
    settle_300ps_cycles = 2   settle_30ps_cycles = 194   lock_end = 1   lol_end = 0

It settles (lock rises 34 cycles after the start, the last 10 cycles within 31 ps) but keeps the
±30 ps limit cycle of K_i = 2^−4. With the recommended step — `python3 model/run_loop.py --fb 12
--ki 4` —: final_err_ps = 6.0, rms_last_ps = 3.1 (the ΣΔ's dither at dclk), settle_30ps_cycles = 9,
lock at 1359.6 ns. At N = 16 with fb 400 ps early — `python3 model/run_loop.py --n 16 --phase-ps -400
--fb 12 --ki 4` — it also settles; the Icarus loop and `step_response(..., nonlinear=True)` agree
within 2.1% of the step (8.5 ps) at N = 16 and 32 with K_i = 2^−10 (within 5..10% at K_i = 2^−4,
where the limit cycles' phases differ). A run of 200 cycles takes about 2 s.

Every N — `python3 model/run_loop.py --all-n --fb 12 --ki 4` (N = 16..32, fb ±400 ps, 200 cycles,
trim from `trim()`, codes from `codes_for()`): all 34 runs settle, lock at 1320..1360 ns, last 10
cycles within 3..8 ps, under 300 ps after 2..3 cycles and under 30 ps after 9..11;
`runs_not_settled = 0`.

### Supply step at N = 32 — `python3 -m unittest tests.model.test_loop_supply_step -v`

The ring model carries the ring's supply pushing: T = … − K_Tdd·(vdd − vdd0), i.e. the frequency moves
by K_vdd(f)·(vdd − vdd0) with K_vdd(f) = 608 MHz/V·(f/800 MHz)², scaled with f² like K_vp (a fixed
period step of 950 ps/V). The 608 MHz/V is the pushing of the settling run's ring fit at tt, schematic
(`signoff sim signoff/ridpll.toml settle --corner tt`: the ring at its centre code and at vdd + 20 mV,
bench/loop.py; README, Results). Only the ring sees the supply here; the pump, bias, detector and
dividers do not. A 10 mV step moves the ring 6.08 MHz at 800 MHz, 8.2 fine-2 LSBs, five times what the
clamped proportional path can hold (about 1.6 LSB), so the integral path must carry it.

The case (model, Icarus; `tests/model/test_loop_supply_step.py`): N = 32, the two starts of the
settling case, the supply stepped at reference edge 200 (8.0 µs after the first fb edge; lock high
since 5.2 µs slow, 4.8 µs fast), 800 cycles. It passes when the last 10 cycles are within 100 ps, lol
never rises and lock is high at the end. Times are from the step; the first two rows are the gear
that reopened one position every 16 equal decisions, the last two the surging gear of commit c38870a:

| start | step | gear | peak \|fb − ref\| | within 100 ps from | within 30 ps from | lock | last 10 cycles | case |
|---|---|---|---|---|---|---|---|---|
| ring 2.7 MHz slow, fb +400 ps | +10 mV | reopening | 15.06 ns (fb early), at 4.6 µs | 11.76 µs | 12.40 µs | falls at 2.63 µs, high again at 15.48 µs | 2 ps | passes |
| ring 2.7 MHz fast, fb −400 ps | −10 mV | reopening | 14.94 ns (fb late), at 4.8 µs | 11.60 µs | 12.28 µs | falls at 2.65 µs, high again at 15.32 µs | 2 ps | passes |
| ring 2.7 MHz slow, fb +400 ps | +10 mV | surging | 3.07 ns (fb early), at 0.88 µs | 1.96 µs | 2.24 µs | falls at 0.92 µs, high again at 4.28 µs | 2 ps | passes |
| ring 2.7 MHz fast, fb −400 ps | −10 mV | surging | 2.68 ns (fb late), at 0.76 µs | 1.68 µs | 2.04 µs | falls at 0.76 µs, high again at 3.88 µs | 2 ps | passes |

With the reopening gear the loop recovered slowly: in lock the integral step is at the bottom of its
gear, 2^−10 LSB; it doubled after each 16 equal decisions and reached its top, 2^−3 LSB, 4.5 µs after
the step, while the phase ran at about 300 ps a cycle (6.08 MHz / 800 MHz × 40 ns) to 15 ns, 38 % of a
reference period. At 20 mV the same gear slipped cycles (design review M5). The surging gear (logic
datasheet, integ) reopens at the 16th equal decision and doubles on each further one to 2 LSBs a
cycle, with a proportional term of 8 steps on the applied codes, so the phase turns within about 20
cycles of the step. lol stays low. The same runs from the command line: `python3
model/run_loop.py --df-mhz 2.7 --cycles 800 --vdd-step-mv 10 --vdd-step-cycle 200` and `python3
model/run_loop.py --df-mhz -2.7 --phase-ps -400 --cycles 800 --vdd-step-mv -10 --vdd-step-cycle 200`.

### Lock time from reset — the model bench

The model bench (`python3 bench/loop.py model`, in CI) takes the corner's period law and pump line from
its own points: the ring fit near 800 MHz (period, fine-1 and fine-2 steps, K_vp and pushing, brought
to 800 MHz by f²), a precise point at the same fine codes in the next slower band, at the fit's own
time step, for the coarse step, and the pump's currents at codes 16 and 63. With that row it runs the logic from reset
around the block models (`model/run_start.py`) for N = 16..32, each with the swallow counter's count
started 0, 2, .. 30 ring cycles into its period at reset's release (272 runs), and prints the longest
time from the release to lock (`lock_time_us`, 40 when a run never locks) and the runs that never
lock (`lock_phase_misses`, a row of the project's own, at most 0). The divider restarts on div_en
only where the bench's divider deck found the cell restarting on transistors at the corner (fb low
while run is low, its first rise within 5 ring periods of run's and a first period of N;
`div_restart`, `div_restart_periods`); otherwise it counts free, as a counter without the restart
would (`python3 model/run_start.py --corner C --phases --free`; doc/failures/div_no_restart.md). On
the corner fits every run locks within 11.3, 12.5 and 13.1 µs at ss, tt and ff (`python3
model/run_start.py --corner C --phases`, model). The figures of the runs of N = 16..32 from one
phase of the count, in the clean-clone CI of commit 10aa1de (model, schematic points):

| corner | coarse step at 800 MHz | lock_time_us (row ≤ 20) |
|---|---|---|
| tt | 105.3 MHz | 12.50 |
| ss | 172.9 MHz | 12.14 |
| ff | 83.2 MHz | 15.46 |

At ff the longest time is at low N, where the gear takes longest to come down in TRACK (logic datasheet,
"Lock time from reset").

### Supply step and proportional hold — the model bench

With the same row at N = 32 the model bench prints two more figures:

- `supply_step_max_mv`: the largest step on the ring's supply, 100 cycles after lock, that both signs
  ride without a cycle slip or lol over the next 400 cycles, found by bisection over 5..80 mV to 1 mV
  (`run_start.rides_supply_step`, `run_start.largest_step`). A slip is two fb edges whose errors,
  wrapped to a reference period, differ by more than half of it (`run_start.slip_count`).
- `prop_hold_fine1_steps`: the frequency offset that the proportional path alone holds with fb 300 ps
  off, in fine-1 steps at 800 MHz, at the code that `trim` gives N = 32: the pump's 300 ps pulse each
  cycle into R ‖ Cr with the clamp, run to its periodic state, times K_vp (`loop_linear.prop_hold_hz`).
  Unclamped it is K_vp·Icp·R·e/T.

Both were not run through `signoff sim` here: the bench's row needs the transistor points of its
corner. The same functions on the rows of `model/corner_fits.csv` (model, the logic of commit
c38870a, about 12 s a corner in Icarus):

| corner | supply_step_max_mv | prop_hold_fine1_steps | hold (MHz) | code at N = 32 |
|---|---|---|---|---|
| tt | 32.5 | 0.41 | 1.63 | 19 |
| ss | 37.8 | 0.40 | 1.90 | 8 |
| ff | 29.6 | 0.31 | 1.00 | 42 |

The proportional path holds under half a fine-1 step within 300 ps at every corner (clamped at ff),
so every supply step beyond about 2 mV is the integral path's to carry.

### Crossings — the model bench at ss and ff

At ss and at ff the model bench also measures the pump, and the ring where temperature or supply move,
at the crossings of that process (doc/crossings.md, "Rows judged in CI"), and prints the bandwidth and
phase margin over N = 16..32 with the logic's table code for the bands placed there
(`crossing_loop.over_n` and `crossing_loop.worst`), and K_vp against the corner's
(`crossing_loop.kvp_ratio`). The table's reader is `trim_table.table_code`, which the ten-cycle benches
use too.

## Figures (all from the model; `python3 model/plots.py` writes them)

- `doc/plots/loop_bode.png`: |L|, |H| and ∠L after trim at N = 16, 24, 32 (linear z-domain model).
- `doc/plots/loop_trim.png`: pump code and −3 dB bandwidth over N for both f_c windows, with the band
  that an untrimmed Icp·R × 0.75..1.25 covers.
- `doc/plots/loop_step.png`: a 400 ps phase step at N = 32 from TRACK: linear model, per-cycle model,
  and the Icarus loop around ridpll_ctrl at K_i = 2^−10 and at the logic's default 2^−4.
- `doc/plots/loop_wander.png`: bang-bang limit cycle against K_i (per-cycle model, no noise); entry to
  TRACK with the ring 2 LSB slow, with and without the 2^−4 gear.

## Not done

- Parameters fitted from the block benches at each corner (they don't exist yet); every number above is
  at the architecture's first-cut values.
- Noise: the jitter budget script, the ΣΔ and bang-bang wander with noise; `bb_noise` and
  `+bb_sigma_ps` exist but no run here depends on them.
- The comparison with the transistor loop (model_agreement row) and the `model`/`loop` benches that
  measure the blocks through the sign-off header; the gear and K_i = 2^−10 are recommendations to the
  logic, not in rtl/ yet.
