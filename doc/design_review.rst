# bhima-buffer: review table

Every finding of the plan's design review ("bhima-buffer: design review of the plan", one round by
reading, DR-1..DR-11) and of the second review of the plan (cases 1-3, also by reading), with the
test or run that shows its fix here and its status. "Shown" means the named run or test was made
and gave the result quoted; figures are from the schematic (no block is drawn yet), from
`signoff run signoff/bhima.toml` on 2026-12-25 (its table: build/signoff/bhima/spec/table.md).

## Design review of the plan

| # | Finding | Fix in this design | Shown by | Status |
|---|---|---|---|---|
| DR-1 | Bottom of the input range checked at the wrong corner | pair n-well at vdd (body effect lifts Vsg at vin = 0.2 V), nfet_01v8_lvt mirror at low Vgs (bhima_input_stage) | gain bench prints headroom_mv (pair Vsd less 4kT/q at vin = 0.2 V) at every corner; project rows headroom_fast / headroom_lp (>= 50 mV): worst 166 mV fast, 170 mV low power, both at ff_hot; gain rows met at every corner | shown at the four corners; the fs and fast-hot 1.7 V crossings wait for the corner-closing run (pending: crossings) |
| DR-2 | The loop bench can't break the loop through bhima_buffer | benches/loop.sp instantiates the four leaves wired as bhima_buffer, Tian probe between the core's output and the divider + 2 pF node | tests/leaf_wiring.py (run by tests/run.sh) compares the deck's leaf wiring with bhima_buffer and requires the probe between XCORE and XDIV; it refuses three miswired cases in tests/cases/ and a missing file; pm rows met at every corner (worst 81.1 deg) | shown |
| DR-3 | Start-up, supply and settle figures pass a dead circuit | each bench prints no value unless the circuit works: startup (bias current within +-30% of design, start-up signal off, vout within 10 mV of 2 vin), supply (vout within 10 mV of 0.8 V), settle (a 0.4 V +- 1% step), gain and headroom, loop, offset and acquire (output follows the input) | planted fault tests/faults/no_startup.patch (XMSU removed) as a [[fault]] with fails = "spec:startup": caught (at ss_cold the bias stays dead, the bench prints no value); with pbias tied to vdd by hand (a dead core, not kept) every bench at tt printed no value; tests/test_meas.py feeds the settle measurement a half step and a falling step, which give no value | shown |
| DR-4 | The switched half of Cc floats and kicks the loop at fast -> lp | CCB switched on the o1 side (nfet, ~1.2 V drive); in fast mode its plate is parked through two long nfets on vrep, a replica of o1's quiescent voltage; fm/fm_b break-before-make (bhima_mode, 5-8 ns dead time) | acquire bench: fast -> low power after 19 us at vout = 1.2 V, low power -> fast after 32 us at 0.4 V; prints peak_mv and recovery_us (tt: 107 mV, 3.1 us; 2.9-4.4 us over the corners); vrep is within +-10 mV of o1's fast-mode level at tt, ss_cold and ff_hot; function rows met at every corner | shown; the waits that use recovery_us come with the controller (DR-5) |
| DR-5 | The controller's ready waits are checked against nothing | not built: bhima_ctrl is later work | - | pending (controller, acquire_with_controller) |
| DR-6 | The mode pin has no defined state when open or at mid-level | bhima_mode: CMOS Schmitt trigger (hysteresis ~0.3 V at tt) and a 20 x 0.42/16 nfet pull-down (<= 0.2 uA with the pin high) | project rows: supply with fast at vdd/2 (86.2 uA, fast mode, tt) and open (14.3 uA, low power, tt); loop at vdd/2 and open (>= 81.1 deg at every corner) | shown |
| DR-7 | A single-pole model can't agree within 15% on 0.1% settling | settle bench runs at reltol = 1e-5 (abstol 1e-13, vntol 1e-7); the model half (p2 from the loop run) comes with the model | benches/settle.sp options | deck half shown; model half pending (model) |
| DR-8 | Offset budget used the wrong mirror coefficient and gm ratio | pair 4 + 4 separate instances, 288 um2 a side (10.9 mV um); mirror nfet_01v8_lvt (5.46 mV um), 3 + 3 separate instances, 180 um2 a side, sized for gm_n/gm_p ~1.15-1.2 (read from the operating point at tt in both modes) | offset rows, 30 fixed-seed samples each mode: sigma 1.07 mV fast, 1.12 mV low power (limit 1.5); the mirror's doublet is inside the loop run (pm >= 81.1 deg at ff_hot) | shown (stretch 1.0 mV not met: pending offset_stretch) |
| DR-9 | The MIM lead capacitor can't track the pair's gate capacitance | Cf sized from the measured C_fb (about 0.57 pF at tt: in a design run of the core and divider with an ideal bias current, not kept in the project, the feedback factor v(fb)/v(vout) stayed within 1.2% of 0.5 up to 10 MHz with Cf = 0.59 pF), then centred 8% low (0.54 pF) so that the cap-high corners, where the MIM is ~12% high, leave a smaller tail; settle runs 4 us past the step in fast mode | settle_fast at ss_hot: with Cf = 0.59 pF the output showed a ~120 ns tail after fb had settled (0.87 us in all); with 0.54 pF 0.72 us (ss_cold 0.69 us); with the final mirror ratios 0.69 us (ss_cold 0.62 us) | shown on the schematic; Cf is to be resized from the extracted C_fb with the layout |
| DR-10 | The gain budget left out the divider's ratio mismatch | eight equal res_high_po units 1 um wide (w=1 l=152.5, 50 kOhm), drawn interdigitated with dummies (layout later) | project rows gain_fast_mismatch / gain_lp_mismatch, 30 samples, mean +- 3 sigma: 1.9948..2.0028 fast, 1.9932..2.0011 low power (limit 1.99..2.01) | shown |
| DR-11 | Extracted rows read as one row on a block alone | every locked row is in signoff/bhima.toml (kind models), which simulates each drawn leaf's extraction once its layout key is set | - | pending (layout, layout_configs): nothing is drawn yet, so every row is met on the schematic only |

## Second review of the plan (cases found by reading)

| Case | Holds for the plan? | What is done | Status |
|---|---|---|---|
| 1. A mode change can land inside an acquisition, and the SAR keeps the bad sample | yes: the plan defines ready only as permission to start, and a bench that never requests a change during an acquisition cannot see it | the rule (a sample is valid only if ready stayed high through its whole acquisition) is written into the controller's pending row; the acquire bench must request changes early and late inside acquisitions in both directions once the controller drives the pin | not built yet (controller, acquire_with_controller) |
| 2. A request during a running wait can replace the start-up wait with a short one | yes: the plan does not say what a request does during a wait | rule in the controller's pending row: every running wait ends before fast may change; a pending request is then applied with its own wait before ready rises; ctrl_bench must test requests in the reset and mode-change waits and short pulses | not built yet (controller, ctrl_bench_requests) |
| 3. The model has no feedback doublet, so it can't match fast settling within 15% at ss_hot | yes: the transistor runs show the doublet's tail (settle at ss_hot, Cf = 0.59 pF: a ~120 ns tail after fb had settled, DR-9 above), which a constant beta cannot give | the model's pending row requires the feedback as R1, R2, Cf and C_fb from the same corner's block runs, with p2 taken after that network's phase is removed | not built yet (model) |
