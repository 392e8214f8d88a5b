# Pump: vrep's buffer loses its tail headroom at 7/18 of vdd, ss, -40 C

**Seen.** With vrep moved to 7/18 of vdd for the DCO's LVT load (review N1), bench/cp.sp's headroom
figures (cells of 66dc9d4, bench of 300ce63, schematic) give the buffer's input-pair tail 41 mV beyond
BSIM's vdsat at ff, and the same deck at ss, -40 C (1.71 V, vrep 0.667 V) 28 mV below it.

**Cause.** The buffer's first stage is an LVT nfet pair whose gates sit at vrep. At vdd/2 its tail
node stood about 0.35 V up; 0.2 V lower, the pair's VGS at ss and -40 C leaves less than the tail
mirror's vdsat. A wider pair helps little: at ss, -40 C the tail gave -3 mV at W = 8 and +9 mV at
W = 12 (L = 0.5, against -28 mV at W = 4); a shorter L raised the pair's VGS.

**Effect.** None measured: vrep stays within 1.2 mV of its tap and within 3.3 mV of it with a whole
dummy current at ss, -40 C (the deck above), and the loop benches read vrep where they run.

**Fix.** Not made. A pfet input pair, whose common mode range reaches down to vss, restores the tail
at any vrep below vdd/2; it comes with the buffer's next change.

**With the bias over the pump's resistor.** The tail now carries four of nbias's seven units of a
current that follows 1/R, so it shrinks where R is high and grows where R is low. `signoff sim
bench/crossings.toml cp` on commit f4c898a (schematic) gives the tail 14 / 1 / 37 mV above its vdsat
at tt / ss / ff and 32 mV below it at ss, -40 C and at ss with res and cap low, where vrep stays within
1.2 and 2.2 mV of its tap.

**With the tail on the beta multiplier.** The tail and the stage-2 standing sink now mirror ntail,
the bias's beta multiplier, whose current rises with the temperature and falls with RS (14.7..28.2 uA
over the corners and crossings, against nbias's 15.4..24.2 uA). The tail gains where it is cold and
loses where it is hot. `signoff sim bench/crossings.toml bias cp pfd -j 2` on commit 31faf0a
(schematic) gives the tail 12 / -33 / 52 mV against its vdsat at tt / ss / ff, -23 mV at ss, -40 C
and at ff, 1.71 V, 125 C, -70 mV at ss with res and cap low and 77 mV at ff with res and cap high.
vrep stays within 2.6 mV of its tap at every condition, and the pump's currents and vrep at tt, ss
and ff moved by under 0.01 % ("Bias (datasheet)"). The pfet input pair remains the fix.
