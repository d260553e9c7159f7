# bhima-buffer datasheet

bhima-buffer is a non-inverting ADC driver with a gain of 2 or 4 for SKY130 at 1.8 V. It takes a
sensor channel of 0.2 to 0.6 V (0.1 to 0.3 V at gain 4) from a 10 kOhm source and drives the 2 pF
sampling capacitor of a SAR converter with 0.4 to 1.2 V. A two-stage Miller op-amp (pfet_01v8_lvt
pair over an NMOS mirror, NMOS common-source second stage) is closed by a divider of eight equal
res_high_po units with lead capacitors. One mode pin scales the bias current by 6.7 and the Miller
compensation by 1.8 together, so bandwidth and slew rate follow the current. Fast mode serves 1 us
acquisitions and low-power mode 8 us ones. A gain pin moves the pair's inverting gate from the
divider's middle to its tap at 1/4, moves one lead capacitor with it, and takes half of the
fast-mode Miller capacitance out of the loop. A chop pin swaps the input pair's two sides at
their gates and at their branch nodes, so the pair's and the mirror's offsets change sign at the
output while the gain does not; a SAR that averages one sample of each state sees an offset sigma
of 8 to 23 uV instead of about 1 mV. A small controller (bhima_ctrl) drives the mode pin and tells
the SAR when the output may be sampled; it does not drive the gain and chop pins yet.

## Sources of the figures

Every figure below names its source and the run that made it.

- *Extracted*: all four leaves (mode receiver, bias, op-amp core and divider) simulated from their
  drawn layouts (Magic, C only). Unless a table says otherwise, the figures and the curves come
  from `signoff run signoff/bhima.toml` of 2026-12-26 on the circuit with the chopper, over the
  five corners below, which ended in SIGNOFF PASS, and the gain and nonlinearity figures from
  `signoff sim signoff/bhima.toml gain` at each corner after the gain bench's tolerance was
  tightened that day (design notes, item 62). The PSRR and noise figures come from `signoff sim`
  at tt of the same day, and the bias table from `signoff run signoff/bhima_bias.toml` of
  2026-12-25 (the bias has not changed since).
- *Extracted macro*: the whole buffer extracted as one from its top-level GDS, with the wiring
  between the leaves (`signoff run signoff/bhima_buffer.toml` of 2026-12-26, SIGNOFF PASS).
- *Schematic*: every block on its schematic.
- *Model*: the real-number SystemVerilog model in Verilator, with its parameters measured at the
  same corner.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -20 C | high |
| ss_hot | ss | 1.7 V | 85 C | high |
| ff_hot | ff | 1.9 V | 85 C | low |
| fs_hot | fs | 1.7 V | 85 C | typical |

The crossings that these corners leave out (fs and sf at both temperature ends, ff at 1.7 V,
and the passives against the transistors) were run once outside CI and are reported in the
notes "bhima-buffer: corner-closing run".

## Pins

| Pin | Direction | Macro pin | Function |
|---|---|---|---|
| vdd | supply | met4, left edge | 1.7 to 1.9 V |
| vss | supply | met4, left edge | ground |
| vin | input | met4, bottom edge | sensor channel, 0.2 to 0.6 V (0.1 to 0.3 V at gain 4), from up to 10 kOhm |
| vout | output | met4, right edge | 2 vin (4 vin at gain 4) into the SAR's 2 pF |
| fast | input | met4, bottom edge | mode: high for fast mode, low or open for low power |
| gain4 | input | met4, bottom edge | gain: high for 4, low or open for 2; changed only between acquisitions |
| chop | input | met4, bottom edge | chop state: high for state 1, low or open for state 0; changed only between acquisitions |

fast, gain4 and chop each take about 1 uA from a driver that holds them high (0.97 uA at 1.9 V,
ff, 85 C and 0.90 uA at tt, schematic), the current of the receiver's pull-down, and nothing when
low. The supply rows count only the current from vdd.

The controller's pins (clk, rst_n, fast_req, fast, ready) are in the controller section.

## Specification rows

Worst case over the five corners, both modes, chop state 0 (the state an open pin gives). The
margin is the distance of the worst figure from the limit, as a share of the limit (for the gain,
of the 0.5% that the limit allows). From `signoff run signoff/bhima.toml` of 2026-12-26 with all
four leaves extracted, except the gain, from the gain bench re-run at each corner the same day
(design notes, item 62).

| Row | Limit | Fast mode | Low-power mode | Worst margin | Source |
|---|---|---|---|---|---|
| Closed-loop gain, best-fit slope over 0.2-0.6 V | 1.99 to 2.01 | 1.9990 (ss_cold) | 1.9978 (ss_cold) | 78% (error 0.11% of 0.5%) | extracted |
| 0.1% settling of a 0.6 to 1.0 V step into 2 pF | 1 us / 8 us | 0.678 us (ss_cold) | 3.656 us (ss_cold) | 32% / 54% | extracted |
| The same, whole macro | 1 us / 8 us | 0.675 us (ss_cold) | 3.645 us (ss_cold) | 32% / 54% | extracted macro |
| Phase margin of the gain-2 loop | 55 deg | 67.3 deg (ff_hot) | 77.3 deg (ff_hot) | 22% | extracted |
| Supply current at tt | 140 uA / 25 uA | 86.5 uA | 14.4 uA | 38% / 42% | extracted |
| Input offset sigma, 30 fixed-seed samples | 1.5 mV | 1.071 mV (ff_hot) | 1.039 mV (ss_cold) | 29% | extracted |
| Bias start-up from a 100 us ramp to 1.7 V | 200 us | 85.5 us (ss_cold) | 83.2 us (ss_cold) | 57% | extracted |
| Whole circuit into the SAR under bhima_ctrl, worst kept sample | 4 mV at tt, 10 mV | 0.78 mV at tt, 0.98 mV (ff_hot) | | 81% | extracted, controller RTL |
| Model against transistors, fast settling | 15% | 7.5% (ss_cold) to 10.8% (fs_hot) | | 28% | model and extracted |

The offset rows run at tt, ss_cold, ss_hot and ff_hot. The stretch rows are an offset sigma of
1.0 mV, missed by 1.7% to 7.1% (the chopped offset's sigma, in the chopper section, is 8 to 23 uV),
and a low-power current of 15 uA, met with 14.4 uA.

## Integrator figures

| Quantity | Fast mode | Low-power mode | Conditions | Source |
|---|---|---|---|---|
| Open-loop DC gain | 71.8 dB | 65.7 dB | tt, vout 0.4 to 1.2 V | model bench fit, extracted |
| Gain-bandwidth product | 6.75 MHz (5.29 at ss_cold) | 0.78 MHz (0.55 at ss_cold) | tt | model bench fit, extracted |
| Input pair's gm, 2 pi GBW Cc | 112-144 uS (127 at tt) | 21.3-33.8 uS (26.9 at tt) | five corners, Cc measured at the corner | model bench, extracted |
| Loop crossover of the gain-2 loop | 2.26-3.23 MHz | 0.27-0.54 MHz | five corners | extracted |
| Loop gain at 1 Hz | 65.1-65.8 dB | 58.6-60.3 dB | five corners, vin 0.4 V | extracted |
| Loop gain at vin = 0.2 and 0.6 V | 60.5 dB or more | 57.2 dB or more | five corners | extracted |
| Slew rate, rising and falling | 5.5 and 5.7 V/us (3.6 at ss_cold) | 0.50 and 0.56 V/us (0.32 at ss_cold) | tt, large step into 2 pF | model bench, extracted |
| Integral nonlinearity over the input range (0.1-0.3 V at gain 4) | 0.017 mV (fs_hot); 0.157 mV at gain 4 (fs_hot) | 0.018 mV (ss_cold); 0.063 mV at gain 4 (fs_hot) | at vout, best-fit line | extracted |
| Input range | 0.2 to 0.6 V | 0.2 to 0.6 V | pair headroom at 0.2 V: 179.5 mV (fast), 154.2 mV (low power) at fs_hot | extracted |
| Output range | 0.4 to 1.2 V | 0.4 to 1.2 V | | extracted |
| pbias kick and decay after the 0.4 V step | 3.7-4.1 mV, 0.34-0.42 us | 2.4-3.0 mV, 0.81-1.28 us | five corners | extracted |
| PSRR at 1 kHz, input-referred | 72.5 dB | 72.6 dB | tt | extracted |
| PSRR at 100 kHz, input-referred | 32.3 dB | 33.9 dB | tt | extracted |
| Output noise density at 1 kHz | 125 nV/rtHz | 151 nV/rtHz | tt, with the 10 kOhm source | extracted |
| Output noise density at 100 kHz | 102 nV/rtHz | 134 nV/rtHz | tt | extracted |
| Integrated output noise, 1 Hz to 100 MHz | 209 uV rms | 133 uV rms | tt | extracted |
| of which the divider | 111 uV rms (28% of the power) | 60 uV rms (21%) | tt | extracted |
| of which the 10 kOhm source | 57 uV rms | 20 uV rms | tt | extracted |
| Distortion of a full-scale sine (0.4 to 1.2 V) | -74.4 dB at 327 kHz | -74.1 dB at 32.7 kHz | tt; about -99 dB at a tenth of each frequency | model, with the tt parameters of the earlier core (doc/model.md) |
| Mode-change kick of vout | 36.6-44.0 mV (change to fast) | 19.1-33.8 mV (change to low power) | five corners, change to fast after a long stay at vout 0.4 V, change to low power after a long stay at 1.2 V | extracted |
| Recovery to 0.4 mV after a mode change | can outlast the controller's 2.0 us wait at the hot corners (see Mode controller) | 2.16-5.16 us (to low power) | five corners | extracted |
| Bias block current (core, Iu and start-up detector) | 2.07-3.67 uA | 0.80-1.42 uA | five corners, 1.7 V | extracted |
| Bias core current I0 | 0.277-0.478 uA (0.358 at tt) | same | five corners, 1.7 V | extracted |
| Start-up from a 1 us supply ramp | 3.1-3.9 us | 3.1-3.7 us | five corners, 1.7 V | extracted |
| Start-up from a 1 ms supply ramp | 0.85-0.89 ms | 0.85-0.88 ms | five corners, 1.7 V, from the start of the ramp | extracted |
| Area, whole macro | 24764 um2 | | bounding box, 170.5 x 145.3 um | layout |
| Area, op-amp core | 11823 um2 | | bounding box, 129.1 x 91.6 um | layout |
| Area, divider with its switches and lead capacitors | 4960 um2 | | bounding box, 36.2 x 137.1 um | layout |
| Area, bias | 3608 um2 | | bounding box, 85.9 x 42.0 um | layout |
| Area, mode receiver (three in the macro) | 427 um2 | | bounding box, 34.43 x 12.39 um | layout |

The PSRR and noise figures come from `signoff sim signoff/bhima.toml BENCH --corner tt` with the
benches psrr and noise, in both modes (`--at fast=0` for low power), run on 2026-12-26 with all
four leaves extracted and the chopper in state 0. The noise figures are small-signal estimates
from .noise around the operating point, because ngspice has no periodic noise analysis and its
devices are silent in transient. They are not the noise of a sampled value: the SAR's own switch
and kT/C (45.5 uV rms on 2 pF) add to them. The core's transistors give 60% of the output noise
power in either mode and the divider 21-28%, read from the same runs' per-device totals; the
10 kOhm source, Rz and the bias give the rest. The integrated noise stays above the sampling
capacitor's kT/C. The chopper does not lower this noise: chop changes only between conversions, so it cancels what stays still over two
conversions (offset, and flicker noise far below the conversion rate), not the broadband noise
of each sample.

With a 1 ms ramp the bias current follows the supply and settles once the supply passes about
1.44 to 1.52 V, so the figure measures the ramp rather than the start-up circuit.

## Gain of 4

With gain4 high, the pair's inverting gate (the gate line inn) is switched from fb, the middle
of the divider, to ne, two units above vss, so beta = 1/4 and the input range is 0.1 to 0.3 V.
No DC current flows through the switches, so their 1.1 kOhm adds no gain error, only a pole near
200 MHz with the gate line. In the same state CCC (1.5 pF) leaves the loop with its plate parked
on the replica of o1, which holds beta gm1 / Cc in fast mode, and the lead capacitance moves
with the tap: CFA (0.23 pF) from fb to ne, and CFB's plate from fb to vss. Each switch follows
one pin, so the four states need no logic.

| State | Feedback tap | Miller capacitance | Lead across the upper units |
|---|---|---|---|
| fast, gain 2 | fb | CCA + CCC = 3.0 pF | CFA + CFB = 0.54 pF, 4 units |
| low power, gain 2 | fb | CCA + CCC + CCB = 5.5 pF | CFA + CFB, 4 units |
| fast, gain 4 | ne | CCA = 1.5 pF | CFA = 0.23 pF, 6 units |
| low power, gain 4 | ne | CCA + CCB = 4.0 pF | CFA, 6 units |

The bottom of the gain-4 range sets the core's sizes: at vin = 0.1 V the pair keeps its
saturation only because the mirror runs at half the earlier current density and the CS stage at
a third (design notes, item 52). The rows below are the project's own, from `signoff run
signoff/bhima.toml` of 2026-12-26 with all four leaves extracted, in chop state 0, worst over the
five corners; the gain rows come from the gain bench re-run at each corner the same day (design
notes, item 62). The chopper's rows at gain 4 are in the chopper section.

| Row | Limit | Fast mode | Low-power mode | Source |
|---|---|---|---|---|
| Closed-loop gain, best-fit slope over 0.1-0.3 V | 3.98..4.02 | 3.9958 (ss_cold) | 3.9908 (ss_cold) | extracted |
| Same, mean +- 3 sigma of 30 mismatch samples, tt | 3.98..4.02 | 3.9874..4.0041 | 3.9837..3.9992 | extracted |
| 0.1% settling of a 0.6 to 1.0 V step into 2 pF | 1 us / 8 us | 0.629 us (fs_hot) | 4.830 us (ss_cold) | extracted |
| The same, whole macro | 1 us / 8 us | 0.686 us (ss_hot) | 4.827 us (ss_cold) | extracted macro |
| Phase margin at vin = 0.1, 0.2 and 0.3 V | 55 deg | 61.7 deg (ff_hot, 0.3 V) | 80.2 deg (ff_hot, 0.3 V) | extracted |
| Loop gain at vin = 0.1 and 0.3 V | 46 dB | 47.7 dB (fs_hot, 0.1 V) | 48.3 dB (fs_hot, 0.1 V) | extracted |
| Pair headroom at vin = 0.1 V, Vsd - 4kT/q | 50 mV | 95.9 mV (fs_hot) | 70.1 mV (fs_hot) | extracted |
| Supply current at tt | 140 uA / 25 uA | 86.8 uA | 14.4 uA | extracted |
| gain4 open: closed-loop gain | 1.99..2.01 | 1.9990 (ss_cold) | 1.9978 (ss_cold) | extracted |
| gain4 at vdd/2: supply at tt, phase margin | 140 uA, 55 deg | 86.1 uA (gain 4 chosen), 62.0 deg or more | 80.7 deg or more | extracted |
| Input offset sigma, 30 samples (printed) | | 1.034-1.065 mV | 1.014-1.036 mV | extracted |
| Gain change at mid-range, largest excursion of vout (printed) | | 242-272 mV to gain 2, 288-310 mV to gain 4 | 52-72 mV to gain 2, 45-58 mV to gain 4 | extracted |
| Gain change at mid-range, recovery to 0.4 mV (printed) | | 0.45-0.95 us to gain 2, 0.42-0.62 us to gain 4 | 1.38-2.87 us to gain 2, 1.96-3.79 us to gain 4 | extracted |

The gain change is run with the pin and the input stepping together (0.4 V to 0.2 V and back),
as a SAR's controller would change them between acquisitions, so that vout stays at 0.8 V. The
fast-mode excursion of about 0.3 V comes from the two edges not acting at the same instant: the
loop sees the 0.2 V input step before the receiver's dead time has passed. The low-power slope is
0.2% under 4 because the finite loop gain (about 50 dB at gain 4) takes 1/T off it; over mismatch
at tt its mean - 3 sigma comes to 3.984, so an integrator that needs the full 0.5% in low power should calibrate
the gain. The whole macro's gain-4 settle rows are in the macro section, and the crossings in the
notes "bhima-buffer: corner-closing run".

## Chopper

With chop high the input pair's two sides trade places: side A's gates move from inn to inp and
side B's from inp to inn, and at the branch nodes (each a pair drain joined to its mirror half)
the mirror's gate line moves from side A's branch to side B's while o1 moves the other way. inp
always drives the branch that feeds o1, so the loop's sign and the gain are the same in both
states, while the pair's and the mirror's offsets change sign at the output. A SAR that converts
once in each state and averages the two results sees only what does not change sign: the
systematic offset and what is left of the random one. chop changes only between acquisitions; a
third bhima_mode receives it, and an open pin gives state 0, the circuit as it was before the
chopper.

| Node | State 0 (chop low or open) | State 1 (chop high) |
|---|---|---|
| pair side A gates (ga) | inn | inp |
| pair side B gates (gb) | inp | inn |
| mirror's gate line (ng) | side A's branch (da), the diode | side B's branch (db) |
| o1 (CS gate, Miller capacitors) | side B's branch (db) | side A's branch (da) |

Eight nfet_01v8 switches of w = 1 um, l = 0.15 um do it, in bhima_input_stage, two to each node
above, one on c and one on c_b. None carries DC current: the input switches feed gates, the gate
line's switch joins a drain to gates, and o1 holds only the CS gate and Cc. Their 0.9 to 1.7 kOhm
over the corners (1.1 kOhm at tt, schematic) therefore adds no offset and no gain error, only a
pole at 160-190 MHz against a pair side's 0.7-0.8 pF of gate and one at 0.8-1.4 GHz against a
branch node's ~0.12 pF; the gate line's own 3.5 pF sits on the far side of the switch, and the
gate line's switch stays a quarter to a third of the mirror half's 1/gm (4.2-4.7 kOhm in fast
mode), so the mirror's own pole is not moved. Their junctions and wiring load o1, the gate line and the pair's gates
(inn's extracted capacitance rose from 41.9 to 48.2 fF), and the loop rows, run in both states,
count them. In the drawing the switches stand in two groups of four, the input switches left of
the mirror's ring and the branch switches between the rings; each group is mirrored about its own
centre line, so that a switch of state 0 and its state-1 partner are mirror images and both
states see alike wiring. The state-1 rows check what that leaves.

The rows below are the project's own, from `signoff run signoff/bhima.toml` of 2026-12-26 with all
four leaves extracted (SIGNOFF PASS), worst over the five corners unless stated; the gain rows are
from the gain bench re-run at each corner the same day (design notes, item 62), and the whole
macro's from `signoff run signoff/bhima_buffer.toml` of that day.

| Row | Limit | Fast mode | Low-power mode | Source |
|---|---|---|---|---|
| Chopped offset (mean of the two states), sigma of 30 samples, gain 2 | 0.1 mV | 9.6 uV (ss_cold) | 22.1 uV (ss_cold) | extracted |
| The same at gain 4 | 0.1 mV | 9.6 uV (ss_cold) | 22.6 uV (ss_cold) | extracted |
| Chopped offset, mean of 30 samples (goal), gain 2 | -0.1..0.1 mV | +0.005 to +0.193 mV (missed at ss_hot and ff_hot) | +0.095 to +0.317 mV (missed at three corners) | extracted |
| The same at gain 4 (goal) | -0.1..0.1 mV | +0.015 to +0.223 mV (missed at ss_hot and ff_hot) | +0.114 to +0.346 mV (missed at every corner) | extracted |
| State-1 offset alone, sigma of 30 samples (printed) | | 1.037-1.069 mV; 1.032-1.063 mV at gain 4 | 1.017-1.041 mV; 1.014-1.037 mV at gain 4 | extracted |
| Chop pin open: each sample's offset against its state-0 offset | 10 uV | 0 uV in all 120 samples | 0 uV in all 120 samples | extracted |
| Closed-loop gain in state 1, slope over 0.2-0.6 V | 1.99..2.01 | 1.9990 (ss_cold) | 1.9978 (ss_cold) | extracted |
| Closed-loop gain 4 in state 1, slope over 0.1-0.3 V | 3.98..4.02 | 3.9958 (ss_cold) | 3.9908 (ss_cold) | extracted |
| 0.1% settling of a 0.6 to 1.0 V step into 2 pF, state 1 | 1 us / 8 us | 0.678 us (ss_cold) | 3.655 us (ss_cold) | extracted |
| The same, whole macro | 1 us / 8 us | 0.675 us (ss_cold) | 3.650 us (ss_cold) | extracted macro |
| The same at gain 4, state 1 | 1 us / 8 us | 0.629 us (fs_hot) | 4.835 us (ss_cold) | extracted |
| The same at gain 4, whole macro | 1 us / 8 us | 0.687 us (ss_hot) | 4.827 us (ss_cold) | extracted macro |
| Phase margin of the gain-2 loop in state 1 at vin = 0.2, 0.4 and 0.6 V | 55 deg | 66.4 deg (ff_hot, 0.6 V) | 76.0 deg (ff_hot, 0.6 V) | extracted |
| chop at vdd/2: supply at tt | 140 uA / 25 uA | 86.7 uA | 14.5 uA | extracted |
| chop at vdd/2: phase margin (the receiver settles in state 1: the figures equal state 1's at 0.4 V) | 55 deg | 67.3 deg (ff_hot) | 77.3 deg (ff_hot) | extracted |

The chopped offset at each offset corner, sigma and mean of the same 30 fixed-seed samples, in uV:

| Corner | Fast, gain 2 | Low power, gain 2 | Fast, gain 4 | Low power, gain 4 |
|---|---|---|---|---|
| tt | 8.6, +84 | 18.5, +194 | 8.8, +96 | 19.1, +212 |
| ss_cold | 9.6, +5 | 22.1, +95 | 9.6, +15 | 22.6, +114 |
| ss_hot | 8.9, +110 | 18.7, +253 | 9.2, +125 | 19.4, +274 |
| ff_hot | 8.2, +193 | 16.4, +317 | 9.2, +223 | 17.3, +346 |

![Chopped offset of each sample against its state-0 offset](chop_offset.png)

The chopped offset of each sample hardly depends on its state-0 offset: the pair's and the
mirror's random offsets cancel to 1-2% in the average. What stays is the systematic offset, the
CS's Vgs against the mirror's over the first stage's gain, which keeps its sign in both states.
It moves with the corner over a band about 0.3 mV wide, and three attempts on the CS's size moved
the band but did not narrow it (design notes, item 60), so the goal of 0.1 mV stands open in the
pending list. A system that needs less should subtract a measured offset: at a given corner the
systematic part differs between parts only by the chopped sigma, 8 to 23 uV.

The flip. At mid-range (0.4 V at gain 2, 0.2 V at gain 4) with the SAR's 2 pF on vout, the flip
bench changes chop and reads the largest excursion of vout from its final value and the time to
come back within 0.4 mV of it. On the nominal circuit a flip shows only the switches' own charge,
so the bench runs on the first 14 fixed-seed samples at tt, whose last is the largest offset draw
of the 30 (3.10 mV in state 0, about 2.9 sigma). A real part's output steps by the gain times the
change of offset between the states; the bench gives no figure unless the settled step equals
that, from two operating points of the same draw, within 10% or 0.2 mV. The excursion holds the
step itself and a dip of about 1.7 mV during the receiver's 4 ns break-before-make gap, when o1
and the gate line float (waveforms of samples 7 and 14 in low power at tt). Printed figures, tt:

| Flip | Fast mode | Low-power mode | Source |
|---|---|---|---|
| Largest excursion of vout, gain 2 | 1.4-13.8 mV | 1.3-13.5 mV | extracted |
| Largest excursion of vout, gain 4 | 1.3-25.7 mV | 1.1-25.0 mV | extracted |
| Recovery to 0.4 mV, gain 2 | 0.06-0.20 us | 0.01-1.21 us | extracted |
| Recovery to 0.4 mV, gain 4 | 0.07-0.20 us | 0.01-2.13 us | extracted |

A controller that flips chop between conversions must wait at least the recovery after each flip
(with its margin) before it lets the SAR sample; bhima_ctrl does not drive chop yet.

## Bias

The bias is a constant-gm beta multiplier. Its diode and its K = 4 device are both nfet_01v8 over
a res_high_po resistor, so I0 R = n Vt ln K and gm of the core devices follows 1/R. The bias holds
gm constant, not the current. The input pair, near weak inversion, has gm1 = Ipair/(n Vt), which
then follows 1/R over temperature and process, while the core current moves from -23% (ss_cold) to
+34% (ff_hot) of its 0.362 uA at tt. The startup bench reads n = 1.37 to 1.42 over the five
corners. A start-up detector injects current until the core runs, then turns off.

What the bias holds is shown by the pair's gm, which the model bench reads as 2 pi GBW Cc with Cc
measured at each corner: 131 uS at ss_cold and 140 uS at ss_hot in fast mode (+7% over 105 C)
while I0 rises by 31% between the same corners, and 131 to 185 uS over all five corners, where the
process moves gm as well. pbias leaves the bias through an 83.9 kOhm filter with no bypass, so the
output step kicks it by 3.5 to 3.9 mV in fast mode and it relaxes with 0.37 to 0.46 us.

The bias is drawn (85.9 x 42.0 um) and signed off alone by `signoff run signoff/bhima_bias.toml`
(SIGNOFF PASS, Magic and KLayout DRC, netgen LVS). MN1, MN2 and the 20 mirror units are one array of
w = 4 um, l = 4 um fingers with dummies, MN1 at its centre. The core's eight resistor segments lie
side by side between two dummies, and the filter resistor is drawn as five series pieces of l = 35.4
um beside pbias's exit, whose four extra heads add about 2.1 kOhm (2.5%) to its 83.9 kOhm. The bench
powers the bias up from 0 V into the 81 units of gate that pbias drives in the buffer and reads Iu,
the current of the pbias diode's two units, after 60 us. The band is the constant-gm spread of I0
over the corners (-25% to +35%) and 5% of mirror error either way around the design values of 2.0
and 0.30 uA.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot | Source |
|---|---|---|---|---|---|---|---|
| Iu, fast mode | 1.4-2.85 uA | 2.017 | 1.526 | 2.008 | 2.734 | 2.298 | extracted |
| Iu, low power | 0.21-0.43 uA | 0.307 | 0.234 | 0.307 | 0.412 | 0.346 | extracted |
| I0 (printed) | | 0.362 | 0.277 | 0.362 | 0.486 | 0.416 | extracted |

## Mode receiver

bhima_mode turns a pin into a complementary pair of switch lines: the mode pin into fm and fm_b,
and in two more instances the gain pin into g4 and g4_b and the chop pin into c and c_b. The pin
enters a Schmitt trigger, and a stack of four long NMOS (w = 0.42 um, l = 16 um each) pulls it
down, so an open pin gives the low state. Each output comes from a NOR that is blocked by the
other output through a sense inverter and a slow long-L pull-down, so the outputs break before
they make. The receiver is drawn and signed off alone by `signoff run signoff/bhima_mode.toml`
(Magic and KLayout DRC, netgen LVS; SIGNOFF PASS on 2026-12-26), whose bench drives the pin
through 1 kOhm with 2 ns edges into the gates that fm and fm_b drive in the buffer, with a 0.2 ns
step limit.

| Row | Limit | Worst over the five corners | Range | Source |
|---|---|---|---|---|
| fm at vdd and fm_b at 0, fast mode | 5 mV | 0.069 mV (ff_hot) | 0.001-0.069 mV | extracted |
| fm at 0 and fm_b at vdd, low power | 5 mV | 0.068 mV (ff_hot) | 0.006-0.068 mV | extracted |
| Break-before-make gap at vdd/2, change to fast | 1 ns | 3.39 ns (ff_hot) | 3.39-5.51 ns | extracted |
| Break-before-make gap at vdd/2, change to low power | 1 ns | 3.02 ns (ff_hot) | 3.02-4.98 ns | extracted |

The receiver is drawn in 34.43 x 12.39 um, so three of them stack in the 42 um strip beside the
bias. The pull-down stack takes two rows at the bottom; above it are the two long-L delay NMOS, a
ptap strip, the N band, a channel of four met2 tracks and the P band. Each column's gate is one
poly stem from its PMOS to its NMOS, and the cell uses no metal above met2, so met4 can pass over
it. An open pin with 1 pF on it falls from vdd to the low state in 1.2 to 1.9 us over the five
corners (33 to 48 ns with the receiver alone), on the schematic.

The ports are placed for the macro, in the cell's own coordinates (origin at its lower left):

| Port | Layer | Place |
|---|---|---|
| vdd | met1 | rail along the top, x 0.18-34.25, y 11.21-12.21; no met2 over x 0.5-1.5 |
| vss | met1 | rail along the bottom, x 0.18-34.25, y 0.13-1.13; no met2 over x 0.5-1.5 |
| fast | met2 | 0.3 um wire on the left edge, x 0-0.3, y 2.23-6.96 |
| fm | met2 | 0.3 um wire to the top edge, x 19.12-19.42 |
| fm_b | met2 | 0.3 um wire to the top edge, x 28.12-28.42 |

In the whole buffer (all leaves extracted, `signoff run signoff/bhima.toml` of 2026-12-26) the
supply current at tt is 86.5 uA in fast mode and 14.4 uA in low power. A pin held at vdd/2 comes
up in one defined state and holds it through the hysteresis: the mode pin gives fast mode in the
supply bench at tt (86.7 uA), the gain pin gain 4 in fast mode (86.1 uA), and the chop pin draws
86.7 uA in fast mode and 14.5 uA in low power. The phase margin is 67.3 deg or more with the mode
pin at vdd/2, 62.0 deg or more with the gain pin there, 67.3 deg or more with the chop pin there,
and 77.3 deg or more with the mode pin open.

## The macro

bhima_buffer is drawn as one macro of 170.5 x 145.3 um (24764 um2 against a budget of
25000 um2) by layout/bhima_buffer.py, which places the four drawn leaves and two more mode
receivers, for the gain and chop pins, and joins their ports with straight straps. The divider
stands at the left, next to the core's inverting input, so the gate line inn runs only 5 um on
met4. The bias and the three receivers (gain at the bottom, chop mirrored in the middle, mode at
the top) sit under the core, below a channel of seven met3 tracks for pbias, fm, fm_b, g4, g4_b,
c and c_b, from which met4 risers reach the core's inner ports; g4 and g4_b run on to two met2
trunks at the divider's right edge. The chop receiver, upside down, shares its vss rail with the
mode receiver above it, and two met1 straps join its vdd rail to the gain receiver's below it.
Each receiver's rail is level with the bias's, so that they share met5 straps. vout crosses the
core on met4 to a met3 finger off Cf's bottom plate, clear of the capacitor. vdd and vss reach
every leaf's rails through met5 straps from two met4 spines at the left edge. `make layout` writes
build/gds/bhima_buffer.gds and, with Magic, build/lef/bhima_buffer.lef, in which each pin is on
its own met4 shape and every other shape is an obstruction. Neither file is committed.

`signoff run signoff/bhima_buffer.toml` checks the macro as one: DRC in Magic and KLayout, LVS of
the whole flattened layout against every cell file, the LEF check, and the settling rows on the
macro extracted with its wiring between the leaves, at both gains and in both chop states. It
ended in SIGNOFF PASS on 2026-12-26, and a planted crossing of fm and fm_b at the top is caught by
its LVS.

| Row | Limit | Worst, chop state 0 | Worst, chop state 1 | Source |
|---|---|---|---|---|
| 0.1% settling, fast mode | 1 us | 0.675 us (ss_cold) | 0.675 us (ss_cold) | extracted macro |
| 0.1% settling, low power | 8 us | 3.645 us (ss_cold) | 3.650 us (ss_cold) | extracted macro |
| 0.1% settling at gain 4, fast mode | 1 us | 0.686 us (ss_hot) | 0.687 us (ss_hot) | extracted macro |
| 0.1% settling at gain 4, low power | 8 us | 4.827 us (ss_cold) | 4.827 us (ss_cold) | extracted macro |
| Area | 25000 um2 | 24764 um2, bounding box | | layout |

![Layout of the bhima_buffer macro](bhima_buffer_layout.png)

## Mode controller

bhima_ctrl drives the mode pin from the SAR's 10 MHz clock and raises `ready` when vout may be
sampled. A change of fast_req reaches the sequencer through a two-stage synchroniser, `ready`
falls, `fast` changes one clock later, and `ready` rises again after the new mode's wait. No wait
is cut short, and a request seen during a wait is applied after it with its own wait. The SAR keeps
a sample only if `ready` stayed high through its whole acquisition. Ports, pulse handling and the
checks are described in the notes "Mode controller (bhima_ctrl)".

| Wait | Clocks | Time | Source |
|---|---|---|---|
| After reset | 2200 | 220 us | start-up limit 200 us plus low-power settling 8 us, with margin |
| After a change to fast mode | 20 | 2.0 us | shorter than vout's recovery to 0.4 mV at some hot corners, covered by the first kept sample's acquisition |
| After a change to low power | 75 | 7.5 us | longest recovery to 0.4 mV, 4.98 us (ss_cold), plus 50%, when set; with the gain-4 core and the chopper it is 5.16 us (ss_cold, `signoff run signoff/bhima.toml` of 2026-12-26), and the wait is 45% longer |

The waits were set from the acquire bench, with the controller in d_cosim and all four leaves
extracted, over the five corners and the seven crossings. After a change to fast mode that bench's
recovery figure is short, because it reads vout against its mean from `ready` to the next
acquisition, which pbias's slow relaxation still moves. Against vout's final value, the 2.0 us wait
is shorter than the recovery to within 0.4 mV at the hot corners at either gain when vout stands
near 1.2 V, and at tt at gain 4, so no to-fast recovery figure is given. The first sample kept after
the change still meets the whole-circuit row, because the rest of the tail is small against it by
the end of the sample's 1 us acquisition. The notes "Mode controller (bhima_ctrl)" name the runs
behind this. The goal of a wait 50% longer than the recovery is missed in both directions and is
listed in signoff/pending.

| Check | Result | Source |
|---|---|---|
| ctrl_bench, Verilator, around the model | 0 failures | RTL and model |
| ctrl_reset, Icarus | 0 unknown outputs on the RTL and on the gate-level netlist | RTL, netlist of kit cells |
| Stock OpenROAD flow, sky130hd, slow and fast corners, 5% derate | 0 routing violations, setup slack 77.6 ns, hold slack 0.123 ns | routed layout |
| Area | 131 cells, 1396 um2, and 30 taps on a 55.2 x 55.2 um die | routed layout |

## Curves

![Settling of a 0.6 to 1.0 V step into 2 pF at tt in both modes](settling.png)

Settling at tt, from `signoff run signoff/bhima.toml` of 2026-12-26 (all four leaves extracted,
chop state 0).
The inset shows the error against the final value, with the 0.4 mV band shaded.

![Loop gain and phase of the gain-2 loop at tt](loop_gain.png)

Loop gain and phase by Tian's method at tt, vin = 0.4 V, from the same run.

![Offset over 30 fixed-seed mismatch samples](offset_histogram.png)

Input offset of the 30 mismatch samples at each offset corner, from the same run.

![Layout of bhima_core](bhima_core_layout.png)

![Layout of bhima_divider](bhima_divider_layout.png)

![Layout of bhima_mode](bhima_mode_layout.png)

![Layout of bhima_bias](bhima_bias_layout.png)

The chopped offset's plot is in the chopper section, from the same run. The layout pictures are
made from the drawn GDS by layout/plot_layout.py, the curves from the run folders by
doc/plot_curves.py (`make plots`); both are generated files.
