# Model and settling benches: the pump's R read low through the clamp

**Seen.** With R raised to nine units, the charge-kick measurement gave r_eff of 93.4, 111.6 and 71.7
kOhm at tt, ss and ff, against 101, 121 and 85 kOhm from the pump bench's copy of the resistor: 15 %
low at ff, which would have moved the trim up and the bandwidth at ff N = 16 below 1.0 MHz in the model.

**Cause.** The 50 fC kick lifted vp about 170 mV above vrep, past the clamp's taps at 100 mV, so the
clamp's followers conducted during the decay and shortened its area.

**Fix.** A 10 fC kick (about 33 mV), inside the clamp's quiet range: r_eff 97.3, 115.0 and 80.9 kOhm,
4..5 % under R, the clamp's small-signal share (model bench, `signoff sim ... model --corner tt,ss,ff`
on commit 8890300, schematic).
