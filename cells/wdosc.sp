* wdosc: always-on watchdog oscillator of ridpll, a three-stage ring of long-channel inverters
* Ports: vdd vss wdclk
*   wdclk : 50..115 MHz over the corners (schematic), to the clock pin of the watchdog's flops
*
* The ring has no enable and runs from power-up, so the watchdog counts in every sequencer state,
* including those that stop the DCO. Its frequency only has to stay inside the range that the
* watchdog's limit is designed for (30..150 MHz): long channels set it from the gate capacitance,
* and they keep the power at about 12 uW at tt. The ring node r0 carries the buffer's gate as well,
* which also makes the stages unequal, so a supply ramp always starts the ring. A deck with a steady
* supply must start it with an .ic on r0, because an odd ring has a (metastable) operating point.

.subckt wdosc vdd vss wdclk

* ---- ring: three equal inverters, both fets at the kit's narrowest width and L = 2 (gate-dominated
*      delay: the frequency goes as 1/L^2 and the power as W/L)
XMr0n r1 r0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr0p r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr1n r2 r1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr1p r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2n r0 r2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2p r0 r2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- output buffer
* first stage at L = 1: r0's edges take a few ns, and a long channel keeps the current that flows
* through both fets meanwhile to a few uA
XMb1n ob r0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1p ob r0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage at L = 0.15: sharp edges into a flop's clock pin and the route to the logic
XMb2n wdclk ob vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2p wdclk ob vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- wire load estimates
Cw0 r0 vss 1f
Cw1 r1 vss 1f
Cw2 r2 vss 1f
Cw3 ob vss 1f
.ends wdosc
