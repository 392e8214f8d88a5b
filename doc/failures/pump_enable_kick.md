# Pump: turning it on kicked vrep by half a volt

**Seen.** The ten-cycle runs started 174 / 448 / 79 ps off at tt / ss / ff although fb's first edge
was placed within 14..58 ps of ref (review-L7, doc/failures/cycles_start_not_in_lock.md). A deck of the
bias and the pump alone (cells/bias.sp, cells/cp.sp of commit 1194365, code 40, up and dn low, en
rising at 300 ns, schematic, corner headers as signoff writes them) shows it without the loop:

| corner | vrep before | vrep max / min after en | vp max / min after en |
|---|---|---|---|
| tt | 0.902 V | 1.416 / 0.542 V | 0.987 / 0.859 V |
| ss | 0.858 V | 1.337 / 0.487 V | 0.918 / 0.814 V |
| ff | 0.947 V | 1.511 / 0.572 V | 1.058 / 0.903 V |

vrep settles back in about 80 ns (scratch deck of bias and pump, schematic); vp follows it through R and Cr, and the ring with it.

**Cause.** en switched the pump's sources: it opened the trim DAC's series switch and released pg
and ng from the rails. The pfet sources (up and its dummy into vrep) come on with pg, the nfet
sources (dn's dummy out of vrep, and the class-A copy that vrep's buffer sinks) only after pg has
charged ng through MPM and MND, so for tens of nanoseconds vrep's buffer received the whole up
current with nothing to cancel it, and its slow loop (12 uA tail, 1 pF) then overshot.

**Fix.** en now steers and no longer switches (cells/cp.sp): the sources run whenever the bias runs,
and with en = 0 both currents flow in their dummy paths to vrep, where they cancel as they do with up
and dn low in lock. The complements are NANDs of up and dn with en (series nfets twice the inverters'
width, so the edges with en = 1 are as strong as before), the true sides are transmission gates
opened by en with a minimum pull-down while en = 0. The same deck after the change:

| corner | vrep before | vrep max / min after en | vp max / min after en |
|---|---|---|---|
| tt | 0.8998 V | 0.8998 / 0.8997 V | 0.8998 / 0.8991 V |
| ss | 0.8549 V | 0.8549 / 0.8547 V | 0.8548 / 0.8501 V |
| ff | 0.9447 V | 0.9448 / 0.9447 V | 0.9448 / 0.9447 V |

bench/cp.sp now measures the same at code 63 (`signoff sim bench/crossings.toml cp --corner tt,ss,ff`,
schematic, with the hold gate below): vrep moves +0.12 / -0.07, +0.11 / -0.03 and +0.14 / -0.10 mV and vp
+0.23 / -1.13, +0.37 / -0.90 and +0.30 / -1.32 mV at tt / ss / ff when en rises.

The pump and PFD benches of bench/crossings.toml at tt (`signoff sim bench/crossings.toml cp pfd
--corner tt`, schematic) give the same R, vrep, clamp and up/dn currents to the last digit before and
after; the PFD's reset pulse is 338.7 against 337.9 ps, its ripple in lock +15.3 / -25.6 mV against
+12.6 / -40.6 mV. The cost: the pump draws its running current while the bias runs and en is low,
in BAND and early ACQUIRE: in the deck above, at code 40 and tt, bias and pump take 0.61 mA with en
low where they took 0.14 mA. With en high (in lock) they take 0.61 mA before and after.

**Then.** With the sources running and steered, the ten-cycle runs (`signoff sim signoff/ridpll.toml
cycles step --corner tt,ss,ff`, schematic, with the wider fine-2 loads then tried) still started 42
(tt) and 79 ps (ss) off: vp sat 10..13 mV below vrep when the pump came on. At the deck's start
the bias, vrep's buffer and the trim preset move vrep, and vp follows only through R and Cr (the
proportional load's channel adds to Cr): at ss vp - vrep was -22 mV 60 ns after the start and
-10 mV at 140 ns, when fb's first edge comes. The ring ran up to 1 MHz slow at ss when the pump
closed the loop, and the phase took the difference.

**Fix, second part.** With en = 0 a minimum transmission gate (about 10 kOhm) ties vp to vrep, so vp
follows vrep within a few nanoseconds in BAND and ACQUIRE's count, where the pump is off, and the pump
starts from vp = vrep. Its channel charge moves vp by 0.5 mV (tt), 0.65 mV (ss) and 0.5 mV (ff) when
en rises (the deck above), and its junctions add a few fF to Cr.

bench/cycles.py now enables the pump one reference edge before TRACK (PUMP_LEAD = 1, was 4), which
also takes 120 ns out of each ten-cycle run's main transient.
