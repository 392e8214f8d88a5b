# Corner crossings

The specification's corners tie each process to one end of the supply and temperature ranges and to
the same end of res and cap: ss at 1.71 V, 125 C with res and cap high, ff at 1.89 V, -40 C with res
and cap low. The ranges allow other pairings, and before the corners count as closed we ran each block's
shortest bench once at these crossings, outside CI, on the schematic:

| crossing | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.71 V | 125 C | low |
| ss_rc_low | ss | 1.71 V | 125 C | low |
| ff_rc_high | ff | 1.89 V | -40 C | high |

## What was run

The configuration is `bench/crossings.toml`, outside signoff/ and with no limits. It holds the four
crossings and, to compare with, the three main corners. `make crossings` runs its benches at the
crossings and `make crossings-main` at the main corners. The figures below come from three runs of it
at all seven conditions, on the schematic:

- `signoff sim bench/crossings.toml det buf cp bias pfd dco wdosc --corner ss_cold,ff_hot,ss_rc_low,ff_rc_high,tt,ss,ff`
  on commit 034be86, for det, buf and wdosc, whose cells have not changed since;
- `signoff sim bench/crossings.toml bias cp pfd -j 2` at the same seven on commit 31faf0a, the pump's
  reference at 5/21 of vdd over two units of the pump's resistor and the amplifiers' currents from a
  beta multiplier (cells/bias.sp), and `signoff sim bench/crossings.toml bias -j 2` on commit e107fd2
  for the bias's start-up on a 10 ms ramp (its other figures within 0.1 % of the first run's);
- `signoff sim bench/crossings.toml dco --corner ss_cold,ff_hot,tt,ss,ff` on commit 5689576, with the
  DCO's vp at 7/18 of vdd rather than at vdd/2, where the pump holds it since the LVT load. Since
  commit 801e412 the bench takes vp from the bias and pump's own operating point (`ring_fit.vrep_at`);
  run there at ss_cold and tt, vp moved by under 1.5 mV and the precise figures by under 0.3 % (span
  1.4946 against 1.4947 coarse steps at ss_cold, K_vp 59.2 against 59.3 MHz/V), while the quick
  points' range bottom and 400 MHz span moved by up to 2.7 % and 5.4 %.
- `signoff sim bench/crossings.toml dco --corner ss_cold` on commit 6893b78, on the **extracted**
  dco_fine (D1 five fingers, R0 4 um, proportional load W = 4; crossings.toml gives dco_fine its layout
  key since f66b8bc): range top 828.1 MHz, range bottom 116.5 MHz, the band nearest 800 MHz (band 0)
  1.458 coarse steps on precise points (1.461 quick), the band nearest 400 MHz 2.053, K_vp 55.7 MHz/V
  at 716.6 MHz. The DCO's columns in the table below are still the schematic's of 5689576; ff_hot was
  not run on the extracted block.

det, buf, the DCO and wdosc contain no resistor or capacitor device, so at ss_rc_low and ff_rc_high
they are the main ss and ff corners, and those columns repeat them. The divider (psc, swc) is left out
of this configuration: `python3 bench/div.py --crossings` runs it at ss_cold and ff_hot, and its
figures are in doc/blocks/divider.md (every count right there once the prescaler was mended,
doc/failures/div_psc_ff_hot.md).

The benches are these.

- **det** (`bench/det.sp`): the bang-bang detector's offset by bisection, one nominal sample.
- **buf** (`bench/buf.sp`): duty cycle of the DCO through the output buffer at 800 MHz, one nominal
  sample. The deck picks its start code from the supply, so every 1.71 V crossing starts from ss's code
  and moves fine-1 until the ring is within 2 % of 800 MHz.
- **bias** (`bench/bias.sp`): the bias's own deck, each bias loaded by a pump at code 63. The pump's
  reference and the beta multiplier's current, start-up on a 100 ns and a 10 ms supply ramp, the
  pump's Icp·R at code 63 and Icp after a +90 mV supply step in 1 ns ("Bias (datasheet)").
- **cp, pfd**: the pump's design decks, run by `bench/blocks.py` on signoff's header and netlist.
  The pump's per-code table is summed up into the currents at codes 16 and 63, the worst up/dn
  difference and the least and largest code step.
- **dco** (`bench/dco_ends.py`): quick points (2 + 2 cycles at period/50) at coarse 0 with no fine load
  and coarse 31 with every fine load, then both fine ends of the bands nearest 400 and 800 MHz and the
  next band's fast end. Quick points read the ring a few per cent slow (1.2 % at coarse 0 at ss against
  20 periods at period/200). The band nearest 800 MHz is measured again from 20 periods at period/200,
  for its span and for K_vp at fine-1 31, fine-2 3, vp 50 mV either side of vrep.
- **wdosc** (`bench/wdosc.sp`): the watchdog oscillator from a supply ramp, loaded by a dfxtp_1 clock
  pin: frequency over 20 periods and its own supply's power (doc/blocks/wdosc.md).

Earlier, before the LVT load and the bias over the pump's resistor, the detector and the buffer were
also run with mismatch, 30 samples each, through the specification's own rows (`signoff sim
signoff/ridpll.toml det --corner ss --at temp=-40 --samples 30 -j 2` for ss_cold, the same with
`--corner ff --at vdd=1.71 --at temp=125` for ff_hot, then bench buf likewise, on the cells of commit
79223aa). The offset's worst of 30 was 7.0 ps at ss_cold and 6.0 ps at ff_hot, and the duty 51.9..53.8 %
and 52.4..54.0 %. Neither cell has changed since; the buffer's ring has, and its nominal duty moved by
under 1.6 points. These were not run again.

## Results

Schematic, from the three runs above. The loop's figures at the crossings are rows of the project's
own, in the next section.

| block | bench | figure | limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high | what broke |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bbpd | det | offset, nominal (ps) | ≤ 150 | 0.46 | 1.18 | 0.65 | 0.49 | 1.29 | 1.18 | 0.65 | nothing |
| bbpd | det | late resolved after ref (ps) | none | 265 | 352 | 205 | 342 | 262 | 352 | 205 | nothing |
| outbuf | buf | duty cycle, nominal (%) | 45..55 | 51.0 | 50.6 | 51.1 | 51.4 | 52.9 | 50.6 | 51.1 | nothing |
| bias | bias | reference current (uA) | none (architecture: 20 ± 25 %) | 19.3 | 15.4 | 24.2 | 16.7 | 20.1 | 20.5 | 18.2 | nothing |
| bias | bias | beta multiplier's current (uA) | none | 19.7 | 20.8 | 20.2 | 14.7 | 27.7 | 28.2 | 14.8 | nothing |
| bias | bias | start-up, 100 ns ramp: reference within 5 % from the ramp's start (ns) | none | 196 | 231 | 168 | 223 | 183 | 199 | 207 | nothing |
| bias | bias | start-up, 10 ms ramp: reference within 5 % from the ramp's start (ms) | none | 9.49 | 9.49 | 9.49 | 9.50 | 9.49 | 9.50 | 9.50 | nothing |
| bias | bias | Icp·R at code 63 (V) | none | 16.79 | 16.09 | 17.57 | 15.42 | 16.14 | 15.92 | 17.68 | nothing |
| bias | bias | Icp's peak after +90 mV in 1 ns (%) | none | 5.87 | 5.97 | 5.71 | 6.56 | 5.99 | 6.06 | 5.74 | nothing |
| cp | cp | Icp up at code 16 / 63 (uA) | none | 43.0 / 166.2 | 34.5 / 133.4 | 53.6 / 207.3 | 36.1 / 139.4 | 45.3 / 174.8 | 45.8 / 176.2 | 40.4 / 156.4 | nothing |
| cp | cp | R (kOhm) | none | 101.1 | 120.6 | 84.7 | 110.6 | 92.4 | 90.4 | 113.1 | nothing |
| cp | cp | load on vp at vrep above 1/R (%) | none | 3.5 | 3.6 | 2.9 | 1.2 | 9.1 | 3.4 | 3.2 | nothing |
| cp | cp | Icp*R at code 63 against tt | none | 1.00 | 0.96 | 1.05 | 0.92 | 0.96 | 0.95 | 1.05 | nothing |
| cp | cp | worst (up - dn)/mean (%) | none | -2.4 | -2.3 | -2.8 | -2.3 | -2.4 | -2.0 | -3.2 | nothing |
| cp | cp | largest code step, 16..63 (%) | none | 6.21 | 6.23 | 6.21 | 6.21 | 6.21 | 6.22 | 6.21 | nothing |
| cp | cp | vp - vrep, up held, code 63 (mV) | none | 563 | 641 | 491 | 544 | 612 | 665 | 464 | nothing |
| cp | cp | vp - vrep, en low, up held (mV) | none | -0.03 | -0.02 | -0.02 | 0.02 | -0.12 | -0.03 | -0.02 | nothing |
| cp | cp | vrep buffer tail above its vdsat (mV) | none | 12 | -33 | 52 | -23 | -23 | -70 | 77 | below vdsat at ss, ss_cold, ff_hot and ss_rc_low, vrep still within 2.6 mV of its tap |
| pfd | pfd | reset pulse (ps) | none | 339 | 481 | 252 | 442 | 315 | 480 | 253 | nothing |
| pfd | pfd | ref leads 300 ps, up width (ps) | none | 638 | 772 | 554 | 748 | 609 | 772 | 554 | nothing |
| pfd | pfd | in lock, mean of vp - vrep (mV) | none | 2.5 | 3.5 | 0.0 | 5.9 | -5.6 | 5.7 | -2.9 | nothing |
| pfd | pfd | in lock, deepest vp - vrep (mV) | none | -29 | -28 | -32 | -21 | -37 | -45 | -22 | nothing |
| DCO | dco | f_max, coarse 0 (MHz, quick) | ≥ 800 | 1304 | 1006 | 1652 | 1026 | 1313 | 1006 | 1652 | nothing |
| DCO | dco | f_min, coarse 31, every fine load (MHz, quick) | ≤ 400 | 152 | 112 | 196 | 117 | 156 | 112 | 196 | nothing |
| DCO | dco | band nearest 800 MHz | none | 2 | 0 | 4 | 0 | 2 | 0 | 4 | nothing |
| DCO | dco | its fine span (coarse steps, precise) | ≥ 1.5 (fine_span) | 2.433 | 1.746 | 2.453 | **1.495** | 2.547 | 1.746 | 2.453 | fine_span missed at ss_cold |
| DCO | dco | fine span at the band nearest 400 MHz (coarse steps, quick) | ≥ 1.5 | 2.09 | 2.25 | 1.98 | 2.00 | 2.30 | 2.25 | 1.98 | nothing |
| DCO | dco | K_vp at 800 MHz, vp = vrep ± 50 mV (MHz/V) | ≥ 1 | 47.3 | 66.6 | 32.7 | 59.3 | 46.6 | 66.6 | 32.7 | nothing |
| wdosc | wdosc | frequency (MHz) | 30..150 | 71.98 | 47.44 | 105.59 | 62.27 | 66.11 | 47.44 | 105.59 | nothing |
| wdosc | wdosc | power (uW) | none | 12.69 | 7.84 | 20.15 | 9.42 | 11.66 | 7.84 | 20.15 | nothing |

## What broke

No block stops working at a crossing. The detector resolves and its flip-flop takes the right value,
the bias starts on both ramps and turns off, the pump's codes stay monotonic, the PFD's pulses keep
their widths, and the DCO covers 400 to 800 MHz at every condition. One row is missed: fine_span at
ss_cold (below).

- The bias's reference follows 1/R, 15.4..24.2 uA, and the pump's Icp*R at code 63 stays within
  0.92..1.05 of tt's at every condition. The beta multiplier that feeds the amplifiers gives
  14.7..28.2 uA, the most where it is hot and RS is low, and a supply step moves Icp by no more than
  its settled change (5.7..6.6 %). With the beta multiplier before it, Icp*R spanned 0.81..1.24
  of tt's, since its PTAT current fell at ss -40 C and barely followed its resistor at ff
  (doc/failures/crossing_loop_gain.md).
- K_vp at 800 MHz with vp at vrep stays within 0.89 (ss_cold against ss) and 1.43 (ff_hot against ff)
  of its corner's. ff_hot places tt's band, where K_vp is 0.98 of tt's.
- The fine_span row is missed at ss_cold. Every corner takes in the crossings of its process with the
  supply and temperature ranges, and there the band nearest 800 MHz spans 1.495 coarse steps from
  precise points on the schematic (1.746 at ss) and 1.423 on the extracted dco_fine of 96da563
  (`signoff sim bench/crossings.toml dco --corner ss_cold`), against 1.5. The bands still overlap, by
  0.42 of a coarse step on the extracted block, so the band search keeps a band with 800 MHz inside
  its fine range. The miss stands on signoff/pending as crossing-fine-span.
- The vrep buffer's tail, now on the beta multiplier, sits 23..70 mV below its vdsat at ss, ss_cold,
  ff_hot and ss_rc_low (failure note "Pump: vrep's buffer loses its tail headroom"); vrep stays
  within 2.6 mV of its tap there.

## Rows judged in CI

The loop's figures at the crossings are now rows of the project's own in `signoff/ridpll.toml`, judged
by the model bench (`python3 bench/loop.py model`) at ss and at ff. At its corner the bench writes the
corner's header again for each crossing of that process, with the `.temp` line, the `.param vdd` line
or the kit's res and cap files of the other end (the four files that the header names, low for high or
high for low) changed, and runs its own decks on it. A '#' line in the log states each crossing's
conditions as its header sets them, before its figures.

| crossing | moved from its corner | measured there |
|---|---|---|
| ss_cold | -40 C | pump, ring |
| ss_rc_low | res and cap low | pump |
| ff_hot | 1.71 V, 125 C | pump, ring |
| ff_rc_high | res and cap high | pump |

- The pump: its two decks of the corner (every code's current with vp held at vrep, then the charge
  kick for R and Cr).
- The ring, where the crossing moves its temperature or supply: vrep there, the fit's probe, then one
  ngspice run at period/100 of the start, the five vp levels about that vrep and fine-2 at its top, as the
  corner fit takes K_vp. The ring holds no resistor or capacitor, so at ss_rc_low and ff_rc_high it is
  the corner fit; the bench checks the ring's cells for such devices and measures the ring there if one
  appears.
- At each N = 16..32 the bands that the band search may place (`trim_table.placed` on the crossing's
  period law, the probe giving the coarse and fine-1 steps), the logic's code for each from
  `rtl/pump_trim_table.svh`, and the linear model (`model/loop_linear.py`) with the crossing's pump,
  K_vp carried from 800 MHz by the f^2 law, and fine-2 step. Where two bands may be placed both count.

Rows: `NAME_bandwidth_low` (at least 1.0 MHz) and `NAME_bandwidth_high` (at most 2.0 MHz) on the least
and largest bandwidth over N, `NAME_phase_margin` (at least 55 deg), and at ss_cold and ff_hot
`NAME_kvp_ratio`, K_vp at 800 MHz at the crossing over the corner's, between 0.5 and 2.

Results with the bias over the pump's resistor, from `signoff sim signoff/ridpll.toml model --corner
ss,ff` on commit de17f34 (schematic blocks, model loop):

| figure | ss | ss_cold | ss_rc_low | ff | ff_hot | ff_rc_high |
|---|---|---|---|---|---|---|
| K_vp at 800 MHz (MHz/V) | 63.6 | 50.3 | as ss | 31.7 | 48.9 | as ff |
| K_vp against the corner's (row 0.5..2) | | 0.79 | | | 1.54 | |
| Icp*R at code 63 over the load on vp (V) | 15.64 | 15.43 | 15.50 | 17.26 | 14.88 | 17.33 |
| bandwidth over N (MHz, row 1.0..2.0) | 1.51..1.61 | 1.11..1.47 | 1.38..1.47 | 1.43..1.47 | 1.47..1.76 | 1.64..1.68 |
| least phase margin (deg, row 55) | 67.7 | 70.2 | 73.3 | 75.6 | 73.9 | 70.1 |

Every crossing row is met. The least margins to the bandwidth rows are 11 % at ss_cold (1.11 MHz
against 1.0) and 12 % at ff_hot (1.76 against 2.0). The bench took 16.1 CPU-minutes at ss and 17.7
at ff, the two corners running at once.

Results on the LVT proportional load with the earlier beta-multiplier bias, from the clean-clone CI of
commit 44634f6 (schematic blocks, model loop):

| figure | ss | ss_cold | ss_rc_low | ff | ff_hot | ff_rc_high |
|---|---|---|---|---|---|---|
| K_vp at 800 MHz (MHz/V) | 63.6 | 50.3 | as ss | 31.6 | 48.9 | as ff |
| K_vp against the corner's (row 0.5..2) | | 0.79 | | | 1.55 | |
| Icp*R at code 63 (V) | 22.2 | 14.5 | 22.1 | 17.0 | 21.1 | 22.0 |
| bandwidth over N (MHz, row 1.0..2.0) | 1.48..1.64 | **0.73**..1.04 | 1.35..1.48 | 1.43..1.48 | 2.01..**2.51** | 2.21..**2.28** |
| least phase margin (deg, row 55) | 68.1 | 66.5 | 73.7 | 75.5 | 71.3 | 66.7 |

Three rows missed there: ss_cold's least bandwidth, and ff_hot's and ff_rc_high's largest, on the
pump's Icp*R, whose bias current followed the temperature and whose R followed the res corner.

Results on the earlier regular-pfet load at vdd/2, from `signoff sim signoff/ridpll.toml model
--corner ss` and `--corner ff` on commit bb6c6d4 (schematic blocks, model loop):

| figure | ss | ss_cold | ss_rc_low | ff | ff_hot | ff_rc_high |
|---|---|---|---|---|---|---|
| K_vp at 800 MHz (MHz/V) | 82.83 | 17.07 | as ss | 21.81 | 65.65 | as ff |
| K_vp against the corner's (row 0.5..2) | | **0.206** | | | **3.01** | |
| band at 800 MHz | 0 | 0 | as ss | 3 | 1 | as ff |
| Icp at code 16 / 63 (uA) | 49.6 / 190.8 | 34.0 / 131.2 | 67.0 / 254.1 | 52.7 / 203.8 | 66.2 / 253.7 | 51.5 / 199.4 |
| load on vp, R_eff (kOhm) | 115.0 | 109.6 | 86.3 | 80.9 | 80.2 | 106.4 |
| Icp*R at code 63 (V) | 21.9 | 14.5 | 22.0 | 16.5 | 20.4 | 21.4 |
| bandwidth over N (MHz, row 1.0..2.0) | 1.45..1.77 | **0.33**..0.46 | 1.29..1.66 | 1.12..1.48 | 3.23..**4.01** | 1.48..**2.36** |
| least phase margin (deg, row 55) | 67.5 | **24.8** | 73.3 | 75.4 | 66.1 | 66.4 |

The corner columns are the bench's own rows, with the code that the model's trim picks for the corner
rather than the table's. On that load six crossing rows missed: ss_cold's bandwidth,
margin and K_vp ratio, ff_hot's largest bandwidth and K_vp ratio, and ff_rc_high's largest bandwidth
(2.36 MHz at N = 32, where the band search may place band 4 and its code 42; band 3 gives 1.48 MHz).
K_vp agreed with bench/dco_ends.py's on that load (commit 79223aa, vp at vdd/2): 17.07 against 17.0
MHz/V at ss_cold, and at ff_hot 65.65 MHz/V on band 1, the band this bench places, against 67.9 on band 2.

The crossings add 6.2 CPU-minutes to the bench at ss (10.73 before, 16.92 after, the corner's figures
unchanged) and 6.3 at ff (12.36 before, 18.66 after), both measured with the
two corners running at once on one machine. By the runs' own times (one core each) the ring's precise run took
4.6 minutes at each crossing, its probe 0.8 to 1.0 and the two crossings' pump decks 0.4 together. At
tt the bench measures no crossing: `--corner tt` on bb6c6d4 and on its parent print the same figures
(bandwidth 1.46..1.53 MHz, margin 72.6 deg), for 11.27 and 8.02 CPU-minutes, the first beside the ss and
ff runs and the second alone, so a CPU-minute here moves by a third with the machine's load. At ss and
ff the corner's own figures are also the same before and after, figure for figure.

## Other observations

- At ff_hot the pump's idle load on vp is 9.1 % above 1/R (about 3 % elsewhere), and vp sits 5.5 mV
  below vrep in lock. Leakage at 125 C in ff is the likely source, which we did not trace. It lowers
  the proportional gain slightly (Icp*R over the load 0.86 of ff's) and moves vp by a few millivolts,
  which the integral path absorbs. The bias itself leaks 1.17 uA there with en low.
- At ss_rc_low the PFD's reset pulse dips vp 45 mV below vrep (26 mV at ss). Cr is at its smallest
  there, the pump current at its largest and the reset pulse at its longest.
- buf's duty is highest at ff_hot, 52.9 % nominal.

## Not run

- The divider's bench, as said above.
- The fine-2 span, the range bottom from precise points, K_vp at the band nearest 400 MHz and the fine
  span of every serving band. The DCO bench measures only the two bands nearest 400 and 800 MHz.
- Mismatch at any crossing on the present cells, and at ss_rc_low and ff_rc_high at all.
- Any closed-loop run at a crossing. The loop rows are the linear model with the crossings' measured
  pump and ring, at the bands the band search may place.
