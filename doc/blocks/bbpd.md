# bbpd: bang-bang phase detector

`cells/bbpd.sp`, ports `vdd vss ref fb late`. Clocked by ref's rising edge; `late` = 1 when fb lags ref
(fb still low when ref rises), held by a static latch for the whole reference cycle. The logic registers
`late` on ref's falling edge (ridpll architecture, "Blocks and ports" and "Budgets"; design review R9).

Every figure on this page is from the schematic (kit devices with junction areas, estimated wire loads),
simulated in ngspice 45 with the corner headers that signoff supplies: tt (1.8 V, 27 °C), ss (1.71 V,
125 °C, res/cap high), ff (1.89 V, −40 °C, res/cap low). Each figure names its run.

## Circuit

```
ref ─ INV(3/0.42) ─ INV(1.3/2.6) ─ rin ─┬─ M2 gate (pair) ─┐           op ─ INV ─ sp ─┐
                                        └─ tail, precharge  │ StrongARM             NOR2 SR latch ─ qb ─ INV ─ late
fb  ─ INV(3/0.42) ─ INV(1.3/2.6) ─ fin ─┬─ M1 gate (pair) ─┘           on ─ INV ─ sn ─┘   (q ─ INV dummy)
                                        └─ dummies of tail and precharge gates
```

- **fb against ref's own replica.** The input pair compares fin with rin, and the amplifier's tail and
  precharge are clocked by rin. The two gates differ only while one edge leads the other, so the
  amplifier is balanced at zero skew whatever its aperture delay; a comparator of fb's level against
  vdd/2 would flip at its own tail-turn-on plus integration delay (an estimate of tens of ps that move
  with the corner; that variant was not simulated).
  What is left is device mismatch and the load balance of the two paths: fin carries dummy gates equal
  to rin's tail and four precharge devices, and both pins see one identical inverter.
- **Input pair** 2/0.3 µm (W·L = 0.6 µm²). Its offset enters the timing only during the short window in
  which the gates differ, so by hand estimate it costs well under a picosecond. The spread measured as
  in run B was 4.3 ps σ at tt with first inverters of 0.65/1.3 µm and is 2.6 ps with 3/0.42 µm, so the
  input inverters set most of it.
- **Skewed first inverters** (nfet 3 µm, pfet 0.42 µm): only rising edges are compared, and a low
  switching point makes a slow edge start early by about what its slower climb costs. With balanced
  inverters the flip point moved 61 ps for 20 fF more on one pin (failure note "bbpd: the flip point moved
  61 ps with one pin's edge rate").
- **Isolating inverters, NOR2 latch.** A NAND2 latch hung on the amplifier's outputs loaded the side that
  would flip it more: 3.3 ps of hysteresis (failure note "bbpd: the SR latch's state moved the flip point").
  Each output now drives one identical inverter; the active-high set/reset go to two NOR2 gates.
- **Output**: `late` = not qb through a 0.65/1.3 inverter; an equal inverter on q keeps the latch balanced.

## Figures

Runs:
- **A**: `signoff sim signoff/ridpll.toml det --corner tt,ss,ff --samples 0` (no mismatch).
- **B**: `signoff sim signoff/ridpll.toml det --corner tt,ss,ff` (kit mismatch on, 30 samples a corner,
  seeds 1..30); the row static_phase_error is judged on these.
- **C**: the circuit of `bench/det.sp` with 20 fF added on the fb pin, the same search (no mismatch).
- **D**: the circuit of `bench/det.sp` at ss with single transients: fb at fixed distances from the flip
  point, late's crossing time read (no mismatch).

The offset is the fb-minus-ref skew at the bbpd's own pins (50% crossings) at which `late` flips, found
by a 10-step bisection (0.5 ps) over fb's delay, reading `late` 2 ns after ref's edge. Positive: late is
1 only when fb lags by more than the offset. The bench's load on `late` is the logic's dfxtp_1, clocked
by ref's falling edge; `ff_ok = 1` says it took the right value in both resolution runs.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| systematic offset (no mismatch) | −0.46 ps | −1.18 ps | −0.65 ps | A |
| offset with mismatch: mean | −1.11 ps | −1.62 ps | −1.50 ps | B |
| offset with mismatch: σ | 2.59 ps | 3.29 ps | 2.64 ps | B |
| offset with mismatch: 3σ (designed ≤ 60 ps) | 7.8 ps | 9.9 ps | 7.9 ps | B |
| offset_ps, largest of 30 (row: ≤ 150 ps) | 6.09 ps | 6.91 ps | 7.57 ps | B |
| shift of the flip for 20 fF on the fb pin (fb edge 117 → 500 ps at tt, 140 → 599 ps at ss) | −2.6 ps | −12.7 ps | +8.4 ps | C vs A |
| late rising, ref pin 50% → late 50%, fb 100 ps late | 265 ps | 352 ps | 205 ps | A |
| same, 30 samples | 258..271 ps | 346..362 ps | 201..209 ps | B |
| late falling, fb 100 ps early (latch preset to 1) | 361 ps | 486 ps | 274 ps | A |
| same, 30 samples | 349..373 ps | 472..506 ps | 266..283 ps | B |
| supply current at 25 MHz (bbpd's own vdd, one cycle in which late toggles) | 3.98 µA | 3.94 µA | 4.11 µA | A |
| ref pin edge, 10..90%, kit buf_1 into the bbpd | 117 ps | 140 ps | 102 ps | A |

- Hysteresis: with the latch preset to 1 in the first cycle (`pre = +500 ps` in `bench/det.sp`, tt, no
  mismatch) the flip is at +0.22 ps, against −0.46 ps preset to 0: 0.7 ps, about one bisection step
  (the NAND2 latch of the first cut gave 3.3 ps).
- Regeneration at ss (run D): late rises 352 ps after ref with fb 98 ps past the flip, 372 ps at 9.7 ps,
  413 ps at 2 ps, 470..500 ps at 0.1..0.4 ps: about 35 ps per factor e of input. The flip-flop samples
  19.5 ns later, so a metastable `late` at its D pin is out of reach of any skew a simulation can place.
- `late` is valid by ref's falling edge at every corner: the slowest resolution (ss, mismatch) is
  0.51 ns of the 20 ns half-period, and the flip-flop registered it right in every run (`ff_ok = 1`,
  runs A and B).
- Power: 4 µA × 1.8 V = 7 µW at 25 MHz, against 0.5 mW for pfd + bbpd in the power budget. The pins'
  drivers are outside this figure.
- One run of the bench (13 transients) takes about 13 s on one core; run B (90 runs) took 9.2 min on two.

![offset per sample](bbpd_offset.png)

*Offset of each mismatch sample at tt, ss and ff (run B), bar: no mismatch (run A). Schematic.*

![transient at ss](bbpd_transient.png)

*Pins, buffered inputs, amplifier outputs, isolated set/reset and late at ss, fb 100 ps behind (top) and
ahead of (bottom) the flip point. Circuit of `bench/det.sp`, single transients, schematic, no mismatch.*

## For the parent and the loop

- Drive ref and fb with the same kit buffer and equal loads at the bbpd's pins: the detector reads the
  skew at its pins, and the table's slew row shows what a 4× slower edge on one pin costs.
- Each pin loads its driver with one inverter input, nfet 3 µm and pfet 0.42 µm (about 5 fF, an estimate
  from the gate area; no extraction).
- fb must still be high at ref's rising edge when it leads: fb's high time must exceed the largest lead
  that the detector should call early (the bench uses a 50% duty fb).
- For the model: offset −1.2..−0.5 ps systematic (run A), σ 2.6..3.3 ps from mismatch (run B). The
  detector adds no noise of its own in these runs (ngspice transients are noiseless).
- The bench prints `offset_ps`, `offset_signed_ps`, `tres_rise_ps`, `tres_fall_ps`, `idd_ua`,
  `ref_edge_ps`, `ff_ok` and the measures behind them; none is expected to fail, so `det` needs no
  `may_fail`.
