.subckt bhima_divider vout fb vss

* The gain 1 + R1/R2 = 2 rests on matching alone: equal units at one width, length and
* orientation, interdigitated with dummies. At 1.41 um the kit's 2.06 %um gives 0.12% a unit
* and 0.04% on the gain.

* Each unit is two pieces in series, side by side in the drawing, so the divider is half as tall.
* The kit gives 254.8 ohm a piece and 230.05 ohm/um at tt: 2 x l=107.565 is 50.0 kOhm.

* R1, VOUT TO FB
XR1A vout mid1 vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR1B mid1 na vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR2A na mid2 vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR2B mid2 nb vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR3A nb mid3 vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR3B mid3 nc vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR4A nc mid4 vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR4B mid4 fb vss sky130_fd_pr__res_high_po_1p41 l=107.565

* R2, FB TO VSS
XR5A fb mid5 vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR5B mid5 nd vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR6A nd mid6 vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR6B mid6 ne vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR7A ne mid7 vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR7B mid7 nf vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR8A nf mid8 vss sky130_fd_pr__res_high_po_1p41 l=107.565
XR8B mid8 vss vss sky130_fd_pr__res_high_po_1p41 l=107.565

* LEAD CAPACITOR
* Cf across R1 cancels the pole of R1||R2 with fb's capacitance C_fb (R1 Cf = R2 C_fb). C_fb is
* mostly the pair's gate capacitance, so it was fitted from the feedback factor of the extracted
* core and divider: C_fb/Cf is 1.08-1.33 fast and 0.97-1.15 low power over the corners.
XCF fb vout sky130_fd_pr__cap_mim_m3_1 w=17.0 l=17.0   $ 0.59 pF: the shortest worst-case fast settling of the sizes tried
.ends bhima_divider
