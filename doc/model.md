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

Defaults are the typical corner's figures from a model bench run (`signoff sim
signoff/bhima.toml model --corner tt`) made with the core and the divider extracted and the mode
receiver and the bias on their schematics, before the mirror was enlarged; they serve the
controller's testbench. The model bench measures each corner's own figures at run time. A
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
in the step its two returns nearly cancel (design notes, item 46). The model has no pbias path.

The measurements are in
benches/meas/model_fit.py, with their tests in tests/test_model_fit.py; tests/test_model.py holds
the model to known answers and to bad parameter files.

Results of the model bench in `signoff run signoff/bhima.toml` of 2026-12-25, with all four leaves
extracted ("transistors" is that run's settle deck; gm1 is 2 pi GBW Cc, with CCA and CCB measured
at the corner):

| Corner | settle_err_pct | fast settling, model (us) | fast settling, transistors (us) | low-power settling, model (us) | GBW fast / lp (MHz) | gm1 fast / lp (uS) |
|---|---|---|---|---|---|---|
| tt | 3.05 | 0.490 | 0.475 | 2.79 | 7.06 / 0.781 | 155 / 29.3 |
| ss_cold | 3.97 | 0.400 | 0.416 | 4.19 | 5.30 / 0.537 | 131 / 22.6 |
| ss_hot | 9.31 | 0.405 | 0.446 | 3.48 | 5.68 / 0.639 | 140 / 26.9 |
| ff_hot | 1.43 | 0.426 | 0.420 | 1.81 | 9.47 / 1.14 | 185 / 37.9 |
| fs_hot | 4.48 | 0.502 | 0.480 | 2.46 | 7.21 / 0.876 | 159 / 32.9 |

The model_settle row (at most 15%) holds at every corner, with 5.7 points to spare at ss_hot, and
the 5% goal is missed there alone (signoff/pending). The model is still the faster one at both
slow corners. The part left is small-signal: about 2.3 fF
of wiring between the pair's inn gate and o1 lets the first stage's output into fb, which the
lumped divider cannot hold (design notes, item 46). Each corner's bench takes 47-51 s on one core, of
which 11-12 s is the Verilator build.

The project row model_gbw_fast holds the fitted fast-mode GBW to the design budget of 5 MHz at tt
(7.06 MHz). The planted fault tests/faults/ccb_switch_on_fm.patch ties CCB's switch to fm, so fast
mode carries 6.0 pF: in the same run the bench fits 4.26 MHz. In an earlier run (core and divider
extracted, first mirror) the model still followed the faulty transistors (settle_err_pct 3.9%,
0.648 us against 0.674 us), so the fault shows in the model's own figures rather than as a
disagreement.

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
