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

RESULTS_TABLE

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
