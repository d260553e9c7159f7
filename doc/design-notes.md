# bhima-buffer: design notes

Each design failure met on the way, with its cause and fix. Figures are from the schematic at the
typical corner unless a corner is named; "run folder" figures come from plain ngspice decks used
while designing (not kept in the project), the others from `signoff sim` or `signoff run`.

## Op-amp core (bhima_input_stage, bhima_second_stage)

1. **Mirror offset larger than planned.** First cut: pair 288 um2 a side (w=72 l=1), mirror
   nfet_01v8_lvt 80 um2 a side (w=40 l=2). The operating point (run folder, ideal bias current) gave gm_n/gm_p = 1.13 in fast mode:
   the lvt mirror, kept at a low Vgs for headroom (DR-1), is in weak inversion like the pair, so
   its 0.86 mV of threshold mismatch reached the input almost whole (~0.97 mV; ~1.33 mV in all).
   Fix: mirror 3 + 3 instances w=20 l=3 (180 um2 a side, same W/L, so the same Vgs); pair
   w=48 l=1.5 (same area). Offset sigma 1.08 mV fast, 1.12 mV low power (30 samples; 1.07 and
   1.12 mV after item 15).
2. **Low first-stage gain.** With the pair at l=1 its gds dominated (run folder: first-stage gain ~30, loop
   gain 59 dB fast, 51 dB low power). Fix: pair l=1.5 and mirror l=3: 63 dB fast, 53.5 dB low
   power. The low-power second stage stays loaded by the 400 kOhm divider (2.5 uS against its
   own 2.3 uS), which caps its gain near 24: low-power gain 1.9957 at tt, 1.9951 at ss_cold.
   With the currents put right (item 15) the low-power loop gain is 56 dB and the gain 1.9966
   at worst (ff_hot).
3. **Low-power settling too close to its limit.** With Cc = 5 + 5 pF the low-power crossover was
   172 kHz, ~7.8 us to settle at tt by estimate (limit 8). Fix: low-power Cc 7.5 pF, then (item 5)
   6.0 pF: 3.8 us at tt, 5.5 us at ss_cold (2.7 us and 3.8 us at worst after item 15).
4. **No model at ss for the park switch.** An nfet_01v8 w=0.42 l=20 stops ngspice at ss
   ("Pclm = -0.0043 is not positive", a bin of the kit's model). Fix: two w=0.42 l=8 in series.
5. **Fast settling near 1 us at ss.** With Cc = 5 pF: 0.97-0.98 us at ss_cold and ss_hot. Cc
   3.5 pF raised the crossover 1.45x but only brought it to 0.84-0.87 us: the rest was a tail of
   ~120 ns after fb had settled, the doublet of Cf (MIM, +11.5% at cap-high corners) against C_fb
   (mostly gate capacitance, which does not follow the MIM) -- DR-9. Fix: Cf centred 8% below
   the tt value of C_fb (0.54 pF instead of 0.59 pF), so the cap-high corners are ~5% off
   instead of ~17%: 0.69 us at ss_cold, 0.72 us at ss_hot; ff_hot, where the MIM is low, 0.41 us
   (after item 15: 0.62, 0.69 and 0.39 us).

15. **Mirror ratios short of the design.** The tail and the second-stage load were drawn with
    10 um fingers against the bias diode's 4 um finger; the operating point showed the tail at
    16.3 uA instead of 20 uA (narrow-width effects of the lvt PMOS differ), so every current and
    the figures that follow from them were below the plan. Fix: the mirror devices use the
    diode's 4 um finger (nf = 5 and 10). Supply current 70.3 -> 86.1 uA fast, 9.9 -> 14.3 uA
    low power (tt): the low-power stretch of 15 uA is still met, with little to spare.

16. **Systematic offset.** The acquire bench's errors at tt were all of one sign, 0.7-1.8 mV: an
    input offset of about 1 mV with no mismatch (offset bench, no samples). The CS stage at the
    systematic-offset ratio (W/L = 120 at l=1) needs more Vgs than the l=3 mirror gives o1. Fix:
    10 CS instances (W/L = 200): v(vin) - v(fb) without mismatch -0.26 .. +0.08 mV over tt,
    ss_cold and ff_hot in both modes; acquire error 1.84 -> 0.73 mV at tt; the phase margin moved
    by less than 0.5 deg.

17. **Parking replica off o1.** The replica diode was sized for the first CS width: vrep sat
    50 mV above o1 in fast mode at tt, a 0.12 pC step into o1 when CCB is switched in. Fix: w=5
    (l=1): vrep - o1 within +-10 mV at tt, ss_cold and ff_hot in fast mode (offset bench
    operating point); in low power zb is on z and the replica does not matter.

20. **Pair out of saturation at the skewed corner.** The corner-closing run (`signoff sim` on the
    crossings configuration, gain bench) gave the pair 39 mV (fast) and 42 mV (low power) of
    headroom at vin = 0.2 V at fs, 85 C, 1.7 V, against the project's 50 mV row, with 0.63 mV of
    integral nonlinearity. In this kit fs moves the lvt PMOS threshold down by ~155 mV and the
    NMOS up by ~27 mV, so the pair's Vsg falls while the mirror's Vgs rises. Fix: the pair at
    w=36 l=2 (W/L = 72) instead of w=48 l=1.5 (W/L = 128), same area, so the same mismatch:
    the larger Vsg gives 72 mV fast and 69 mV low power there. fs_hot is kept as a fifth corner
    of the sign-off configuration. Settling at ss_hot improved slightly (0.65 us fast).

27. **Dummies extracted as diodes.** The first drawn pair and mirror rows left each end dummy's
    outer strip unconnected; the extraction read the floating diffusion as junctions of its own
    and LVS counted devices the schematic lacks. Fix: the outer strips on the source bus, with
    each dummy's gate tied to its outer strip, so every dummy is shorted on its rail.
28. **Tail dummy on the replica node.** The tail row's end dummy first shared its outer strip
    with the replica's drain (vrep), which put a device across the parking replica's diode. Fix:
    the replica sits on the dummy's vdd strip; the dummy's gate and both strips are on vdd.
29. **First DRC run of the core.** Both decks flagged rpm.2 (Rz implants too close), capm.2b and
    capm.11 (one continuous met3 plate under both compensation capacitors), LU.2 (the switch area
    too far from a substrate tap) and mcon.2. Fix: the Rz bodies spaced, each MIM on its own met3
    plate with a met3 bridge between them, ptap strips round the switch area, contact arrays at
    the rule's pitch. Both decks are clean (bhima_core analog configuration).
30. **Input capacitance moved by the drawing.** Extraction put 47 fF on inn against the 63 fF of
    wire load the schematic had assumed; with Cf left where the schematic had it, fast settling
    at ss_hot went from 0.585 us (schematic) to 0.703 us (extracted). Item 26 re-centres Cf.

44. **Offset sigma too close to its limit for a 30-sample row.** With the constant-gm bias
    (item 42) the offset rows read 1.60 mV (fast) and 1.66 mV (low power) at tt: the new bias's
    instance list moved the mismatch draws that the core's devices get, and the 30 samples held
    two draws of 4.3 and 3.0 sigma. Over 300 samples at tt (`signoff sim signoff/bhima.toml offset
    --samples 300`, extracted core) the sigma is 1.09 mV, so 30 samples can land over 1.5 mV. With
    the pair made 100 times larger in a scratch copy the sigma falls only to 0.73 mV: the mirror
    gives about as much as the pair (0.81 mV). Fix: the mirror doubled in area at the same W/L (each
    instance w=28 l=4.2 nf=4, from w=20 l=3 nf=2), drawn as three rows of ABBA finger pairs in the
    ring's old width, which raises the pair, tail and load rows by 14 um. Over 300 samples on the
    schematic core 0.962 mV (1.09 before); the 30-sample rows on the extracted core read
    0.866-0.898 mV at the four offset corners in both modes, so the 1.0 mV stretch is met too.
    Headroom at fs_hot stays 71.2 and 67.2 mV; phase margin at ff_hot falls by about 5 deg to
    74.7 deg (the mirror's doublet moves down with its gate capacitance); fast settling reads
    0.553 us at ss_hot. The core is now 129.1 x 98.3 um (12688 um2, from 10881).

## Divider (bhima_divider)

6. **Lead capacitor.** Without Cf the loop's phase margin was 54 deg (Cc 5 pF, tt): the pole of
   R1||R2 = 100 kOhm with C_fb ~0.57 pF sits at ~2.8 MHz, at the fast crossover. Cf across R1
   (R1 Cf = R2 C_fb) held the feedback factor within 1.2% of 0.5 up to 10 MHz: 88 deg (run folder,
   ideal bias current). See item 5
   for its final value.

21. **Resistor width off the kit's fitted set.** Every res_high_po was 1 um wide, a width the kit
    does not characterise. The divider units are now sky130_fd_pr__res_high_po_1p41 l=215.9
    (50.0 kOhm at tt), Rz 1.41 um wide too (l=8.9 and 20.2) and the bias resistor 0.69 um
    (16 x l=53.5). The wider units also tighten the gain's mismatch: 3 sigma of 30 samples
    1.9962..2.0019 fast at tt, against 1.9948..2.0028 before.
22. **rpm too narrow on a 0.69 um unit.** The implant drawn as the poly plus 0.2 um broke rpm.1a
    (1.09 um against a 1.27 um minimum). Fix: rpm and psdm at least 1.27 um wide on narrow units.
23. **vout shorted to fb after compacting.** Closing the unit gap from 0.8 to 0.48 um moved R4's
    fb riser under Cf, where its via2 landed on the MIM's bottom plate (vout). LVS reported the
    short and both DRC decks flagged capm.8 and via3. Fix: the fb riser runs over the guard
    ring's right side, clear of Cf. The cell went from 6032 to 5177 um2.
24. **MIM over-counted by the extraction.** With met4 over a whole top plate, Magic counts met4 to
    met3 overlap capacitance (~84 aF/um2) that the top plate screens: 24 fF between fb and vout
    on Cf's 16.3 um plate, ~4% of Cf. Fix: met4 only as a 1.8 um strip across the plate
    (`signoff extract`: 5.3 fF).

26. **Cf re-centred on the extracted circuit.** C_fb is mostly the pair's gate capacitance, inside
    the transistor model, so it was fitted from the loop bench's AC run of v(fb)/v(vout) on the
    extracted core and divider (betafit: C_fb/Cf = 1/beta_hf - 1 between 1 and 20 MHz). With
    Cf 16.3 um (0.54 pF) the fit gave C_fb/Cf 1.17-1.43 fast and 1.07-1.24 low power over the five
    corners (C_fb ~0.58-0.77 pF; lower in low power, where the pair sits nearer weak inversion).
    Worst fast settling over the five corners (settle, `--at fast=1`) against Cf's side:
    16.3 um 0.679 us, 16.7 um 0.557 us, 17.0 um 0.531 us, 17.3 um 0.706 us, 17.75 um 0.85 us
    (ss_hot each time except at 17.75 um). Cf is 17.0 um (0.59 pF, +9%); C_fb/Cf is then
    1.07-1.31 fast and 0.96-1.14 low power. settle_fast at ss_hot 0.531 us; at the
    passives-against-transistors crossings 0.479 us (ss_hot_rclow) and 0.698 us (ff_hot_rchigh,
    0.74 us on the schematic before); settle_lp at most 3.87 us (ss_hot).

48. **Divider too tall for the macro.** Drawn as 8 straight units of l = 215.9, the divider was
    21 x 246 um, and that side alone kept the buffer's macro above its 25,000 um2. Fix: each unit
    is two sky130_fd_pr__res_high_po_1p41 pieces in series, side by side and joined at the
    bottom, so both ends of every unit are at the top and all the links run on four met2 rows
    there. The 16 pieces and the two end dummies are straight, parallel and equally long, and
    the units keep the order ABBAABBA, so R1 and R2 have their centroids at the middle of the
    array. The kit gives 254.8 ohm a piece and 230.05 ohm/um at tt (the l = 215.9 unit was
    49.92 kOhm), so a piece is l = 107.565 and a unit 50.00 kOhm. The cell is 36.2 x 137.1 um
    with Cf (4960 um2, from 5191 um2). Its guard ring's height is rounded up to 10 nm, because
    with the ring's centre off the 5 nm grid its contact arrays broke licon.2 and mcon.2.

    The fold changes C_fb a little. fb's extracted wiring went from 5.4 to 7.4 fF to vss and from
    5.6 to 5.0 fF to vout, and each resistor model now lumps half a piece, not half a unit, of
    its capacitance at fb. With Cf left at 17.0 um the loop bench's fit gave C_fb/Cf 1.08-1.33
    fast and 0.97-1.15 low power over the five corners (1.07-1.31 and 0.96-1.14 before), and the
    model bench's fit gave C_fb 0.565-0.642 pF fast (cfb_fast_pf, 0.597 pF at tt against 0.591 pF
    before). Cf was swept again on the extracted core and divider. The worst fast settling over
    the five corners (settle, `--at fast=1`) was 0.681 us at 16.4 um, 0.590 us at 16.7 um,
    0.554 us at 16.85 um, 0.534 us at 17.0 um, 0.574 us at 17.15 um, 0.666 us at 17.3 um and
    0.787 us at 17.6 um (fs_hot at 16.85 and 17.0 um, ss_hot at the others). Cf stays 17.0 um
    (0.59 pF):

    | Figure | tt | ss_cold | ss_hot | ff_hot | fs_hot |
    |---|---|---|---|---|---|
    | settle_fast, folded (us) | 0.501 | 0.412 | 0.475 | 0.458 | 0.534 |
    | settle_fast, before (us) | 0.476 | 0.470 | 0.531 | 0.451 | 0.513 |
    | cfb_fast_pf, folded | 0.597 | 0.565 | 0.642 | 0.608 | 0.637 |

    settle_lp is 3.87 us at ss_hot, the phase margin at ff_hot 79.1 deg fast and 83.2 deg low
    power, and the model bench's settle_err_pct 1.2% at tt and 10.9% at ss_cold (0.42% and
    14.3% before). At the passives-against-transistors crossings settle_fast is 0.483 us
    (ss_hot_rclow) and 0.665 us (ff_hot_rchigh), against 0.479 and 0.698 us before. The divider
    ratio over 30 samples is 0.49929..0.50060 at its four corners (0.49940..0.50075 before), and
    the gain over 30 samples at tt 1.9965..2.0017 fast and 1.9952..2.0003 low power.

51. **Divider drawn for the gain of 4.** The six tap switches share one diffusion above the
    ring's top side, which is their substrate tap, in the order vss, fbb, fb, fa, ne, inn, fb.
    CFB (13.27 um) and CFA (10.57 um) hang from the cell's top on one vout plate, with 5 um
    between them, so each can grow by 2 um. Their met4 strips sit 1.2 um above each capm's
    bottom edge, so fa leaves CFA below the top's vout finger. The box stays 36.2 x 137.1 um.
    Extracted, inn carries 1.1 fF of wiring (0.27 fF of it to vss) and fb 8.7 fF (3.6 fF to vss).
    The ratio over 30 samples is 0.49938..0.50061 at the gain-2 tap and 0.24937..0.25057 at the
    gain-4 tap, at each of the four corners. Three faults came up on the way:
    - The lone gate at each end of the row (XSB4 on g4, XSW2 on g4_b) was narrower than its
      bar's contact (li.1, licon.1). Fix: a 0.37 um pad on the bar, as in the mode receiver.
    - The met2 risers off the strips ended 0.055 um past their vias (m2.5). Fix: each runs
      0.16 um past its via.
    - With both capacitors at their largest sizes, 1 um apart, the kit's KLayout deck took them
      as two bottom plates closer than 1.2 um (capm.2b). Fix: met3 fills the whole gap down to the
      lower plate's edge. DRC and LVS pass at the four corners of +-2 um on each side.

    The ratio bench gave no figure for any tap more than 5% off its nominal, so a wrong tap read
    as a dead divider. It now gives up only when inn sits within 5% of either end.

## Bias (bhima_bias)

7. **Constant-gm current moved too much over corners.** A plain constant-gm core (both core
   NMOS nfet_01v8) ran -23% at ss_cold and +33% at ff_hot against tt (run folder): its current is
   PTAT over R, and the res corner moves with temperature there. Fix: the K = 4 device is an
   nfet_01v8_lvt, so I0 = (dVth + n Vt ln K)/R with dVth ~0.1 V: -17% .. +20% over the four
   corners. Cost: the pair's gm no longer tracks 1/R.
8. **Start-up by leakage.** Without its start-up device the core left the zero-current state by
   itself in ~140 us at tt (the subthreshold loop gain exceeds 1), and at ss_hot and ff_hot. A
   hold-off device that grounded the core node while the start-up signal was high made the zero
   state stable, but it fought the start-up and had no use but to make the planted fault
   catchable, so it was taken out. The fault (XMSU removed) is still caught: at ss_cold the bias
   stays dead and the start-up bench prints no value.
9. **A half-on start-up device.** With an analog start-up signal (and the hold-off of item 8, since
   removed) the injector stayed half on
   (0.2-1.8 uA) at tt and ss_cold. Fix: two inverters make the signal a logic level.

25. **Mode-change kick.** The change to fast kicked vout by 106 mV (acquire, tt): the mirror's
    extra units join the pbias diode at once, so the second stage's load steps up ~7x before
    the common-source device can follow. Fix: pbias reaches the core through 83 kOhm
    (res_high_po, 0.69 um) into the core's ~3.6 pF of mirror gates, a ~0.3 us time constant,
    so the currents move slower than the loop: 35 mV and 2.6 us of recovery at tt. 167 kOhm
    gave 32 mV but 3.5 us, so the smaller resistor stays. Start-up at ss_cold is unchanged
    (77-83 us).

42. **A threshold-step reference in place of a constant-gm bias.** Item 7's lvt K device held the
    current near flat, but the pair's gm then followed that current instead of 1/R. Fix: MN2 is
    16 nfet_01v8 units equal to MN1's (K = 4), so I0 R = n Vt ln K, about 50 mV where the lvt
    core had 150 mV. R is 8 equal segments of 36 um (140 kOhm, from 410 kOhm) for the same tt
    currents: I0 0.358 uA, supply 86.6 uA fast and 14.4 uA low power (86.0 and 14.3 before).
    - I0 now moves from -23% (ss_cold) to +34% (ff_hot), which the start-up bench's +-30% guard
      on the tt current would refuse. The bench judges the constant-gm law at the run's
      temperature instead: n = v(nr)/(Vt ln 4) must lie within 1 to 2, and reads 1.37-1.40 over
      the five corners. A dead core gives 0.
    - Start-up takes 81-86 us from the 100 us ramp, 1.9-4.3 us from a 1 us ramp and 846-895 us
      from a 1 ms ramp (new rows), both modes, five corners. XMSD trips at 3-6% of I0. Without
      XMSU the core stays dead at ss_cold and is still short of the law at tt when the run ends.
    - Settling, headroom and the loop moved little: 0.49-0.52 us and 3.37-4.15 us at ss_cold and
      ss_hot, headroom 71.2 and 67.1 mV at fs_hot, phase margin 79.4 deg or more and loop gain
      55.5 dB or more at ff_hot and ss_cold.
    - The offset rows at tt read 1.60 and 1.66 mV sigma. The bias adds no offset: with the core's
      mismatch draws held (the bias instanced after the core in a scratch copy) the old and new
      bias give the same 0.993 mV, and a 7% change of Iu moves the offset by 3 uV. The bias's new
      instance list (16 K units, 8 segments) shifts the draws that the core's devices get, and 100 samples give 1.21 mV (1.14 mV
      with the old bias), so the core's sigma is too close to 1.5 mV for a 30-sample row to hold
      under every draw. The cause is mended in the core's mirror (item 44).

47. **First DRC run of the bias.** Both decks flagged lvtn.2 and nsdm.1 between the start-up
    inverter columns and XMSD, whose implants came 0.14-0.36 um apart (0.38 um asked), and
    contact rules (licon.2, ct.1_b, mcon.2) along the n-well ring's right side. The vdd rail at
    39.695 um left that strip an odd number of 5 nm steps long, so its centred contact array
    snapped to 0.175 um cuts. Fix: one nsdm and one lvtn shape over the columns, and the rail on
    the 10 nm grid. Both decks are then clean and netgen matched the layout at once.

## Mode receiver (bhima_mode)

10. **Pull-down model bin.** nfet_01v8 w=0.42 l=20 stops ngspice at ss (as item 4). Fix: 20 x l=16.
11. **Schmitt falling threshold low.** First 0.57 V (hysteresis 450 mV) with a strong feedback
    PMOS; with P1/P2 widened and P3 at l=8: 0.73 V at tt, 0.62 V at ss_cold (rising 1.02-1.07 V).
43. **Implant and npc spacing in the first drawing.** The first bhima_mode layout failed DRC in
    three places. The long-L row's gate-bar npc sat 0.18 um from the pull-down stack's (npc.2 asks
    0.27 um), the Schmitt rows 0.6 um apart left 0.35 um between neighbouring rows' implants (nsdm.1 and
    psdm.1 ask 0.38 um),
    and the sense stages' P and N drain risers, 0.35 um apart, left 0.05 um met2 notches beside the
    piece that joined them. Fix: everything above the stack moved up 0.2 um, the Schmitt rows are
    0.7 um apart, and the joining piece now covers both risers' ends. DRC (Magic and KLayout) and
    LVS then passed.
50. **Redrawn at 34.4 x 17.9 um: implant and li1 spacing.** The first DRC run of the smaller
    drawing flagged nsdm.1 and psdm.1 between neighbouring columns and between the two long-L
    NMOS, whose diffusions 0.4 um apart left their implants 0.15 um apart, and li.3 between the
    track-0 gate pads and the strips of the w=1 NMOS (0.115 um). Fix: one nsdm or psdm shape over
    each band and over the long-L row, and the tracks moved up to 12.2 um at a 0.58 um pitch.
    DRC (Magic and KLayout) then passed, and LVS matched from the first run.

## Benches

12. **Start-up deck from 0 V.** The operating point at vdd = 0 failed (gmin and source stepping,
    then the transient operating point) at ss. Fix: the transient starts with uic from every node
    at 0 V, which is the power-up state.
13. **Start-up leg read by a device probe.** Reading XMSU's current by @m...[id] broke the bench
    when the planted fault removes XMSU (a crash is no catch). Fix: the bench reads the start-up
    signal su (the injector's gate); with su below 10% of vdd the injector's Vgs is below -0.3 V.
14. **A vector lost across analyses.** The loop deck's operating-point check, kept as a vector,
    was gone once the AC runs made new plots. Fix: it is a control variable (set okop).
18. **Start-up time set by integration ringing.** With the trapezoidal rule the metered bias
    current alternated +-7% from point to point while the supply ramped, a numerical artefact
    that alone kept it outside the +-5% band until the ramp ended (start_us = 100 us exactly in
    low power). Fix: gear integration in the start-up deck: 76-83 us over the corners, both
    modes; the planted fault is still caught at ss_cold.
19. **Debug runs outside signoff.** Plain ngspice without the start-up file that signoff writes
    (ngbehavior=hsa) gave other figures for the same deck (acquire at ss_hot: 0.96 mV and
    5.2 us against 0.70 mV and 4.4 us). Debug runs of a signoff deck now set SPICE_USERINIT_DIR
    to signoff's folder; the run-folder figures in items 1-2 and 6 came from plain runs and are
    design estimates only.

## Mode controller (bhima_ctrl)

31. **Requests withdrawn inside a wait were dropped.** The first RTL compared the synchronised
    request with `fast` only when a wait ended, so a request that came and went inside a wait was
    never applied, while the same pulse outside a wait was. ctrl_bench gave 20 failures on it: a
    10-clock request in the reset wait, one-clock pulses inside a mode-change wait, in the clock
    after `ready` fell and at the last clock of a wait. Fix: a pending flag is set at any clock of
    the wait, the clock of the change included, at which the request differs from `fast`; when the
    wait ends with the flag set, `fast` changes with its own wait, and the withdrawn request then
    brings it back with another.
32. **Wait counter sized by the reset wait alone.** The counter's width came from RESET_WAIT, so
    a mode-change wait longer than the reset wait was cut to that width (TO_LP_WAIT = 700 with
    RESET_WAIT = 300 raised `ready` 512 clocks early in ctrl_bench). The present values (2200,
    60 and 120 clocks) never reach it, but the mode-change waits are still to be set from the
    transistors. Fix: the counter is sized by the longest of the three waits.

## Model (bhima_model and the model bench)

33. **Feedback node fitted with all of C_fb to ground.** The first fit took R1, R2, Cf and C_fb
    from the loop run alone (input held): Cf came out 0.34-0.50 pF depending on the band (the
    drawn MIM is 0.59 pF), and the model's fast settling at tt was 0.468-0.566 us against the
    transistors' 0.476 us (up to 19% apart) as the band moved (run folder, Python copy of the
    model). In a step the input moves too, and the pair's tail node follows it, so part of the
    pair's gate capacitance couples fb to vin, which a run with the input held reads as a
    capacitance to ground. Fix: a third AC run drives the input with the loop closed, and the
    fit solves fb's current balance over both runs for Cf, C_fb and Cx (the share of C_fb that
    returns to vin): 0.42-0.48 us over the same bands, 0.478 us with the 0.3-10 MHz band that is
    kept (model bench, tt).
34. **Low-power feedback factor too flat to fit.** At ss_hot and ss_cold the three-term fit in
    low power gave negative capacitances (ss_hot: Cf -0.26 pF, C_fb -0.36 pF), because the
    low-power feedback factor stays within 1% of 0.5 up to 10 MHz and fixes C_fb/Cf alone. Fix:
    Cf, a MIM that does not change with the mode, is taken from the fast-mode fit, and the
    low-power fit finds C_fb and Cx (ss_hot: 0.47 and 0.046 pF).
35. **Model settles faster than the transistors at the slow corners.** settle_err_pct is 11.0%
    at ss_hot and 14.3% at ss_cold (the row allows 15%), against 0.4-2.7% at tt, ff_hot and
    fs_hot, and the model is the faster one. At ss_cold fb lags vout/2 with a time constant of
    about 0.3 us after the step (150 uV at 0.5 us after the input edge, 30 uV at 1 us), far slower
    than the lumped divider's (Cf + C_fb) R1 R2/(R1 + R2) of 0.12 us, and vout carries that tail
    (-0.31 mV at 0.5 us). The same time constant is seen on pbias, which the output step lifts by
    3.6 mV through the load's gate-drain capacitance and which recovers through its 83 kOhm
    filter (0.33 us). A fourth term in the fb fit, pbias's share of fb from the same AC runs,
    gave -0.5 to -1.5 pF depending on the band and 0.71-0.95 us of model settling, so it was
    not kept. Not mended: the margin at ss_cold is 0.7 points.

## Acquire bench under the controller

36. **A voided acquisition ran on into the wait.** The first SAR sequencer of the acquire bench
    let an acquisition that had lost `ready` run to its end. After an early change to fast inside
    an 8 us acquisition, its switch opened 1.4 us after `ready` had risen again (Icarus run of the
    sequencer alone), inside the window where vout's settled value is read, and the repeat started
    later than `ready` allowed. Fix: the SAR opens the sample switch on the first clock at which it
    sees `ready` low, and repeats the step.
37. **Measurement loop slower than the run.** With the controller in it, the acquire run has about
    2 x 10^5 points, because every edge of the 10 MHz clock cuts the time step. The last-exit
    search (lastexit.inc) walked them one by one in ngspice's control language, which took about
    2 of the 11.5 minutes at tt. Fix: vector operations with the same definition. Every
    measurement test gives its known answer, and the control block takes about a second.
38. **Time step set by the clock.** The transient took 527 s at tt with a 5 ns step limit, 409 s
    at 10 ns and 397 s at 20 ns, because the clock's edges, not the limit, set most steps. From 5
    to 10 ns err_mv moved by 0.02 mV (0.825 to 0.843 mV) and recovery by less than 0.01 us, so
    the deck uses 10 ns. reltol 1e-4 gave 0.837 mV and the same recoveries within 0.01 us at tt, at 1.4x
    the time, so the default stays. The 220 us reset wait is about half of the run.
39. **Sample read on the switch's edge.** The acquire bench first read each sample where phs
    crosses 90% of vdd on its fall. By then the gate has coupled up to 0.5 mV into the 2 pF, and
    ngspice interpolates it between uneven time points: the same sample (0.2 V channel, first
    after a change to fast, ff_hot) read -0.14 mV in one place of the run and -0.63 mV in two
    others, where 1 ns earlier all three read +0.415 mV. Fix: each sample is read 1 ns before that
    crossing, where csamp is flat (5 ns earlier gives the same values within 0.01 mV).

40. **Placeholder waits.** The mode-change waits stood at 60 clocks (to fast) and 120 clocks (to
    low power), set before any run. With those, the acquire bench (controller in d_cosim, extracted
    core and divider) gave a recovery to 0.4 mV of 0.92-1.18 us after a change to fast and
    2.60-3.61 us after a change to low power over the five corners, and 0.68-1.23 us and
    2.10-3.53 us at the seven crossings. In each direction the early, late and after-reset
    changes agree within 0.01 us. Fix: each wait is the longest recovery in its direction plus
    50%, in whole clocks: TO_FAST_WAIT = 19 (1.9 us, against 1.23 us at ff_hot_rchigh) and
    TO_LP_WAIT = 55 (5.5 us, against 3.61 us at ss_hot). With them the bench gives err_mv
    0.57-1.46 mV over the five corners (after item 39) and recoveries of at most 1.21 us and
    3.67 us, now read in the shorter windows that the waits leave.

49. **Waits short of their margin after the bias and the mirror changed.** With the constant-gm
    bias (item 42), whose current falls 23% at ss_cold, and the larger mirror (item 44), the
    acquire bench on all four extracted leaves gave a recovery to 0.4 mV of 4.55 us after a change
    to low power at ss_cold (3.67 us before), and 1.31 us after a change to fast at
    ff_hot_rchigh. Both still lay inside the 1.9 us and 5.5 us waits, but without the 50% margin
    that item 40 set. The recovery is read inside the window that the wait leaves, and the tail
    near the 0.4 mV band reached past it: with a 6.9 us wait the same bench read 4.93 us, with
    7.4 us 4.98 us at ss_cold (4.37 us at sf_cold, the longest crossing). Fix: the waits by the
    same rule on the figure that no longer moved with the window, TO_FAST_WAIT = 20 (2.0 us) and
    TO_LP_WAIT = 75 (7.5 us). The runs were `signoff sim` of the acquire bench at the five corners
    and at the seven crossings (signoff/crossings/bhima_crossings.toml). The to-fast figures of
    this item and of item 40 are read against vout's mean after `ready`, so they fall short of the
    recovery to its final value (notes "Mode controller (bhima_ctrl)").

## Benches added with the datasheet

41. **Figures from a dead circuit.** Read again before landing, three benches could print a number
    that no working circuit made. The model bench took A0, GBW and the divider fit from the loop
    runs without checking the operating point, and a slew rate from any output that moved at all.
    The PSRR deck printed its two gains through `meas` whatever the operating point, and the noise
    deck wrote the per-device totals that the shares script reads before its own check. Fix: the
    model bench stops unless vout is within 10 mV of 2 vin at each loop run and at the end of
    each hold of the slew run (a first check on the whole swing, 0.8 V +-2%, stopped ff_hot,
    whose 23 mV overshoot is no fault); the PSRR deck reads its points by index and prints only from a working
    circuit; the noise deck writes the totals only then. The figures at tt did not move.

## Model tail at the slow corners

45. **A pbias path in the model that did not hold at every corner.** The settle bench now prints
    pbias's kick and decay at every corner (3.82 mV and 0.39 us at ss_cold in fast mode, on the
    extracted core and divider). We gave the model a pbias state, p' = c vout' - p/tau, with c and
    tau fitted to v(pbias) of the same corner's settle run (c 0.0129-0.0144, tau 0.32-0.34 us in
    fast mode at tt and ss_cold), and a gain from pbias to vout read from an AC run with a source
    in series with the core's pbias, g = H (1 + T) at 1/(2 pi tau) (-0.24 at tt, -0.16 at
    ss_cold). Two placements were run with the model bench (`signoff sim signoff/bhima.toml model`):
    - g p added inside the loop, at the output stage: settle_err_pct 16.1% at ss_cold (14.3%
      without the path), because the model then settles faster still.
    - g p added after the loop: 0.11% at ss_cold but 16.7% at tt.
    The late tail of the transistors' step does not follow pbias alone. Its ratio to pbias's
    departure, taken where vout is within 0.5 mV of its end, is -0.16 at ss_cold but +0.11 at tt,
    and it moves with the window (+0.03 within 0.2 mV, -0.01 within 0.05 mV at tt). The model
    therefore keeps no pbias path, and the model_settle goal of 5% stays open in signoff/pending.
    The circuit's tail was not mended either: a bypass that holds pbias within 1 mV would stretch
    the change to low power past the controller's wait.
46. **pbias read twice, and a tail that is neither pbias nor the idle plate.** We cut each slow
    path in the settle deck by hand (extracted core and divider, fast mode, the deck's own
    settle_us) to see which one the model lacks:

    | Settle deck, fast mode | tt (us) | ss_cold (us) |
    |---|---|---|
    | as drawn | 0.476 | 0.470 |
    | CCB's vout plate on a copy of vout (zb's charge not drawn from vout) | 0.474 | 0.468 |
    | replica's gate on a frozen copy of pbias | 0.476 | 0.470 |
    | tail's gates on a frozen copy of pbias | 0.532 | 0.427 |
    | load's gates on a frozen copy of pbias | 0.357 | 0.584 |
    | every pbias gate frozen | 0.484 | 0.480 |
    | every pbias gate frozen, CCB's plate on the copy | 0.482 | 0.478 |
    | model (model bench, as it was) | 0.478 | 0.403 |

    pbias reaches vout by two paths of opposite sign, the tail (through the pair's source and
    gate capacitance into fb) and the load, which nearly cancel: together they move settling by
    0.01 us at both corners. The idle plate zb moves it by 0.002 us. With both cut the transistors
    still take 0.478 us at ss_cold, so the model's 0.403 us misses something else. A 10 mV input
    step with the same cuts leaves -0.128% of the step at 1.5 us against the model's -0.047%, so
    the difference is small-signal. The loop run's v(fb)/v(vout) rises from 0.500 at DC to 0.504
    at 200 kHz before the Cf doublet takes it to 0.484 at 3-5 MHz, while the divider alone is flat
    within 0.01% up to 1 MHz. Without the 2.3 fF of wiring between the pair's inn gate and o1 in
    the extracted core, the rise is 0.5007 at 100 kHz: o1 swings with the first stage's gain, so
    this coupling makes fb depend on the op-amp's inside, which the lumped divider cannot hold.

    Fix (partial): the loop runs of the model bench hold pbias in AC (1 F to vdd), because the
    loop gain and the feedback node otherwise carry pbias's path, which the step then follows
    differently. settle_err_pct moved from 14.26% to 10.43% at ss_cold and from 11.02% to 5.93%
    at ss_hot (doc/model.md has every corner). The rest is open. Removing the 2.3 fF in both the
    fit and the settle deck gave 0.455 us against 0.488 us at ss_cold (7%), so an o1 term in fb's
    balance, and o1 in the model, is the next step. It was not started.

## Gain of 4

52. **The bottom of the 0.1-0.3 V range: three attempts.** At vin = 0.1 V the pair's Vsd is 0.1 V
    less than at 0.2 V, and fs_hot (fast PMOS, slow NMOS, 85 C, 1.7 V) binds. The loop gain at
    vin = 0.1 V follows Vsd - Vdsat of the pair, about vin + |Vtp| - Vgs of the mirror, so the
    pair's shape alone moves the 4kT/q margin more than the loop gain. Run folder decks on the
    schematic with the extracted receiver of the earlier drawing, at 1.7 V:

    | Attempt | Headroom at 0.1 V, LP / fast | Loop gain at 0.1 V, LP / fast | GBW at tt |
    |---|---|---|---|
    | as landed (pair l=2, mirror W/L 20, CS W/L 20) | 21 / 29 mV (at 1.8 V) | 40.2 / 39.4 dB (at 1.8 V) | 7.1 MHz |
    | 1: pair l=3 at the same gate area, CS W/L 40 | 46.4 / 65.6 mV | 47.3 / 45.9 dB | about 5.8 MHz |
    | 2: pair l=4 (W/L 18), CS W/L 40 or 60 | 72-78 / 108-112 mV | 48.7-51.0 / 46.5-49.5 dB | about 4.7 MHz |
    | 3 (kept): pair l=3, mirror W/L 42 at l=3, CS W/L 60 | 71.3 / 96.9 mV | 48.3 / 47.9 dB | 6.75 MHz (model bench, extracted, Cc 3.0 pF) |

    - The first runs of attempt 1 looked sufficient because the run folder's decks set their own
      vdd after the corner's, so the 1.7 V corners ran at 1.8 V. Appending the corner's vdd last
      gave the figures above, and `signoff sim` agreed (46.4 mV in low power at fs_hot).
    - Attempt 2 with its 6 um fingers has three fingers an instance, and an odd finger count puts
      a drain strip at each boundary of the pair's shared row, shorting d1 to o1. With 4.5 um
      fingers the loop gain was 46.5 dB, and the pair lost a third of its gm, so the 5 MHz GBW
      needed Cc below 2.8 pF.
    - Two mirror shapes were dropped: l=2.1 (W/L 80) lowered Vgs by 50 mV but its gds cost 1.6-2.4 dB
      of loop gain, and a CS at l=0.5 gained no Vgs at all, because the lvt threshold rises at
      short length.
    - Attempt 3 lowers both branch nodes: the mirror at half the current density (the same row
      length at l=3) takes d1 down 25 mV, and the CS at three times the fingers takes o1 down
      about 50 mV, so o1 sits level with d1 again. Cc went from 3.5 to 3.0 pF, because gm1 fell
      about 20%.

53. **A lead from vout to ne slowed the gain-4 step.** The first plan added Cn of about C_fb/3
    from vout to ne. On the schematic with 0.15 pF added on inn for the wiring, the gain-4 fast
    step at ss_hot took 0.95 us without Cn and 1.10 us with 0.1 pF, and at gain 2 Cn took the
    step from 0.65 to 1.06 us. Cause: Cf stays on fb at gain 4, where it makes a pole-zero pair
    at about 1.4 and 2.7 MHz in the feedback factor that a lead at ne cannot cancel, and at gain 2
    Cn is a second lead. Fix: Cf is split. At gain 2 both halves sit on fb; at gain 4 CFA moves
    to ne (300 kOhm CFA = 100 kOhm C_fb) and CFB's plate goes to vss. The same run gave 0.55 us.
    On the extracted leaves the size of CFA was swept with CFA + CFB held at 0.59 pF:

    | CFA side (um) | 9.5 | 10.57 | 11.5 | 12.5 |
    |---|---|---|---|---|
    | worst gain-4 settling, fast (us) | 0.716 | 0.623 | 0.698 | 0.876 |
    | worst gain-4 settling, low power (us) | 4.71 | 4.83 | 4.95 | 5.08 |

    10.57 um stays. The beta fit reads C_fb/CFA as 3.6-4.1 in fast mode and 2.5-3.3 in low power
    (3 is flat), which is why neither direction helps both modes.

54. **False points in the DC sweep.** With the second receiver, ngspice's sparse solver failed its
    Newton step at nearly every point of the gain sweep whenever a receiver's input was high, and
    fell back to gmin stepping. Once in 30 samples (tt, low power, gain 2) the fallback landed on
    a false solution (vout 1.67 V at one point), which read as a slope of 1.886 and an INL of
    1.15 V. The same devices in the earlier drawing's extraction converged, and removing any one
    of the receiver's logic devices made it converge, so the trouble is the matrix, not a weak
    node. Fix: the gain, loop and offset benches use the KLU solver, with which no point failed.
    The acquire bench met a related trouble: inside the full sign-off, with the five corners side
    by side, its tt run counted 18 acquisitions instead of 19 (the SAR's sequence itself differed
    after the first mode change), twice in a row, while the same deck run alone gave 19. With KLU
    the five corners ran side by side with 19 each. The cause inside the co-simulation was not
    found.
    A second cause of missing figures was the gain bench's working-circuit check, 10 mV at
    mid-range at either gain, which a 2.7 mV offset sample exceeds at gain 4: it is now 5 mV of
    input offset.

55. **The model bench out of step after the core change.** With the resized core and Cf as fitted
    before (0.59 pF), the full run gave settle_err_pct 23.7% at ss_hot and 18.8% at ss_cold,
    against the 15% row: the model settled in 0.632 us and the transistors in 0.511 us at ss_hot.
    The model's step overshot by 2.3 mV and decayed slowly, while the transistors overshot by
    1.0 mV and then dipped 0.14 mV below, which the model has no path for. The model's settling
    moved with its fitted Cx (0.198 pF, 0.122 pF before, because the pair at l=3 has more gate
    capacitance to its tail) and with C_fb, so Cf itself was swept on the extracted leaves:
    with CFB at 15.2 um the transistors took 1.01 us at ss_hot, and at 12.2 um (Cf 0.54 pF)
    they took 0.664 us and the model 0.7065 us (6.4%). Fix: CFB is 12.2 um. settle_err_pct is
    4.3-6.4% over the five corners, and the gain-4 rows, where CFB sits on vss, do not change.

## Chopper

56. **No room for a third receiver.** The chop pin needs a third bhima_mode, and the 20-device
    pull-down filled the lower half of the 34.43 x 17.91 um receiver, so only two receivers
    stacked in the 42 um column beside the bias. Fix: the stack is four l=16 NMOS in two rows and
    everything above it moved down 5.52 um, so the receiver is 34.43 x 12.39 um (426 um2). When
    the pin is held high, the stack's current now comes from the pin's driver: 0.97 uA at ff_hot
    and 0.90 uA at tt (schematic, run folder), against 0.19 uA before. An open pin with 1 pF on
    it still falls from vdd to the low state in 1.2-1.9 us at the five corners, and in 33-48 ns
    with the receiver alone. The logic and every signal net's extracted capacitance are unchanged.
    The mode_levels bench had a 1 ns step limit, which moved the gaps by up to 0.3 ns (2.40 ns
    against 2.10 ns at a 0.02 ns step, old cell at ff_hot, schematic); it now runs at 0.2 ns,
    within 0.02 ns of the fine run.

57. **Chopper switches drawn: met2 spacing at the risers' turns.** The eight switches sit in two
    groups of four in the core, the input group left of the mirror's ring and the output group
    between the rings, each a mirror image about its centre line, so that XCA0/XCB1, XCA1/XCB0,
    XCN0/XCN1 and XCO0/XCO1 see the same wiring. The first DRC run flagged m2.2 (KLayout, 4) and
    met2.2 (Magic, 32) in both groups, where each strip's met2 riser turns to its trunk one above
    the other: each turn was drawn as a 0.5 um track centred on its riser, 0.06 um from the next
    riser at the strips' 0.44 um pitch. Fix: each turn ends at its own riser's outer edge, 0.18 um
    from the next. On the extraction (Magic, C only) inn carries 48.1 fF with ga in state 0 and
    48.2 fF with gb in state 1 (41.9 fF before the chopper), and o1 about 155 and 157 fF.

58. **The third receiver's rails at the top.** The chop receiver stands mirrored between the gain
    and mode receivers, so that it needs no met5 strap of its own: a strap of another net there
    would stand closer than met5's spacing to its neighbours'. The first placement abutted the
    cells' boxes, but the receiver's ptap rail sits 0.125 um inside its box, so the two vss rails
    stood 0.25 um apart and LVS found the chop receiver's devices joined to vss only through the
    substrate. Fix: the mirrored cell overlaps by twice that margin, so the two ptap rails abut.
    Its vdd rail is joined to the gain receiver's across the 4.45 um gap by met1; one strap over
    the whole common length made a region of wide met1 and broke met1.3a beside it, so two 1 um
    straps are drawn instead.

59. **A false point in the gain sweep, again.** In the first full run with the chopper, the gain
    pin open at ff_hot in fast mode read a slope of 2.0062 with an INL of 48.8 mV: at vin =
    0.555 V vout stood at 1.160 V instead of 1.110 V, with every receiver at its rails and inn at
    vin, so the divider's tap did not hold its own ratio there. The sweep took gmin stepping at
    64 of its 81 points, and at 57 of them even with the three receivers replaced by sources, so
    the cause is Newton on the extracted leaves, not the new receiver (item 54's KLU no longer
    suffices). Fix: when any point of the sweep lies 20 mV off the line through mid-range, the
    gain bench solves the whole sweep again by the pseudo-transient operating point alone
    (gminsteps=0, srcsteps=0, noopiter), which gave 1.99913 and 1.5 uV of INL at that point in 33 s
    against 20 s; sweeps with no such point keep the faster path. It prints no figure when a point
    still lies 20 mV off the line. The offset bench keeps gmin stepping: the pseudo-transient path gave the same
    offsets to 8 nV on a sample at ff_hot but took 21 s instead of 3.8 s, and its rows take 480
    runs. The loop bench's single operating point is held by its 10 mV check on vout.

60. **The chopped offset's systematic part: three attempts.** In both chop states inp drives the
    branch that feeds o1, so the systematic offset (o1 against the mirror's gate line, over the
    first stage's gain) keeps its sign and stays in the average. On the extracted leaves (full run
    of bhima.toml, 30 samples) the chopped mean is +0.005 to +0.193 mV in fast mode and +0.095 to
    +0.317 mV in low power at gain 2 (+0.015 to +0.346 mV at gain 4), against a goal of 0.1 mV
    either way; ss_cold is lowest and ff_hot highest, and low power sits 0.07-0.12 mV above fast
    mode at every corner, because the divider takes 2 uA of the second stage's 9 uA there and only
    2 of 60 uA in fast mode. The nominal offset on the schematic agrees with the extracted mean
    within 0.01 mV, so the attempts were run on the schematic (run folder, nominal, four offset
    corners, both modes, gain 2):

    | Attempt | Fast mode (mV) | Low power (mV) | Range |
    |---|---|---|---|
    | as built, CS 10 x W/L 60 at l=1 | +0.004 to +0.195 | +0.083 to +0.319 | 0.315 |
    | 1: CS 11 instances | +0.060 to +0.272 | +0.140 to +0.393 | 0.333 |
    | 2: CS at the mirror's length, 10 x w=180 l=3 | +0.573 to +0.773 | +0.727 to +0.865 | 0.292 |
    | 3: CS 8 instances, centred | -0.128 to +0.013 | -0.051 to +0.144 | 0.272 |

    The CS size moves the whole spread (about +0.065 mV an instance) but not its width, and a CS at
    the mirror's length narrows it by only 0.02 mV, so the spread comes from the first stage's gain
    and the divider's share of the second stage's current over the corners, not from the two
    lengths' thresholds. No size of the CS alone puts both modes inside 0.1 mV at every corner,
    and attempt 3 costs the gain-4 headroom at fs_hot (87.7 and 65.4 mV against 95.9 and 70.1 mV
    as built). The CS stays as built and the goal stands in signoff/pending with its best figure.

61. **What the chopper leaves.** On the extracted leaves (the same run), the chopped offset's sigma
    over 30 samples is 8.2-9.6 uV in fast mode and 16.4-22.1 uV in low power at the four offset
    corners at gain 2 (8.8-9.6 and 17.3-22.6 uV at gain 4; `signoff run signoff/bhima.toml` of
    2026-12-26), against 1.01-1.07 mV in either state alone, so the pair's and the mirror's random
    offsets cancel to 1-2% in the average. What is left is the second stage's own offset over
    the first stage's gain (the CS's 600 um2 at 5.5 mV um gives about 0.22 mV before that
    division) and the part of the pair's and mirror's offsets that moves the operating point
    differently in the two states; this run does not separate them. The
    switches carry no DC current, so their resistance and charge leave no DC offset: their charge
    shows only in the flip (0.41 mV of kick at vout on the nominal schematic at tt, back in the
    0.4 mV band within 8 ns), and their junction leakage at 85 C does not show, since ff_hot's
    sigma is no larger than ss_cold's. The systematic part (item 60) is 10 to 40 times the random
    part left.

62. **Integral nonlinearity at the solver's tolerance.** In the full run of 2026-12-26 the gain
    bench gave 3.99543 and 0.62 mV of INL at ss_cold, gain 4, fast mode, chop state 1, against
    3.99579 and 0.014 mV in state 0 at the same corner. Re-run with the run's own init lines, the
    deck gave the same figures, and Newton had failed at every point, so each point came from
    dynamic gmin stepping, which stops once the node voltages agree within reltol (1e-3 of about
    1 V at vout, so up to 1 mV). The state-1 figure was the tolerance, not the chopper. Fix: the
    gain bench runs at reltol 1e-5, which gave 3.99579 and 0.014 mV on that deck, as in state 0,
    in 8 s. The gain figures of the datasheet come from the gain bench re-run with it at every
    corner.
