# Divider: prescaler (psc) and pulse-swallow counter (swc)

Feedback divider of ridpll: N = 2P + S (P = 8..16, S = 0..1, N = 16..32) from the ring's output osc
to fb, and dclk = osc/4 for the logic's fast counters. Cells `cells/psc.sp` and `cells/swc.sp`,
hand-written SPICE on the kit's devices (L = 0.15 um, junction areas on every device, 1..3 fF of
estimated wire load on every internal net). Every figure below is from the schematic.

## Ports and timing

| cell | ports | |
|---|---|---|
| psc | `vdd vss osc mc p dclk` | mc = 1: divide by 3, mc = 0: by 2; dclk = osc/4, 50 % duty |
| swc | `vdd vss p P0 P1 P2 P3 P4 S mc fb` | fb: one rising edge every 2P + S osc cycles |

- **psc** is four true single-phase-clock (TSPC) flip-flops on one clock buffer (the osc pin sees one
  0.42/0.84 um inverter, about 2.5 fF with wire). Each flip-flop computes q+ = G(inputs), G an
  inverting static gate merged into its first (p-latch) stage. The prescaler holds (not A, not C):
  q1+ = nand(q1, q2), q2+ = nand(A, mc); with mc = 0, q2 stays 1 and q1 toggles; with mc = 1 it walks
  11 → 01 → 10. The divide-by-4 is a two-bit Johnson counter (q3+ = not q4, q4+ = q3), so dclk has
  50 % duty and moves on osc's rising edge. No reset: every state joins the cycle within two clocks.
- **p** rises once per prescaler cycle, one clock-to-output (flip-flop and two inverters) after the
  osc edge at which mc was sampled; it is high one osc cycle (divide by 2) or two (divide by 3).
- **mc timing.** psc reads mc only at the osc edge that ends A's one-cycle high time (the nand with A
  is closed at every other edge). swc clocks on p's rising edge, which follows that edge, and mc is a
  flip-flop output of swc: it moves one clock-to-output after p rises and is next read 2 (or 3) osc
  periods after the edge that made p rise. At 1.1 GHz that leaves 1.8 ns for p's delay, the swc
  clock buffer, one clock-to-output and psc's set-up, which take well under 1 ns at ss.
- **swc** is seven static master-slave flip-flops of its own (transmission gates, clocked feedback)
  on one clock buffer from p. Five hold a down counter P, P-1, .., 1 that loads P at count 1 (tc);
  next = tc ? P : count - 1 through a borrow chain (NOR2/INV pairs), XOR/XNOR as AOI22 and an AOI22
  mux into each flip-flop. No reset: any state (0 wraps to 31) reaches 1 within 32 p cycles.
  mc = registered (S and tc): one divide-by-3 cycle in every P when S = 1.
- **fb** is a flip-flop output (D = count in 1..3, through nor3), driven by two inverters: glitch-free,
  high for 3 prescaler cycles (6 or 7 osc cycles: 7.5 ns at 800 MHz, 15 ns at 400 MHz) and low for
  the rest of the 40 ns reference period. The pfd uses its rising edge only. The bbpd samples its
  level at ref's rising edge: in lock the level is stable for at least 7.5 ns after fb's rising
  edge and 25 ns before it, so the sign is right for any phase error from -25 ns to +7.5 ns.
- Loads in the bench: fb drives 10 fF and a kit buf_1 input (the pfd's two flip-flop clocks and the
  bbpd's input inverter are of that size); dclk drives a kit dfxtp_1 clock pin and a kit clkbuf_1
  input; osc comes from a pulse source through a kit clkbuf_4; P and S through kit buf_1.

## Figures (schematic)

Runs: `python3 bench/div.py`, which writes `build/blocks/div/<case>/` (deck `bench/div.sp`, header
built from the kit's combined models: ss = 1.71 V, 125 °C; tt = 1.8 V, 27 °C; ff = 1.89 V, -40 °C)
and runs `bench/psc_toggle.sp` for the prescaler alone. The count is the number of osc cycles between
two successive fb rising edges, taken twice per setting after the counter has settled.

| case (corner, osc) | N = 16 | N = 17 | N = 31 | N = 32 | dclk ratio | power psc + swc (N = 32) |
|---|---|---|---|---|---|---|
| ss, 1.1 GHz | 16.000, 16.000 | 17.001, 17.000 | 31.000, 31.000 | 32.000, 32.000 | 4.000 | 403 µW |
| ss, 1.3 GHz | | 17.001, 17.000 | | 32.000, 32.000 | 4.000 | 475 µW |
| ss, 0.4 GHz | | 17.000, 17.000 | | 32.000, 32.000 | 4.000 | 150 µW |
| tt, 0.8 GHz | | | | 32.000, 32.000 | 4.000 | **315 µW** |
| ff, 0.8 GHz | 16.000, 16.000 | 17.000, 16.999 | 31.000, 31.001 | 32.000, 32.000 | 4.000 | 342 µW |
| ff, 0.4 GHz | 16.000, 16.000 | 17.000, 16.989 | 30.989, 31.011 | 32.000, 32.000 | 4.000 | 172 µW |

(The ±0.011-cycle scatter at 0.4 GHz is the crossing interpolation at 50 steps a cycle (50 ps steps at 400 MHz).)

- **Toggle frequency of the prescaler at ss** (`bench/psc_toggle.sp`, psc alone, mc held at 0 and at
  1 through a kit buffer, p loaded with a kit clkbuf_1 input and 4 fF): divides by 2, by 3 and
  (dclk) by 4 correctly at every frequency tried, 1.1, 1.5, 2.0, 2.5 and 3.0 GHz. The highest
  frequency tried, 3.0 GHz, is a lower bound of its toggle frequency; the requirement is 1.1 GHz.
- **The whole divider** (psc + swc) counts correctly at ss up to 1.3 GHz; at 1.5 GHz the counter's
  borrow-and-mux path no longer fits one p period (1.33 ns) and the count is wrong (see the failure
  note "Divider: the counter is too slow at 1.5 GHz at ss"). In lock the ring runs at 800 MHz at most.
- **Power at 800 MHz, tt**: 315 µW for psc and swc together (dclk and fb loaded as above), against a
  budget of 2.5 mW for psc, swc and the divide-by-4.

## Files

`cells/psc.sp`, `cells/swc.sp`; `bench/div.sp` (counts, power), `bench/psc_toggle.sp` (toggle
margin), `bench/div.py` (runner: builds the corner header from `$PDK_ROOT`, at most two ngspice runs
at once; `--quick` for the ss 1.1 GHz and ff 0.8 GHz cases only). Failure note: "Divider: the
counter is too slow at 1.5 GHz at ss".
