.subckt bhima_divider vout inn vss g4 g4_b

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

* TAP SWITCHES
* The gate line inn (the pair's inverting gate) is joined to fb at gain 2 and to ne at gain 4. No DC
* current flows through the switches, so their resistance adds no gain error. Both taps sit at or
* below 0.6 V, so nfets with the full gate drive pass them, and g4/g4_b break before they make.
XSW2 inn g4_b fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1.1 kOhm at 1.7 V: a pole near 200 MHz with the gate line
XSW4 inn g4 ne vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEAD CAPACITORS
* At gain 2, CFA and CFB together are Cf across R1, which cancels the pole of R1||R2 with the gate
* line's capacitance C_fb (R1 Cf = R2 C_fb). C_fb is mostly the pair's gate capacitance, so Cf was
* fitted from the feedback factor of the extracted core and divider. At gain 4 the same Cf left on
* fb would make a pole-zero pair at 1.4 and 2.7 MHz that no lead at ne cancels, so CFA moves to ne,
* across the upper six units (300 kOhm CFA = 100 kOhm C_fb), and CFB's plate goes to vss, where it
* only loads vout.
XCFA fa vout sky130_fd_pr__cap_mim_m3_1 w=10.57 l=10.57   $ 0.23 pF, about C_fb/3
XCFB fbb vout sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2   $ 0.31 pF: with CFA 0.54 pF at gain 2, where the model and the transistors agree best
XSF2 fa g4_b fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF4 fa g4 ne vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB2 fbb g4_b fb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB4 fbb g4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bhima_divider
