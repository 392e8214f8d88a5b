# Output buffer: the ring's slow edges added 2.3 % of duty at ss

**Seen.** `signoff sim signoff/ridpll.toml buf --corner ss --samples 0` (the DCO of cells/dco.sp at
805 MHz driving the outbuf, schematic): clk_out duty 52.05 % with the ring's own duty 50.23 %, an
outbuf error of +2.28 %, where the same outbuf driven by a kit clkbuf_2 gave -0.3 %. At tt the
error was +0.8 %, at ff -0.1 %.

**Cause.** osc rises in about 255 ps and falls in 182 ps (20..80 %) at ss, against about 80 ps from
the kit buffer. With edges that slow, the input inverter's switching threshold sets where osc is
seen to cross: its threshold sat some 70 mV above vdd/2 at ss, 125 °C, which stretched the
inverted pulse by about 30 ps (2.4 % of 1.25 ns). At tt and ff the ring's edges are faster and the
shift smaller.

**Fix.** The input inverter's pfet/nfet ratio went from 2.0 to 1.5, which lowers its threshold;
the ring's slow edges were reproduced for tuning by a kit clkbuf_1 with 10 fF on osc (188/98 ps
edges at ss). With the ring (the DCO cells as they stood before 15:53): clk_out duty 49.97 % (ss), 50.10 % (tt),
49.86 % (ff); the outbuf's own error +0.2, -0.3, -0.8 %.
