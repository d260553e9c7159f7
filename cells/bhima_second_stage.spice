.subckt bhima_second_stage vdd vss o1 vout pbias fm fm_b g4 g4_b

* The mode pin raises Cc 1.8x and Rz 3x while Iu moves 6.7x, so GBW (gm1/Cc) and slew rate
* (Itail/Cc) follow the current and Rz follows 1/gm2. At gain 4 the feedback factor halves, and
* CCC leaves the loop so that the crossover beta gm1/Cc holds in fast mode. Each switch follows
* one pin, so the four states need no logic.
*                      gain 2 (g4 low)                   gain 4 (g4 high)
*   fast (fm high)     CCA + CCC = 3.0 pF                CCA = 1.5 pF
*   low power          CCA + CCC + CCB = 5.5 pF          CCA + CCB = 4.0 pF
*   Rz                 RZA (2.3 kOhm) fast, RZA + RZB (7.2 kOhm) low power, at both gains
* MIM plates: capm (top) on the o1 side, met3 (bottom, the larger parasitic) on vout.

* COMMON-SOURCE STAGE
* The systematic-offset ratio (W/L)cs/(W/L)mirror = 2 (W/L)load/(W/L)tail asks for W/L 120, but at
* l=1 the lvt NMOS needs more Vgs than the mirror at its longer l: 6 instances left 1 mV of systematic
* offset, 10 leave -0.1 to -0.3 mV over the corners in both modes. The fingers were then tripled so
* that o1 sits as low as the mirror's gate line at its halved current density: at vin = 0.1 V the
* pair's o1 side leaves saturation first.
XMCS1 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32   $ 10 x W/L 60: 60 uA fast, o1 about 50 mV lower than at W/L 20
XMCS2 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32   $ loop gain at vin = 0.1 V, gain 4, fs_hot, 1.7 V: 47.9 dB fast (45.8 at W/L 40)
XMCS3 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XMCS4 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XMCS5 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XMCS6 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XMCS7 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XMCS8 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XMCS9 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32
XMCS10 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32

* CURRENT-SOURCE LOAD
XMP1 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48   $ 6 x 10 units = 30 Iu: 60 uA fast, 9 uA low power
XMP2 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48   $ sources the divider (3 uA at 1.2 V) and slews 2 pF at 4 V/us
XMP3 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48   $ 4 um fingers as in the bias diode
XMP4 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMP5 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMP6 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48

* NULLING RESISTOR
XRZA o1 n1 vss sky130_fd_pr__res_high_po_1p41 l=8.9   $ 278 ohm + 230 ohm/um: 2.3 kOhm, about 2/gm2 in fast mode
XRZB n1 z vss sky130_fd_pr__res_high_po_1p41 l=20.2   $ 4.9 kOhm more in low power, where gm2 is 5x lower
XSRZ n1 fm z vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58   $ shorts RZB in fast mode: 0.15 kOhm

* MILLER CAPACITORS
* cap_mim_m3_1 gives 2 fF/um2 on (w + 0.15)(l + 0.15).
XCCA z vout sky130_fd_pr__cap_mim_m3_1 w=21.28 l=34.85   $ 1.5 pF, with CCC 3.0 pF: 3.5 pF less the pair's lost gm, so GBW stays above 5 MHz
XCCC zc vout sky130_fd_pr__cap_mim_m3_1 w=21.28 l=34.85   $ 1.5 pF, out of the loop at gain 4
XSCA z g4_b zc vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58   $ as XSCC
XCCB zb vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35   $ 2.47 pF added in low power: crossover 0.2 MHz at ss
XSCC z fm_b zb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58   $ on the o1 side (0.5 V), so it has 1.2 V of drive

* IDLE PLATE PARKING
* An idle plate (CCB's in fast mode, CCC's at gain 4) is held at o1's quiescent voltage through a
* replica, so it never floats and is switched back in with no charge step. Each park path loads
* vout, through its capacitor, with no less than 0.2 MOhm. One nfet of l=16 or longer has no valid
* model at ss, so two l=8 are used.
XSPK1 zb fm zp vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPK2 zp fm vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPK3 zc g4 zq vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPK4 zq g4 vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REPLICA OF O1
* vrep is within 12 mV of o1 at tt, ss_cold and ff_hot in both modes (schematic, gain 2), so the
* charge step on CCB is under 30 fC.
XMRP vrep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1 unit: 1 uA fast
XMRN vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=2 ad=2.175 as=4.35 pd=0.58 ps=16.16   $ the CS stage's current density, with the narrow finger's threshold

.ends bhima_second_stage
