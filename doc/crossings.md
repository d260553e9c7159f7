# bhima-buffer: corner-closing run

The sign-off corners (tt, ss_cold, ss_hot, ff_hot and fs_hot) leave out crossings that the
specification's ranges allow. Each block's shortest benches are run once at those crossings,
outside CI, with `make crossings`. It runs `signoff sim signoff/crossings/bhima_crossings.toml
BENCH --corner CORNER` for the benches gain (core and divider), loop (the loop's stability),
settle (speed), startup (bias) and supply (mode receiver), and keeps each log in build/crossings/.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_1v7 | ff | 1.7 V | 85 C | low |
| fs_hot (now a sign-off corner) | fs | 1.7 V | 85 C | typical |
| fs_cold | fs | 1.7 V | -20 C | typical |
| sf_hot | sf | 1.7 V | 85 C | typical |
| sf_cold | sf | 1.7 V | -20 C | typical |
| ss_cold_rclow | ss | 1.7 V | -20 C | low |
| ss_hot_rclow | ss | 1.7 V | 85 C | low |
| ff_hot_rchigh | ff | 1.9 V | 85 C | high |

In this kit fs is the slow NMOS with the fast PMOS: the lvt PMOS threshold moves by about
155 mV, the lvt NMOS by about 27 mV.

## Failure found, and its mend

On 2026-12-25, with the schematic as it had landed (pair at w=48 l=1.5), the gain bench at fs,
85 C, 1.7 V gave the pair 38.9 mV (fast) and 41.9 mV (low power) of headroom at vin = 0.2 V,
against the project's 50 mV rows, and 0.63 mV of integral nonlinearity in fast mode. The gain
itself was still 1.9970. The pair was moved to w=36 l=2 (design notes, item 20), which gives
71.7 mV and 69.2 mV there, and that crossing became the fifth sign-off corner, fs_hot, so every
row is now judged there too.

## Run of 2026-12-25 on the schematic

Every block on its schematic, except the divider, which was already drawn and extracted. The
pair was at w=36 l=2, and pbias had no filter yet (a DC-neutral change). Every row that the
sign-off configuration judges was met at every crossing. The supply rows are judged at tt alone;
their crossing values are printed for information, and the low-power stretch of 15 uA is
exceeded at three crossings (stretch rows gate nothing).

| Row | ff_hot_1v7 | fs_cold | sf_hot | sf_cold | ss_cold_rclow | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| gain_fast (V/V) | 1.9988 | 1.9988 | 1.9990 | 1.9990 | 1.9991 | 1.9990 | 1.9989 |
| gain_lp | 1.9975 | 1.9974 | 1.9976 | 1.9976 | 1.9976 | 1.9976 | 1.9976 |
| gain_fast_mismatch (3 sigma, low end) | 1.9961 | 1.9959 | 1.9963 | 1.9963 | 1.9963 | 1.9962 | 1.9961 |
| gain_lp_mismatch (3 sigma, low end) | 1.9948 | 1.9946 | 1.9948 | 1.9948 | 1.9948 | 1.9948 | 1.9949 |
| headroom_fast (mV) | 172.3 | 194.5 | 365.1 | 489.6 | 393.0 | 268.5 | 199.8 |
| headroom_lp (mV) | 170.8 | 189.3 | 366.5 | 485.3 | 389.2 | 269.1 | 199.0 |
| pm_fast (deg) | 78.4 | 83.7 | 81.3 | 83.7 | 80.8 | 78.3 | 84.6 |
| pm_lp (deg) | 82.7 | 85.5 | 83.8 | 85.4 | 83.9 | 82.3 | 85.9 |
| pm at vin = 0.2 and 0.6 V, fast (deg) | 77.7 | 82.9 | 80.6 | 82.8 | 79.9 | 77.5 | 84.0 |
| pm at vin = 0.2 and 0.6 V, low power (deg) | 81.1 | 84.0 | 82.1 | 83.8 | 82.2 | 80.7 | 84.4 |
| loop gain at vin = 0.2 and 0.6 V, fast (dB) | 62.2 | 62.9 | 64.7 | 64.7 | 65.1 | 64.4 | 63.0 |
| loop gain at vin = 0.2 and 0.6 V, low power (dB) | 56.8 | 56.9 | 56.7 | 56.7 | 56.9 | 56.9 | 57.3 |
| settle_fast (us) | 0.481 | 0.541 | 0.611 | 0.567 | 0.447 | 0.481 | 0.362 |
| settle_lp (us) | 2.15 | 2.70 | 3.00 | 2.84 | 2.08 | 2.22 | 3.59 |
| startup, worse mode (us) | 78.8 | 80.2 | 79.2 | 81.8 | 82.3 | 77.4 | 83.0 |
| supply, fast (uA) | 99.3 | 85.2 | 82.3 | 82.9 | 96.7 | 96.2 | 78.1 |
| supply, low power (uA) | 16.6 | 14.0 | 13.7 | 13.7 | 16.0 | 16.0 | 13.3 |
| supply, pin at vdd/2 (uA) | 99.9 | 85.3 | 82.5 | 82.9 | 96.8 | 96.5 | 79.6 |
| phase margin, pin at vdd/2 and open (deg) | 78.4 | 83.7 | 81.3 | 83.7 | 80.8 | 78.3 | 84.6 |

The pin rows give the same figures as the driven modes: at vdd/2 the receiver settles in fast
mode, and an open pin in low power.

## Run of 2026-12-25 on the extracted core and divider

`make crossings` again, after the core was drawn and Cf re-centred (17.0 um), with the core and
the divider simulated from their extracted layouts and the mode receiver and bias on their
schematics. It took 17 minutes while other jobs shared the machine. Every row that the sign-off
configuration judges was met at every crossing. The supply rows are printed for information (they
are judged at tt alone), and the low-power stretch of 15 uA is exceeded at the same three
crossings as before. At ss_hot_rclow the mode pin at vdd/2 selects low power (17.2 uA), which is a
defined mode as the receiver intends.

| Row | ff_hot_1v7 | fs_cold | sf_hot | sf_cold | ss_cold_rclow | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| gain_fast (V/V) | 1.99884 | 1.99876 | 1.99903 | 1.99904 | 1.99907 | 1.99899 | 1.99889 |
| gain_lp | 1.99757 | 1.99749 | 1.99751 | 1.99749 | 1.99753 | 1.99753 | 1.99766 |
| gain_fast_mismatch (3 sigma, low end) | 1.9965 | 1.9964 | 1.9967 | 1.9967 | 1.9967 | 1.9967 | 1.9966 |
| gain_lp_mismatch (3 sigma, low end) | 1.9952 | 1.9951 | 1.9952 | 1.9951 | 1.9952 | 1.9952 | 1.9953 |
| headroom_fast (mV) | 171.8 | 193.1 | 366.6 | 491.1 | 393.6 | 269.1 | 199.3 |
| headroom_lp (mV) | 170.1 | 187.7 | 368.3 | 486.9 | 389.9 | 269.9 | 198.2 |
| pm_fast (deg) | 78.7 | 84.0 | 81.4 | 83.6 | 80.9 | 78.5 | 84.7 |
| pm_lp (deg) | 82.8 | 85.8 | 83.5 | 85.1 | 83.7 | 82.2 | 86.1 |
| pm at vin = 0.2 and 0.6 V, fast (deg) | 78.1 | 83.3 | 80.7 | 82.8 | 80.1 | 77.8 | 84.1 |
| pm at vin = 0.2 and 0.6 V, low power (deg) | 81.2 | 84.3 | 81.8 | 83.3 | 82.0 | 80.4 | 84.6 |
| loop gain at vin = 0.2 and 0.6 V, fast (dB) | 62.2 | 62.9 | 64.6 | 64.6 | 65.0 | 64.4 | 63.1 |
| loop gain at vin = 0.2 and 0.6 V, low power (dB) | 56.8 | 57.0 | 56.4 | 56.4 | 56.7 | 56.7 | 57.4 |
| settle_fast (us) | 0.471 | 0.458 | 0.565 | 0.529 | 0.446 | 0.479 | 0.698 |
| settle_lp (us) | 2.06 | 2.59 | 3.01 | 2.92 | 2.10 | 2.18 | 3.48 |
| startup, worse mode (us) | 78.5 | 80.2 | 79.4 | 81.7 | 82.3 | 77.1 | 82.7 |
| supply, fast (uA) | 100.4 | 87.1 | 80.6 | 80.8 | 95.4 | 95.1 | 79.0 |
| supply, low power (uA) | 16.9 | 14.5 | 13.3 | 13.2 | 15.6 | 15.7 | 13.5 |
| supply, pin at vdd/2 (uA) | 100.9 | 87.2 | 80.8 | 80.8 | 95.4 | 17.2 | 80.5 |
| phase margin, pin at vdd/2 and open (deg) | 78.7 | 84.0 | 81.4 | 83.6 | 80.9 | 78.5 | 84.7 |

The slowest fast-mode settling of all runs is still the passives-against-transistors crossing
ff_hot_rchigh (0.698 us, limit 1 us), where Cf is high and C_fb low, so the lead overshoots and
leaves a tail. It is inside the limit with 30% to spare, so it is kept as a recorded crossing
rather than a sixth corner.


## Run of 2026-12-25 on the drawn macro

`make crossings` once more, with all four leaves (mode receiver, bias, core and divider)
simulated from their extracted layouts: the constant-gm bias, the larger mirror and the folded
divider. It took 22 minutes while the acquire bench ran beside it. Every row that the sign-off
configuration judges was met at every crossing. The supply rows are printed for information
(they are judged at tt alone). The constant-gm core current rises with temperature, so the
supply is highest at the hot crossings (114.9 uA fast and 19.3 uA low power at ff_hot_1v7), and
the low-power stretch of 15 uA is exceeded at the four hot crossings. With the pin at vdd/2 the
receiver settles in one defined mode, which its hysteresis holds from the state each bench starts
in: the supply bench finds low power at sf_cold and fast mode elsewhere, the loop bench low power
at sf_cold and ss_cold_rclow.

| Row | ff_hot_1v7 | fs_cold | sf_hot | sf_cold | ss_cold_rclow | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| gain_fast (V/V) | 1.9988 | 1.9987 | 1.9991 | 1.9991 | 1.9991 | 1.9990 | 1.9989 |
| gain_lp (V/V) | 1.9979 | 1.9974 | 1.9980 | 1.9975 | 1.9975 | 1.9980 | 1.9980 |
| gain_fast_mismatch (V/V) | 1.9965 | 1.9964 | 1.9968 | 1.9967 | 1.9968 | 1.9967 | 1.9966 |
| gain_lp_mismatch (V/V) | 1.9956 | 1.9951 | 1.9956 | 1.9952 | 1.9952 | 1.9957 | 1.9957 |
| headroom_fast (mV) | 172.5 | 192.5 | 366.9 | 490.8 | 393.3 | 269.6 | 199.9 |
| headroom_lp (mV) | 169.7 | 187.5 | 367.6 | 486.7 | 389.7 | 269.2 | 197.8 |
| pm_fast (deg) | 74.7 | 78.4 | 77.8 | 77.9 | 74.9 | 74.5 | 81.4 |
| pm_lp (deg) | 80.4 | 82.3 | 81.7 | 81.7 | 80.1 | 79.9 | 84.6 |
| pm_fast_range_ends (deg) | 74.1 | 77.8 | 77.2 | 77.1 | 74.2 | 73.9 | 80.9 |
| pm_lp_range_ends (deg) | 79.1 | 80.6 | 80.2 | 79.7 | 78.2 | 78.5 | 83.4 |
| loop_gain_fast_range_ends (dB) | 62.9 | 63.4 | 66.0 | 65.1 | 65.5 | 65.6 | 64.0 |
| loop_gain_lp_range_ends (dB) | 58.2 | 57.2 | 58.5 | 56.2 | 56.6 | 58.9 | 58.8 |
| settle_fast (us) | 0.44 | 0.484 | 0.522 | 0.548 | 0.448 | 0.443 | 0.686 |
| settle_lp (us) | 1.72 | 2.79 | 2.51 | 3.15 | 2.22 | 1.78 | 2.97 |
| startup (us) | 81.0 | 83.9 | 81.1 | 85.7 | 86.0 | 80.3 | 83.2 |
| startup_ramp_1us (us) | 3.24 | 3.61 | 3.67 | 3.69 | 3.15 | 3.43 | 3.73 |
| startup_ramp_1ms (us) | 852.1 | 880.2 | 856.4 | 890.9 | 891.5 | 845.0 | 876.1 |
| idd_fast (uA) | 114.9 | 76.2 | 93.9 | 70.2 | 84.0 | 111.8 | 91.9 |
| idd_lp (uA) | 19.3 | 12.7 | 15.5 | 11.5 | 13.8 | 18.4 | 15.7 |
| idd_pin_mid (uA) | 115.5 | 76.2 | 94.1 | 14.0 | 84.0 | 112.1 | 93.4 |
| idd_pin_open (uA) | 19.3 | 12.7 | 15.5 | 11.5 | 13.8 | 18.4 | 15.7 |
| pm_pin_mid (deg) | 74.7 | 78.4 | 77.8 | 81.7 | 80.1 | 74.5 | 81.4 |
| pm_pin_open (deg) | 80.4 | 82.3 | 81.7 | 81.7 | 80.1 | 79.9 | 84.6 |

The gain-mismatch rows give the low end of mean - 3 sigma over 30 samples. The slowest fast-mode
settling is again ff_hot_rchigh (0.686 us, limit 1 us).

The acquire bench, which `make crossings` does not run, was run once at each crossing with
`signoff sim signoff/crossings/bhima_crossings.toml acquire --corner CROSSING` to set the
controller's waits (design notes, item 49), with a 7.4 us wait after a change to low power:

| Figure | ff_hot_1v7 | fs_cold | sf_hot | sf_cold | ss_cold_rclow | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| err_mv, worst kept sample (mV) | 0.71 | 1.10 | 0.55 | 0.76 | 0.95 | 0.75 | 0.69 |
| recovery after a change to low power (us) | 2.23 | 4.05 | 3.81 | 4.37 | 3.54 | 2.14 | 2.95 |

The bench's recovery after a change to fast is not given. It reads vout against its mean from
`ready` to the next acquisition, which pbias's slow relaxation still moves, so it is shorter than
the recovery to vout's final value (notes "Mode controller (bhima_ctrl)").

## Run of 2026-12-25 with the gain of 4

`make crossings` once more on the drawn macro's leaves, all four extracted, after the gain of 4
was built: the second receiver, the tap switches and split Cf in the divider, CCC switched with
the gain, and the pair, mirror and CS resized for the bottom of the 0.1-0.3 V range (design notes,
items 51 to 54). It took 31 minutes with other runs beside it. Every row that the sign-off
configuration judges was met at every crossing, at both gains. The supply rows are printed for
information (they are judged at tt alone), and the low-power stretch of 15 uA is exceeded at the
four hot crossings, as before. The gain-4 mismatch rows, judged at tt in the sign-off, were run here
as well. With a pin at vdd/2 the receiver settles in one defined state: the mode pin gives low power
at sf_cold and ss_hot_rclow in the supply bench.

| Row | ff_hot_1v7 | fs_cold | sf_hot | sf_cold | ss_cold_rclow | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| gain_fast (V/V) | 1.9991 | 1.999 | 1.9991 | 1.999 | 1.9991 | 1.9991 | 1.9991 |
| gain_lp (V/V) | 1.9982 | 1.998 | 1.998 | 1.9977 | 1.9978 | 1.9981 | 1.9982 |
| headroom_fast (mV) | 277.5 | 275.9 | 464.4 | 568.6 | 473.9 | 375 | 301.6 |
| headroom_lp (mV) | 252.4 | 257.7 | 446.1 | 554.3 | 458.4 | 353.9 | 280 |
| gain_fast_mismatch (V/V) | 1.9959 | 1.9957 | 1.9959 | 1.9958 | 1.9958 | 1.9959 | 1.9959 |
| gain_lp_mismatch (V/V) | 1.995 | 1.9948 | 1.9949 | 1.9946 | 1.9947 | 1.995 | 1.9951 |
| gain4_fast (V/V) | 3.9966 | 3.9952 | 3.996 | 3.9958 | 3.9959 | 3.9962 | 3.9964 |
| gain4_lp (V/V) | 3.9925 | 3.9912 | 3.9917 | 3.9906 | 3.991 | 3.9922 | 3.9926 |
| gain4_fast_mismatch (V/V) | 3.9877 | 3.9861 | 3.9872 | 3.9869 | 3.9869 | 3.9872 | 3.9874 |
| gain4_lp_mismatch (V/V) | 3.9838 | 3.9826 | 3.9832 | 3.9821 | 3.9825 | 3.9836 | 3.984 |
| headroom4_fast (mV) | 192.9 | 190.8 | 380.6 | 484.9 | 389.8 | 291 | 216.3 |
| headroom4_lp (mV) | 168 | 173 | 362.5 | 471 | 374.7 | 270.1 | 194.9 |
| gain4_pin_open (V/V) | 1.9982 | 1.998 | 1.998 | 1.9977 | 1.9978 | 1.9981 | 1.9982 |
| pm_fast (deg) | 69.18 | 73.05 | 72.64 | 73.08 | 69.37 | 68.7 | 76.49 |
| pm_lp (deg) | 77.91 | 80.35 | 79.61 | 80.08 | 78.02 | 77.42 | 82.58 |
| pm_fast_range_ends (deg) | 68.24 | 71.62 | 71.71 | 72.12 | 67.84 | 67.31 | 75.9 |
| pm_lp_range_ends (deg) | 76.51 | 78.39 | 78.05 | 77.88 | 75.8 | 75.83 | 81.31 |
| loop_gain_fast_range_ends (dB) | 63.5 | 63.49 | 64.84 | 64.45 | 64.72 | 64.89 | 64.03 |
| loop_gain_lp_range_ends (dB) | 59.11 | 58.36 | 58.44 | 56.87 | 57.45 | 59.09 | 59.68 |
| pm_pin_mid (deg) | 69.18 | 73.05 | 72.64 | 80.08 | 78.02 | 68.7 | 76.49 |
| pm_pin_open (deg) | 77.91 | 80.35 | 79.61 | 80.08 | 78.02 | 77.42 | 82.58 |
| pm4_fast (deg) | 62.26 | 67.46 | 66.62 | 67.86 | 63.11 | 61.72 | 71.29 |
| pm4_lp (deg) | 80.14 | 81.22 | 81.09 | 80.8 | 79.62 | 79.84 | 82.98 |
| loop_gain4_fast_range_ends (dB) | 55.27 | 55.66 | 58.58 | 58.37 | 58.53 | 58.15 | 56.59 |
| loop_gain4_lp_range_ends (dB) | 52.29 | 52.05 | 52.35 | 50.83 | 51.4 | 52.93 | 52.97 |
| pm_gain4_pin_mid (deg) | 62.49 | 67.75 | 66.89 | 73.62 | 63.43 | 61.99 | 71.52 |
| settle_fast (us) | 0.449 | 0.533 | 0.552 | 0.56 | 0.442 | 0.443 | 0.504 |
| settle_lp (us) | 1.608 | 2.568 | 2.378 | 2.938 | 2.003 | 1.638 | 2.868 |
| settle4_fast (us) | 0.5 | 0.513 | 0.572 | 0.383 | 0.441 | 0.493 | 0.467 |
| settle4_lp (us) | 2.3 | 3.359 | 3.27 | 3.889 | 2.694 | 2.36 | 3.825 |
| startup (us) | 81.14 | 83.96 | 80.93 | 85.67 | 85.98 | 80.24 | 83 |
| startup_ramp_1us (us) | 3.213 | 3.466 | 3.571 | 3.661 | 3.211 | 3.451 | 3.826 |
| startup_ramp_1ms (us) | 852 | 880.2 | 856.3 | 891 | 891.5 | 844.9 | 876.3 |
| idd_fast (uA) | 115 | 76.14 | 93.87 | 70.18 | 83.96 | 111.7 | 91.98 |
| idd_lp (uA) | 19.36 | 12.66 | 15.44 | 11.48 | 13.76 | 18.39 | 15.8 |
| idd_lp_stretch (uA) | 19.36 (stretch missed) | 12.66 | 15.44 (stretch missed) | 11.48 | 13.76 | 18.39 (stretch missed) | 15.8 (stretch missed) |
| idd_pin_mid (uA) | 115.5 | 76.19 | 94.05 | 13.96 | 83.96 | 19.93 | 93.45 |
| idd_pin_open (uA) | 19.36 | 12.66 | 15.44 | 11.48 | 13.76 | 18.39 | 15.8 |
| idd4_fast (uA) | 115.2 | 76.37 | 94.14 | 70.48 | 84.27 | 112 | 92.16 |
| idd4_lp (uA) | 19.41 | 12.72 | 15.51 | 11.55 | 13.83 | 18.46 | 15.82 |
| idd_gain4_pin_mid (uA) | 114.8 | 75.57 | 93.38 | 69.52 | 83.24 | 114.8 | 92.85 |

The gain-mismatch rows give the low end of mean - 3 sigma over 30 samples. The gain-4 rows are the
hardest here: the low-power slope over mismatch comes to 3.9821 at sf_cold (limit 3.98), because
the finite loop gain (50.8-53.0 dB) takes 0.2% off the nominal slope, and the fast-mode phase
margin at gain 4 falls to 61.7 deg at ss_hot_rclow. The pair's headroom at vin = 0.1 V is 168 mV
or more, against 50 mV. The acquire bench, which `make crossings` does not run, was not run at the
crossings this time.

## Run of 2026-12-26 with the chopper

`make crossings` once more on the drawn macro's leaves, all four extracted, after the chopper was
built: the eight switches in the core, the third receiver for the chop pin and the redrawn, shorter
receiver (design notes, items 56 to 62), and the gain bench at reltol 1e-5. It took 38 minutes on
8 cores with nothing beside it. Every row that the sign-off configuration judges was met at every
crossing, at both gains and in both chop states. The supply rows are printed for information
(they are judged at tt alone), and the low-power stretch of 15 uA is exceeded at the four hot
crossings, as before. The rows run at every corner here, the mismatch rows too, since `signoff sim`
runs them wherever it is asked.

| Row | ff_hot_1v7 | fs_cold | sf_hot | sf_cold | ss_cold_rclow | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|---|
| gain_fast (V/V) | 1.9991 | 1.999 | 1.9991 | 1.999 | 1.9991 | 1.9991 | 1.9991 |
| gain_lp (V/V) | 1.9982 | 1.998 | 1.998 | 1.9977 | 1.9978 | 1.9981 | 1.9982 |
| headroom_fast (mV) | 277.49 | 275.95 | 464.36 | 568.6 | 473.94 | 375 | 301.57 |
| headroom_lp (mV) | 252.43 | 257.73 | 446.13 | 554.27 | 458.36 | 353.94 | 280.04 |
| gain_fast_mismatch (V/V) | 1.9968 | 1.9966 | 1.9968 | 1.9967 | 1.9967 | 1.9968 | 1.9968 |
| gain_lp_mismatch (V/V) | 1.9959 | 1.9957 | 1.9958 | 1.9955 | 1.9956 | 1.9959 | 1.996 |
| gain4_fast (V/V) | 3.9966 | 3.9952 | 3.9961 | 3.9958 | 3.9959 | 3.9962 | 3.9964 |
| gain4_lp (V/V) | 3.9925 | 3.9912 | 3.9917 | 3.9906 | 3.991 | 3.9922 | 3.9926 |
| gain4_fast_mismatch (V/V) | 3.988 | 3.9865 | 3.9875 | 3.9872 | 3.9873 | 3.9875 | 3.9878 |
| gain4_lp_mismatch (V/V) | 3.9842 | 3.9832 | 3.9836 | 3.9827 | 3.9831 | 3.984 | 3.9844 |
| headroom4_fast (mV) | 192.87 | 190.79 | 380.64 | 484.92 | 389.8 | 290.98 | 216.27 |
| headroom4_lp (mV) | 167.97 | 173.04 | 362.52 | 470.95 | 374.66 | 270.09 | 194.92 |
| gain4_pin_open (V/V) | 1.9982 | 1.998 | 1.998 | 1.9977 | 1.9978 | 1.9981 | 1.9982 |
| gain_chop_fast (V/V) | 1.9991 | 1.999 | 1.9991 | 1.999 | 1.9991 | 1.9991 | 1.9991 |
| gain_chop_lp (V/V) | 1.9982 | 1.998 | 1.998 | 1.9977 | 1.9978 | 1.9981 | 1.9982 |
| gain4_chop_fast (V/V) | 3.9966 | 3.9952 | 3.9961 | 3.9958 | 3.9959 | 3.9962 | 3.9964 |
| gain4_chop_lp (V/V) | 3.9925 | 3.9912 | 3.9917 | 3.9906 | 3.991 | 3.9922 | 3.9926 |
| pm_fast (deg) | 66.52 | 70.678 | 70.359 | 71.132 | 66.653 | 65.546 | 74.733 |
| pm_lp (deg) | 76.84 | 79.398 | 78.622 | 79.281 | 77.108 | 76.295 | 81.539 |
| pm_fast_range_ends (deg) | 65.124 | 68.429 | 69.039 | 69.83 | 64.334 | 63.36 | 73.966 |
| pm_lp_range_ends (deg) | 75.377 | 77.344 | 77.03 | 77.069 | 74.789 | 74.574 | 80.272 |
| loop_gain_fast_range_ends (dB) | 63.504 | 63.495 | 64.841 | 64.446 | 64.72 | 64.885 | 64.031 |
| loop_gain_lp_range_ends (dB) | 59.106 | 58.362 | 58.443 | 56.869 | 57.454 | 59.088 | 59.681 |
| pm_pin_mid (deg) | 66.52 | 70.678 | 70.359 | 71.132 | 66.653 | 65.546 | 74.733 |
| pm_pin_open (deg) | 76.84 | 79.398 | 78.622 | 79.281 | 77.108 | 76.295 | 81.539 |
| pm4_fast (deg) | 61.132 | 66.377 | 65.597 | 67.073 | 61.844 | 60.152 | 70.516 |
| pm4_lp (deg) | 79.963 | 81.097 | 80.953 | 80.716 | 79.478 | 79.614 | 82.869 |
| loop_gain4_fast_range_ends (dB) | 55.273 | 55.66 | 58.577 | 58.374 | 58.533 | 58.153 | 56.594 |
| loop_gain4_lp_range_ends (dB) | 52.293 | 52.046 | 52.351 | 50.827 | 51.398 | 52.93 | 52.965 |
| pm_gain4_pin_mid (deg) | 61.391 | 66.692 | 65.888 | 67.403 | 62.194 | 60.464 | 70.76 |
| pm_chop_fast (deg) | 65.102 | 68.405 | 69.017 | 69.806 | 64.306 | 63.335 | 73.947 |
| pm_chop_lp (deg) | 75.358 | 77.326 | 77.011 | 77.051 | 74.768 | 74.554 | 80.254 |
| pm_chop_pin_mid (deg) | 66.498 | 70.655 | 70.337 | 71.108 | 66.627 | 65.522 | 74.714 |
| settle_fast (us) | 0.424 | 0.55 | 0.562 | 0.57 | 0.415 | 0.413 | 0.642 |
| settle_lp (us) | 1.5201 | 2.48 | 2.2808 | 2.8553 | 1.9305 | 1.5412 | 2.7601 |
| settle4_fast (us) | 0.501 | 0.533 | 0.582 | 0.383 | 0.445 | 0.492 | 0.473 |
| settle4_lp (us) | 2.2916 | 3.3505 | 3.2668 | 3.8856 | 2.6905 | 2.347 | 3.8214 |
| settle_chop_fast (us) | 0.424 | 0.55 | 0.562 | 0.571 | 0.415 | 0.413 | 0.642 |
| settle_chop_lp (us) | 1.5202 | 2.48 | 2.2809 | 2.8548 | 1.9304 | 1.5413 | 2.7598 |
| settle4_chop_fast (us) | 0.501 | 0.534 | 0.583 | 0.383 | 0.446 | 0.492 | 0.473 |
| settle4_chop_lp (us) | 2.2964 | 3.355 | 3.2661 | 3.89 | 2.69 | 2.3517 | 3.821 |
| startup (us) | 81.037 | 84.099 | 80.981 | 85.656 | 86.013 | 80.267 | 83.175 |
| startup_ramp_1us (us) | 3.1749 | 3.5331 | 3.5973 | 3.5986 | 3.173 | 3.2189 | 3.6996 |
| startup_ramp_1ms (us) | 852.1 | 880.18 | 856.33 | 890.9 | 891.62 | 844.88 | 876.25 |
| idd_fast (uA) | 115.07 | 76.144 | 93.877 | 70.18 | 83.956 | 111.69 | 92.135 |
| idd_lp (uA) | 19.467 | 12.656 | 15.445 | 11.478 | 13.756 | 18.394 | 15.947 |
| idd_lp_stretch (uA) | 19.467 (missed) | 12.656 | 15.445 (missed) | 11.478 | 13.756 | 18.394 (missed) | 15.947 (missed) |
| idd_pin_mid (uA) | 115.63 | 76.186 | 94.059 | 13.945 | 83.964 | 19.926 | 93.607 |
| idd_pin_open (uA) | 19.467 | 12.656 | 15.445 | 11.478 | 13.756 | 18.394 | 15.947 |
| idd4_fast (uA) | 115.31 | 76.372 | 94.149 | 70.478 | 84.272 | 111.98 | 92.309 |
| idd4_lp (uA) | 19.516 | 12.72 | 15.512 | 11.549 | 13.834 | 18.467 | 15.975 |
| idd_gain4_pin_mid (uA) | 114.87 | 75.569 | 93.388 | 69.515 | 83.241 | 111.27 | 93.006 |
| idd_chop_pin_mid_fast (uA) | 115.61 | 76.186 | 94.058 | 70.184 | 83.964 | 112 | 93.575 |
| idd_chop_pin_mid_lp (uA) | 20.004 | 12.698 | 15.626 | 11.481 | 13.765 | 18.714 | 17.387 |

Against the run with the gain of 4 (the section above), the fast-mode phase margin is 1.8 to
4.0 deg lower, since the chopper's switches load o1 and the gate line: 63.4 against 67.3 deg at
ss_hot_rclow at vin = 0.6 V, the lowest gain-2 figure, and 60.2 against 61.7 deg at gain 4 at the
same crossing, still 5.2 deg over the 55 deg row. State 1 gives the same gain to the fifth digit and settles within 5 ns of
state 0. A pin held at vdd/2 settles in one state and holds it, but the receiver's Schmitt input
then draws a little current: the chop pin adds 0.5 uA in low power at ff_hot_1v7 and 1.4 uA at
ff_hot_rchigh, and the mode pin gives low power at sf_cold and ss_hot_rclow, where it adds 2.5
and 1.5 uA. The offset and flip benches, which `make crossings` does not run, were not run at the
crossings.
