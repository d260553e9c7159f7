.subckt bhima_input_stage vdd vss inp inn pbias o1 c c_b

* Device unit: the bias diode is 2 x pfet_01v8_lvt w=4 l=2 carrying Iu (2.0 uA fast, 0.30 uA low
* power), so a PMOS of W = 4k um at l=2 carries k Iu/2. Diffusion areas follow a finger layout
* (0.29 um strips, gate edges excluded).

* TAIL
* Fingers of 4 um as in the bias diode, because 10 um fingers carried 18% less than the ratio.
XMT1 s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74   $ 4 x 5 units = 10 Iu: 20 uA fast, 3 uA low power
XMT2 s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
XMT3 s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
XMT4 s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74

* INPUT PAIR
* Side A (gates ga, drains da) and side B (gates gb, drains db). The chopper joins inp to the side
* whose branch feeds o1, so o1 falls as inp rises in both states and the inverting second stage
* makes inp the non-inverting input. Each side is 4 separate instances (ABBA/BAAB), so each draws its
* own mismatch. The n-well sits on vdd: the body effect adds 0.15-0.25 V of Vsg at the bottom of
* the range (vin = 0.1 V at gain 4), which keeps the pair saturated above the mirror's Vgs at the
* fast PMOS corners.
XMA1 da ga s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74   $ 288 um2 a side: 10.9 mV um gives 0.91 mV of pair offset
XMA2 da ga s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74   $ l=3, W/L 32 a side: the longer gate raises |Vt| more than Vdsat, so the pair stays saturated lower
XMA3 da ga s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74   $ 6 um fingers, an even count, so each instance ends on a shared source strip
XMA4 da ga s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74   $ gm1 about 20% below the l=2 pair's at the same gate area, so the same C_fb; Cc follows it
XMB1 db gb s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
XMB2 db gb s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
XMB3 db gb s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
XMB4 db gb s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74

* MIRROR LOAD
* The lvt NMOS runs near weak inversion at its low Vgs, so gm_n/gm_p is 1.15-1.2 and its mismatch
* reaches the input almost whole: it is sized in area beyond the pair's share. At W/L 42 a side it
* runs at half the first cut's current density, 25 mV lower in Vgs, which the diode side's pair half needs
* at vin = 0.1 V.
XMN1 da ng vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32   $ W/L 42 a side: Vgs 0.35 V at fs_hot in low power, 71 mV of headroom at vin = 0.1 V (46 at W/L 20)
XMN2 da ng vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32   $ 378 um2 a side: 5.46 mV um gives 0.40 mV, about 0.5 mV at the input
XMN3 da ng vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32   $ 7 um fingers in three rows, the length of the earlier l=4.2 rows
XMN4 db ng vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32
XMN5 db ng vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32
XMN6 db ng vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32

* CHOPPER
* State 0 (c low): ga on inn, gb on inp, side A's branch is the mirror's diode and side B's drives
* o1. State 1 swaps both ends, so the pair's and the mirror's offsets change sign at the output while
* the loop's sign stays. No switch carries DC current, so their resistance sets only poles: 0.9-1.7
* kOhm over the corners (1.1 kOhm at tt, at the schematic operating point in fast mode) against a
* pair side's 0.7-0.8 pF of gate (160-190 MHz) and against the branch node's ~0.12 pF (0.8-1.4
* GHz). c and c_b break before they make; in the gap of about 4 ns ng and o1 hold their charge on
* the mirror's gates and on Cc, and vout moves by under 2 mV at tt (chop_flip). Every switched node
* sits at 0.1-0.6 V, so nfets with the full gate drive pass them.
XCA0 ga c_b inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ inputs: as small as the tap switches, so a flip moves about 1 fC
XCA1 ga c inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ XCA0's state-1 partner, the same size so that both states load ga alike
XCB0 gb c_b inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ side B's pair of switches, the same as side A's
XCB1 gb c inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ XCB0's state-1 partner
XCN0 ng c_b da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ diode: Ron a quarter to a third of the mirror half's 1/gm (4.2-4.7 kOhm fast), so its pole stays with the branch node
XCN1 ng c db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ XCN0's state-1 partner
XCO0 o1 c_b db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ output: only gates and Cc on o1, so no DC drop
XCO1 o1 c da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ XCO0's state-1 partner

.ends bhima_input_stage
