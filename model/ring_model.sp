* ring_model: the DCO and its dividers as a phase model, fitted to the oscillator and divider benches at one corner
* The settling run's script fills in the fields between at signs from its block measurements.
*
* f = 1 / (T_BASE + sum of the engaged loads' steps) + K1 x + K2 x^2, x = vp - VREP within the fitted
* +- XFIT, and each end's slope (never below zero) beyond it. The settling run holds vdd at a fixed
* source, so the model has no supply term.
* Periods are in ns and frequencies in GHz, so every node stays near 1 V. Each fine-1 load has its own
* period step (they alternate between two nodes of the ring); the seven fine-2 loads share one.
* The ring's phase, less FNOM * time, is the voltage on cph in cycles (1 pF charged by 1 mA per GHz),
* so it stays small. fb rises each N ring cycles, DIV_DELAY after the ring edge that ends them, and
* stays high for the fraction of its period that the divider bench measures at the corner; dclk rises
* each 4 ring cycles.
.subckt ring_model vdd vss en vp
+ @F1_PINS@
+ @F2_PINS@
+ fb dclk

* CODE PERIOD
Bper per vss V = @T_BASE@
+ @F1_TERMS@
+ @F2_TERMS@

* FREQUENCY AND PHASE
* The quadratic in vp holds over the fitted points (vrep +- XFIT); beyond them each end's slope goes on,
* never below zero: a quadratic carried past its vertex would turn the proportional path's sign.
Bx x vss V = v(vp) - @VREP@
Bxc xc vss V = max(-@XFIT@, min(@XFIT@, v(x)))
Bfreq freq vss V = 1 / v(per) + @K1@ * v(xc) + @K2@ * v(xc) * v(xc)
+ + @S_HI@ * max(0, v(x) - @XFIT@) + @S_LO@ * min(0, v(x) + @XFIT@)
Bph vss ph I = 1e-3 * (v(freq) * max(0, min(1, v(en, vss) / @VDD0@)) - @FNOM@)
Cph ph vss 1p

* DIVIDED EDGES
* fb is high while its phase x (0 at the rising edge) lies within the window cos(x - FB_CENTRE) > FB_LEVEL,
* FB_CENTRE being pi times the high fraction
Bfb fb vss V = @VDD0@ / 2 * (1 + tanh(@SHARP_FB@ * (cos(6.283185307179586 * (@FNOM_HZ@ * (time - @DIV_DELAY@) + v(ph)) / @N@
+ - @FB_CENTRE@) - @FB_LEVEL@)))
Bdclk dclk vss V = @VDD0@ / 2 * (1 + tanh(@SHARP_DCLK@ * sin(6.283185307179586 * (@FNOM_HZ@ * time + v(ph)) / 4)))

* LOAD ON VP
* the gate of the ring's proportional MOS capacitor (10 um x 1 um, Cox*A ~ 85 fF): its channel is there
* while y stands above vp + |Vtp|, about a third of each period, so the pump sees about 35 fF on average
* (estimate, not fitted; the ripple it couples at the ring's frequency is left out of this model)
Cvp vp vdd 35f
.ends ring_model
