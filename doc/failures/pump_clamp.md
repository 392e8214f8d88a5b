# pump: the vp clamp does not hold vrep +-100 mV at full pump current

**Symptom.** With up (or dn) held on, the clamp (pfet/nfet followers on vp whose gates sit one VGS
beyond divider taps at vrep +-100 mV) stops vp at +542 / -448 mV from vrep at code 63 and
+400 / -347 mV at code 16 (pump bench, tt, schematic); ss reaches +628 / -548 mV, ff +449 / -372 mV.
The block's target was vrep +-100 mV (review finding R10: "the pump bench shows the clamp").

**Cause.** A clamp without gain must pass from a current that does not load R at lock to the whole
pump current within the window. Its conductance near vrep must stay well below 1/R (22 uS):
about 1 uS at vrep and 190 uA at the limit is a current ratio of ~7000, which a MOS device in
weak inversion covers only over ~9 n·Vt, about 0.3 V at 27 C, more at 125 C and more again once it
leaves weak inversion. Gain does not rescue it: the clamp loop closes around Cr (0.3 pF); a gain
that holds 190 uA within 30 mV (about 6 mS) crosses unity near gm/(2 pi Cr) = 3 GHz, so any
amplifier pole below ~10 GHz makes it ring, and a dominant-pole amplifier would have to sit below
~10 kHz (microseconds to act). A comparator that steers the pump away would have to act in
under 100 ps: vp slews at Icp/Cr = 0.6 V/ns at code 63.

**State.** The passive followers stay, sized for little load: the replica devices are four times
the clamp devices and are biased by long-L mirror devices well below a microamp, so the load on vp
near vrep stays a few percent above 1/R (pump bench, `vp_conductance_above_1_over_r_pct`). vp can
no longer rail: it stops 0.3..0.63 V from vrep. With en low (the watchdog's action on reference
loss) vp = vrep within 1 mV.

**Open.** Either the pump's clamp window is widened to the measured levels (the DCO's K_vp then
sets the clock's excursion before the watchdog acts), or another action is chosen (for example the
watchdog turning the pump off sooner, or a lower Icp·R). This is for the lead.
