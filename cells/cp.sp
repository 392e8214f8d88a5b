* cp: 6-bit binary-weighted charge pump with R to a replica buffer, ripple C and vp clamp (ridpll)
*
* ports: vdd vss up dn en trim0 trim1 trim2 trim3 trim4 trim5 nbias pbias vp vrep ntail
*
* Icp = code x I_unit, code = trim5..trim0 (8..63 in use), I_unit = one nbias finger (nfet
* W=2 L=2): 2.6 uA at tt, 2.1 at ss, 3.3 at ff, so 17..210 uA over the codes, steps <= 1/8 = 12.5%.
* up = 1 sources Icp into vp (vp rises), dn = 1 sinks Icp from vp. en = 0: pump off, vp = vrep.
* en steers, it does not switch the sources: with en = 0 both currents run in their dummy paths to
* vrep, where they cancel, so turning the pump on moves no current in vrep's buffer. (Switching the
* DAC with en kicked vrep from 0.90 to 1.42 and 0.54 V for about 80 ns at tt: doc/failures/pump_enable_kick.md.)
*
*  trim DAC     63 unit nfets (binary groups) mirror nbias; their sum flows in the pfet diode MPD
*  up source    MPU = copy of MPD; steered by MUP (to vp) / MUD (to vrep, the dummy path)
*  dn source    MPM copies MPD into the nfet diode MND; MNDN = copy of MND; steered by MDN / MDD
*  The sources never switch off: their drains stay near vrep, so little charge is shared at an edge.
*  The dummy paths end on vrep, where the up and dn dummy currents cancel.
*  R            res_high_po, 9 x (w=1 l=33.4) ~ 100 kOhm (tt) from vp to vrep: the MOS-capacitor
*               load's K_vp at ff, N = 16 needs 2x the Icp*R that 45 kOhm gave at code 63
*  Cr           MIM 12 x 12 um ~ 0.30 pF (tt) from vp to vss: R*Cr pole ~ 5.3 MHz (tt), 4x f_c
*  vrep         two-stage Miller OTA in unity gain on 7/18 of vdd from a res_high_po divider, its tail
*               and standing sink from ntail (the bias block's amplifier current); a second class-A
*               sink follows Icp (copy of MND) so it can absorb a whole dummy current
*  clamp        pfet / nfet followers on vp whose gates sit one VGS (replicas 4x, biased well below
*               1 uA) beyond the divider's taps vrep+100 mV / vrep-100 mV; they barely load R near
*               vrep, and therefore stop vp only 0.3..0.63 V from vrep at full current (a clamp
*               without gain cannot do better without loading R; see the pump datasheet)
*
* Multi-finger devices carry mult=m as well as m: the kit's mismatch term scales as 1/sqrt(mult).
.subckt cp vdd vss up dn en trim0 trim1 trim2 trim3 trim4 trim5 nbias pbias vp vrep ntail

* ---------------------------------------------------------------- enable
XIE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIE2 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- switch drivers
* each of up and dn: a NAND with en (complement) and a transmission gate opened by en (true), both
* one stage. The switch pairs sit near mid-rail, so with full-swing gates both switches of a pair are
* off around the crossing and the source node floats; the complements are skewed (up: strong pull-up,
* dn: strong pull-down) so that a reset pulse (up and dn together) nets <= 2 fC a cycle at tt/ss/ff
* (PFD bench in lock, code 40) instead of ~4 fC at tt with balanced inverters. The NANDs' series
* nfets are twice the inverters' width, so with en = 1 each edge is as strong as before; the en pfet
* and the true side's pull-down only hold the pump in its dummy paths while en = 0 (static, minimum).
XIU1 upb up vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIU3 upb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIU2 upb up nu vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIU4 nu en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTU1 upt en up vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XTU2 upt enb up vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.35 as=0.35 pd=2.78 ps=2.78
XTU3 upt enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XID1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XID3 dnb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XID2 dnb dn nd vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XID4 nd en vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTD1 dnt en dn vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XTD2 dnt enb dn vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.35 as=0.35 pd=2.78 ps=2.78
XTD3 dnt enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- trim DAC (units mirror nbias)
* unit W=L=2 (not 1/1): a fixed-seed mismatch run at tt gave an 8.1% step with 1/1 units
XD0 d0 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 d2 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3 d3 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4 d4 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5 d5 nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit switches, width ~ current (drop < 20 mV)
XS0 ien trim0 d0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 ien trim1 d1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 ien trim2 d2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3 ien trim3 d3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4 ien trim4 d4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5 ien trim5 d5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* series switch of the whole DAC, always on (its drop is part of the DAC's sizing; en steers, above)
XSE pg vdd ien vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- current sources
* pfets W/L = 96 (L=1 for output resistance): VSG ~ 1.2 V at 190 uA, Vov ~ 0.25 V
XMPD pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPU su pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPM ng pg vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 m=12 mult=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
* nfets W/L = 24, L=2 (area for matching of the dn mirror): VGS ~ 0.8 V at 190 uA
XMND ng ng vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNDN sd ng vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* the sources run whenever the bias runs (bias en = 0 takes nbias to vss and turns them off)

* ---------------------------------------------------------------- steering switches
* up pair: pfets with their well tied to su (no body effect: su sits only ~1 V above vss, and the
* kit's pfet |Vth| with the well at vdd would need su > 1.2 V); W=12: su - vp is 0.21..0.50 V at
* code 63 with vp at vrep over the corners and crossings, the most at ss and -40 C
XMUP vp upb su su sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMUD vrep upt su su sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* dn pair: LVT nfets (source near 0.8 V), W=8 for < 0.1 V drop at 190 uA at ss
XMDN vp dnt sd vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDD vrep dnb sd vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- vp held at vrep while off
* en = 0: a transmission gate ties vp to vrep (about 10 kOhm, so vp follows vrep within a few ns
* instead of R*Cr's 30..60 ns): the band search and the count measure the ring at vp = vrep, and the
* pump starts from there. Minimum devices: their channel charge (~0.3 fC) moves vp well under 1 mV
* when en rises, and their junctions add a few fF to Cr's 300.
XHN vp enb vrep vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHP vp en vrep vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------- R and Cr
XR1 vp r1 vss sky130_fd_pr__res_high_po w=1 l=33.4
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=33.4
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=33.4
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=33.4
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=33.4
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=33.4
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=33.4
XR8 r7 r8 vss sky130_fd_pr__res_high_po w=1 l=33.4
XR9 r8 vrep vss sky130_fd_pr__res_high_po w=1 l=33.4
XCR vp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---------------------------------------------------------------- reference divider (~40 uA)
* 18 equal res_high_po units (w=1 l=6.5, ~2.5 kOhm): 10 | 1 | 1 | 6, taps vh, vm = 7/18 of vdd, vl.
* vm sits below vdd/2 so that vp stays where the proportional load's LVT channel has formed at
* every corner and crossing (cells/dco_fine.sp); the clamp taps stay one unit (100 mV) either side.
XV1 vdd v1 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV2 v1 v2 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV3 v2 v3 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV4 v3 v4 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV5 v4 v5 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV6 v5 v6 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV7 v6 v7 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV8 v7 v8 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV9 v8 v9 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV10 v9 vh vss sky130_fd_pr__res_high_po w=1 l=6.5
XV11 vh vm vss sky130_fd_pr__res_high_po w=1 l=6.5
XV12 vm vl vss sky130_fd_pr__res_high_po w=1 l=6.5
XV13 vl w5 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV14 w5 w4 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV15 w4 w3 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV16 w3 w2 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV17 w2 w1 vss sky130_fd_pr__res_high_po w=1 l=6.5
XV18 w1 vss vss sky130_fd_pr__res_high_po w=1 l=6.5
* filter on the reference tap (supply noise into vrep): ~8 kOhm x 1 pF
XCVM vm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------- vrep buffer
* stage 1: LVT nfet pair, pfet mirror; tail 4 units of ntail
* diode side gate = vrep, output side gate = vm: with the inverting stage 2 the loop is negative
XBT bt ntail vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBI1 bd vrep bt vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBI2 bo vm bt vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBL1 bd bd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBL2 bo bd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stage 2: pfet common source; class-A sink = 7 units of ntail + a copy of Icp, so the buffer can
* take a whole dummy current (continuous dn) while vrep stays put
XBO vrep bo vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBS1 vrep ntail vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBS2 vrep ng vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 m=4 mult=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Miller compensation with a nulling resistor (~2.5 kOhm)
XBRZ bo bz vss sky130_fd_pr__res_high_po w=1 l=6.5
XBCC bz vrep sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* vrep decoupling, ~1 pF
XBCD vrep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------- vp clamp
* high: MCH (pfet follower, vp -> vss) conducts once vp passes vh; its gate gh = vh - VSG(MRH at Ib)
XMRH gh gh vh vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XIBH gh nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCH vss gh vp vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* low: MCL (nfet follower, vdd -> vp) conducts once vp falls below vl; gl = vl + VGS(MRL at Ib)
XMRL gl gl vl vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XIBL gl pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCL vdd gl vp vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate decoupling: hold gh/gl against vp's ripple through the clamps' Cgs
XCGH gh vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCGL gl vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ---------------------------------------------------------------- wire load estimates
CW1 enb vss 2f
CW2 upb vss 1f
CW3 upt vss 1f
CW4 dnb vss 1f
CW5 dnt vss 1f
CW6 ien vss 2f
CW7 pg vss 2f
CW8 ng vss 2f
CW9 su vss 1f
CW10 sd vss 1f
CW11 vp vss 2f
CW12 vrep vss 2f
CW13 bt vss 0.5f
CW14 bd vss 0.5f
CW15 bo vss 1f
CW16 gh vss 0.5f
CW17 gl vss 0.5f
CW18 vh vss 0.5f
CW19 vl vss 0.5f
CW20 vm vss 0.5f
CW21 d0 vss 0.5f
CW22 d1 vss 0.5f
CW23 d2 vss 0.5f
CW24 d3 vss 0.5f
CW25 d4 vss 0.5f
CW26 d5 vss 0.5f
CW27 nu vss 0.5f
CW28 nd vss 0.5f
.ends cp
