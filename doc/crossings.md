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
