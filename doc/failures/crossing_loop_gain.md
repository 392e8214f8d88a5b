# Crossings: the proportional gain leaves the trim's reach at ss cold and ff hot

**Seen.** At the crossings of the corners (`make crossings` on commit 79223aa, schematic) every block
still works, but the proportional path's gain moves far from what the pump trim expects for the placed
band. K_vp at 800 MHz comes from bench/dco_ends.py (20 periods at period/200, vp 50 mV either side of
vdd/2), the pump's current and its load on vp at vrep from bench/cp.sp:

| corner | K_vp at 800 MHz (MHz/V) | Icp at code 63 (uA) | load on vp (kOhm) | Icp*R at code 63 against tt | band at 800 MHz |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 42.7 | 181.5 | 96.6 | 1.00 | 2 |
| ss, 1.71 V, 125 C | 90.0 | 190.8 | 114.2 | 1.24 | 0 |
| ff, 1.89 V, -40 C | 21.3 | 203.9 | 80.6 | 0.94 | 4 |
| ss, 1.71 V, -40 C | 17.0 | 131.2 | 108.6 | 0.81 | 0 |
| ff, 1.71 V, 125 C | 67.9 | 253.7 | 79.8 | 1.16 | 2 |
| ss, 1.71 V, 125 C, res and cap low | 90.0 | 254.2 | 85.8 | 1.24 | 0 |
| ff, 1.89 V, -40 C, res and cap high | 21.3 | 199.5 | 106.0 | 1.21 | 4 |

With the trim table's code for the band placed at N = 32 and N = 16, the loop model
(`python3 model/crossing_loop.py` with the figures above and the fine-2 step of the main corner of the
same process) gives the bandwidth and phase margin below. At the main corners its figures stay inside
1.0 to 2.0 MHz, as the model bench's do (1.14 to 1.92 MHz over every N in the clean-clone CI of 10aa1de).

| corner | N = 32 | N = 16 |
|---|---|---|
| tt | 1.58 MHz, 72.3 deg (code 19) | 1.57 MHz, 73.9 deg (code 39) |
| ss | 1.95 MHz, 66.6 deg (code 8) | 1.59 MHz, 70.4 deg (code 14) |
| ff | 1.54 MHz, 75.5 deg (code 42) | 1.07 MHz, 78.8 deg (code 63) |
| ss, -40 C | **0.52 MHz, 21.9 deg** (code 8) | **0.37 MHz, 28.2 deg** (code 14) |
| ff, 1.71 V, 125 C | **3.36 MHz**, 68.5 deg (code 19) | **3.40 MHz**, 68.7 deg (code 39) |
| ss, res and cap low | 1.89 MHz, 72.6 deg (code 8) | 1.49 MHz, 75.7 deg (code 14) |
| ff, res and cap high | **2.25 MHz**, 67.3 deg (code 42) | 1.56 MHz, 72.4 deg (code 63) |

The specification asks 1.0 to 2.0 MHz and at least 55 degrees at every corner and N. The band is the one
that bench/dco_ends.py finds nearest the target; the band search may place its neighbour, and at ss with
res and cap low and N = 16 the next slower band's code would give 2.01 MHz.

**Cause.** The trim table is indexed by N and the placed band, on the assumption that the band stands
for the ring's corner. At the crossings it does not.

- K_vp follows the temperature more than the process. From 125 C to -40 C it falls 5.3 times at ss and
  3.2 times at ff (1.71 V hot, 1.89 V cold), while ss and ff differ by less than 1.4 times at one
  temperature.
- The beta multiplier's current is PTAT, so at ss and -40 C Icp*R falls to 0.81 of tt's.
- Band 0 serves 800 MHz at ss both hot and cold, so the cold ring gets the hot ring's lowest code with
  about one eighth of its loop gain. The integral zero then sits close to the crossover, which costs the
  phase margin.
- At ff, 1.71 V and 125 C the ring places tt's band and gets tt's code with 1.6 times tt's K_vp.
- At ff with res and cap high the pump's R rises by a third while the bias current falls only 2 %, so
  Icp*R rises by 29 %.

**Fix.** The first cause is taken out at the load (review N1). The regular pfet at vdd/2 sat near its
threshold, so its dQ/dvp followed the temperature (30.5 / 41.1 / 8.7 / 21.8 / 43.6 fF at tt, ss, ss -40 C,
ff, ff 1.71 V 125 C for W = 10, bench/load_cv.py on 9c582d3, schematic). The load is now pfet_01v8_lvt,
W = 2.5, L = 1, with vrep at 7/18 of vdd, where the same run gives 18.8 / 18.1 / 17.8 / 19.2 / 17.5 fF
(1.10:1) and the osc bench gives K_vp at 800 MHz 43.4 / 63.9 / 30.7 MHz/V at tt / ss / ff. The crossing
runs above are of the old load and are not run again yet. The PTAT pump current at ss, -40 C and the
pump's R at ff with res and cap high do not depend on the load; the second fix below takes them out.

**Judged in CI.** The model bench now measures these cases at ss and ff and judges them as own rows
(doc/crossings.md, "Rows judged in CI"). With the regular pfet (commit bb6c6d4, schematic, model) ss at
-40 C gave 0.33..0.46 MHz and 24.8 deg at least (K_vp 17.07 against 82.83 MHz/V), ff at 1.71 V and
125 C 3.23..4.01 MHz (K_vp 65.65 against 21.81 MHz/V), and ff with res and cap high up to 2.36 MHz.
With the LVT load (commit 096e71b, schematic, model) K_vp stays within 2:1 at both crossings (0.79 and
1.55) and every margin is at least 66.5 deg, but three bandwidth rows still missed on the pump's Icp*R:
ss at -40 C gave 0.73..1.04 MHz (Icp*R 14.5 V at code 63 against 22.2), ff at 1.71 V and 125 C
2.04..2.51 MHz (21.1 V against 17.0) and ff with res and cap high 2.21..2.28 MHz (22.0 V).

**Second fix, at the bias.** The beta multiplier's current was PTAT and, at ff, barely followed its
resistor, so Icp*R moved with the temperature and the res corner. The bias (cells/bias.sp) is now a
two-stage OTA that holds a fraction of vdd (5/21) across two units of the pump's own resistor, and the
current through them is the reference. Icp*R is then a fixed number of the same resistor's units times a
fraction of vdd, and moves only with the supply. The model bench's own pump decks (`signoff sim
signoff/ridpll.toml model --corner ss,ff` on commit de17f34, schematic) give Icp*R at code 63 over the
load on vp of 15.64 V at ss, 15.43 at ss -40 C and 15.50 with res and cap low, and 17.26 V at ff, 14.88
at ff 1.71 V 125 C and 17.33 with res and cap high: 0.99, 0.99, 0.86 and 1.00 of the corner, against
0.65, 1.00, 1.24 and 1.29 before. At ff 1.71 V 125 C the supply gives 0.90 and the pump's idle load
on vp, about 10 % above 1/R there, the rest. The trim table was refitted to the new pump figures, and
the same runs meet every crossing row (model): bandwidth 1.11..1.47 MHz at ss -40 C, 1.38..1.47 MHz
at ss with res and cap low, 1.47..1.76 MHz at ff 1.71 V 125 C and 1.64..1.68 MHz at ff with res and
cap high, phase margin at least 70.1 deg (doc/crossings.md).
