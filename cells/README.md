# cells: the analog blocks of ridpll

One block a file, hand-written SPICE on the SKY130 kit's devices (`sky130_fd_pr__*`, combined models:
sizes in um without a unit, junction areas in um2 and perimeters in um: `ad={0.29*W} pd={2*(W+0.29)}`
for a single finger). Leaf blocks are listed in `signoff/ridpll.toml`; the parents `dco.sp` and
`ridpll_analog.sp` only wire leaves (and the kit's standard-cell buffers through which logic codes enter).

Port orders are fixed once a bench uses them. Every block has `vdd vss` first.

| block | ports (in order) | meaning |
|---|---|---|
| bias | `vdd vss en nbias pbias ntail` | a fraction of vdd over two units of the pump's resistor, held by a two-stage OTA, so the pump's Icp·R holds over temperature and the res corner (nbias, pbias); a beta multiplier with start-up for the amplifiers' tails (ntail). All three are mirror gates (see bias.sp for the reference devices) |
| cp | `vdd vss up dn en trim0 trim1 trim2 trim3 trim4 trim5 nbias pbias vp vrep ntail` | 6-bit binary pump; up sources current into vp (vp rises), dn sinks; vp has R (res_high_po) to vrep and Cr (MIM) to vss; vrep is the replica buffer's output, whose tail and standing sink mirror ntail |
| pfd | `vdd vss ref fb up dn` | tri-state PFD; up while ref leads fb |
| bbpd | `vdd vss ref fb late` | StrongARM sense amplifier clocked by ref's rising edge, sampling fb; late = 1 when fb lags ref |
| dco_line | `vdd vss en osc t0 .. t(2^m-1)` | enable NAND (en, osc) then 2^m coarse cells; t0 is the NAND's output |
| dco_mux | `vdd vss t0 .. t(2^m-1) sel0 .. sel(m-1) y` | skewed NAND2 tree, binary select |
| dco_fine | `vdd vss y f1_0 .. f1_(2^n-2) f2_0 .. f2_6 vp osc` | drivers with fine-1 NOR2 loads, fine-2 inverter loads and the proportional load (pfet MOS capacitor, gate on vp) |
| psc | `vdd vss osc mc p dclk` | TSPC 2/3 prescaler (mc = 1 divides by 3) and TSPC divide-by-4 of the ring (dclk) |
| swc | `vdd vss p P0 P1 P2 P3 P4 S run mc fb` | pulse-swallow counter, N = 2P + S; run low holds it, and fb's first rise comes at the first edge of p after run rises |
| outbuf | `vdd vss osc pdiv0 pdiv1 pdiv2 oen clk_out` | one-hot post-divider (pdiv0: /1, pdiv1: /2, pdiv2: /4) and output driver |
| wdosc | `vdd vss wdclk` | always-on watchdog oscillator, a three-stage ring of L = 2 inverters and a buffer, no enable: 47..106 MHz over ss..ff, 12.7 uW at tt (doc/blocks/wdosc.md) |

Conventions: codes are active high. A fine load whose bit is 1 is engaged (slower ring). A larger coarse
code selects a longer line (slower ring). The DCO speeds up as vp rises (K_vp > 0), with vp = vrep in lock.
