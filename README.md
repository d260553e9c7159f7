# bhima-buffer

A two-speed ADC driver with a gain of 2 or 4 for a wearable vital-signs chip, on SKY130 at 1.8 V
(1.7-1.9 V, -20 to 85 C). It takes a sensor channel of 0.2-0.6 V (0.1-0.3 V at gain 4) from a
10 kOhm source and drives the 2 pF sampling capacitor of a SAR converter with 0.4-1.2 V. Inside: a
two-stage Miller op-amp (pfet_01v8_lvt input pair over an NMOS mirror, NMOS common-source second
stage) closed by a res_high_po divider. One mode pin, `fast`, scales the bias current (about 6.7x)
and the Miller compensation (Cc 3.0 pF / 5.5 pF, with the nulling resistor) together, so bandwidth
and slew rate follow the current: fast mode for 1 us acquisitions, low-power mode for 8 us ones.
A second pin, `gain4`, moves the pair's inverting gate from the divider's middle to its tap at 1/4
and takes half of the fast-mode Miller capacitance out of the loop. A third, `chop`, swaps the
input pair's two sides at their gates and at their branch nodes, so that the pair's and the
mirror's offsets change sign while the gain does not: the SAR averages one sample taken in each
state, and the average's offset sigma is 8 to 23 uV instead of about 1 mV.

Every analog block is a hand-written SPICE subcircuit on the kit's devices (cells/), simulated in
ngspice. The op-amp core, the divider, the mode receiver and the bias are each drawn by one
klayout.db script (layout/), and a placement script joins them, with two more mode receivers for
the gain and chop pins, into one macro, bhima_buffer (170.5 x 145.3 um), which is extracted whole
with Magic and has a LEF abstract. The mode controller is synthesisable SystemVerilog (rtl/); it
does not drive gain4 or chop yet.

```
   fast  ──► bhima_mode (Schmitt, pull-down, break-before-make) ── fm, fm_b ──┬─────────────┐
   gain4 ──► bhima_mode (second instance) ── g4, g4_b ──────────────┬─────────│──────┐      │
   chop  ──► bhima_mode (third instance) ── c, c_b ─────────────────│─────┐   │      │      │
                                                                    │     ▼   ▼      ▼      ▼
   vdd ──► bhima_bias (constant-gm beta multiplier + start-up, mode-switched mirror) ── pbias ──► bhima_core ── vout ──► SAR: switch + 2 pF
                                                 vin ──► inp ──────────────────►  (chopper,     │
                                                                    │ inn ──► inn  2 stages,    │
                                                                    ▼              Cc, Rz)      │
   bhima_divider:  vout ── 4 units ── fb ── 2 units ── ne ── 2 units ── vss      (units 50k) ◄──┘
                   inn ── fb (gain 2, g4_b) or ne (gain 4, g4), break before make
                   CFA + CFB across the upper 4 units at gain 2; CFA across the upper 6 at gain 4

   chopper in bhima_core:   state 0 (chop low)            state 1 (chop high)
     pair side A gates      inn                           inp
     pair side B gates      inp                           inn
     mirror's gate line     side A's branch (diode)       side B's branch
     o1 (CS gate, Cc)       side B's branch               side A's branch
```

## Results

From `signoff run signoff/bhima.toml` of 2026-12-26 on the circuit with the chopper, which ended
in SIGNOFF PASS, with all four leaves (mode receiver, bias, core and divider) simulated from their
extracted layouts (Magic, C only); the gain figures from the gain bench re-run at each corner the
same day (design notes, item 62), and the whole macro's from `signoff run
signoff/bhima_buffer.toml` of that day. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot
(1.7 V, 85 C), ff_hot (1.9 V, 85 C) and fs_hot (1.7 V, 85 C). The worst case over the corners is
given unless a corner is named; rows are in chop state 0 unless they say otherwise.

| Row | Limit | Fast mode | Low-power mode | Source |
|---|---|---|---|---|
| Closed-loop gain, best-fit slope over 0.2-0.6 V | 1.99..2.01 | 1.9990 (ss_cold) | 1.9978 (ss_cold) | extracted leaves |
| Same, mean +- 3 sigma of 30 mismatch samples, tt (project row) | 1.99..2.01 | 1.9967..2.0014 | 1.9958..2.0002 | extracted leaves |
| Settling 0.6 -> 1.0 V to 0.1% into 2 pF | <= 1 us / <= 8 us | 0.678 us (ss_cold) | 3.656 us (ss_cold) | extracted leaves |
| Same, on the whole macro extracted as one (bhima_buffer.toml) | <= 1 us / <= 8 us | 0.675 us (ss_cold) | 3.645 us (ss_cold) | extracted macro |
| Phase margin of the gain-2 loop | >= 55 deg | 67.3 deg (ff_hot) | 77.3 deg (ff_hot) | extracted leaves |
| Phase margin at vin = 0.2 and 0.6 V (project row) | >= 55 deg | 66.4 deg (ff_hot, 0.6 V) | 76.0 deg (ff_hot, 0.6 V) | extracted leaves |
| Loop gain at vin = 0.2 and 0.6 V (project row) | >= 46 dB | 60.5 dB (fs_hot, 0.2 V) | 57.2 dB (ss_cold, 0.6 V) | extracted leaves |
| Input pair headroom at vin = 0.2 V, Vsd - 4kT/q (project row) | >= 50 mV | 179.5 mV (fs_hot) | 154.2 mV (fs_hot) | extracted leaves |
| Supply current, typical | <= 140 uA / <= 25 uA | 86.5 uA | 14.4 uA (stretch 15 met) | extracted leaves |
| Input offset sigma, 30 fixed-seed samples, tt and the three extreme corners | <= 1.5 mV | 1.039-1.071 mV | 1.017-1.039 mV (stretch 1.0 missed) | extracted leaves |
| Gain 4 (project rows): slope over 0.1-0.3 V; 3 sigma at tt | 3.98..4.02 | 3.9958 (ss_cold); 3.9874..4.0041 | 3.9908 (ss_cold); 3.9837..3.9992 | extracted leaves |
| Gain 4: settling, leaves / whole macro | <= 1 us / <= 8 us | 0.629 us (fs_hot) / 0.686 us (ss_hot) | 4.830 us (ss_cold) / 4.827 us | extracted |
| Gain 4: phase margin at 0.1-0.3 V; loop gain at 0.1 and 0.3 V | >= 55 deg; >= 46 dB | 61.7 deg (ff_hot); 47.7 dB (fs_hot) | 80.2 deg; 48.3 dB (fs_hot) | extracted leaves |
| Gain 4: pair headroom at vin = 0.1 V | >= 50 mV | 95.9 mV (fs_hot) | 70.1 mV (fs_hot) | extracted leaves |
| Gain 4: supply at tt; gain4 open and at vdd/2 | <= 140 / <= 25 uA; as at gain 2 | 86.8 uA; open 1.9990 (ss_cold), vdd/2 86.1 uA and 62.0 deg | 14.4 uA; open 1.9978 (ss_cold) | extracted leaves |
| Chopped offset (mean of the two states), sigma of 30 samples, both gains (project rows) | <= 0.1 mV | 8.2-9.6 uV | 16.4-22.6 uV | extracted leaves |
| Chopped offset, mean of 30 samples (goal) | -0.1..0.1 mV | +0.005 to +0.223 mV (missed at ss_hot and ff_hot) | +0.095 to +0.346 mV (missed) | extracted leaves |
| Chop state 1: gain at 2 and 4 | 1.99..2.01; 3.98..4.02 | 1.9990 (ss_cold); 3.9958 (ss_cold) | 1.9978 (ss_cold); 3.9908 (ss_cold) | extracted leaves |
| Chop state 1: settling at gain 2 and 4, leaves / whole macro | <= 1 us / <= 8 us | 0.678 / 0.675 us; 0.629 / 0.687 us | 3.655 / 3.650 us; 4.835 / 4.827 us | extracted |
| Chop state 1: phase margin at vin = 0.2, 0.4 and 0.6 V | >= 55 deg | 66.4 deg (ff_hot, 0.6 V) | 76.0 deg (ff_hot, 0.6 V) | extracted leaves |
| Chop pin open against state 0, each of 120 samples; chop at vdd/2: supply at tt, phase margin | <= 10 uV; <= 140 / <= 25 uA, >= 55 deg | 0 uV; 86.7 uA, 67.3 deg | 0 uV; 14.5 uA, 77.3 deg | extracted leaves |
| Chop flip at mid-range, 14 samples at tt: largest excursion of vout and recovery to 0.4 mV (printed) | | 1.3-25.7 mV, 0.06-0.20 us | 1.1-25.0 mV, 0.01-2.13 us | extracted leaves |
| Bias start-up, 0 -> 1.7 V ramp of 100 us | <= 200 us | 80.2-85.5 us | 80.2-83.2 us | extracted leaves |
| Bias start-up from 1 us and 1 ms ramps (project rows) | <= 101 us / <= 1100 us | 3.1-3.9 us and 845-894 us, both modes | | extracted leaves |
| Whole circuit into the SAR sampling network under bhima_ctrl, worst error of the kept samples | <= 4 mV (tt), <= 10 mV | 0.78 mV at tt, 0.98 mV at worst (ff_hot); 16 samples kept and 3 repeated at every corner | | extracted leaves, controller RTL in d_cosim |
| Mode change: largest excursion of vout, and its recovery to 0.4 mV after a change to low power (printed) | | to fast at vout 0.4 V: 36.6-44.0 mV; the recovery can outlast the 2.0 us wait at the hot corners (datasheet, "Mode controller") | to low power at vout 1.2 V: 19.1-33.8 mV, 2.16-5.16 us | extracted leaves |
| Mode pin at vdd/2 and open (project rows): supply at tt, phase margin | <= 140 / <= 25 uA, >= 55 deg | vdd/2: the receiver settles in fast mode, 86.7 uA, >= 67.3 deg | open: low power, 14.4 uA, >= 77.3 deg | extracted leaves |
| Area | 25,000 um2 for the macro | macro 24,764 um2; core 11,823, divider 4,960 | bias 3,608, mode receiver 427 (three) | layout |
| Mode controller testbench around the model: failed checks | 0 | 0 | | RTL and model |
| Mode controller reset test: unknown outputs | 0 | 0 on the RTL and on the gate-level netlist | | RTL, netlist |
| Mode controller through the stock flow: routing violations | 0 | 0 | | stock flow |
| Mode controller: worst setup and hold slack over the slow and fast corners, 5% derate, 10 MHz | >= 0 ns | setup 77.620 ns (slow), hold 0.123 ns (fast) | | stock flow |
| Model's 0.1% settling time against the transistors' (model bench) | <= 15% | 7.5% (ss_cold) to 10.8% (fs_hot); the 5% goal is missed at every corner | | model fitted on the extracted leaves |

Each drawn leaf has its own configuration (signoff/bhima_core.toml, bhima_divider.toml,
bhima_bias.toml, bhima_mode.toml), which runs DRC (Magic and KLayout), LVS (netgen) and
extraction and judges one row on the block alone; the whole macro has signoff/bhima_buffer.toml,
which adds the LEF check, the settle rows and the area. All six ended in SIGNOFF PASS in CI on a
clean clone of 2026-12-26 with the chopper, which gave the same figures as the run above. The corner-closing run at the crossings that the specification's ranges allow is
reported in "bhima-buffer: corner-closing run".

## The macro

| Pin | Metal | Edge | Function |
|---|---|---|---|
| vdd | met4 | left | supply, 1.7 to 1.9 V |
| vss | met4 | left | ground |
| vin | met4 | bottom | sensor channel, 0.2 to 0.6 V |
| fast | met4 | bottom | mode pin: high for fast mode, low or open for low power |
| gain4 | met4 | bottom | gain pin: high for gain 4 (vin 0.1 to 0.3 V), low or open for gain 2; changed only between acquisitions |
| chop | met4 | bottom | chop state: high for state 1, low or open for state 0; changed only between acquisitions |
| vout | met4 | right | 2 vin or 4 vin into the SAR's 2 pF |

Each of fast, gain4 and chop is held low by a pull-down of four long NMOS in its receiver, so a
driver that holds the pin high supplies about 1 uA (0.97 uA at 1.9 V, ff, 85 C; 0.90 uA at tt,
schematic); an open pin with 1 pF on it falls to the low state within 2 us.

The divider stands at the left, next to the core's inverting input; the bias and the three
receivers (gain at the bottom, chop mirrored in the middle, mode at the top) sit under the core,
below a channel of met3 tracks for pbias, fm, fm_b, g4, g4_b, c and c_b, with g4 and g4_b
running on to the divider's tap switches. The chop receiver, upside down, shares its vss rail
with the mode receiver and is strapped to the gain receiver's vdd rail. vdd and vss reach every leaf's rails through met5 straps from two met4 spines at the
left edge. `make layout`
writes build/gds/bhima_buffer.gds and build/lef/bhima_buffer.lef (Magic, every other shape as an
obstruction); neither is committed.

## Commands

    make check      # the project's test command, as CI runs it
    make tt         # the main job: the whole circuit into the SAR sampling network at the typical corner
    make layout     # draws the four leaves and the macro into build/gds/, the macro's LEF into build/lef/
    make cosim      # builds the acquire bench's d_cosim library (bhima_ctrl and the SAR sequencer)
    make pictures   # the layout pictures in doc/
    make plots      # the datasheet curves in doc/, from the last signoff run
    make crossings  # the corner-closing run (outside CI, about 40 minutes)
    make test       # the project's own tests alone
    make pending    # what stands open
    make ctrl_bench ctrl_reset ctrl_flow   # the mode controller's testbench, reset test and stock flow
    make model-linearity model-spectrum   # long records from the real-number model (outside CI)

`make check` draws the layout, runs the project's own tests, then `signoff run` whole on every
configuration in signoff/ and prints signoff/pending. It needs:

- `signoff`, the sign-off command installed on the project's machines (read `signoff help`). Its
  last line is the verdict, and only **SIGNOFF PASS** is signed off. While parts are unbuilt or
  rows unmet it ends in SIGNOFF OPEN, and signoff/pending says what stands open and why.
- ngspice, Magic and netgen, the sky130A kit under $PDK_ROOT, and KLayout's Python module
  (`$PYTHON_EXE`, or the PyPI package klayout, which .ci/run installs when it is missing).
- for the mode controller, Verilator 5, Icarus Verilog 13, Yosys with read_slang and
  OpenROAD-flow-scripts under $FLOW_HOME.

`.ci/run` installs what is missing and calls `make check`. On a clean clone of 2026-12-26 with the
chopper (commit bfbb828), with an empty HOME, it took 24.8 minutes on 8 cores, and every
configuration ended in SIGNOFF PASS. The acquire bench, with the controller in it, is the longest
run at about 6 minutes a corner, and the corners run side by side.

## Layout of the project

- cells/: one block a file: bhima_mode, bhima_bias, bhima_input_stage, bhima_second_stage,
  bhima_core (the two stages), bhima_divider, and the analog top bhima_buffer.
- benches/: plain ngspice decks, one per figure family (gain, settle, loop, supply, offset,
  startup, acquire, gain_change, chop_flip, and core_follower, divider_ratio, bias_current and
  mode_levels for the drawn blocks alone), each taking the gain and chop pins as the parameters
  gain4 and chop;
  benches/meas/ holds their measurements, included in the decks.
- layout/: one klayout.db script a drawn block (bhima_core.py, bhima_divider.py, bhima_bias.py,
  bhima_mode.py) and the macro's placement (bhima_buffer.py), drawing from the kit's layers with
  the functions in drawing.py; lef.tcl has Magic write the LEF; plot_layout.py makes the pictures.
- model/: the real-number SystemVerilog model bhima_model, its Verilator testbench, and the
  script of the long records; benches/model.py is the model bench (block runs, fit, model step).
- rtl/: the mode controller bhima_ctrl (synthesisable SystemVerilog); doc/controller.md describes it.
- benches/ctrl/: its Verilator testbench with the model and a SAR, its Icarus reset test and the
  yosys script for the gate-level netlist; flow/: the stock-flow script and its constraints.
- signoff/: bhima.limits.toml (the locked limits, copied unchanged), bhima.toml (every row of
  the specification, the project's own rows, benches and planted faults), bhima_core.toml,
  bhima_divider.toml, bhima_bias.toml and bhima_mode.toml (the drawn leaves), bhima_buffer.toml
  (the whole macro), crossings/ (the corner-closing configuration), pending.
- tests/: the measurements on signals with known answers (tests/meas, test_meas.py), the leaf
  wiring check (leaf_wiring.py, tests/cases), the model bench's measurements and the model
  itself against known answers (test_model_fit.py, test_model.py), planted faults (tests/faults).
- doc/: design-notes.md (each design failure, its cause and fix), design_review.rst (every
  review finding with the run that shows it), crossings.md, and the layout pictures.
