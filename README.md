# bhima-buffer

A two-speed, gain-of-2 ADC driver for a wearable vital-signs chip, on SKY130 at 1.8 V (1.7-1.9 V,
-20 to 85 C). It takes a sensor channel of 0.2-0.6 V from a 10 kOhm source and drives the 2 pF
sampling capacitor of a SAR converter with 0.4-1.2 V. Inside: a two-stage Miller op-amp
(pfet_01v8_lvt input pair over an NMOS mirror, NMOS common-source second stage) closed by a
res_high_po divider. One mode pin, `fast`, scales the bias current (about 6.7x) and the Miller
compensation (Cc 3.5 pF / 6.0 pF, with the nulling resistor) together, so bandwidth and slew rate
follow the current: fast mode for 1 us acquisitions, low-power mode for 8 us ones.

Every block is a hand-written SPICE subcircuit on the kit's devices (cells/), simulated in ngspice.

```
   fast ──► bhima_mode (Schmitt, pull-down, break-before-make) ── fm, fm_b ──┬─────────────┐
                                                                            ▼             ▼
   vdd ──► bhima_bias (constant-gm + start-up, mode-switched mirror) ── pbias ──► bhima_core ──── vout ──► SAR: switch + 2 pF
                                                 vin ──► inp ──────────────────►  (2 stages,    │
                                                                     fb ──► inn    Cc, Rz)      │
                                      vout ── R1 200k ── fb ── R2 200k ── vss   (bhima_divider, Cf across R1)
```

## Results

From `signoff run signoff/bhima.toml` (2026-12-25), **on the schematic** (no block is drawn yet;
the specification judges most rows on extracted transistors, which is pending), at the corners
tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C); worst
case over the corners unless a corner is named. The run's full table: build/signoff/bhima/spec/table.md.

| Row | Limit | Fast mode | Low-power mode | Source |
|---|---|---|---|---|
| Closed-loop gain, best-fit slope over 0.2-0.6 V | 1.99..2.01 | 1.9987 (ss_cold) | 1.9970 (ss_cold) | schematic |
| Same, mean +- 3 sigma of 30 mismatch samples, tt (project row, DR-10) | 1.99..2.01 | 1.9948..2.0028 | 1.9932..2.0011 | schematic |
| Settling 0.6 -> 1.0 V to 0.1% into 2 pF | <= 1 us / <= 8 us | 0.69 us (ss_hot) | 3.79 us (ss_hot) | schematic |
| Phase margin of the gain-2 loop | >= 55 deg | 81.1 deg (ff_hot) | 84.1 deg (ff_hot) | schematic |
| Supply current, typical | <= 140 uA / <= 25 uA | 86.1 uA | 14.3 uA (stretch 15 met) | schematic |
| Input offset sigma, 30 fixed-seed samples, typical | <= 1.5 mV | 1.07 mV | 1.12 mV (stretch 1.0 missed) | schematic |
| Bias start-up, 0 -> 1.7 V ramp of 100 us | <= 200 us | 77-83 us | 76-79 us | schematic |
| Whole circuit into the SAR sampling network, mode pin from bhima_ctrl, worst error over 16 kept samples (3 repeated) | <= 4 mV (tt), <= 10 mV | 0.60 mV at tt, 1.46 mV at worst (fs_hot) | | extracted core and divider, `signoff sim` |
| Mode change: largest output excursion and recovery to 0.4 mV (acquire bench) | (printed) | to fast: 24.7-34.5 mV, 0.92-1.21 us | to low power: 24.0-41.6 mV, 2.60-3.67 us | extracted core and divider, `signoff sim` |
| Input pair headroom at vin = 0.2 V, Vsd - 4kT/q (project row, DR-1) | >= 50 mV | 166 mV (ff_hot) | 170 mV (ff_hot) | schematic |
| Mode pin at vdd/2 / open (project rows, DR-6): supply at tt, phase margin | <= 140 / <= 25 uA, >= 55 deg | vdd/2: fast mode, 86.2 uA, >= 81.1 deg | open: low power, 14.3 uA, >= 84.1 deg | schematic |
| Model agreement, mode controller, layout, datasheet | | not built yet (signoff/pending) | | |

## Commands

    make tt       # the main job: the whole circuit into the SAR sampling network at the typical corner
    make check    # the tests, as CI runs them: signoff on every configuration, the pending list, own tests
    make cosim    # the acquire bench's d_cosim library: bhima_ctrl and the SAR sequencer, from source

`make check` needs the sign-off command `signoff` (installed on the project's machines; read
`signoff help`), ngspice with its Icarus Verilog bridge (ivlng), Icarus Verilog 13 and the sky130A
kit under $PDK_ROOT. `make check` and `make tt` build the d_cosim library first. `signoff run`
prints one verdict as its last line; only **SIGNOFF PASS** is signed off. While parts are unbuilt
or rows unmet it ends in SIGNOFF OPEN, and signoff/pending says what stands open and why.

## Layout of the project

- cells/: one block a file: bhima_mode, bhima_bias, bhima_input_stage, bhima_second_stage,
  bhima_core (the two stages), bhima_divider, and the analog top bhima_buffer.
- benches/: plain ngspice decks, one per figure family (gain, settle, loop, supply, offset,
  startup, acquire); benches/meas/ holds their measurements, included in the decks. The acquire
  deck runs bhima_ctrl (rtl/) and the SAR sequencer (benches/acquire_sar.sv) in d_cosim.
- signoff/: bhima.limits.toml (the locked limits, copied unchanged), bhima.toml (the
  configuration: cells, benches, the project's own rows, planted faults), pending.
- tests/: the measurements on signals with known answers (tests/meas, test_meas.py), the leaf
  wiring check (leaf_wiring.py, tests/cases), planted faults (tests/faults).
- docs/: design-notes.md (each design failure, its cause and fix), review.md (every review
  finding with the run that shows it).
