# bbpd: the flip point moved 61 ps with one pin's edge rate

**Seen.** With balanced first inverters in the detector's input buffers (nfet 0.65 µm, pfet 1.3 µm),
the `det` bench found the flip within 1.7 ps of zero skew (schematic, no mismatch) while both pins were
driven alike by kit buf_1 cells. With 20 fF added on the fb pin only (a slower fb edge, skew still taken
at the pins' 50% crossings), the flip moved to −61 ps; with it on ref, to +59 ps (tt). The mismatch
spread was 4 ps σ, so the edge-rate term was fifteen times larger than the one the row measures, and
in the loop ref and fb come from different drivers.

**Cause.** An inverter's delay from its input's 50% point grows with the input's transition time when
its switching point sits near vdd/2: the output waits for the slow input to climb, and pulls down with
the current of a half-driven nfet. Only rising edges are compared here, so this term enters the
offset whole.

**Fix.** The first inverter of each input buffer is skewed: nfet 3 µm, pfet 0.42 µm, switching point
well below vdd/2. A slow edge starts earlier, crosses that lower point earlier, and so gains back what
its slower climb costs. With 20 fF on the fb pin the flip now moves −2.6 ps at tt, −12.7 ps at ss and
+8.4 ps at ff (schematic, no mismatch, deck `bench/det.sp` with the extra capacitor). The parent
should still drive ref and fb with the same kit buffer and equal loads.
