# Watchdog oscillator (wdosc)

The reference watchdog needs a clock that runs whatever the sequencer does with the DCO. The sequencer
stops the ring on purpose in BIAS, between two probes of the band search and around a band move in
ACQUIRE, because changing the coarse code of a running ring can launch extra edges into it (design
review S2). A watchdog counting dclk = f_dco / 4 therefore missed a reference lost in those states
(design review N3). wdosc is a small free-running ring with no enable, which starts when the supply
comes up and feeds only the watchdog (`wdclk`). Cell `cells/wdosc.sp`, hand-written SPICE on the kit's
devices, with junction areas on every device and 1 fF of estimated wire load on every internal net.
Every figure below is from the schematic.

## Design

A three-stage ring of inverters with both fets at the kit's narrowest width (0.42 um) and L = 2 um,
followed by a two-stage buffer. Long channels make the delay gate-dominated: the frequency goes about
as 1/L^2 and the power as W/L, so a long, narrow ring gives tens of MHz for about ten microwatts.
Three stages rather than five give the same frequency at a longer L and so at less power. The
frequency only has to stay inside the range that the watchdog's limit is designed for, 30 to 150 MHz
(below), which the corners' spread of about 2.2 to 1 leaves well inside.

| device | W / L (um) | reason |
|---|---|---|
| ring, nfet and pfet, three stages | 0.42 / 2 | narrowest width, long channel: frequency and power set by the gate capacitance |
| buffer stage 1, nfet and pfet | 0.42 / 1 | r0's edges take a few ns; the long channel limits the current that flows through both fets meanwhile |
| buffer stage 2, nfet / pfet | 0.42 / 0.15, 0.84 / 0.15 | sharp edges into the logic's clock pin and the route to it |

The buffer's gate loads r0 more than the other two ring nodes. That asymmetry is what starts the ring
on a supply ramp in simulation, where the three nodes would otherwise stay equal. A real ring starts
from noise. An odd ring has an operating point at its inverters' threshold, so a deck with a steady
supply starts it with `.ic` on r0 (the loop deck and the settling deck do).

## Ports

`vdd vss wdclk`

| port | meaning |
|---|---|
| vdd, vss | supply; no enable and no bias input |
| wdclk | the watchdog's clock, to the clock pins of the logic's wdclk flops (a dfxtp_1 clock pin and the route to the logic, about 5 fF, in the benches) |

In `cells/ridpll_analog.sp` wdclk is the last port, after vrep, with 5 fF of wire as dclk has.

## Figures (schematic)

The bench `bench/wdosc.sp` (signoff bench `wdosc`) ramps the oscillator's own supply from 0 to vdd in
50 ns, as at power-up, and loads wdclk with a kit dfxtp_1 clock pin on the steady supply and 5 fF of
wire. It prints the frequency over 20 periods after the first 8 (`freq_mhz`), the oscillator's own
supply power over the same periods (`power_uw`), wdclk's duty (`duty_pct`) and the time of wdclk's
first rising edge (`start_ns`). The main corners come from `signoff sim signoff/ridpll.toml wdosc
--corner tt,ss,ff` and the crossings from `signoff sim bench/crossings.toml wdosc --corner
ss_cold,ff_hot`, both on commit 53645f4.

| corner | frequency (MHz) | power (uW) | duty (%) | first edge (ns) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 71.98 | 12.69 | 47.2 | 33.3 |
| ss, 1.71 V, 125 C | 47.44 | 7.84 | 48.5 | 28.2 |
| ff, 1.89 V, -40 C | 105.59 | 20.15 | 46.6 | 35.2 |
| ss_cold, ss, 1.71 V, -40 C | 62.28 | 9.42 | 46.2 | 42.7 |
| ff_hot, ff, 1.71 V, 125 C | 66.11 | 11.67 | 47.7 | 25.6 |

The cell holds no resistor or capacitor device, so ss_rc_low and ff_rc_high are the ss and ff rows.
With mismatch, 30 samples at tt (`--samples 30`, same commit) lie at 70.55..72.76 MHz, 0.47 MHz rms.

The specification's own row `wdosc_range` (signoff/ridpll.toml) bounds `wdosc.freq_mhz` to 30..150 MHz
at every corner: 47.44 MHz at ss is the nearest to a bound, 37 % above 30 MHz.

## The watchdog's limit and the range

The watchdog (doc/blocks/logic.md, "watchdog") clears a saturating counter on every change of a
reference toggle synchronised into wdclk, and flags the reference lost when the count reaches LIMIT =
15. Two conditions bound wdclk.

- Top, 150 MHz (6.67 ns): a single missing reference edge leaves 80 ns between two toggles, plus one
  cycle of the synchroniser's uncertainty, 86.7 ns. Fifteen cycles are 100 ns, so the watchdog never
  trips on it. At ff (105.6 MHz) they are 142 ns.
- Bottom, 30 MHz (33.3 ns): the toggle changes every 40 ns, and each level must be sampled at least
  once, with room for setup, hold and the edges' jitter. At ss (47.4 MHz) a period is 21.1 ns.

The watchdog then flags a lost reference 15 to 20 cycles after its last edge: 0.67 us at most at
30 MHz, and 0.17..0.40 us over ff..ss in the logic bench (model, commit d5d246a).

## Where it runs

- Its own bench at tt, ss and ff in CI, and at the crossings with `make crossings`.
- The whole transistor loop: `cells/ridpll_analog.sp` holds it, so the ten-cycle runs and `make
  lock-full` carry it, and wdclk reaches the logic in d_cosim. A 100 ns piece of the ten-cycle runs'
  pre-roll deck at tt ran with the ring starting from its `.ic`, the DCO's edges unchanged (53 in both)
  and 4237 time points against 4240 without wdosc (260 s against 252 s of ngspice on the shared
  machine).
- The settling run instantiates it on transistors beside the pump, detector and bias. Its edges add
  time points: a 150 ns piece of the settling deck with a made-up ring fit took 746 time points against
  678 without it (10.6 s against 8.6 s). The whole settling run was not rerun.
- The logic's benches use a model at each corner's frequency above (model/wdosc_model.sv,
  tests/rtl/ring_model.sv).

## Not done

No layout is drawn. The ring's own gate capacitance is about 14 fF a stage, so an extracted ring should
slow by much less than the DCO's 0.45..0.8; the range leaves 37 % below ss's figure. The frequency's
supply sensitivity and start-up on a slow supply ramp (over 50 ns) were not measured; neither affects
the watchdog while the frequency stays in its range.
