# Output buffer (outbuf)

Post-divider (/1, /2, /4, one-hot select) and output driver of ridpll. Cell `cells/outbuf.sp`,
hand-written SPICE on the kit's devices (junction areas on every device, 1..3 fF of estimated wire
load on every internal net). Every figure below is from the schematic.

## Ports and function

`vdd vss osc pdiv0 pdiv1 pdiv2 oen clk_out`

- **osc**: the ring's output. The pin sees one inverter of 1.5/2.25 um (about 6 fF with wire).
- **pdiv0..2**: one-hot: /1, /2, /4. Static; the logic changes them only while clk_out is gated.
- **oen**: asynchronous enable. A latch, transparent while the selected clock m is low, passes it to
  the output gate, so clk_out starts and stops only in a low phase and never gives a short pulse.
  oen low holds clk_out low from the next low phase on.
- **clk_out**: drives a kit sky130_fd_sc_hd__clkbuf_16 input plus 100 fF.

Paths: osc → i1 (ob = not osc). ob → two inverters → ck, which clocks three TSPC flip-flops: a
toggle (osc/2) and a two-bit Johnson counter (osc/4); they run at every setting. The mux is
m = nand(nand(ob, pdiv0), not(d2·pdiv1 + d4·pdiv2)), so the /1 leg passes two NAND2 only and
m = not osc at /1. Then gb = nand(m, en) and three inverters to clk_out.

The /1 leg inverts osc on purpose: a ring stopped by its enable rests with osc high (its enable NAND
gives 1 and the rest of the loop is non-inverting), so m rests low, the latch stays open and oen
still reaches the gate. With /2 or /4 selected and the ring stopped, the dividers' dynamic nodes
hold an unknown level: gating then waits for the ring to run.

## Duty at /1

Each of the seven stages of the /1 path passes one rise and one fall of osc; the difference of its
rise and fall delays enters the output's high time with alternating sign from stage to stage. The
pfet/nfet balance drifts with corner and temperature in proportion to each stage's delay, so the
odd stages (i1, the mux NAND2, the first and last driver inverters) carry low fan-out and the even
ones higher, until the drift of the sum is small from ss (125 °C) to ff (-40 °C); the pfet of the
middle driver (ratio 2.6 against 2.0) centres it. The ring's edges are slow (about 250 ps 20-80 % at
ss), so the input inverter's threshold counts too (about 0.3 ps/mV): its pfet ratio is 1.5. Its
width and the later stages' widths (2.5..4x logic sizes) hold the mismatch spread down.

### Figures (schematic)

Ring-driven, bench `buf` (`bench/buf.sp`: cells/dco.sp of 15:53 at the code near 800 MHz, vp = 0.9 V
through 45 kΩ, clk_out into a kit clkbuf_16 and 100 fF; runs `signoff sim signoff/ridpll.toml buf
--corner C --samples 0`, no mismatch):

| corner | code (coarse, fine-1, fine-2) | osc | ring's own duty | clk_out duty | outbuf's own error | outbuf power |
|---|---|---|---|---|---|---|
| ss, 1.71 V, 125 °C | 0, 35, 3 | 801.0 MHz | 48.60 % | **51.70 %** | +0.30 % | 0.86 mW |
| tt, 1.8 V, 27 °C | 2, 19, 3 | 806.4 MHz | 48.24 % | **52.00 %** | +0.24 % | 0.94 mW |
| ff, 1.89 V, -40 °C | 4, 24, 3 | 796.8 MHz | 48.11 % | **52.02 %** | +0.13 % | 1.00 mW |

(clk_out is the inverse of osc at /1, so the outbuf's own error is clk_out duty + ring duty - 100.
One run takes 1.3 to 1.6 minutes on this shared machine, most of it reading the models; a second
duty run is added only when the frequency is more than 2 % from 800 MHz, as at ss, where the
starting code came from an earlier ring. With mismatch, two samples at ss (`--samples 2`) gave
clk_out duty 51.5 and 52.0 %, ring 48.4 and 48.6 %, at 804 and 807 MHz.)

Kit-driven, design deck `bench/outbuf_dev.sp` (run by `python3 bench/div.py --outbuf`; osc from a
pulse source through a kit clkbuf_2, edges about 80 ps), 800 MHz:

| corner | outbuf's own error at /1 | /2 duty | /4 duty | power at /1 | shortest clk_out pulse while oen toggles | clk_out after oen falls |
|---|---|---|---|---|---|---|
| ss | -0.35 % | 45.0 % | 47.3 % | 0.87 mW | 0.61 ns | 3 µV |
| tt | +0.50 % | 47.0 % | 48.3 % | 0.94 mW | 0.62 ns | 0.1 µV |
| ff | +1.00 % | 48.0 % | 48.8 % | 1.01 mW | 0.62 ns | 0.02 µV |

(/2 and /4 are 400.0 and 200.0 MHz at every corner. The shortest pulse is a whole high phase of the
800 MHz clock (0.625 ns): oen rising and falling at phases unrelated to osc gave no short pulse.)

Mismatch (the row duty_cycle holds clk_out to 45..55 % over 30 samples at each corner): ten seeds of
the outbuf alone at ss (kit clkbuf_1 with 10 fF on osc, reproducing the ring's slow edges; script
runs in the scratch area, MC_MM_SWITCH = 1, seeds 1..10, schematic): the outbuf's own error spread
from 0.0 % to +1.7 % about its nominal, sigma about 0.55 % (1.4 % with the first, small input
inverter). The ring's own spread is the DCO's.

Power at 800 MHz, tt: 0.94 mW (ring-driven), against a budget of 2 mW.

## Files

`cells/outbuf.sp`; `bench/outbuf_dev.sp` (design deck), `bench/buf.sp` (the signoff bench
buf), `bench/div.py --outbuf` (runner). Failure notes: "Output buffer: duty drifted 3 % between ss
and ff", "Output buffer: the ring's slow edges added 2.3 % of duty at ss", "Output buffer: mismatch
spread the duty by 1.4 % (sigma)", "Bench buf: one run took over 10 minutes".
