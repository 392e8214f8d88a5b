# ridpll

ridpll is a hybrid clock-multiplying PLL for the general clock generator of a system on chip, on SKY130
at 1.8 V (±5 %, −40 to 125 °C). From a 25 MHz reference it makes 400 to 800 MHz with a digitally
controlled ring oscillator (integer-N, N = 16..32, 25 MHz steps); a post-divider of 1, 2 or 4 reaches
down to 100 MHz. The oscillator is a coarse/fine delay-line DCO whose control bits are split for least
power (coarse cells of two inverters behind a skewed NAND2 tree, a first fine stage of NOR2 loads, a
second of seven inverter loads). The proportional path is analog (PFD, charge pump into a res_high_po
resistor to a replica bias, a pfet load on the ring); the integral path is digital (a sense-amplifier
bang-bang detector, an accumulator and a first-order ΣΔ at f_dco/4 on the fine-2 loads).

Every analog block is hand-written SPICE on the kit's devices (`cells/`); the control logic is
synthesisable SystemVerilog (`rtl/`); the loop's equations and real-number block models are in
`model/`; benches in `bench/`.

## Block diagram

```
 ref ─┬──────────────► PFD ─up/dn─► CP ─► vp ──(R res_high_po to vrep, Cr MIM to vss)──────────┐ pfet load
      │                 ▲                  ▲ trim[5:0]                                        ▼
      ├──► BBPD ─late─► logic @ref ─ coarse[4:0], fine1[62:0], fine2[6:0] ─(kit buffers)─►  DCO ──► outbuf ÷1/2/4 ─► clk_out
      │      ▲           │  logic @dclk: ΣΔ ◄── dclk = f_dco/4 ◄─ psc ÷4 ◄──────────────────────┤
      │      └─── fb ◄───┴──── swallow counter (P, S) ◄── TSPC ÷2/3 ◄─────────────────────────┘
 bias (beta multiplier) ─► CP legs, vrep replica          lock, lol, cal_fail ◄─ logic
```

Leaf blocks (`cells/`, one a file): bias, cp, pfd, bbpd, dco_line, dco_mux, dco_fine, psc, swc,
outbuf; parents `cells/dco.sp` and `cells/ridpll_analog.sp` only wire leaves and the kit's buffers.
Logic (`rtl/`): ridpll_ctrl with integ (accumulator, gear-shifted integral step), sdm (ΣΔ at dclk),
lockdet. Port lists: `cells/README.md`, `docs/blocks/logic.md`.

## Results

Figures from this session's `signoff run signoff/ridpll.toml` on a clean clone (schematic unless it
says model), and for the transistor loop from `signoff sim signoff/ridpll.toml loop --corner tt`, with
the bench that printed each. Limits are the specification's (signoff/ridpll.limits.toml). The model
bench gives no figure at ss and ff: a K_vp it measures near 400 or 600 MHz is zero or negative there
(the pfet load's gain falls on long codes), and its power-law fit of K_vp then fails.

| row | limit | tt | ss | ff | source (bench, kind) | state |
|---|---|---|---|---|---|---|
| range_bottom: lowest frequency | ≤ 400 MHz | 156.4 | 112.1 | 194.5 | `osc`, schematic | met |
| range_top: highest frequency | ≥ 800 MHz | 1322.9 | 1013.9 | 1676.7 | `osc`, schematic | met |
| fine_span (coarse steps) | ≥ 1.5 | 1.74 | 1.75 | 1.64 | `osc`, schematic | met |
| fine2_span (fine-1 steps) | ≥ 1.0 | 1.38 | 1.40 | 1.02 | `osc`, schematic | met (ff by 2 %) |
| split_least_power (m = 5, n = 6) | ≥ 0 % | 23.5 | | | `osc`, schematic | met |
| split powers: chosen / one coarse bit fewer / more | recorded | 1.71 / 2.43 / 2.11 mW | | | `osc`, schematic | recorded |
| static_phase_error, worst of 30 samples | ≤ 150 ps | 6.1 | 6.9 | 7.6 | `det`, schematic, mismatch | met |
| duty_cycle, 30 samples a corner | 45..55 % | 50.9..52.5 over the 90 runs | | | `buf`, schematic, mismatch (`signoff sim ... buf --corner tt,ss,ff`, after the fix in docs/failures/buf_run_too_short.md) | met |
| bandwidth_low / bandwidth_high | 1.0 / 2.0 MHz | 1.009 / 1.448 | no figure | no figure | `model`, model fitted to the corner's benches | open |
| phase_margin | ≥ 55° | 77.2 | no figure | no figure | `model`, model | open |
| random_jitter | ≤ 15 ps | | not built | | | open |
| lock_time | ≤ 20 µs | not built | | | | open |
| lock_typical: largest fb − ref, last 10 cycles | ≤ 300 ps | 561 (546..562) | | | `loop`, schematic, transistors + RTL | not met (attempt 1) |
| lock_flag_typical | 1 | 1 (lock 1.24 µs after the pump closed the loop) | | | `loop`, schematic | met |
| lock_corners / lock_flag_corners | | as above | not run in CI | not run in CI | `loop` | open |
| reference_spur | ≤ −35 dBc | −21.8 | not run in CI | not run in CI | `loop`, schematic | open |
| power, all analog blocks, locked | ≤ 30 mW | 3.95 mW | | | `loop`, schematic | met (stretch 18 mW met too) |
| model_agreement | ≤ 20 % | 182 | not run in CI | not run in CI | `loop` against model/loop_linear.py | open |
| reset_known | 0 | 0 | | | `reset`, Icarus | met |
| logic_bench, logic_cases, logic_calibration_failure | | not built | | | | open |
| flow_* (slack, routing) | | not built | | | | open |

The transistor loop's figures at tt come from `signoff sim signoff/ridpll.toml loop --corner tt`
(run to t5 + 38 reference cycles, 1.67 µs simulated, 5825 s of wall time on one core of a loaded
machine); CI's run of the same bench ends 2.5 cycles earlier and prints its own. The loop holds
800.0 MHz and lock, but with a standing 550 ps error (docs/failures/loop_standing_error.md,
docs/attempts/lock_typical-1.md): its plot is docs/plots/lock_tt.png. The transistor loop at ss and ff
was not run this session (`make lock-all`). Other figures: the DCO draws 1.59 mW at 800 MHz (tt, `osc`);
the ring's codes for 800 MHz are coarse 0/2/3, fine-1 36/20/50 at ss/tt/ff; K_vp at 800 MHz is
94/64/26 MHz/V (`osc`, schematic); the pump sources 46.9..181.3 µA over codes 16..63 at tt (`loop`, schematic).

![lock at tt](docs/plots/lock_tt.png)


Block datasheets: `docs/blocks/` (dco, pump, bbpd, divider, outbuf, logic, model). Review findings and
their tests: `docs/review.md`. Design failures met, with cause and fix: `docs/failures/`.

## Commands

    make          # the closed loop on transistors at the typical corner, and docs/plots/lock_tt.png
    make test     # what CI runs: build from source, then `signoff run` on every configuration in signoff/

`.ci/run` installs what the project uses (Python packages from `requirements.txt`), checks that the
tools are there, and runs `make test`, which ends with one line `N passed, N failed` counting
signoff's items (a miss on signoff/pending counts as failed and is named as a pending miss).

## Tools the project needs

- `signoff` (installed on this kind of machine) is the project's sign-off. It runs the benches of
  `signoff/ridpll.toml` at the specification's corners and holds each figure to the locked limits
  (`signoff/ridpll.limits.toml`, an unchanged copy of the lock). Only a last line of **SIGNOFF PASS**
  is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which lists
  every row not met yet and every part not built yet, with its reason.
- ngspice 45 with its Icarus bridge (d_cosim), Icarus Verilog 13, Verilator, Yosys (read_slang),
  the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and matplotlib.
