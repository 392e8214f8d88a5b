# Divider: prescaler (psc) and pulse-swallow counter (swc)

Feedback divider of ridpll: N = 2P + S (P = 8..16, S = 0..1, N = 16..32) from the ring's output osc
to fb, and dclk = osc/4 for the logic's fast counters. Cells `cells/psc.sp` and `cells/swc.sp`,
hand-written SPICE on the kit's devices (L = 0.15 um, junction areas on every device, 1..3 fF of
estimated wire load on every internal net). Every figure below is from the schematic.

## Ports and timing

| cell | ports | |
|---|---|---|
| psc | `vdd vss osc mc p dclk` | mc = 1: divide by 3, mc = 0: by 2; dclk = osc/4, 50 % duty |
| swc | `vdd vss p P0 P1 P2 P3 P4 S run mc fb` | fb: one rising edge every 2P + S osc cycles; run low holds the counter |

- **psc** is four true single-phase-clock (TSPC) flip-flops on one clock buffer (the osc pin sees one
  0.42/0.84 um inverter, about 2.5 fF with wire). Each flip-flop computes q+ = G(inputs), G an
  inverting static gate merged into its first (p-latch) stage. In that stage the clocked pfet sits
  next to the output node, so the gate's own pfet node cannot share charge with it while the clock
  is high. The prescaler holds (not A, not C):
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
- **swc** is eight static master-slave flip-flops of its own (transmission gates, clocked feedback)
  on one clock buffer from p. Five hold a down counter P, P-1, .., 1 that loads P at count 1 (tc);
  next = ld ? P : count - 1 through a borrow chain (NOR2/INV pairs), XOR/XNOR as AOI22 and an AOI22
  mux into each flip-flop, with ld = tc when the counter runs. No reset: any state (0 wraps to 31)
  reaches 1 within 32 p cycles. mc = registered (S and tc): one divide-by-3 cycle in every P when
  S = 1.
- **Restart.** run is the logic's div_en through a kit buf_1 (cells/ridpll_analog.sp). While it is
  low the eighth flip-flop (rq) is low, fb is cleared, mc stays low and the counter loads P at every
  edge of p (ld = tc or not (rq or fb)), so the prescaler divides by 2. The first edge of p that sees
  run high sets fb through go = run and not rq, with P loaded there; at the next edge mc = S (fb and
  not rq) and rq rises (its D is run and (rq or fb)), and the count runs on. fb's first rise thus
  comes within two osc periods of run's rise, plus the dividers' delay, and its first period is N.
  When run falls, rq falls at the next edge of p and the counter is held from the one after.
- **One sampler of run.** Only the fb flip-flop samples run while rq is low, and rq's samples it only
  once rq or fb is high, long after run's rise. A set-up miss at the fb flip-flop moves fb's first
  rise to the next edge of p, the count following it; nothing else sees run at that edge (failure
  note "Divider: the first restart let two flip-flops sample run at the same edge").
- **fb** is a flip-flop output driven by two inverters, so it is glitch-free. Its D input is
  tc or (fb and count[3:0] != q), with q = (P >> 1) + 1 made by static gates from the P pins. fb
  rises at the p edge that loads P and falls at the edge that leaves count q, so it is high for
  P - (P >> 1) prescaler cycles, the divide-by-3 cycle among them.
- **fb high time.** That is 2P - 2(P >> 1) + S osc cycles of 2P + S: 0.50 of the period at even P
  and S = 0, at most 0.58 (N = 19). At 800 MHz and N = 32 fb is high for 20 ns of the 40 ns
  reference period. The pfd uses fb's rising edge only. The bbpd samples fb's level at ref's rising
  edge, so its sign is right for a lead of up to the high time and a lag of up to the low time,
  about half a reference period either way.
- **Count compare.** The compare of count[3:0] with q is three gates from the count's bits (an
  AOI22 XNOR per bit, a NAND4, then the set/hold AOI21 and an inverter), well off the borrow chain's
  path. Bit 4 is left out because q is 5..9 and only count 16 has bit 4 set in the cycle.
- **Hold tap.** The hold input of the set/hold gate and the restart's gates (rq's D, the hold of the
  count, mc's D) tap the fb pin, not the flip-flop's own output nodes, whose extra load would slow
  fb's rising edge.
- Loads in the bench: fb drives 10 fF and a kit buf_1 input (the pfd's two flip-flop clocks and the
  bbpd's input inverter are of that size); dclk drives a kit dfxtp_1 clock pin and a kit clkbuf_1
  input; osc comes from a pulse source through a kit clkbuf_4; P, S and run through kit buf_1.

## Figures (schematic)

Runs: `python3 bench/div.py`, which writes `build/blocks/div/<case>/` (deck `bench/div.sp`, header
built from the kit's combined models: ss = 1.71 V, 125 °C; tt = 1.8 V, 27 °C; ff = 1.89 V, -40 °C)
and runs `bench/psc_toggle.sp` for the prescaler alone. The count is the number of osc cycles between
two successive fb rising edges, taken twice per setting after the counter has settled. The high
fraction is fb's high time over that period, and the rise is fb's rising crossing after the last
osc rising crossing (modulo one osc period). Every figure below is from the run of the committed
cells on this branch.

| case (corner, osc) | N = 16 | N = 17 | N = 31 | N = 32 | dclk ratio | power psc + swc (N = 32) |
|---|---|---|---|---|---|---|
| ss, 1.1 GHz | 16.000, 16.000 | 16.997, 16.997 | 31.002, 30.997 | 32.000, 32.000 | 4.000 | 423 µW |
| ss, 1.3 GHz | | 16.997, 16.997 | | 32.000, 32.000 | 4.000 | 499 µW |
| ss, 0.4 GHz | | 16.999, 17.001 | | 32.000, 32.000 | 4.000 | 156 µW |
| tt, 0.8 GHz | | | | 32.000, 32.000 | 4.000 | **331 µW** |
| ff, 0.8 GHz | 16.000, 16.000 | 16.997, 17.002 | 31.002, 30.998 | 32.000, 32.000 | 4.000 | 360 µW |
| ff, 0.4 GHz | 16.000, 16.000 | 17.010, 17.000 | 31.009, 31.000 | 32.000, 32.000 | 4.000 | 178 µW |

The scatter of up to ±0.012 cycles is the crossing interpolation at 50 steps a cycle (18 ps steps at
1.1 GHz, 50 ps at 400 MHz). The counts and the restarts above are from one run of `python3
bench/div.py` on commit ddaecb3.

| case (corner, osc) | fb high, N = 16 | N = 17 | N = 31 | N = 32 | fb rise after osc |
|---|---|---|---|---|---|
| ss, 1.1 GHz | 0.500 | 0.529 | 0.548 | 0.500 | 911..918 ps |
| ss, 1.3 GHz | | 0.529 | | 0.500 | 143..146 ps (912..915 ps) |
| ss, 0.4 GHz | | 0.529 | | 0.500 | 936..940 ps |
| tt, 0.8 GHz | | | | 0.500 | 690 ps |
| ff, 0.8 GHz | 0.499 | 0.528 | 0.548 | 0.499 | 546..547 ps |
| ff, 0.4 GHz | 0.500 | 0.529 | 0.548 | 0.500 | 549..552 ps |

The restart's gates load the fb pin with about 5 fF, which delays fb's rise by 15 to 27 ps, and
take 6 to 9 µW.

**Restarts** (same run). The deck holds run low for 12.3 osc periods, high for 3N + 8, low for 10.55
and high again, so the counter restarts from its power-up state and after counting, at two phases of
p. At every case fb stayed low while run held the counter (0 ps of fb high from 8 osc periods after
the start and from 6 after run's fall), its first rise came 0.31..2.42 osc periods after run's, and
its first period was N within 0.011 cycles. Swept over 40 phases of run's rise across a prescaler
period at N = 17 (scratch decks), fb's first rise came 0.31..2.26 osc periods after run's at ff,
800 MHz and 0.79..2.72 at ss, 1.1 GHz, with every first period 17 within 0.03.

- **Against the three-cycle fb.** The same deck on the previous psc and swc (fb high for count
  1..3) measured a high fraction of 0.375 at N = 16 and 0.187 at N = 32, fb's rise at 664 ps (tt,
  0.8 GHz) and 887 ps (ss, 1.1 GHz), and 315 µW and 403 µW. The half-period fb moves the rising
  edge by 2 ps later at tt and 3 ps at ss, and adds 10 µW at tt 800 MHz (13 µW at ss 1.1 GHz), for
  92 more devices, most of them static.
- **Toggle frequency of the prescaler at ss** (`bench/psc_toggle.sp`, psc alone, mc held at 0 and at
  1 through a kit buffer, p loaded with a kit clkbuf_1 input and 4 fF): divides by 2, by 3 and
  (dclk) by 4 correctly at 1.1, 1.5, 2.0 and 2.5 GHz, and wrongly at 3.0 GHz. With the clocked pfet
  at the supply end of each first stage it was still right at 3.0 GHz, but it divided by 1 at ff,
  1.71 V, 125 °C below 0.6 GHz (crossed corners below). The requirement is 1.1 GHz.
- **The whole divider** (psc + swc) before the restart counted correctly at ss up to 1.35 GHz at
  N = 32 and up to 1.5 GHz at N = 17 (single runs of the same deck, outside the runner's cases). With
  the restart the load select reaches the mux one gate later than tc did, but off the borrow
  chain's path, and the runner's 1.3 GHz case at ss still counts right; the single runs above 1.3 GHz
  were not repeated. At N = 32 the count is wrong at 1.4 and 1.5 GHz, where the counter's
  borrow-and-mux path no longer fits one p period (see the failure note "Divider: the counter is
  too slow at 1.5 GHz at ss"). The previous psc and swc were right at 1.4 GHz for N = 17 and wrong
  for N = 32. With the new swc on the previous psc, N = 17 was wrong at 1.4 GHz as well. The
  compare adds one gate input to each count bit and to tc, about 2 fF each. In lock the ring runs at 800 MHz at most, and 1.1 GHz is required.
- **Power at 800 MHz, tt**: 331 µW for psc and swc together (dclk and fb loaded as above), against a
  budget of 2.5 mW for psc, swc and the divide-by-4.

## Crossed corners (schematic, outside CI)

`python3 bench/div.py --crossings` runs the corners' models at the other end of supply and
temperature: ss at 1.71 V and -40 °C, ff at 1.71 V and 125 °C.

| case (models, supply, temperature, osc) | N = 16 | N = 17 | N = 31 | N = 32 | fb high | power (N = 32) |
|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 °C, 1.1 GHz | 16.000, 16.000 | 17.002, 17.003 | 30.998, 31.002 | 32.000, 32.000 | 0.499..0.549 | 391 µW |
| ss, 1.71 V, -40 °C, 0.4 GHz | 16.000, 16.000 | 17.002, 16.998 | 30.999, 31.001 | 32.000, 32.000 | 0.500..0.548 | 142 µW |
| ff, 1.71 V, 125 °C, 1.1 GHz | 16.000, 16.000 | 16.998, 16.998 | 31.002, 30.998 | 32.000, 32.000 | 0.499..0.548 | 446 µW |
| ff, 1.71 V, 125 °C, 0.4 GHz | 16.000, 16.000 | 16.999, 17.001 | 31.001, 30.999 | 32.000, 32.000 | 0.499..0.548 | 173 µW |

From one run of `python3 bench/div.py --crossings` on commit ddaecb3. Both restarts were right in
every case: fb stayed low while held, its first rise came 0.51..2.40 osc periods after run's, and its
first period was N within 0.014 cycles.

fb rises 904..913 ps and 910..916 ps after osc in the ss cases, 639..645 ps and 663..670 ps in
the ff cases. With the clocked pfet at the supply end of the prescaler's first stages, the ff case
at 0.4 GHz counted 8 and 24 at N = 16 and was wrong at every N, because p rose at every osc edge.
Single runs of the same deck at that corner counted right at 0.6 and 0.8 GHz and wrong at 0.5 GHz.
The swc with the three-cycle fb failed in the same way (failure note "Divider: the prescaler
divides by 1 at ff, 1.71 V, 125 °C, 400 MHz").

## Files

`cells/psc.sp`, `cells/swc.sp`; `bench/div.sp` (counts, power), `bench/psc_toggle.sp` (toggle
margin), `bench/div.py` (runner: builds the corner header from `$PDK_ROOT`, at most two ngspice runs
at once; `--quick` for the ss 1.1 GHz and ff 0.8 GHz cases only, `--crossings` for the crossed
corners). Failure notes: "Divider: the counter is too slow at 1.5 GHz at ss", "Divider: fb high for
three prescaler cycles only", "Divider: the prescaler divides by 1 at ff, 1.71 V, 125 °C, 400 MHz".
