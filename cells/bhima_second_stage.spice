* bhima_second_stage: second stage and mode-switched Miller compensation (hand-written).
* NMOS common-source stage with a PMOS current-source load from pbias; Miller capacitor Cc
* (cap_mim_m3_1) in series with a nulling resistor Rz (res_high_po) from o1 to vout.
* The mode pin scales Iu by ~6.7x; here it raises Cc 1.7x and Rz 3x so that GBW ~ gm1/Cc and
* slew rate Itail/Cc scale with the current and Rz follows 1/gm2:
*   fast (fm=1):      Cc = CCA = 3.5 pF,        Rz = RZA            (~2 kOhm)
*   low power (fm=0): Cc = CCA + CCB = 6.0 pF,  Rz = RZA + RZB      (~7 kOhm)
* The switch for CCB is on the o1 side (z, ~0.5 V: an nfet with ~1.2 V of drive). While fast mode
* leaves CCB out, its idle plate zb is parked through long-L nfets (~0.2 MOhm) on vrep, a replica of
* o1's quiescent voltage, so it never floats and is switched in with no charge step (DR-4).
* The park path loads vout at most with ~0.2 MOhm in series, far above the output's impedance.
* MIM plates: c0 (capm, top) on the o1 side, c1 (met3, bottom, the larger parasitic) on vout.
.subckt bhima_second_stage vdd vss o1 vout pbias fm fm_b
* --- common-source stage: nfet_01v8_lvt, same family as the mirror so o1 sits near the mirror's
* Vgs. The systematic-offset condition (W/L)cs/(W/L)mirror = 2 (W/L)load/(W/L)tail = 6 would give
* W/L = 120 for equal threshold, but at L=1 the lvt nfet needs more Vgs than the mirror at L=3:
* 6 instances left ~1 mV of systematic input offset (offset bench without mismatch, tt); 10 leave
* -0.1 .. -0.3 mV over tt, ss_cold and ff_hot in both modes. 10 instances w=20 l=1 (2 x 10 um):
* W/L = 200, 60 uA fast -> gm2 ~1 mS.
XMCS1 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMCS2 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMCS3 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMCS4 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMCS5 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMCS6 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMCS7 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMCS8 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMCS9 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
XMCS10 vout o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=0.58 ps=21.16
* --- PMOS load: 60 units = 30 Iu (60 uA fast, 9 uA low power): sources the divider (3 uA at
* 1.2 V) and slews 2 pF at >= 4 V/us (fast). Six instances of 10 units: w=40 as 10 fingers of
* 4 um (the bias diode's finger, for the ratio), l=2.
XMP1 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMP2 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMP3 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMP4 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMP5 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
XMP6 vout pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48
* --- nulling resistor, res_high_po at the kit's 1.41 um width (278 ohm + 230 ohm/um): RZA
* 2.3 kOhm ~ 2/gm2 (fast), RZB 4.9 kOhm added in low power, where gm2 is ~5x lower.
XRZA o1 n1 vss sky130_fd_pr__res_high_po_1p41 l=8.9
XRZB n1 z vss sky130_fd_pr__res_high_po_1p41 l=20.2
* fast mode shorts RZB: nfet w=8 l=0.15, ~0.15 kOhm at 1.2 V of drive, << RZA.
XSRZ n1 fm z vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58
* --- Miller capacitors, cap_mim_m3_1 (2 fF/um2 on (w + 0.15)(l + 0.15)):
* CCA 41.7 x 41.7 um = 3.50 pF: fast-mode crossover ~1.7 MHz at ss (0.1% settling < 1 us with
* the slew); CCB 35 x 35 um = 2.47 pF added in low power (6.0 pF: crossover ~0.2 MHz at ss).
XCCA z vout sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
XCCB zb vout sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* low power connects CCB: nfet w=8 l=0.15 (~0.15 kOhm, << RZA+RZB) on the o1 side.
XSCC z fm_b zb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=8.58
* fast mode parks zb on vrep: two nfets w=0.42 l=8 in series (~0.2 MOhm; one l=16 or longer
* has no valid model at ss): keeps CCB's plate at o1's DC level and loads vout, through CCB,
* with no less than ~0.2 MOhm.
XSPK1 zb fm zp vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSPK2 zp fm vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* --- replica of o1's quiescent voltage in fast mode: 1 unit (Iu/2: 1 uA fast) into an
* nfet_01v8_lvt diode near the CS stage's current density (W/L 200 at ~58 uA -> ~3.5 per uA; w=5
* for the narrow finger's higher threshold): vrep - o1 within +-10 mV at tt, ss_cold and ff_hot
* (offset bench operating point), so CCB is switched in with < 25 fC of charge step.
XMRP vrep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRN vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bhima_second_stage
