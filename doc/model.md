# bhima_buffer real-number model

The model (model/bhima_model.sv) is the gain-2 loop written as its equations: a two-stage Miller
op-amp with DC gain, GBW, slew rate, offset and a second pole, closed through its own divider
(R1, R2, Cf and C_fb) into the SAR's 2 pF. It runs in Verilator at a fixed step DT (0.5 ns), each
rising edge of `step` advancing it by one step, in whichever mode the `fast` pin selects. Every
figure has a value for each mode, and the model bench fits them at each corner from the extracted
core and divider.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| step | input | logic | each rising edge advances the model by DT |
| vin | input | real | V at the amplifier's input |
| fast | input | logic | mode pin: 1 fast, 0 low power |
| vout | output | real | V |

## Equations

In each step, with the figures of the mode that `fast` selects:

- the error is e = vin + Vos - v(fb);
- the Miller integrator x moves by dx/dt = SR tanh(2 pi GBW e / SR) - 2 pi GBW E(x), with SR the
  rising or falling slew rate by the sign of e, and E(v) the error that holds the output at v,
  0.8 V/A0 plus the integral of 1/A from 0.8 V, 1/A being linear between the three points where
  A0 is read (vout 0.4, 0.8 and 1.2 V);
- vout follows x through the second pole p2;
- fb obeys (Cf + C_fb) dv(fb)/dt = (vout - v(fb))/R1 - v(fb)/R2 + Cf dvout/dt + Cx dvin/dt, where
  Cx is the share of C_fb that the input pair returns to vin through its tail node;
- at a change of mode, x and vout are displaced by the new mode's kick and recover through the
  loop.

The tanh is the input pair's large-signal current, which makes slewing, and the distortion of a
fast full-scale sine, part of the same equation as the small-signal GBW. The divider's Cf against
C_fb gives the doublet that carries the slow end of fast-mode settling.

## Parameters

Defaults are the typical corner's figures (model bench, `signoff sim signoff/bhima.toml model
--corner tt`, extracted core and divider, bhima_mode and bhima_bias from their schematics). A
bench can replace all of them at run time with `+params=FILE`, a file of "NAME value" lines (the
model bench writes model_params.txt in this form). The file must name each of the 28 figures
exactly once, with positive values except VOS and KICK: an unreadable file, an unknown, repeated or
missing name, or a value that is not a number stops the run. DT is fixed at elaboration.

| Figure (_FAST, _LP) | Unit | tt fast | tt low power |
|---|---|---|---|
| A0 (vout 0.8 V) | V/V | 3934 | 1604 |
| A0_BOTTOM (vout 0.4 V) | V/V | 3380 | 1566 |
| A0_TOP (vout 1.2 V) | V/V | 3963 | 1478 |
| GBW | MHz | 7.118 | 0.777 |
| P2 | MHz | 35.61 | 5.087 |
| SR_RISE | V/us | 5.141 | 0.479 |
| SR_FALL | V/us | 5.862 | 0.537 |
| VOS | mV | 0.342 | 0.557 |
| R1, R2 | kOhm | 200.0, 200.0 | 200.0, 200.0 |
| CF | pF | 0.504 | 0.504 |
| CFB | pF | 0.594 | 0.485 |
| CX | pF | 0.122 | 0.043 |

KICK_TO_FAST (28.7 mV) and KICK_TO_LP (32.9 mV) are the acquire bench's first excursions at tt
under the controller, on the extracted core and divider. The model bench does not measure them and
writes them as 0. The change to low power also undershoots by about 17 mV over 4 us at ss_hot,
which a step on vout does not reproduce.

## Model bench

The bench is one command (`python3 benches/model.py`, bench `model` in signoff/bhima.toml) that
signoff runs once a corner. In that run it simulates, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

- benches/model_loop.sp in each mode at vin 0.2, 0.4 and 0.6 V: Tian's loop gain T, the node
  voltages of the same run, and a closed-loop AC run with the input driven, all with pbias held
  in AC;
- benches/model_slew.sp in each mode: vin 0.2 -> 0.6 -> 0.2 V;
- benches/settle.sp in fast mode, the same deck as the settle rows.

A0 is |T/beta| at 1 Hz with beta = v(fb)/v(vout). GBW and p2 match A = T/beta in magnitude and
phase at the loop's crossover, which removes the divider's own phase from p2. R1 + R2 is the DC
resistance seen by the probe and R2/(R1 + R2) the DC ratio; Cf, C_fb and Cx come from a least-squares
fit of fb's current balance between 0.3 and 10 MHz over both AC runs (in low power with Cf held at
the fast-mode value). The slew rates are the steepest 20 ns (low power 100 ns) of the slew run, and
Vos is vout/A0 less v(vin) - v(fb) at the operating point. The bench then builds the model in
Verilator, steps it from 0.3 to 0.5 V (5 ns edge at 1 us) in both modes, and prints
settle_err_pct = 100 |t_model - t_tr| / t_tr for fast mode, with settling to 0.4 mV of the mean of
the last 1 us, timed from the input's 50% point as in the settle bench.

pbias is held in the loop runs because the output reaches it through the load's gate-drain
capacitance, and from there returns to vout through the load and to fb through the tail. In AC
that path bends T and v(fb)/v(vout) below 1 MHz and so moves the fitted GBW, p2 and divider, while
in the step its two returns nearly cancel (design notes, item 43). The model has no pbias path.

The measurements are in
benches/meas/model_fit.py, with their tests in tests/test_model_fit.py; tests/test_model.py holds
the model to known answers and to bad parameter files.

Results of `signoff sim signoff/bhima.toml model --corner CORNER` at each corner (model figures
fitted on the extracted core and divider; "transistors" is that run's settle deck):

| Corner | settle_err_pct | before pbias was held (%) | fast settling, model (us) | fast settling, transistors (us) | low-power settling, model (us) | GBW fast / lp (MHz) | p2 fast / lp (MHz) | SR rise fast / lp (V/us) | pm fast / lp, model (deg) | pm fast / lp, transistors (deg) | Cf, C_fb, Cx fast (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.47 | 0.42 | 0.469 | 0.476 | 2.92 | 7.12 / 0.777 | 35.6 / 5.09 | 5.14 / 0.479 | 82.9 / 86.0 | 83.2 / 85.4 | 0.504, 0.594, 0.122 |
| ss_cold | 10.43 | 14.26 | 0.421 | 0.470 | 3.86 | 6.04 / 0.607 | 50.6 / 4.90 | 3.87 / 0.349 | 86.0 / 87.2 | 86.3 / 86.7 | 0.530, 0.566, 0.088 |
| ss_hot | 5.93 | 11.02 | 0.4995 | 0.531 | 4.17 | 4.96 / 0.546 | 26.4 / 3.01 | 3.81 / 0.354 | 83.8 / 86.2 | 84.0 / 85.0 | 0.585, 0.641, 0.130 |
| ff_hot | 1.66 | 1.55 | 0.4435 | 0.451 | 2.15 | 8.55 / 1.00 | 27.7 / 5.10 | 7.01 / 0.670 | 78.9 / 84.0 | 79.4 / 83.5 | 0.454, 0.605, 0.161 |
| fs_hot | 1.07 | 2.73 | 0.5185 | 0.513 | 2.90 | 6.44 / 0.766 | 27.9 / 4.40 | 5.31 / 0.514 | 81.7 / 85.4 | 82.0 / 84.6 | 0.518, 0.634, 0.161 |

The model_settle row (at most 15%) holds at every corner, with 4.6 points to spare at ss_cold.
The model is still the faster one at both slow corners. The part left is small-signal: about 2.3 fF
of wiring between the pair's inn gate and o1 lets the first stage's output into fb, which the
lumped divider cannot hold (design notes, item 43). Each corner's bench takes 47-51 s on one core, of
which 11-12 s is the Verilator build.

The project row model_gbw_fast holds the fitted fast-mode GBW to the design budget of 5 MHz at tt
(7.11 MHz). The planted fault tests/faults/ccb_switch_on_fm.patch ties CCB's switch to fm, so fast
mode carries 6.0 pF: the bench then fits 4.26 MHz, and the model still follows the faulty
transistors (settle_err_pct 3.9%, 0.648 us against 0.674 us), so the fault shows in the model's
own figures rather than as a disagreement.

## Long records

Both records are make targets outside CI, run on the model alone: `make model-linearity` and
`make model-spectrum`, with the tt defaults or with a model bench run's figures
(`PARAMS=build/signoff/model_ss_cold/spec/model/ss_cold/model_params.txt`, from
`signoff sim signoff/bhima.toml model --corner ss_cold --out build/signoff/model_ss_cold`). The
results below were run on 2026-12-25.

**Linearity.** vin from 0.2 to 0.6 V in 0.1 mV steps (4001 points), held 2 us (fast) or 10 us
(low power) at each, vout read at the end of each hold; gain is the best-fit slope and INL the
largest residual from that line.

| Figures | Mode | Gain (V/V) | Within 1.99..2.01 | INL (mV) | At vin (V) |
|---|---|---|---|---|---|
| tt (defaults) | fast | 1.99895 | yes | +0.0078 | 0.200 |
| tt (defaults) | low power | 1.99746 | yes | -0.0084 | 0.600 |
| ss_cold | fast | 1.99889 | yes | +0.0048 | 0.200 |
| ss_cold | low power | 1.99728 | yes | -0.0143 | 0.600 |

For comparison, the gain bench on the extracted core and divider (`signoff sim signoff/bhima.toml
gain --corner tt,ss_cold --samples 0`) gives 1.999 fast and 1.9976 low power at tt, with 0.019 mV
and 0.0077 mV of INL. The model's INL comes only from A0 changing with vout. It has no
common-mode term, so it cannot show the pair's own nonlinearity over the input range.

**Spectrum.** A full-scale sine (vin 0.4 V +- 0.2 V), 67 cycles in 4096 coherent samples, after
20 us (fast) or 100 us (low power) of settling; harmonics 2 to 9 make the THD. The model is
noiseless, so the floor is numerical.

| Figures | Mode | Frequency (kHz) | Fundamental (V peak) | THD (dB) | SFDR (dB) | Worst spur |
|---|---|---|---|---|---|---|
| tt (defaults) | fast | 327.15 | 0.3986 | -74.4 | 75.1 | 3rd |
| tt (defaults) | fast | 32.71 | 0.3998 | -98.8 | 99.2 | 2nd |
| tt (defaults) | low power | 32.71 | 0.3983 | -74.1 | 74.7 | 3rd |
| tt (defaults) | low power | 3.27 | 0.3995 | -99.4 | 100.8 | 2nd |
| ss_cold | fast | 327.15 | 0.3971 | -68.5 | 69.6 | 3rd |
| ss_cold | fast | 32.71 | 0.3997 | -103.4 | 104.2 | 2nd |
| ss_cold | low power | 32.71 | 0.3973 | -66.6 | 67.2 | 3rd |
| ss_cold | low power | 3.27 | 0.3994 | -94.0 | 94.5 | 2nd |

At the higher frequency of each mode the third harmonic of the pair's tanh dominates, and it grows
where the slew rate is lower (ss_cold). At the lower frequency the second harmonic of A0's change
with vout is all that is left.
