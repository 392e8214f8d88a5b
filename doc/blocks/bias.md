# Bias (datasheet)

The bias block (`cells/bias.sp`) holds the IP's two current references. The pump's reference is a
fraction of vdd over two units of the loop filter's resistor, so that the pump's Icp·R moves only with
the supply. The amplifiers' reference is a beta multiplier over a res_high_po, with a start-up branch
that turns itself off once the core runs. The beta multiplier also feeds the OTA that holds the first
reference, so the block has one start-up circuit and no state without current.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.71..1.89 V |
| vss | supply | ground |
| en | input | 1 runs the block; 0 turns every branch off, with nbias and ntail at vss and pbias at vdd |
| nbias | output | gate of the nfet diode MNO (7 fingers of W=2 L=2) carrying I_ref |
| pbias | output | gate of the pfet diode MP2 (8 fingers of W=4 L=2) carrying I_ref |
| ntail | output | gate of the nfet diode MNA (7 fingers of W=2 L=2) carrying I_tail |

A block mirrors a pin with devices of the same L and finger width, and sets its ratio by finger count.

| pin | mirrored by |
|---|---|
| nbias | the pump's trim DAC (63 fingers), the clamp's high replica bias |
| pbias | the clamp's low replica bias |
| ntail | the bias's own OTA (tail and stage-2 sink, 3 fingers each), the vrep buffer's tail (4) and its standing sink (7) |

## Circuit

**Pump reference.** A two-stage OTA holds the low end s of R_U, two units of the pump's resistor
(res_high_po w=1 l=33.4), at the tap vt of a 21-unit divider, 5/21 of vdd below vdd. The LVT pfet MPV
carries the current through R_U into the nbias diode, and MNB copies it into the pbias diode. So
I_ref = (5/21 vdd) / R_U, and Icp·R, a number of the same resistor's units times that current,
follows only the supply. The tap's filter capacitor returns to vdd, so a supply step moves vt with
vdd and does not land across R_U.

**Amplifier reference.** The beta multiplier has an nfet pair near weak inversion (MN2 eight times
MN1, L=0.5) with RS (res_high_po w=1 l=11.4) under MN2's source, and a pfet mirror of L=2. Its current,
about n·Vt·ln 8 / RS, rises with temperature and falls with RS, and an output branch copies it into
the ntail diode.

**Start-up.** A weak pfet (W=0.42 L=8) charges the node start while en is high, and start turns on
an nfet that draws current from the core's pfet gate. Once ntail is up, an nfet of two ntail fingers
holds start within 40 mV of vss, and the start-up nfet is off. In the running block start sits at
16..35 mV and the weak pfet draws 1..2 uA at every corner and crossing.

**Enable.** en low opens the divider, pulls MPV's gate and the core's pfet gate to vdd, and pulls
nbias, ncore, ntail and start to vss.

## Figures

Schematic, each bias loaded by a pump (cp at code 63, enabled) on the same supply, as in the IP. The
bench is `bench/bias.sp`, bench `bias` of `signoff/ridpll.toml` and of `bench/crossings.toml`. Runs on
commit e107fd2:

- `signoff sim signoff/ridpll.toml bias --corner tt,ss,ff -j 2` (the main run)
- `signoff sim bench/crossings.toml bias -j 2`, at all seven conditions

The two runs gave the same figures at tt, ss and ff. The same deck with its slow ramp at 100 us and
without its fifth bias (en rising) ran on commit 31faf0a, alone and as `signoff sim
bench/crossings.toml bias cp pfd -j 2`, and gave every other figure within 0.1 %. ss_cold is ss at -40 C, ff_hot ff at 1.71 V and
125 C, ss_rc_low and ff_rc_high the corner with res and cap at the other end.

| figure | tt | ss | ff | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| I_ref, nbias copy (uA) | 19.31 | 15.40 | 24.16 | 16.74 | 20.10 | 20.49 | 18.16 |
| I_ref, pbias copy (uA) | 18.84 | 15.12 | 23.53 | 15.96 | 19.71 | 20.08 | 17.69 |
| I_tail, ntail copy (uA) | 19.72 | 20.82 | 20.15 | 14.68 | 27.67 | 28.24 | 14.82 |
| start-up, 0 -> vdd in 100 ns: I_ref within 5 % from the ramp's start (ns) | 196 | 231 | 168 | 223 | 183 | 199 | 207 |
| the same, I_tail (ns) | 148 | 163 | 160 | 209 | 144 | 155 | 181 |
| start-up, 0 -> vdd in 10 ms: I_ref within 5 % from the ramp's start (ms) | 9.49 | 9.49 | 9.49 | 9.50 | 9.49 | 9.50 | 9.50 |
| the same, I_tail (ms) | 8.16 | 7.88 | 8.43 | 8.56 | 8.05 | 8.04 | 8.41 |
| en rising on a steady supply: I_ref within 5 % (ns) | 133 | 178 | 101 | 160 | 123 | 139 | 153 |
| the same, I_tail (ns) | 74 | 91 | 57 | 138 | 71 | 83 | 64 |
| the same, the pump's vrep within 1 mV (ns) | 1105 | 195 | 962 | 1088 | 693 | 164 | 1479 |
| pump's R, a copy of its 9 units (kOhm) | 101.06 | 120.58 | 84.73 | 110.61 | 92.36 | 90.36 | 113.06 |
| Icp up at code 63, from the pump (uA) | 166.15 | 133.41 | 207.31 | 139.43 | 174.78 | 176.19 | 156.37 |
| Icp·R at code 63 (V) | 16.79 | 16.09 | 17.57 | 15.42 | 16.14 | 15.92 | 17.68 |
| Icp·R against tt | 1.000 | 0.958 | 1.046 | 0.918 | 0.961 | 0.948 | 1.053 |
| Icp's peak after +90 mV in 1 ns, code 63 (%) | 5.87 | 5.97 | 5.71 | 6.56 | 5.99 | 6.06 | 5.74 |
| Icp's settled change after the step (%) | 5.87 | 5.97 | 5.71 | 6.56 | 5.99 | 6.06 | 5.74 |
| start node, running (mV) | 22.4 | 19.2 | 26.9 | 16.5 | 20.7 | 15.8 | 35.0 |
| supply current, en high (uA) | 122.3 | 117.0 | 135.9 | 96.1 | 154.8 | 157.6 | 101.2 |
| supply current, en low (uA) | 0.0016 | 0.060 | 0.0002 | 0.0001 | 1.17 | 0.061 | 0.0002 |

- Both references start on both ramps at every condition, and each ramp ends at the steady
  operating point's currents. I_tail comes first and overshoots to 30..54 uA, more than 5 % above
  its final value for 22..42 ns; I_ref follows as the tap's filter carries vt down from vdd.
- When en rises on a steady supply, both currents settle within 180 ns, well inside the
  sequencer's 1 us in BIAS. vrep's last millivolt takes up to 1.5 us. The waveform at tt (the same
  deck writing v(vre) as well) shows vrep within 0.1 mV of its final value 200 ns after en, then
  a wander of up to 1.3 mV until about 2.4 us. The pump's clamp replicas, biased well below 1 uA from
  nbias and pbias, slew their decoupled gates for about a microsecond and then load the divider's
  taps. The cells of commit 4a20068 do the same on this deck with the ntail ports taken out (1096 ns at
  tt, against 1105 ns).
- On the 10 ms ramp I_ref follows vdd, as 5/21 of it over R_U should, and so reaches 5 % of its
  final value where vdd does.
- After the supply step Icp's peak equals its settled change within 0.002 points: I_ref moves with
  vdd and nothing overshoots. With the capacitor to vss the same step gave 15.2 % at tt and 15.6 %
  at ss (failure note "Bias: a supply step landed across R_U").
- I_tail spans 14.7..28.2 uA. It follows the temperature and RS, as a beta multiplier's current does,
  and the amplifiers need only enough of it.
- With en low every branch is off; 1.17 uA at ff_hot is leakage at 125 C.
- The beta multiplier's three branches add about 50 uA to the block's supply at tt. The old bias
  deck gave 73 uA on commit 4a20068 (`signoff sim bench/crossings.toml cp bias --corner tt,ss,ff -j 2`),
  with a resistor feeding the OTA. The 0.09 mW more is a small part of the 2.5 mW that the
  architecture's budget gives the pump, its buffer and the bias together.

Start-up on the 100 ns ramp at tt, ss and ff, from the main run (`python3 bench/plot_pump.py RUN`,
RUN being that run's `--out` folder): `pump_bias_start.png`.

## The pump's currents

The pump's reference did not change. We ran the pump's design deck `bench/cp.sp` before and after the
change, schematic, as `signoff sim bench/crossings.toml cp bias --corner tt,ss,ff -j 2` on commit
4a20068 (before) and `signoff sim bench/crossings.toml cp --corner tt,ss,ff -j 2` on commit 3aac0ca
(after, with one port more on the deck's instance lines).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Icp up, code 16 (uA) | 43.012 | 43.012 | 34.518 | 34.519 | 53.609 | 53.607 |
| Icp dn, code 16 (uA) | 43.412 | 43.412 | 34.774 | 34.776 | 54.245 | 54.243 |
| Icp up, code 63 (uA) | 166.151 | 166.150 | 133.409 | 133.413 | 207.316 | 207.310 |
| Icp dn, code 63 (uA) | 166.434 | 166.433 | 133.179 | 133.185 | 208.189 | 208.182 |
| vrep (V) | 0.701632 | 0.701634 | 0.667032 | 0.667020 | 0.736249 | 0.736214 |

Every figure moved by less than 0.01 %, so the committed trim table and corner fits stand.

## Not run

- The closed-loop and model benches (`settle`, `cycles`, `step`, `model`, `loop`) and `osc` were not
  run on these cells. They load the bias and the pump through the same instance lines, and the
  pump's currents and vrep are as before.
- No mismatch run and no layout.
