* bias: the IP's current references, a beta multiplier for the amplifiers and a fraction of vdd over a
* resistor of the loop filter's type for the pump (ridpll)
*
* ports: vdd vss en nbias pbias ntail
*
* I_ref = (5/21 x vdd) / R_U. R_U is two units of the pump's R (res_high_po w=1 l=33.4), so the pump's
* Icp*R = code x I_unit x R holds over temperature and the res corner and moves only with vdd: the
* proportional gain then follows the ring's K_vp alone (doc/failures/crossing_loop_gain.md; a beta
* multiplier as the pump's reference gave a PTAT current, 0.65 of ss's Icp*R at ss and -40 C).
*
* Core: a two-stage OTA holds s (the low end of R_U, whose high end is vdd) at the divider's tap vt,
* 5/21 of vdd below vdd, by the gate of MPV; MPV's drain current, (vdd - vt)/R_U, is the reference and
* flows into the nfet diode MNO (nbias). MNB copies it into the pfet diode MP2 (pbias).
*   s ~ 1.30 V at 1.71 V: MPV keeps 0.5 V across it above nbias, and the OTA's LVT nfet pair a tail of
*   ~0.7 V; the load mirror and stage 2 are LVT pfets so the pair keeps its VDS at ss and -40 C.
*
* Amplifier bias: a beta multiplier (constant gm over a res_high_po) with a start-up branch sets
* I_tail into the nfet diode MNA (ntail). It feeds this OTA and, through ntail, the amplifiers of
* other blocks; the pump's current never comes from it.
*
* Reference devices (mirror these; same L, same finger width, ratio by finger count):
*   nbias = gate of MNO : sky130_fd_pr__nfet_01v8, 7 fingers of W=2 L=2, drain = gate,
*           source vss, carrying I_ref ~ 19 uA at tt, 15..24 uA over the corners (2.8 uA a finger)
*   pbias = gate of MP2 : sky130_fd_pr__pfet_01v8, 8 fingers of W=4 L=2, drain = gate,
*           source vdd, carrying I_ref (2.4 uA a finger)
*   ntail = gate of MNA : sky130_fd_pr__nfet_01v8, 7 fingers of W=2 L=2, drain = gate,
*           source vss, carrying I_tail
* en = 1: running. en = 0: every branch off (divider and beta multiplier included), nbias and ntail
* at vss, pbias at vdd.
*
* Multi-finger devices carry mult=m as well as m: the kit's mismatch term scales as 1/sqrt(mult).
.subckt bias vdd vss en nbias pbias ntail

* enable inverter (digital, minimum size)
XIE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIE2 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- divider: vt = vdd x 16/21
* 21 units of the pump's resistor (w=1 l=33.4, ~11 kOhm): 5 above vt, 16 below, ~8 uA at tt.
* 5/21 sets I_ref at 19 uA at tt, so that with R's corners it stays inside 20 uA +-25 %.
* Only the ratio counts, so the units match R_U's and each other's. The off switch XDS (W=4, ~0.2 kOhm
* against the lower 180 kOhm: 0.1 %) sits at the bottom, where its drop moves vt least.
XT1 vdd t1 vss sky130_fd_pr__res_high_po w=1 l=33.4
XT2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=33.4
XT3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=33.4
XT4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=33.4
XT5 t4 vt vss sky130_fd_pr__res_high_po w=1 l=33.4
XB1 vt b1 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB2 b1 b2 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB3 b2 b3 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB4 b3 b4 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB5 b4 b5 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB6 b5 b6 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB7 b6 b7 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB8 b7 b8 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB9 b8 b9 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB10 b9 b10 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB11 b10 b11 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB12 b11 b12 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB13 b12 b13 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB14 b13 b14 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB15 b14 b15 vss sky130_fd_pr__res_high_po w=1 l=33.4
XB16 b15 bs vss sky130_fd_pr__res_high_po w=1 l=33.4
XDS bs en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* filter on the tap (the divider's noise into Icp): ~43 kOhm x 0.8 pF, ~5 MHz. The capacitor returns to
* vdd so that vt follows a supply step at once and the step does not land across R_U.
XCT vt vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------- V/R: R_U and MPV
* R_U: two units of the pump's R in series, ~22 kOhm at tt
XRU1 vdd u1 vss sky130_fd_pr__res_high_po w=1 l=33.4
XRU2 u1 s vss sky130_fd_pr__res_high_po w=1 l=33.4
* MPV: LVT pfet, W/L = 64 so its overdrive stays ~0.12 V at 24 uA (ff) and its gate (~0.5 V at ss
* -40 C) stays inside stage 2's swing
XMPV nbias g2 s vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nbias: the reference diode (see above)
XMNO nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pbias: MNB copies MNO into the pfet diode MP2; L=2 as the pump's pfet mirrors of it
XMNB pbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- beta multiplier
* pfet mirror of the core, L=2 for supply rejection
XMP3 ncore pcore vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nfet pair near weak inversion, MN2 = 8 x MN1: I_tail ~ n Vt ln(8) / RS
XMN1 ncore ncore vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 pcore ncore rsource vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=32 mult=32 ad=1.45 as=1.45 pd=10.58 ps=10.58
* RS 4.1 kOhm at tt: I_tail ~ 20 uA at tt, 15..28 uA over the corners and crossings
XRS rsource vss vss sky130_fd_pr__res_high_po w=1 l=11.4
* output branch into the ntail diode
XMP5 ntail pcore vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNA ntail ntail vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- start-up
* MSP charges start while en = 1 and the core is off, so MSI draws current from pcore and the core
* starts. Once ntail is up MSN (two of MNA's seven units, 4..8 uA) holds start within 40 mV of vss
* against MSP's 1..2 uA, and MSI is off. MSK holds start low while en = 0.
XMSP start enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN start ntail vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSK start enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSI pcore start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- two-stage OTA
* stage 1: LVT nfet pair (tail ~0.75 V at s ~ 1.30 V), LVT pfet mirror load (its diode ~0.7 V below
* vdd, so the pair keeps ~0.25 V of VDS at ss -40 C). s on the diode side, vt on the output side: s
* high (too little current) raises o1, stage 2 then lowers g2 and MPV carries more.
XOT ot ntail vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOI1 od s ot vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOI2 o1 vt ot vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOL1 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOL2 o1 od vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 2: LVT pfet common source, two of the load's fingers for the sink's current (the tail's whole
* current, so each finger carries what a load device does and o1 sits at od when balanced); sink = tail
XO2 g2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOS g2 ntail vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller compensation with a nulling resistor (~11 kOhm, above 1/gm of stage 2 ~4 kOhm): 0.3 pF
* puts the unity-gain frequency near 15 MHz, well below g2's pole (MPV's gate, ~0.15 pF)
XORZ o1 oz vss sky130_fd_pr__res_high_po w=1 l=33.4
XOCC oz g2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---------------------------------------------------------------- enable pulls (en = 0)
* g2 and pcore to vdd (MPV and the core's pfets off), pbias to vdd, nbias, ncore and ntail to vss
XMEG g2 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEP pbias en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEC pcore en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEN nbias enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEK ncore enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMET ntail enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
CW1 enb vss 1f
CW2 vt vss 1f
CW3 s vss 1f
CW4 g2 vss 1f
CW5 o1 vss 0.5f
CW6 od vss 0.5f
CW7 ot vss 0.5f
CW8 ntail vss 2f
CW9 pbias vss 2f
CW10 nbias vss 2f
CW11 ncore vss 2f
CW12 pcore vss 2f
CW13 rsource vss 1f
CW14 start vss 0.5f
.ends bias
