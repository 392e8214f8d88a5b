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
crossings and, to compare with, the three main corners.

- `make crossings`, which runs `signoff sim bench/crossings.toml det buf cp bias pfd dco --corner
  ss_cold,ff_hot,ss_rc_low,ff_rc_high -j 2 --out build/crossings`, on commit 79223aa. It took 31 minutes
  on the shared machine (48 CPU-minutes), two simulations at once.
- `make crossings-main` (the target came in commit c1d52c1; benches and cells as in 79223aa): every
  bench at tt, and cp, bias and pfd at ss and ff, 13 minutes.
- The watchdog oscillator, on commit 53645f4 (the cell's own): `signoff sim bench/crossings.toml wdosc
  --corner ss_cold,ff_hot`, and `signoff sim signoff/ridpll.toml wdosc --corner tt,ss,ff` for the main
  corners. `make crossings` now runs it as well.
- The detector and the buffer with mismatch, 30 samples each, through the specification's own rows
  (benches and cells as in 79223aa): `signoff sim signoff/ridpll.toml det --corner ss --at temp=-40
  --samples 30 -j 2` for ss_cold, the same with `--corner ff --at vdd=1.71 --at temp=125` for ff_hot,
  then bench buf likewise. These took 1.4, 1.4, 6.7 and 8.8 minutes.

The benches are these.

- **det** (`bench/det.sp`): the bang-bang detector's offset by bisection, one nominal sample.
- **buf** (`bench/buf.sp`): duty cycle of the DCO through the output buffer at 800 MHz, one nominal
  sample. The deck picks its start code from the supply, so every 1.71 V crossing starts from ss's code
  and moves fine-1 until the ring is within 2 % of 800 MHz.
- **cp, bias, pfd**: the pump's design decks, run by `bench/blocks.py` on signoff's header and netlist.
  The pump's per-code table is summed up into the currents at codes 16 and 63, the worst up/dn
  difference and the least and largest code step.
- **dco** (`bench/dco_ends.py`): quick points (2 + 2 cycles at period/50) at coarse 0 with no fine load
  and coarse 31 with every fine load, then both fine ends of the bands nearest 400 and 800 MHz and the
  next band's fast end. Quick points read the ring a few per cent slow (1.2 % at coarse 0 at ss against
  20 periods at period/200). The band nearest 800 MHz is measured again from 20 periods at period/200,
  for its span and for K_vp at fine-1 31, fine-2 3, vp 50 mV either side of vdd/2.

- **wdosc** (`bench/wdosc.sp`): the watchdog oscillator from a supply ramp, loaded by a dfxtp_1 clock
  pin: frequency over 20 periods and its own supply's power (doc/blocks/wdosc.md).

The divider (psc, swc) is left out of this configuration. `python3 bench/div.py --crossings` runs it
at ss_cold and ff_hot, and its figures are in doc/blocks/divider.md (every count right there once the
prescaler was mended, doc/failures/div_psc_ff_hot.md).

det, buf, the DCO and wdosc contain no resistor or capacitor device, so at ss_rc_low and ff_rc_high
they are the main ss and ff corners. Their ss and ff columns below are those runs.

## Results

Schematic, `make crossings` and `make crossings-main`, except where a row names another run; the wdosc
rows are the runs on commit 53645f4 named above. The loop
rows are the loop model with each corner's pump and ring figures (doc/failures/crossing_loop_gain.md).

| block | bench | figure | limit | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high | what broke |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bbpd | det | offset, nominal (ps) | ≤ 150 | 0.46 | 1.18 | 0.65 | 0.49 | 1.29 | 1.18 | 0.65 | nothing |
| bbpd | det | offset, worst of 30 samples (ps) | ≤ 150 | 6.1 | 6.9 | 7.6 | 7.0 | 6.0 | | | nothing |
| bbpd | det | late resolved after ref (ps) | none | 265 | 352 | 205 | 342 | 262 | 352 | 205 | nothing |
| outbuf | buf | duty cycle, nominal (%) | 45..55 | 51.6 | 50.9 | 51.6 | 53.0 | 53.1 | 50.9 | 51.6 | nothing |
| outbuf | buf | duty cycle, 30 samples (%) | 45..55 | 51.0..52.0 | 50.2..52.1 | 51.4..52.2 | 51.9..53.8 | 52.4..54.0 | | | nothing |
| bias | bias | reference current (uA) | none | 21.2 | 22.3 | 23.8 | 15.8 | 29.7 | 30.3 | 23.3 | nothing |
| bias | bias | start-up after a 100 ns ramp, within 5 % (ns) | none | 51 | 73 | 43 | 70 | 51 | 68 | 39 | nothing |
| cp | cp | Icp up at code 16 / 63 (uA) | none | 47.0 / 181.5 | 49.6 / 190.8 | 52.7 / 203.9 | 34.0 / 131.2 | 66.2 / 253.7 | 67.0 / 254.2 | 51.6 / 199.5 | nothing |
| cp | cp | R (kOhm) | none | 101.1 | 120.6 | 84.7 | 110.6 | 92.4 | 90.4 | 113.1 | nothing |
| cp | cp | load on vp at vrep above 1/R (%) | none | 4.6 | 5.6 | 5.1 | 1.8 | 15.8 | 5.4 | 6.7 | nothing |
| cp | cp | Icp*R at code 63 against tt | none | 1.00 | 1.24 | 0.94 | 0.81 | 1.16 | 1.24 | 1.21 | see loop rows |
| cp | cp | worst (up - dn)/mean (%) | none | -4.5 | -3.7 | -5.3 | -4.1 | -3.8 | -3.3 | -5.4 | nothing |
| cp | cp | largest code step, 16..63 (%) | none | 6.21 | 6.23 | 6.21 | 6.21 | 6.21 | 6.22 | 6.21 | nothing |
| cp | cp | vp - vrep, up held, code 63 (mV) | none | 547 | 632 | 456 | 482 | 604 | 641 | 454 | nothing |
| cp | cp | vp - vrep, en low, up held (mV) | none | -1.3 | -1.0 | -1.4 | -0.3 | -5.5 | -1.1 | -1.9 | nothing |
| pfd | pfd | reset pulse (ps) | none | 338 | 478 | 252 | 442 | 313 | 477 | 252 | nothing |
| pfd | pfd | ref leads 300 ps, up width (ps) | none | 637 | 770 | 553 | 747 | 608 | 770 | 553 | nothing |
| pfd | pfd | in lock, mean of vp - vrep (mV) | none | 2.8 | 6.4 | 0.1 | 6.9 | -5.3 | 5.6 | -1.5 | nothing |
| pfd | pfd | in lock, deepest vp - vrep (mV) | none | -41 | -51 | -40 | -33 | -61 | -91 | -34 | nothing |
| DCO | dco | f_max, coarse 0 (MHz, quick) | ≥ 800 | 1270 | 967 | 1621 | 982 | 1289 | 967 | 1621 | nothing |
| DCO | dco | f_min, coarse 31, every fine load (MHz, quick) | ≤ 400 | 162 | 113 | 195 | 113 | 171 | 113 | 195 | nothing |
| DCO | dco | band nearest 800 MHz | none | 2 | 0 | 4 | 0 | 2 | 0 | 4 | nothing |
| DCO | dco | its fine span (coarse steps, precise) | ≥ 1.5 | 2.48 | 1.82 | 2.48 | 1.57 | 2.56 | 1.82 | 2.48 | nothing |
| DCO | dco | fine span at the band nearest 400 MHz (coarse steps, quick) | ≥ 1.5 | 2.13 | 2.23 | 2.30 | 1.92 | 2.07 | 2.23 | 2.30 | nothing |
| DCO | dco | K_vp at 800 MHz (MHz/V) | ≥ 1 | 42.7 | 90.0 | 21.3 | 17.0 | 67.9 | 90.0 | 21.3 | see loop rows |
| wdosc | wdosc | frequency (MHz) | 30..150 | 71.98 | 47.44 | 105.59 | 62.28 | 66.11 | 47.44 | 105.59 | nothing |
| wdosc | wdosc | power (uW) | none | 12.69 | 7.84 | 20.15 | 9.42 | 11.67 | 7.84 | 20.15 | nothing |
| loop | model | bandwidth at N = 32 / 16 (MHz) | 1.0..2.0 | 1.58 / 1.57 | 1.95 / 1.59 | 1.54 / 1.07 | 0.52 / 0.37 | 3.36 / 3.40 | 1.89 / 1.49 | 2.25 / 1.56 | ss_cold, ff_hot, ff_rc_high |
| loop | model | phase margin at N = 32 / 16 (deg) | ≥ 55 | 72.3 / 73.9 | 66.6 / 70.4 | 75.5 / 78.8 | 21.9 / 28.2 | 68.5 / 68.7 | 72.6 / 75.7 | 67.3 / 72.4 | ss_cold |

The main corners' rows with 30 samples are from the clean-clone CI of commit 10aa1de.

## What broke

No block stops working at a crossing. The detector resolves and its flip-flop takes the right value,
the bias starts on both ramps and turns off, the pump's codes stay monotonic, the PFD's pulses keep
their widths, and the DCO covers 400 to 800 MHz with more than 1.5 coarse steps of fine span at the
bands measured.

What moves out of the specification is the loop's gain, which the blocks set together:

- At ss_cold K_vp falls to 17.0 MHz/V (90.0 at ss) and the PTAT pump to 0.81 of tt's Icp*R, on the same
  band as ss. With the trim table's code the model gives 0.37..0.52 MHz and 21.9..28.2 degrees.
- At ff_hot K_vp rises to 67.9 MHz/V on tt's band, and the model gives 3.36..3.40 MHz.
- At ff_rc_high the pump's R is a third higher than at ff with nearly the same current, and the model
  gives 2.25 MHz at N = 32.

The trim table cannot see these cases, because it is indexed by N and the band and K_vp follows the
temperature. We did not mend it. No change inside a cell moves K_vp's temperature law without moving
the main corners' figures, and the table lives in the logic. The case is listed on signoff/pending as
crossing-loop-gain, with its failure note doc/failures/crossing_loop_gain.md.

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

Results on the LVT proportional load at 7/18 of vdd, from the clean-clone CI of commit 44634f6
(schematic blocks, model loop):

| figure | ss | ss_cold | ss_rc_low | ff | ff_hot | ff_rc_high |
|---|---|---|---|---|---|---|
| K_vp at 800 MHz (MHz/V) | 63.6 | 50.3 | as ss | 31.6 | 48.9 | as ff |
| K_vp against the corner's (row 0.5..2) | | 0.79 | | | 1.55 | |
| Icp*R at code 63 (V) | 22.2 | 14.5 | 22.1 | 17.0 | 21.1 | 22.0 |
| bandwidth over N (MHz, row 1.0..2.0) | 1.48..1.64 | **0.73**..1.04 | 1.35..1.48 | 1.43..1.48 | 2.01..**2.51** | 2.21..**2.28** |
| least phase margin (deg, row 55) | 68.1 | 66.5 | 73.7 | 75.5 | 71.3 | 66.7 |

Three rows miss and stand on signoff/pending: ss_cold's least bandwidth, and ff_hot's and ff_rc_high's
largest. K_vp now stays within 2:1 of its corner, and what remains is the pump's Icp*R, whose bias
current follows the temperature and whose R follows the res corner (crossing-loop-gain).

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
K_vp agrees with the earlier runs above: 17.07 against 17.0 MHz/V at ss_cold, and at ff_hot 65.65
MHz/V on band 1, the band this bench places, against 67.9 on band 2 from bench/dco_ends.py.

The crossings add 6.2 CPU-minutes to the bench at ss (10.73 before, 16.92 after, the corner's figures
unchanged) and 6.3 at ff (12.36 before, 18.66 after), both measured with the
two corners running at once on one machine. By the runs' own times (one core each) the ring's precise run took
4.6 minutes at each crossing, its probe 0.8 to 1.0 and the two crossings' pump decks 0.4 together. At
tt the bench measures no crossing: `--corner tt` on bb6c6d4 and on its parent print the same figures
(bandwidth 1.46..1.53 MHz, margin 72.6 deg), for 11.27 and 8.02 CPU-minutes, the first beside the ss and
ff runs and the second alone, so a CPU-minute here moves by a third with the machine's load. At ss and
ff the corner's own figures are also the same before and after, figure for figure.

## Other observations

- At ff_hot the pump's idle load on vp is 15.8 % above 1/R (about 5 % elsewhere), and vp sits 5.5 mV
  below vrep with the pump disabled. Leakage at 125 C in ff is the likely source, which we did not trace.
  It lowers the proportional gain slightly and moves vp by a few millivolts, which the integral path
  absorbs.
- At ss_rc_low the PFD's reset pulse dips vp 91 mV below vrep (51 mV at ss). Cr is at its smallest
  there, the pump current at its largest and the reset pulse at its longest. The mean over a cycle
  stays at 5.6 mV.
- The bias current falls with res high at ff by only 2 % while R rises by a third, so the product Icp*R
  does not hold there as it does at ss, where res low raises the current by 36 %.
- The band nearest 800 MHz at ss_cold has the least fine span seen, 1.57 coarse steps from precise
  points against the row's 1.5.
- buf's duty is highest at the 1.71 V crossings: 30 samples reach 53.8 % at ss_cold and 54.0 % at
  ff_hot, against 52.2 % at most at the main corners, 1 point inside the row's 55 %.

## Not run

- The divider's bench, as said above.
- The fine-2 span, the range bottom from precise points, K_vp at the band nearest 400 MHz and the fine
  span of every serving band. The DCO bench measures only the two bands nearest 400 and 800 MHz.
- Mismatch at ss_rc_low and ff_rc_high, where det and buf are the main corners' runs.
- Any closed-loop run at a crossing. The loop rows are the linear model with the crossings' block
  figures, at the band that the DCO bench finds nearest the target. The band search may place the next
  band, and at ss_rc_low and N = 16 the next slower band's code would give 2.01 MHz.
