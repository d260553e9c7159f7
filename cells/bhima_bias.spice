* bhima_bias: self-biased bias for bhima-buffer (SKY130, 1.8 V), hand-written.
*
* Core: beta multiplier with a res_high_po resistor. MN1 (nfet_01v8, 4 units) is the diode,
* MN2 (nfet_01v8_lvt, K = 4 units of width) carries the resistor in its source, MP1/MP2 force
* equal branch currents I0 ~0.37 uA (tt). I0 = (Vth,01v8 - Vth,lvt + n Vt ln K) / R: the ~0.1 V
* threshold step (about constant in temperature) dilutes the PTAT n Vt ln K (~50 mV), so I0
* stays near flat over -20..85 C; a plain constant-gm core (MN2 nfet_01v8) ran at +33% at ff_hot.
* The core runs at a fixed current in both modes.
* Mirror: NMOS units equal to MN1's unit (0.1 uA each) sink the pbias diode current Iu:
* 3 units always (0.30 uA, low power) + 17 units through a transmission gate (fast: 2.0 uA).
* pbias: the gate of a PMOS diode (pdio) of 2 units pfet_01v8_lvt w=4 l=2 (Iu/2 each), the core's unit,
* through an RC filter.
* Start-up: while ng is low the detector (XMPU* up, XMSD down) holds su high and XMSU
* injects from pg into ng. Two inverters make su a logic level. Once ng is up, XMSD pulls sd
* and su to vss and XMSU turns off (Vgs = su - ng < 0). Detector idle current ~30 nA.
* Mode: fm = vdd / fm_b = 0 fast; fm = 0 / fm_b = vdd low power; both low (break-before-make):
* the pfet half of the gate stays on, no node floats. fm and fm_b drive gates only.
* Junction areas: single finger, ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

.subckt bhima_bias vdd vss fm fm_b pbias

* ---- core PMOS mirror, 1:1 (2 units each side; lvt keeps Vsg + Vgs,MN1 < 1.7 V at ss_cold;
*      l=4 for output resistance, 32 um2 per side for matching)
XMP1a pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1b pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2a ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2b ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- MN1: diode, 4 NMOS units w=4 l=4 (0.1 uA each, moderate/weak inversion; l=4 for low
*      DIBL against the mirror units at Vds ~1.2 V; 16 um2 each, 3.4 mV um -> 0.85 mV)
XMN1a ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1b ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1c ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1d ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- MN2: K = 4 (64 um of width against MN1's 16), lvt for the ~0.1 V threshold step
XMN2a pg ng nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2b pg ng nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2c pg ng nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN2d pg ng nr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- R: res_high_po at the kit's 0.69 um width, 16 x l=53.5 in series (526 ohm + 471 ohm/um
*      each), ~410 kOhm: sets I0 = 0.4 uA (Iu = 2.0 / 0.30 uA at tt); segments for a folded layout
XR1  nr  r1  vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR2  r1  r2  vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR3  r2  r3  vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR4  r3  r4  vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR5  r4  r5  vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR6  r5  r6  vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR7  r6  r7  vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR8  r7  r8  vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR9  r8  r9  vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR10 r9  r10 vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR11 r10 r11 vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR12 r11 r12 vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR13 r12 r13 vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR14 r13 r14 vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR15 r14 r15 vss sky130_fd_pr__res_high_po_0p69 l=53.5
XR16 r15 vss vss sky130_fd_pr__res_high_po_0p69 l=53.5

* ---- mode-switched mirror: units identical to MN1's (gate ng), 3 always on = 0.30 uA
XMOL1 pdio ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOL2 pdio ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOL3 pdio ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 17 more units in fast mode (3 + 17 = 20 -> 2.0 uA, ratio 6.67); switched at the drain so
* the switch's drop does not enter the mirror's Vgs; off: nsw sits at vss through the units
XMOF1  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF2  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF3  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF4  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF5  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF6  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF7  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF8  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF9  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF10 nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF11 nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF12 nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF13 nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF14 nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF15 nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF16 nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOF17 nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* transmission gate pbias-nsw: the pfet (fm_b) conducts at pbias ~1.0-1.5 V where the nfet
* (fm, body-effect Vth ~0.7 V) is weak; short l=0.5, drop < 10 mV at 1.7 uA
XMSWN pdio fm   nsw vss sky130_fd_pr__nfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSWP nsw   fm_b pdio vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- pbias diode: exactly 2 units of the core's unit (pfet_01v8_lvt w=4 l=2), Iu/2 each
XMPD1 pdio pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 pdio pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pbias filter: 83 kOhm (res_high_po 0.69 um, l=177) into the core's ~3.6 pF of mirror gates, tau
* ~0.3 us. A mode change then moves the core's currents slower than the loop can follow: the change
* to fast kicked vout by 106 mV with the gates on the diode, 35 mV with the filter (acquire, tt).
XRF pdio pbias vss sky130_fd_pr__res_high_po_0p69 l=177

* ---- start-up
* detector pull-up: 4 x pfet_01v8 w=0.42 l=16 in series (l=20 has no valid ss model), gate at
* ng: fully on while ng = 0, ~30 nA once ng ~0.5 V (its current is the detector's idle cost)
XMPU1 sd1 ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU2 sd2 ng sd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 sd3 ng sd2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU4 sd  ng sd3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* detector pull-down: 8 units' width at the unit's l=4 (same threshold as MN1), so sd falls
* once the core carries ~6% of I0 (8 x 6 nA > pull-up), well before its operating point
XMSD sd ng vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* two inverters make su a clean logic level, so XMSU turns off cleanly (an analog su gave a
* stuck half-on state); l=1 keeps their crossing current short-lived and small
XMIP1 sdb sd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN1 sdb sd  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 su  sdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 su  sdb vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* injector: pulls pg down (turns MP1/MP2 on) and feeds ng; running, su = 0: Vgs ~ -0.5 V
XMSU pg su ng vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- estimated wire loads (schematic only; removed once the block is drawn)
C1 pbias vss 50f $ estimated wire load
C2 ng    vss 20f $ estimated wire load
C3 pg    vss 20f $ estimated wire load
C4 nr    vss 10f $ estimated wire load
C5 sd    vss 10f $ estimated wire load
C7 su    vss 10f $ estimated wire load
C6 nsw   vss 10f $ estimated wire load

.ends bhima_bias
