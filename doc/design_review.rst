bhima-buffer: design review
===========================

The plan was reviewed before any design work by reading (findings DR-1 to DR-11), and again
when the controller and the model were planned (cases 1 to 3). The first landed schematic was
then reviewed by simulation (R-1 to R-5), and the plan for the layout, the model and the
controller by reading (R-6 to R-10). The second landing was read again (R-11 to R-13), and so was
the plan beyond the specification (R-14 to R-18), and the drawn macro, the gain of 4 and the
chopper plan once more (R-19 to R-26). Each finding is a failing case worked through the design.
The table gives its severity, the fix or the reason for none, the test or run that covers it,
and where it stands.

Severity: *high* where a binding row, the function or LVS would fail; *medium* where a figure
would be judged wrongly or a check would be blind; *low* where only a margin or a printed
figure moves.

Unless another run is named, the findings up to R-10 were shown by ``signoff run
signoff/bhima.toml`` of 2026-12-25 with the core and the divider extracted and the mode receiver
and the bias on their schematics. From R-11 on, the figures come from the run of 2026-12-25 with
all four leaves extracted, and the whole macro's from ``signoff run signoff/bhima_buffer.toml``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 26 9

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - The bottom of the input range, vin = 0.2 V, checked at the wrong corner: at ff_hot the
       lvt pair's Vsg falls and the pair leaves saturation.
     - high
     - The pair's n-well on vdd (body effect), an nfet_01v8_lvt mirror at low Vgs. After R-1 the
       pair is at W/L = 72.
     - Rows headroom_fast and headroom_lp (gain bench, pair Vsd less 4kT/q >= 50 mV) at all five
       corners; the corner-closing run.
     - shown
   * - DR-2
     - The loop bench can't break the loop through bhima_buffer, so pm_deg is meaningless.
     - high
     - The loop bench instantiates the leaves wired as bhima_buffer, with the Tian probe between
       the core's output and the divider and load node.
     - tests/leaf_wiring.py compares the wiring and refuses three miswired cases; the pm rows.
     - shown
   * - DR-3
     - Start-up, supply and settle figures pass a dead circuit.
     - high
     - Every bench prints no value unless the circuit works.
     - Planted fault no_startup (start-up device removed), caught by the startup row; the
       measurements' known-answer tests.
     - shown
   * - DR-4
     - The switched half of Cc floats and kicks the loop at the change to low power.
     - high
     - CCB switched on the o1 side, its idle plate parked on a replica of o1, fm and fm_b
       break-before-make.
     - Acquire bench: changes to fast after long stays at vout 0.4 V and to low power at 1.2 V,
       peak_mv and recovery_us printed; function rows.
     - shown
   * - DR-5
     - The controller's ready waits are checked against nothing with a mode-change transient.
     - medium
     - Waits set from acquire's recovery over the corners and crossings: 20 clocks to fast and
       75 clocks to low power (design notes, items 40 and 49). The controller drives the pin in
       the acquire bench. The wait to fast is short of the recovery at some hot corners (R-26).
     - ctrl_bench; the acquire bench with the controller and the function rows at every corner.
     - shown
   * - DR-6
     - The mode pin open or at mid-level leaves both modes half on, with crowbar current.
     - medium
     - Schmitt-trigger receiver with a weak long-L pull-down.
     - Rows idd_pin_mid, idd_pin_open, pm_pin_mid, pm_pin_open.
     - shown
   * - DR-7
     - A single-pole model can't agree within 15% on 0.1% settling.
     - medium
     - A second pole from the loop run in the model; the settle bench at reltol = 1e-5.
     - Settle deck options; the model_settle row: 0.4% to 14.3% over the five corners
       (model bench, each corner alone).
     - shown
   * - DR-8
     - The offset budget used the wrong mirror coefficient and gm ratio.
     - high
     - Pair 288 um2 a side and mirror 180 um2 a side, each of separate instances, sized with the
       kit's coefficients.
     - Offset rows, 30 samples at every corner.
     - shown
   * - DR-9
     - The MIM lead capacitor can't track the pair's gate capacitance: a slow tail in fast
       settling at the cap-high corners.
     - medium
     - Cf re-centred on C_fb read from the feedback factor of the extracted leaves: 16.3 to
       17.0 um (0.59 pF). C_fb/Cf is then 1.07-1.31 in fast mode and 0.96-1.14 in low power
       over the corners, and settle_fast is 0.531 us at ss_hot and 0.479 us at ss_hot with the
       passives low.
     - The loop bench's cfb_cf; settle_fast at ss_hot and at the passives-against-transistors
       crossings.
     - shown
   * - DR-10
     - The gain budget left out the divider's ratio mismatch.
     - high
     - Eight equal units 1.41 um wide, interdigitated with dummies.
     - Rows gain_fast_mismatch and gain_lp_mismatch (3 sigma of 30 samples); the divider's own
       ratio row.
     - shown
   * - DR-11
     - "One row on that block alone" read as: the binding rows not judged on the extracted
       layout.
     - medium
     - Layout keys in the models configuration, so every row simulates the drawn leaves'
       extraction; one analog configuration per drawn leaf for DRC, LVS and extraction.
     - signoff/bhima.toml, signoff/bhima_core.toml, signoff/bhima_divider.toml (both SIGNOFF
       PASS).
     - shown

Review of the controller and model plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 17 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A mode change lands inside an acquisition and the SAR keeps the bad sample.
     - high
     - A sample is valid only if ready stayed high through its whole acquisition; the acquire
       bench requests changes early and late inside acquisitions, both ways.
     - The acquire bench under the controller: 19 acquisitions, 3 of them repeated because
       ready fell inside them, none kept across a change; function rows at every corner.
     - shown
   * - 2
     - A request during a running wait replaces the start-up wait with a short one.
     - high
     - Every running wait ends before fast may change; a pending request is applied after it
       with its own wait.
     - ctrl_bench, with requests in the reset and mode-change waits and short pulses: 0
       failures; it caught a withdrawn request being dropped in the first RTL (design notes,
       item 31).
     - shown
   * - 3
     - The model has no feedback doublet, so it can't match fast settling within 15% at
       ss_hot.
     - medium
     - The model closes its loop through R1, R2, Cf and C_fb from the same corner's runs.
     - model_settle: 0.4% to 14.3% over the five corners.
     - shown

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R-1
     - At fs, 85 C, 1.7 V the pair's headroom at vin = 0.2 V is 39 mV (fast) and 42 mV (low
       power), under the 50 mV rows.
     - high
     - Pair at w=36 l=2 (W/L = 72, same area): 72 and 69 mV there on the schematic.
     - fs_hot is the fifth sign-off corner; headroom and gain-mismatch rows there.
     - shown
   * - R-2
     - Loop gain and phase margin shown at mid-range only.
     - medium
     - The loop bench takes vin; rows at vin = 0.2 and 0.6 V.
     - Rows pm_fast_range_ends, pm_lp_range_ends (>= 55 deg), loop_gain_fast_range_ends,
       loop_gain_lp_range_ends (>= 46 dB), every corner.
     - shown
   * - R-3
     - res_high_po drawn at an uncharacterised width (1 um).
     - medium
     - Divider units and Rz at 1.41 um, the bias resistor at 0.69 um, each by its width's own
       device name.
     - Gain mismatch rows; LVS of both drawn leaves.
     - shown
   * - R-4
     - Offset sigma judged at the typical corner alone.
     - medium
     - The locked offset rows sample at every corner.
     - Offset rows.
     - shown
   * - R-5
     - The change to fast mode kicks vout by about 107 mV (tt).
     - low
     - pbias reaches the core through an RC filter (83 kOhm, ~0.3 us), so the stage currents
       move slower than the loop.
     - Acquire bench's peak per direction over the five corners: to fast 25-35 mV, to low power
       24-42 mV (tt: 29 and 33 mV).
     - shown

Review of the layout, model and controller plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R-6
     - The layer list can make neither a res_high_po (no 66/13) nor a MIM top-plate contact (no
       via3 and met4).
     - high
     - The script draws 66/13 over each body at the schematic's l and reaches capm through via3
       from met4; one unit and one lone MIM were extracted first.
     - LVS of both drawn leaves.
     - shown
   * - R-7
     - Cf planned in the core's layout, but its schematic is in the divider.
     - high
     - Cf is drawn in bhima_divider, capm on fb, met3 on vout.
     - LVS of both drawn leaves.
     - shown
   * - R-8
     - C_fb is mostly gate capacitance inside the transistor model, so no netlist lists it.
     - high
     - C_fb/Cf read from the feedback factor v(fb)/v(vout) of the extracted leaves at each
       corner and mode.
     - The loop bench's cfb_cf; the model bench fits R1, R2, Cf, C_fb and the share of C_fb
       that returns to vin at each corner and mode (design notes, items 33 and 34).
     - shown
   * - R-9
     - A characterised width extracts under its own device name, which netgen does not equate
       with the generic one.
     - high
     - The schematics name sky130_fd_pr__res_high_po_1p41 and _0p69.
     - LVS of both drawn leaves.
     - shown
   * - R-10
     - A transistor-level controller in the acquire bench breaks the CI budget.
     - medium
     - The acquire bench runs the controller's RTL in d_cosim (Icarus) through the two
       transistors of the kit's sky130_fd_sc_hd__inv_1.
     - Acquire time in CI: 5.5-6.1 minutes a corner.
     - shown

Review of the second landing and of the plan beyond the specification
---------------------------------------------------------------------

R-14 belongs to the gain of 4, shown by ``signoff run signoff/bhima.toml`` of 2026-12-25 with
all four leaves extracted and by the gain-4 settle rows on the whole macro. R-15 belongs to the
chopped input stage and is shown by the run named in the next section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R-11
     - The output step kicks pbias by 3.8 mV through the load's gate-drain capacitance, and the
       filter lets it decay over about 0.4 us; the model lacks that tail.
     - medium
     - No bypass (R-17). The settle bench prints pbias's kick and decay at every corner (fast
       mode 3.5-3.9 mV and 0.37-0.46 us). Cutting each slow path by hand showed that pbias's two
       paths to vout nearly cancel, and the model bench's loop runs now hold pbias in AC
       (design notes, items 45 and 46).
     - model_settle 1.4-9.3% over the five corners (14.3% before); the 5% goal is missed at
       ss_hot and listed.
     - shown in part
   * - R-12
     - The bias's K device is an lvt nfet, so it is a threshold-step reference, not the
       constant-gm bias of the specification.
     - high
     - MN2 is 16 nfet_01v8 units equal to MN1's (K = 4), R 8 x 36 um (140 kOhm) for the same tt
       currents (design notes, item 42).
     - Startup rows at every corner; the model bench prints gm1 = 2 pi GBW Cc, 131-185 uS fast
       and 22.6-37.9 uS low power over the five corners, while I0 moves from -23% to +34%.
     - shown
   * - R-13
     - Two leaves are schematics with estimated wire loads, and there is no macro, GDS or LEF.
     - high
     - The bias and the mode receiver are drawn with their own configurations; the top
       (layout/bhima_buffer.py) places the four leaves and joins them with straight straps; Magic
       writes the LEF at build time.
     - Every configuration in signoff/ ends in SIGNOFF PASS; bhima_buffer.toml runs DRC, LVS, the
       LEF check and the settle rows on the whole extracted macro (0.480 us and 3.99 us at worst);
       the planted crossing of the mode lines at the top is caught by LVS.
     - shown
   * - R-14
     - Gain 4 with the gain-2 compensation misses its settling rows.
     - high
     - CCA is split into CCA and CCC (1.5 pF each); CCC leaves the loop at gain 4 with its plate
       parked, so fast mode has 1.5 pF at gain 4 and 3.0 pF at gain 2. A lead from vout to ne
       slowed the step, because Cf left on fb made its own pole-zero pair, so Cf is split
       instead: CFA (0.23 pF) moves to ne at gain 4 and CFB's plate to vss (design notes, item
       53). Rz is unchanged, because the sweep showed no sensitivity to it.
     - settle4 rows at every corner: 0.623 us fast (fs_hot) and 4.83 us low power (ss_cold) on
       the extracted leaves, and the same rows on the whole macro; phase margin at vin 0.1 to
       0.3 V 62.7 deg or more; the crossings (doc/crossings.md).
     - shown
   * - R-15
     - A chopper on the pair's drains alone leaves the mirror's offset.
     - high
     - Eight switches: the pair's gates swap between inp and inn, and the two branch nodes (each
       a pair drain joined to its mirror half) swap between the mirror's gate line and o1, so
       the pair's and the mirror's offsets both change sign and no switch carries DC current.
     - Chopped-offset rows (sigma of the two states' mean, 30 samples, four offset corners, both
       modes, both gains): 8.1-22.6 uV against 0.1 mV; state-1 gain, settling and phase margin
       rows at every corner; the planted wrong-phase switch is caught by gain_chop_fast.
     - shown
   * - R-16
     - The start-up bench's +-30% guard on the tt current refuses the constant-gm spread.
     - high
     - The bench judges the constant-gm law at the run's own temperature: n = v(nr)/(Vt ln 4)
       within 1 to 2 (it reads 1.37-1.42); a dead core gives 0.
     - Startup rows at every corner, both modes, from 1 us, 100 us and 1 ms ramps (80-86 us from
       the 100 us ramp); the planted no_startup fault is caught.
     - shown
   * - R-17
     - A pbias bypass big enough for 1 mV stretches the change to low power past the
       controller's wait.
     - medium
     - No bypass; pbias's capacitance is as before.
     - The acquire bench's recovery after each mode change at every corner, against the
       controller's waits.
     - shown
   * - R-18
     - The drawn leaves' boxes do not fit the 25,000 um2 macro.
     - medium
     - Each divider unit folded into two series pieces (36.2 x 137.1 um), the leaves packed
       from a floor plan of the measured boxes.
     - The area row of bhima_buffer.toml, 24,951 um2; the divider's LVS, ratio and gain-mismatch
       rows after the fold.
     - shown

Review of the drawn macro, the gain of 4 and the chopper plan
--------------------------------------------------------------

R-19, R-20 and R-26 come from re-running the landed design; R-21 to R-25 from a reading of the
chopper and controller plan. The chopper's figures come from ``signoff run signoff/bhima.toml`` of
2026-12-26 on the working tree with all four leaves extracted (SIGNOFF PASS), the whole macro's
from ``signoff run signoff/bhima_buffer.toml`` of the same day. R-19, R-20, R-23 and R-24 belong to
the model and the controller, which follow the chopper.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R-19
     - Cf was moved from 0.59 to 0.54 pF so that the model agrees, and the circuit settles worse
       for it (0.669 us against 0.509 us at ss_cold in fast mode).
     - medium
     - Cf goes back to the circuit's best; the model gains the first stage's node.
     - settle rows and model_settle at every corner, once the model is reworked.
     - open (model)
   * - R-20
     - The acquire bench's count of acquisitions depends on the matrix solver.
     - medium
     - Clock and reset made inside the co-simulation; both solvers at every corner, once.
     - The acquire bench under the controller for the gain and the chopper.
     - open (controller)
   * - R-21
     - Averaging the two chop states leaves the systematic offset.
     - medium
     - The offset bench solves each sample in both states and prints their mean beside the
       sigma. Three attempts on the CS's size (design notes, item 60) moved the spread over the
       corners but not its width, so the goal stands in signoff/pending with its best figure.
     - Rows offset_chop_mean_fast and _lp (printed, goal 0.1 mV): +0.005 to +0.193 mV fast,
       +0.095 to +0.317 mV low power at gain 2; +0.015 to +0.346 mV at gain 4.
     - shown, goal missed
   * - R-22
     - The third receiver does not fit in the 25,000 um2 gate.
     - medium
     - The receiver is redrawn at 34.43 x 12.39 um with a pull-down of four l=16 NMOS (about
       1 uA from a driver holding the pin high); the chop receiver stands mirrored between the
       gain and mode receivers and shares their rails, c and c_b run on two more channel tracks.
     - bhima_mode.toml at every corner (levels, break-before-make gaps); the area row of
       bhima_buffer.toml, 24,764 um2; DRC and LVS of the whole macro.
     - shown
   * - R-23
     - The controller cannot flip chop after each conversion, since it sees no end of
       conversion.
     - medium
     - The flip becomes a request from the SAR (chop_req), handled like a mode change.
     - ctrl_bench cases and a planted logic fault, with the controller for the chopper.
     - open (controller)
   * - R-24
     - A model that flips its offset with chop flips the systematic part too.
     - medium
     - Two offset terms in the model, one that ignores chop and one that follows it.
     - The model bench in both states, with the model for the chopper.
     - open (model)
   * - R-25
     - On the nominal circuit the chopper's function and the flip's recovery are invisible.
     - medium
     - The chopped-offset rows and the flip's kick and recovery run on fixed-seed mismatch
       samples; the flip bench gives no figure unless the settled step equals -G times the same
       draw's change of offset (from two operating points) within 10% or 0.2 mV.
     - chop_flip rows (14 samples at tt, both modes, both gains; the 14th is the largest offset
       draw of the 30, 3.10 mV in state 0): largest excursion 1.1-25.7 mV, recovery to 0.4 mV
       0.01-2.13 us. The pair rows under the controller come with the controller.
     - shown in part
   * - R-26
     - The 2.0 us wait to fast is shorter than vout's recovery when hot at 1.2 V, and at tt,
       gain 4. Acquire read a moving mean.
     - low
     - Kept. The acquisition covers the tail.
     - Function rows.
     - open (goal)
