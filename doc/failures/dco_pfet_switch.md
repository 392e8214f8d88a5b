# DCO: a pfet switch gated by vp gave K_vp near zero at ff

**Seen.** First proportional load: LVT pfet (gate vp, source the ring node n1) switching a MIM capacitor to
vss. Full DCO, point near 700..800 MHz, vp = 0.9 -+ 0.05 V (bench/dco_meas.py): W = 1 um, 3x3 um MIM:
K_vp = -5 (ss), 0.5 (ff) MHz/V; 18 um with 7x7 um: 51 MHz/V at ss but -6 MHz/V at ff.

**Cause.** With its gate at vp = 0.9 V the switch conducts only while v(n1) > vp + |Vtp|, the top 0.1..0.3 V
of the swing; the capacitor's voltage stayed between 1.29 and 1.42 V (ss), so little charge moved, and how
much depends on |Vtp| and vdd far more than on vp.

**Fix.** The capacitor couples the ring node y (the mux output, whose edges are fast) to a node z, and the pfet (gate vp) ties z to vdd: its source is at vdd, so
it conducts over the whole swing and acts as a resistance that grows with vp; a larger resistance lets the
capacitor follow n1 and load it less, so the ring speeds up as vp rises. Scratch ring at ss and ff,
vp = 0.8..1.0 V, monotonic at both corners; sized for about 60 MHz/V at 800 MHz (DCO datasheet, 'Range, fine spans, steps and K_vp by corner').

**Seen again.** The coupled load on n1 (6 um, 2.2x2.2 um MIM) gave K_vp = 7.8 MHz/V at 800 MHz, ff (osc bench,
ff): n1 carries 32 fine-1 loads, its edges are slow beside the RC, and the capacitor loads it whatever the
resistance. **Fix.** The load moved to y, driven by R0 of the mux: 92 MHz/V at 723 MHz (ss), 39 MHz/V at
778 MHz (ff) with 2.2x2.2 um, then 2.0x2.0 um (dco_meas at vp = 0.9 -+ 0.05 V).
