.subckt bhima_divider vout fb vss

* The gain 1 + R1/R2 = 2 rests on matching alone: equal units at one width, length and
* orientation, interdigitated with dummies. At 1.41 um the kit's 2.06 %um gives 0.12% a unit
* and 0.04% on the gain.

* R1, VOUT TO FB
XR1 vout na vss sky130_fd_pr__res_high_po_1p41 l=215.9   $ 278 ohm + 230.3 ohm/um: 50.0 kOhm at tt
XR2 na nb vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR3 nb nc vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR4 nc fb vss sky130_fd_pr__res_high_po_1p41 l=215.9

* R2, FB TO VSS
XR5 fb nd vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR6 nd ne vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR7 ne nf vss sky130_fd_pr__res_high_po_1p41 l=215.9
XR8 nf vss vss sky130_fd_pr__res_high_po_1p41 l=215.9

* LEAD CAPACITOR
* Cf across R1 cancels the pole of R1||R2 with fb's capacitance C_fb (R1 Cf = R2 C_fb). C_fb is
* mostly the pair's gate capacitance, so it was fitted from the feedback factor of the extracted
* core and divider: C_fb/Cf is 1.07-1.31 fast and 0.96-1.14 low power over the corners.
XCF fb vout sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0   $ 0.59 pF: the shortest worst-case fast settling of the sizes tried
.ends bhima_divider
