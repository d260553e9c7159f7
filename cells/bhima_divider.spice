* bhima_divider: feedback divider of bhima-buffer (hand-written), gain 1 + R1/R2 = 2.
* 8 equal res_high_po units at the kit's 1.41 um width (l=215.9: 278 ohm of heads + 230.3 ohm/um,
* 50.0 kOhm each at tt),
* 4 in series from vout to fb (R1 = 200 kOhm) and 4 from fb to vss (R2 = 200 kOhm): the ratio
* depends on matching alone (same width, length, temperature and corner). At 1.41 um, res_high_po
* mismatch 2.06 %um gives 0.12% a unit and ~0.04% on the gain. Drawn interdigitated with dummies.
* Cf (cap_mim_m3_1) across R1 cancels the pole of R1||R2 with fb's capacitance C_fb (the pair's
* gate and wiring): R1 Cf = R2 C_fb (DR-9).
.subckt bhima_divider vout fb vss
XR1 vout na vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR2 na nb vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR3 nb nc vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR4 nc fb vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR5 fb nd vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR6 nd ne vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR7 ne nf vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR8 nf vss vss sky130_fd_pr__res_high_po_1p41 l=215.9
* Cf = 0.59 pF (17.0 x 17.0 um), fitted on the extracted core and divider: C_fb/Cf is 1.07-1.31
* fast and 0.96-1.14 low power over the corners; 17.0 um gave the shortest worst-case fast settling.
XCF fb vout sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0
.ends bhima_divider
