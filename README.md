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
lockdet. Port lists: `cells/README.md`, `doc/blocks/logic.md`.

## Results

Two kinds of run make these figures. The block benches (`osc`, `det`, `buf`, `model`, `reset`) come
from `signoff run signoff/ridpll.toml` on a clean clone of the commit "Loop bench docstring for the
settling run" (CI, empty HOME, 80 min on 8 cores; every miss on signoff/pending). The closed loop comes
from the settling run (`settle`): the pump, PFD, detector, bias and reference path as transistors, the
ring and dividers as a phase model fitted at that corner to precise transistor points of the ring
(`bench/loop.py`, `model/ring_model.sp`), the RTL in d_cosim; at tt from `signoff sim
signoff/ridpll.toml settle --corner tt`, at ss and ff from the same command at those corners. All are
schematic (junction areas and wire-load estimates, nothing extracted) unless they say model. Limits are
the specification's (signoff/ridpll.limits.toml).

| row | limit | tt | ss | ff | source (bench, kind) | state |
|---|---|---|---|---|---|---|
| range_bottom: lowest frequency (MHz) | ≤ 400 | 156.4 | 112.1 | 194.5 | `osc`, schematic | met |
| range_top: highest frequency (MHz) | ≥ 800 | 1322.9 | 1013.9 | 1676.7 | `osc`, schematic | met |
| fine_span (coarse steps) | ≥ 1.5 | 1.74 | 1.75 | 1.64 | `osc`, schematic | met |
| fine2_span (fine-1 steps) | ≥ 1.0 | 1.38 | 1.40 | 1.02 | `osc`, schematic | met (ff by 2 %) |
| split_least_power (m = 5, n = 6) | ≥ 0 % | 23.5 | | | `osc`, schematic | met |
| split powers: chosen / one coarse bit fewer / more (mW) | recorded | 1.71 / 2.43 / 2.11 | | | `osc`, schematic | recorded |
| static_phase_error, worst of 30 samples (ps) | ≤ 150 | 6.1 | 6.9 | 7.6 | `det`, schematic, mismatch | met |
| duty_cycle, 30 samples a corner (%) | 45..55 | 50.9..52.5 over the 90 runs | | | `buf`, schematic, mismatch | met |
| lock_typical / lock_corners: largest fb − ref, last 10 cycles (ps) | ≤ 300 | 8.5 | 24.3 | 8.3 | `settle`, transistor pump/PFD/detector, ring model | met |
| lock_flag_typical / lock_flag_corners | 1 | 1 (lock at 5.48 µs) | 1 | 1 | `settle` | met |
| bandwidth_low / bandwidth_high (MHz) | 1.0 / 2.0 | 1.009 / 1.448 | no figure | no figure | `model`, model fitted to the corner's benches | open (pending) |
| phase_margin (°) | ≥ 55 | 77.2 | no figure | no figure | `model`, model | open (pending) |
| reset_known | 0 | 0 | | | `reset`, Icarus | met |
| cycles_count, cycles_correction, reference_spur, power, model_agreement | | | | | benches `cycles`, `step` not built | open (pending) |
| random_jitter, lock_time, logic_*, flow_* | | | | | not built | open (pending) |

The settling run at tt (`signoff sim signoff/ridpll.toml settle --corner tt`, 10.26 µs simulated, 1710 s
of wall time): entering TRACK 6.9 MHz slow and 382 ps late, it settles to a largest error of 8.5 ps over
the last 10 cycles, lock rises at 5.48 µs and holds; the noiseless wander is 7.2 ps rms (budget 1.5 ps,
listed as budget-wander); the fitted ring there has K_vp 77.4 MHz/V and pushing 608 MHz/V at 800 MHz,
and the fine-2 range spans 1.43 fine-1 steps. At ss and ff (same command, one corner each, 2124..2508 s
of wall time on a loaded machine): 24.3 and 8.3 ps, lock 1, wander 17.9 and 4.7 ps, K_vp 69.5 and 51.2
MHz/V. The model bench gives no figure at ss and ff: a K_vp it measures near 400 or 600 MHz is zero or
negative there, and its fit of K_vp then fails (the proportional load is being redesigned, review L4).
Other figures: the DCO draws 1.59 mW at 800 MHz (tt, `osc`); the pump sources 46.9..181.3 µA over codes
16..63 at tt (`model`). The whole transistor loop (`make lock-full`) was last run before the repairs of
the gear and the lock detector (doc/attempts/lock_typical-1.md) and has not been run with the present
logic.

![lock at tt](doc/plots/lock_tt.png)

Block datasheets: `doc/blocks/` (dco, pump, bbpd, divider, outbuf, logic, model). Review findings and
their tests: `doc/design_review.rst`. Design failures met, with cause and fix: `doc/failures/`.

## Commands

    make          # the settling run at tt and doc/plots/lock_tt.png (about 30 min)
    make test     # what CI runs: build from source, then `signoff run` on every configuration in signoff/
                  # (about 70 min on 8 cores)
    make lock-full # the whole loop on transistors at tt, outside CI (hours; not run with the present logic)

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
