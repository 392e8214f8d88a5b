# DCO: the RC-coupled pfet load was a threshold, not a gain

**Seen.** The proportional load was a 2 x 2 um MIM capacitor from y to a node z and a 6 um pfet (gate
vp) from z to vdd. Precise points (8 settling cycles, 20 periods, period/200) at vp = vrep +-100 mV
showed: at ss near 417 MHz no change of frequency from vrep - 100 mV to vrep + 50 mV; at ff the 800 MHz
code slowed slightly up to vrep and jumped 4 MHz in the next 25 mV; at 800 MHz the slope changed four
times or more across +-100 mV; quick points gave -14.7 MHz/V near 400 MHz at tt (the wrong sign).

**Cause.** The pfet sees V_SG = vdd - vp, about 0.9 V, near its threshold, and z swings with y through
the capacitor, so the pfet works as a switch whose resistance moves e-fold in about 40 mV: the
capacitor is either fully on y or floating, and the ring's frequency follows vp only where R*C crosses
y's edge time. That crossing moves with the band, the corner and the temperature.

**Fix.** A pfet MOS capacitor on y with its gate on vp (source and drain on y, well on vdd). Its
channel holds Cox*A*(vdd - vp - |Vtp|) while y is high; every falling edge of y must first remove that
charge, so dQ/dvp = -Cox*A: a slope over the whole vp range, positive at every band, whatever the
threshold. Scratch precise runs (schematic, W = 10 um, L = 1 um, vp = vrep -100, -50, +50, +100 mV):
tt 38.6 MHz/V at 755 MHz and 11.8 at 410 MHz; ss 90.1 at 799 and 21.9 at 390; ff 25.0 at 855 and 6.9
at 432, every point monotonic. The kit's accumulation varactor (cap_var_lvt) was tried first: its model
overflows cosh during ngspice's operating point (an error line in every deck), so it was left out.

**Still open.** The gain follows the drive of y's driver, so K_vp / f^2 spreads 4.1:1 from ss to ff
(141, 68, 34 MHz/V per GHz^2), against 3:1 asked (review L4); see the DCO datasheet.
