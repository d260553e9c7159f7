* bhima_input_stage: first stage of the bhima-buffer op-amp (hand-written).
* PMOS-input differential pair (pfet_01v8_lvt, n-well at vdd) over an NMOS current mirror,
* PMOS tail mirrored from pbias. inp drives the output-side device, so o1 falls when inp rises
* and the inverting second stage makes vout rise (inp is the non-inverting input).
*
* Unit: the bias diode is 2 x pfet_01v8_lvt w=4 l=2 carrying Iu (2.0 uA fast, 0.30 uA low power),
* so a device of W = 4k um at l=2 carries k*Iu/2.
* Diffusion: ad/as/pd/ps per instance follow a finger layout (0.29 um strips, gate edges excluded).
.subckt bhima_input_stage vdd vss inp inn pbias o1
* --- tail: 20 units = 10 Iu (20 uA fast, 3 uA low power); slew rate = Itail/Cc in both modes.
* Four instances of 5 units each: w=20 as 5 fingers of 4 um, l=2, the bias diode's own finger, so
* that narrow-width effects match (10 um fingers carried ~18% less than the nominal ratio).
XMT1 s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
XMT2 s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
XMT3 s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
XMT4 s pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=3.48 as=3.48 pd=5.74 ps=5.74
* --- input pair: 4 separate instances a side (common-centroid ABBA/BAAB, each draws its own
* mismatch), w=36 l=2 (6 fingers of 6 um): 288 um2 a side, Pelgrom 10.9 mV um ->
* sigma(pair) = sqrt(2)*10.9/sqrt(288) = 0.91 mV. l=1 gave too little output resistance
* (first-stage gain ~30). W/L = 72 a side: at W/L = 128 (l=1.5) the pair's headroom at vin = 0.2 V
* was 39 mV at fs, 85 C, 1.7 V; the extra Vsg of W/L = 72 brings it to ~70 mV. The pair stays in
* moderate/weak inversion
* (gm/Id ~18 fast, ~21 low power, read from the operating point at tt).
* n-well at vdd: the body effect lifts Vsg ~0.15-0.25 V at vin = 0.2 V, which keeps the pair in
* saturation above the mirror's Vgs at ff_hot (headroom, DR-1).
XMA1 d1 inn s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
XMA2 d1 inn s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
XMA3 d1 inn s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
XMA4 d1 inn s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
XMB1 o1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
XMB2 o1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
XMB3 o1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
XMB4 o1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=6 ad=5.22 as=6.96 pd=1.74 ps=14.32
* --- NMOS mirror load: nfet_01v8_lvt for a low Vgs (W/L = 20 a side: ~0.43 V at ff_hot, 10 uA),
* so the pair keeps >= 0.17 V of Vsd at vin = 0.2 V (DR-1). 3 separate instances a side, w=20 l=3
* (2 x 10 um): 180 um2 a side, 5.46 mV um -> sqrt(2)*5.46/sqrt(180) = 0.58 mV at the mirror,
* times gm_n/gm_p ~1.15-1.2 (the mirror is near weak inversion too, at its low Vgs) -> ~0.7 mV
* input-referred (DR-8); with the pair ~1.15 mV in all. L=3 also for output resistance.
XMN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMN2 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMN3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMN4 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMN5 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMN6 o1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=3 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
.ends bhima_input_stage
