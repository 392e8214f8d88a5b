# Pump: Icp*R too small for the MOS-capacitor load at ff

**Seen.** With the proportional load redesigned as a MOS capacitor (doc/failures/dco_rc_load_threshold.md),
the model bench measured K_vp at 800 MHz of 42.8 MHz/V (tt), 86.9 (ss) and 21.8 (ff), schematic. The
loop model then trimmed N = 16 at ff to a bandwidth of 0.57 MHz at code 63 and tt to 0.96 MHz, below
the 1.0 MHz asked. The logic bench, around the same fits, found lock from reset late at tt and never at
ff.

**Cause.** The crossover is Icp*R*K_vp / (2 pi N). K_vp follows f^2 and spreads about 4:1 over the
corners, so N = 16 at ff needs about twice the Icp*R that the pump gave at its top code (181 uA through
45 kOhm), while N = 32 at ss needs about a tenth of it.

**Fix.** R goes from 4 to 9 res_high_po units (about 100 kOhm at tt) with Cr unchanged, and the codes
in use from 16..63 to 8..63 (about 24..190 uA). The ripple pole moves from 12 to about 5.3 MHz, still
four times the highest crossover; the loop model (model/loop_linear.py with the model bench's K_vp and
the pump scaled by 9/4) gives a bandwidth of 1.29..1.60 MHz and a phase margin of at least 68.8
degrees at every corner and N, codes 9..18 at ss, 18..37 at tt and 35..63 at ff. The pump trim table is
indexed by N and the placed band, which stands for the ring's corner.
