.subckt bhima_input_stage vdd vss inp inn pbias o1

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
* inp drives the output-side half, so o1 falls as inp rises and the inverting second stage makes
* inp the non-inverting input. Each side is 4 separate instances (ABBA/BAAB), so each draws its
* own mismatch. The n-well sits on vdd: the body effect adds 0.15-0.25 V of Vsg at the bottom of
* the range (vin = 0.1 V at gain 4), which keeps the pair saturated above the mirror's Vgs at the
* fast PMOS corners.
XMA1 d1 inn s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74   $ 288 um2 a side: 10.9 mV um gives 0.91 mV of pair offset
XMA2 d1 inn s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74   $ l=3, W/L 32 a side: the longer gate raises |Vt| more than Vdsat, so the pair stays saturated lower
XMA3 d1 inn s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74   $ 6 um fingers, an even count, so each instance ends on a shared source strip
XMA4 d1 inn s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74   $ gm1 about 20% below the l=2 pair's at the same gate area, so the same C_fb; Cc follows it
XMB1 o1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
XMB2 o1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
XMB3 o1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74
XMB4 o1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74

* MIRROR LOAD
* The lvt NMOS runs near weak inversion at its low Vgs, so gm_n/gm_p is 1.15-1.2 and its mismatch
* reaches the input almost whole: it is sized in area beyond the pair's share. At W/L 42 a side it
* runs at half the first cut's current density, 25 mV lower in Vgs, which the pair's d1 side needs
* at vin = 0.1 V.
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32   $ W/L 42 a side: Vgs 0.35 V at fs_hot in low power, 71 mV of headroom at vin = 0.1 V (46 at W/L 20)
XMN2 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32   $ 378 um2 a side: 5.46 mV um gives 0.40 mV, about 0.5 mV at the input
XMN3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32   $ 7 um fingers in three rows, the length of the earlier l=4.2 rows
XMN4 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32
XMN5 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32
XMN6 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=3 nf=6 ad=6.09 as=8.12 pd=1.74 ps=16.32

.ends bhima_input_stage
