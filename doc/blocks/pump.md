# Pump blocks: bias, cp, pfd (datasheet)

The proportional path's analog front: the IP's current references (`cells/bias.sp`), a 6-bit charge
pump with its resistor, ripple capacitor, replica buffer and clamp (`cells/cp.sp`), and a tri-state PFD
(`cells/pfd.sp`). The bias has a datasheet of its own, "Bias (datasheet)". Every figure below is from
the **schematic** (kit devices, junction areas, estimated wire loads), made by the design benches
`bench/cp.sp` and `bench/pfd.sp` run through `python3 bench/blocks.py BLOCK CORNER` (header built from
`$PDK_ROOT/sky130A/libs.tech/combined`; tt: 1.80 V 27 C; ss: 1.71 V 125 C, res/cap high;
ff: 1.89 V -40 C, res/cap low). Mismatch runs add a seed (`... cp tt 1`). Plots:
`python3 bench/plot_pump.py`. These are design benches, not signoff rows. The pump's current per code
and the plots of cp and pfd are from the bias that sets vdd over the pump's resistor type
(`bench/blocks.py cp|pfd tt|ss|ff` on commit 5689576); the sections from "R, Cr, vrep, clamp, supply"
down were run on the beta-multiplier bias that first served as the pump's reference, whose current was
21.2 / 22.4 / 23.3 uA at tt / ss / ff against 19.3 / 15.4 / 24.2 uA now, and are not run again.
Feeding the vrep buffer from the bias's beta multiplier (commit 3aac0ca) moved none of the pump's
currents by more than 0.01 % ("Bias (datasheet)", section "The pump's currents").

## Ports (fixed)

| block | ports |
|---|---|
| bias | `vdd vss en nbias pbias ntail` |
| cp | `vdd vss up dn en trim0 trim1 trim2 trim3 trim4 trim5 nbias pbias vp vrep ntail` |
| pfd | `vdd vss ref fb up dn` |

Reference devices for mirroring (stated in `cells/bias.sp`):
- **nbias** = gate of an nfet `sky130_fd_pr__nfet_01v8`, 7 fingers of W=2 L=2, diode, ~19 uA at tt
  (2.8 uA a finger). The pump's trim DAC and the clamp's high replica mirror it.
- **pbias** = gate of a pfet `sky130_fd_pr__pfet_01v8`, 8 fingers of W=4 L=2, diode, ~19 uA at tt
  (2.4 uA a finger). The clamp's low replica mirrors it.
- **ntail** = gate of an nfet `sky130_fd_pr__nfet_01v8`, 7 fingers of W=2 L=2, diode, ~20 uA at tt
  from the beta multiplier. The vrep buffer's tail (4 fingers) and its standing sink (7 fingers)
  mirror it.

## bias

See "Bias (datasheet)". The pump's current comes from nbias, a fraction of vdd over two units of the
pump's resistor, so Icp·R at code 63 holds within 0.92..1.05 of tt's at every corner and crossing.
The amplifiers' currents come from ntail, the beta multiplier's.

Start-up plot: `pump_bias_start.png` (100 ns ramp, each bias loaded by a pump at code 63).

## cp

- Trim DAC: 63 nfet units (W=2 L=2) mirroring nbias in binary groups, summed into a pfet diode;
  up source = copy of it, dn source through a second copy into an nfet diode. Icp = code x 2.6 uA at tt (2.1 at ss, 3.3 at ff).
- Current steering: each source is always on and is switched between vp and a dummy path to vrep;
  up pair pfets with their well on the source node, dn pair LVT nfets.
- R = 9 x res_high_po (w=1 l=33.4) from vp to vrep; Cr = MIM 12 x 12 um from vp to vss.
- vrep: two-stage Miller OTA (LVT nfet input) in unity gain on 7/18 of vdd from a res_high_po divider
  (40 uA, taps 10 | 1 | 1 | 6); its class-A sink follows Icp so it can take a whole dummy current.
  vrep sat at vdd/2 until the DCO's proportional load became an LVT pfet (review N1, see below).
- Clamp: pfet/nfet followers on vp referenced to divider taps at vrep +-100 mV (see below).
- en low: the sources keep running and both currents flow in their dummy paths to vrep, where they
  cancel (the complements are NANDs with en, the true sides transmission gates opened by en), and a
  minimum transmission gate ties vp to vrep. Turning en on moves vrep by under 0.2 mV and vp by
  at most 1.3 mV at tt, ss and ff (bench/cp.sp's X3, code 63, up and dn low, schematic); with the DAC switched by en, as before,
  vrep swung from 0.90 to 1.42 and 0.54 V for about 80 ns (doc/failures/pump_enable_kick.md). The
  cost is the pump's running current while the bias runs and en is low (0.61 against 0.14 mA for
  bias and pump at code 40, tt).

### Pump current per code (uA, up / dn), bench/cp.sp, vp held at vrep + dv

| corner | dv (mV) | code 16 | code 32 | code 48 | code 63 |
|---|---|---|---|---|---|
| tt | -100 | 43.0 / 43.1 | 85.4 / 85.2 | 127.3 / 126.8 | 166.2 / 165.4 |
| tt | 0 | 43.0 / 43.4 | 85.4 / 85.8 | 127.2 / 127.6 | 166.2 / 166.4 |
| tt | +100 | 43.0 / 43.7 | 85.3 / 86.3 | 127.2 / 128.4 | 166.0 / 167.3 |
| ss | -100 | 34.6 / 34.5 | 68.6 / 68.3 | 102.2 / 101.5 | 133.5 / 132.3 |
| ss | 0 | 34.5 / 34.8 | 68.5 / 68.7 | 102.2 / 102.2 | 133.4 / 133.2 |
| ss | +100 | 34.5 / 35.0 | 68.4 / 69.1 | 102.0 / 102.7 | 133.2 / 133.9 |
| ff | -100 | 53.6 / 53.8 | 106.5 / 106.5 | 158.8 / 158.5 | 207.5 / 206.9 |
| ff | 0 | 53.6 / 54.2 | 106.4 / 107.2 | 158.7 / 159.6 | 207.3 / 208.2 |
| ff | +100 | 53.6 / 54.7 | 106.4 / 108.0 | 158.6 / 160.6 | 207.2 / 209.4 |

All 48 codes at five dv values are in the run folder's `cp_table.txt`; plot `pump_icp.png`.
- Largest step over codes 16..63 (up): 6.21% tt, 6.23% ss, 6.21% ff (16 -> 17; the floor is 1/16).
- (up - dn)/mean over all used codes: -1.4..-0.2% (tt), -1.3..0.2% (ss), -1.7..-0.4% (ff) at vp = vrep;
  worst -2.8% (ff, code 8, vrep +100 mV).
- Mismatch (fixed seeds 1..3, tt): see "Mismatch" below.

### R, Cr, vrep, clamp, supply (bench/cp.sp)

R is nine res_high_po units (w = 1, l = 33.4 um) since the proportional load became a MOS capacitor,
whose gain at ff needs twice the Icp·R that four units gave (failure note on the pump's gain at ff).
The rows for R, the pole, the load on vp and the clamp come from `python3 bench/blocks.py cp tt|ss|ff`
with nine units (schematic); the others did not move with R and are from the four-unit run.

| figure | tt | ss | ff |
|---|---|---|---|
| R (kOhm) | 101.1 | 120.6 | 84.7 |
| Cr (fF, MIM alone) | 295 | 334 | 259 |
| R·Cr pole (MHz) | 5.3 | 3.9 | 7.3 |
| vrep (V) | 0.902 | 0.857 | 0.947 |
| vrep - vdd/2 (mV) | +1.9 | +2.2 | +1.5 |
| vrep with up held on / dn held on, code 63 (V) | 0.897 / 0.901 | 0.852 / 0.857 | 0.942 / 0.946 |
| clamp taps (mV from vm) | +-99.6 | +-94.6 | +-104.6 |
| load on vp at vrep +-10 mV, pump idle (uS) | 10.4 | 8.8 | 12.4 |
| of which above 1/R (%) | +4.6 | +5.6 | +5.0 |
| vp - vrep, up held on, code 16 / 63 (mV) | +409 / +547 | +497 / +632 | +322 / +453 |
| vp - vrep, dn held on, code 16 / 63 (mV) | -352 / -451 | -439 / -552 | -298 / -374 |
| cp supply, idle, code 16 / 32 / 48 / 63 (uA) | 264 / 452 / 637 / 809 | 268 / 466 / 660 / 840 | 297 / 503 / 707 / 897 |

Clamp transient (code 63, up held 1 us then dn held 1 us): `pump_clamp.png`; settled levels as in
the table, first overshoot 10 mV beyond them. **The clamp does not meet vrep +-100 mV** (see
the failure note on the vp clamp): a clamp without gain that does not load R at lock can't hold
190 uA within 100 mV, and a clamp with gain would have to close a loop around 0.3 pF above
3 GHz. The passive clamp keeps vp from railing (it stops 0.3..0.63 V from vrep) and adds 4.6..5.6%
to 1/R near vrep (row above), a gain loss of the proportional path that the trim absorbs.

### vrep at 7/18 of vdd (review N1)

The divider's taps moved from 8 | 1 | 1 | 8 to 10 | 1 | 1 | 6, so vrep = 7/18 of vdd (0.70 V at tt), where
the DCO's LVT load has formed its channel at every corner and crossing (DCO datasheet, 'Proportional
load'). The clamp taps stay one unit either side. `python3 bench/blocks.py cp ss|ff` (schematic, cells of
66dc9d4; ff with the bench of 300ce63, which adds the headroom figures) and the same deck at ss, -40 C
(ss header with `.temp -40`, a run folder of its own), with the figures of the table above for vdd/2:

| figure | ss | ss, -40 C | ff |
|---|---|---|---|
| vrep (V) | 0.667 | 0.667 | 0.736 |
| vrep - its tap (mV) | +1.8 | +1.2 | +1.5 |
| vrep with up held on / dn held on, code 63 (V) | 0.662 / 0.667 | 0.664 / 0.667 | 0.733 / 0.736 |
| (up - dn)/mean, worst over codes 8..63 and vrep +-100 mV (%) | -1.9 | | -2.9 |
| of the load on vp above 1/R (%) | +4.9 | +1.2 | +2.8 |
| vp - vrep, up / dn held on, code 63 (mV) | +675 / -510 | +538 / -367 | +486 / -364 |
| up source, vsd beyond vdsat, code 63 (mV) | | 388 | 580 |
| dn source, vds beyond vdsat, code 63 (mV) | | 490 | 534 |
| buffer's input-pair tail, vds beyond vdsat (mV) | | **-28** | 41 |

The sources gain headroom at the lower vrep (the up source's drain sits lower, the dn source's still
0.5 V above its vdsat). The clamps stop vp further from vrep above it (+486..+675 mV against +453..+632)
and nearer below it. The buffer's LVT input pair now sits at a lower common mode: at ss, -40 C its tail
runs 28 mV below BSIM's vdsat, where it still holds vrep within 1.2 mV of its tap and within 3.3 mV with
a whole dummy current. A scratch sweep of the pair (ss, -40 C) gave -3 mV at W = 8 and +9 mV at W = 12,
both at L = 0.5 (shorter L raises VGS here), so widening the pair does not buy real headroom; a pfet input
pair does (doc/failures/vrep_buffer_tail_cold.md). Not changed.

## pfd

Two static resettable flip-flops with D = 1 (transmission-gate master-slave, NAND/NOR reset), an
AND built as a NOR of the complements with split series stacks (no ref/fb asymmetry), one inverter
of reset delay; up/dn buffered to drive the pump's switch drivers.

| figure (bench/pfd.sp; ref and fb through kit buf_2, each PFD loaded by a pump at code 40) | tt | ss | ff |
|---|---|---|---|
| reset pulse, both up and dn high (ps) | 338 | 478 | 252 |
| ref leads 300 ps: up / dn width (ps) | 637 / 343 | 770 / 479 | 553 / 258 |
| ref lags 300 ps: up / dn width (ps) | 330 / 646 | 462 / 782 | 247 / 560 |
| ref (buffer output) to up (ps) | 237 | 322 | 182 |
| up/dn rise skew, in phase (ps) | 10.8 | 13.8 | 9.4 |
| pfd supply at 25 MHz, one PFD (uA) | 6.8 | 6.7 | 6.9 |
| in lock (in phase), vp - vrep excursion (mV) | +11.9 / -41.3 | +13.3 / -55.1 | +12.2 / -38.8 |
| in lock, mean of vp - vrep over a cycle (mV) | +1.45 | +2.73 | +0.05 |

The mean in lock is the pump's net charge a cycle times R / T_ref: 1.3 fC (tt), 2.0 fC (ss),
0.05 fC (ff), i.e. 11 ps, 17 ps and 0.4 ps of equivalent static phase error at code 40, 3..4% of
the reset pulse (the spur budget allows 10%). It is made of the static up/dn difference (dn
larger by ~2%, negative) and the switching charge (positive), see the failure note on the
steering pairs. Waveforms: `pump_pfd.png` (tt). The -55 mV dip at ss lasts ~200 ps inside the
reset pulse; it exceeds the +-50 mV lock window only at that instant.

## Mismatch

Fixed-seed device mismatch (kit mismatch model on, `.option seed=1..3`, tt; multi-finger devices
carry `mult` so the model scales their spread as 1/sqrt(fingers)):

| seed | code 16 up / dn (uA) | code 63 up / dn (uA) | (up - dn)/mean over codes 16..63 | largest step (%) |
|---|---|---|---|---|
| 1 | 46.3 / 48.1 | 179.2 / 182.9 | -1.5..-3.0% (vrep-100 mV), -2.1..-3.8% (vrep), -2.6..-4.7% (vrep+100 mV) | 6.27 |
| 2 | 46.8 / 48.6 | 181.6 / 185.2 | -1.4..-2.8%, -1.9..-3.6%, -2.5..-4.5% | 6.21 |
| 3 | 47.8 / 48.9 | 184.5 / 186.7 | -0.6..-1.5%, -1.2..-2.3%, -1.7..-3.2% | 6.27 |

vrep - vdd/2 moves to -3.1 / +1.3 / +5.5 mV (buffer offset); the clamp levels move by < 15 mV.
With mismatch seed 1 the PFD bench (tt) gives a 324 ps reset pulse and a mean vp - vrep in lock of
+2.70 mV (2.4 fC a cycle, 21 ps at code 40, 6.5% of the reset pulse).
The first DAC (units W=1 L=1, devices without `mult`) gave an 8.1% step and -7% up/dn at
seed 1; the units are now W=L=2 and the dn mirror L=2.

## Supply, bias + cp + pfd

Each block's own supply, idle (up and dn low), on commit 31faf0a, schematic: the bias from
`signoff sim signoff/ridpll.toml bias --corner tt,ss,ff`, the pump and the PFD from
`signoff sim bench/crossings.toml bias cp pfd -j 2`.

| | tt | ss | ff |
|---|---|---|---|
| code 16, bias + cp + pfd (uA) | 122 + 243 + 7 = 372 | 117 + 202 + 7 = 326 | 136 + 297 + 7 = 440 |
| code 63, bias + cp + pfd (uA) | 122 + 739 + 7 = 868 | 117 + 598 + 7 = 722 | 136 + 917 + 7 = 1060 |
| power at code 63 (mW) | 1.56 | 1.23 | 2.00 |

The budget for cp + vrep + bias is 2.5 mW and for pfd + bbpd 0.5 mW (architecture, "Budgets").

## Spread the loop must absorb

Icp·R at a fixed code, relative to tt: ss x0.96 (Icp -20%, R +19%), ff x1.05 (Icp +25%, R -16%),
and 0.92..1.05 over the four crossings ("Bias (datasheet)"). With the beta multiplier it was ss x1.26 and
ff x0.92. The ripple pole moves from 5.3 MHz (tt) to 3.9 MHz (ss) and 7.3 MHz (ff): R and the MIM are
both high at ss. The vp node also carries the switches' and clamps' junction and overlap
capacitance on top of Cr (not separately measured here).

## Not done / open

- Clamp at vrep +-100 mV: not met (above); the lead decides between a wider window and a
  different action.
- Charge of a reset pulse: 1..2 fC a cycle remains; limited-swing switch drivers would cut it and
  the -55 mV dip.
- The vrep buffer's input-pair tail at ss, -40 C and at ss with res and cap low runs 32 mV below
  vdsat at vrep = 7/18 of vdd (doc/failures/vrep_buffer_tail_cold.md); a pfet input pair would
  restore it.
- The benches are schematic only; no layout.
