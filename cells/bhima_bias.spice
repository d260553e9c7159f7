.subckt bhima_bias vdd vss fm fm_b pbias

* A constant-gm beta multiplier: the diode MN1 and the K = 4 device MN2 are both nfet_01v8, so
* I0 R = n Vt ln K (about 50 mV) and gm of MN1 follows 1/R. The bias holds gm constant, not the
* current: I0 moves with Vt and R (-23% at ss_cold, +34% at ff_hot), so that the pair, near weak
* inversion, keeps gm1 = Ipair/(n Vt) over temperature and process.
* The core runs at a fixed 0.36 uA (tt) in both modes; the mode switches the mirror that feeds the
* pbias diode. With fm and fm_b both low (break-before-make) the pfet half of the mirror's gate
* stays on, so no node floats. Diffusion areas: single finger, ad = as = 0.29 W, pd = ps = 2 (W + 0.29).

* CORE PMOS MIRROR
XMP1a pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1:1, 2 units a side; lvt keeps Vsg + Vgs,MN1 under 1.7 V at ss_cold; l=4 for output resistance
XMP1b pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2a ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2b ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CORE DIODE MN1
XMN1a ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.09 uA a unit, weak inversion; l=4 for low DIBL against the mirror units at 1.2 V; 3.4 mV um on 16 um2 gives 0.85 mV
XMN1b ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1c ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1d ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CORE K DEVICE MN2
XMN2a pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ K = 4: 16 units equal to MN1's, for one matched array with MN1 and the mirror
XMN2b pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2c pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2d pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2e pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2f pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2g pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2h pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2i pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2j pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2k pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2l pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2m pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2n pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2o pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2p pg ng nr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CORE RESISTOR
* 8 equal segments of the kit's 0.69 um width (526 ohm + 471 ohm/um each), to fold side by side.
XR1 nr  r1  vss sky130_fd_pr__res_high_po_0p69 l=36   $ 140 kOhm in all: I0 0.36 uA, Iu 2.0 / 0.30 uA at tt
XR2 r1  r2  vss sky130_fd_pr__res_high_po_0p69 l=36
XR3 r2  r3  vss sky130_fd_pr__res_high_po_0p69 l=36
XR4 r3  r4  vss sky130_fd_pr__res_high_po_0p69 l=36
XR5 r4  r5  vss sky130_fd_pr__res_high_po_0p69 l=36
XR6 r5  r6  vss sky130_fd_pr__res_high_po_0p69 l=36
XR7 r6  r7  vss sky130_fd_pr__res_high_po_0p69 l=36
XR8 r7  vss vss sky130_fd_pr__res_high_po_0p69 l=36

* MODE-SWITCHED MIRROR
XMOL1 pdio ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ units equal to MN1's: 3 always on, 0.30 uA in low power
XMOL2 pdio ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOL3 pdio ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The fast-mode units are switched at the drain, so the switch's drop stays out of their Vgs. Off,
* nsw sits at vss through the units.
XMOF1  nsw ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 17 more in fast mode: 20 units, 2.0 uA, ratio 6.67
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
* The pfet of the transmission gate conducts at pbias 1.0-1.5 V, where the nfet (body-effect Vth
* 0.7 V) is weak.
XMSWN pdio fm   nsw vss sky130_fd_pr__nfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ l=0.5: under 10 mV of drop at 1.7 uA
XMSWP nsw   fm_b pdio vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PBIAS DIODE
XMPD1 pdio pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ exactly 2 of the core's units (w=4 l=2), Iu/2 each
XMPD2 pdio pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PBIAS FILTER
* The filter makes a mode change move the core's currents slower than the loop can follow. With the
* gates on the diode the change to fast kicked vout by 106 mV at tt, with the filter 27-34 mV. It has
* no bypass, so an output step kicks pbias by 3.5-3.9 mV, which relaxes in about 0.4 us (fast mode).
XRF pdio pbias vss sky130_fd_pr__res_high_po_0p69 l=177   $ 83 kOhm into the 3.6 pF of PMOS gates that pbias drives

* START-UP DETECTOR
* While ng is low the detector holds su high and XMSU injects from pg into ng. Once ng is up, XMSD
* pulls sd and su low and XMSU turns off (Vgs = su - ng < 0).
XMPU1 sd1 ng vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 4 x l=16 in series (l=20 has no valid ss model): 30 nA idle once ng is 0.5 V
XMPU2 sd2 ng sd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU3 sd3 ng sd2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPU4 sd  ng sd3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD sd ng vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ 8 units' width at l=4: sd falls once MN1 carries 3-6% of I0 (ss_cold to ff_hot)
* An analog su left XMSU half on, so two inverters make it a logic level.
XMIP1 sdb sd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ l=1 keeps the crossing current short-lived and small
XMIN1 sdb sd  vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 su  sdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN2 su  sdb vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP INJECTOR
XMSU pg su ng vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ pulls pg down and feeds ng; off at Vgs -0.5 V once running

.ends bhima_bias
