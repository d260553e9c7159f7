#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import subprocess
import sys
import time

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FOLDER = os.path.join(ROOT, "build", "model-records")
BINARY = os.path.join(FOLDER, "obj", "model_tb")
MODES = {"fast": 1, "low power": 0}

# LINEARITY: 0.1 mV input steps over the input range, each held long enough to settle to 0.1%
LINEARITY = {"fast": {"dwell_us": 2.0}, "low power": {"dwell_us": 10.0}}

# SPECTRUM: a full-scale sine (vin 0.2..0.6 V), 67 cycles in 4096 samples (coherent, prime), at two
# frequencies a mode: (mode, sample interval in us, settling time before the record in us)
SAMPLES, CYCLES = 4096, 67
SPECTRUM = [("fast", 0.05, 20.0), ("fast", 0.5, 20.0), ("low power", 0.5, 100.0), ("low power", 5.0, 100.0)]
HARMONICS = range(2, 10)


def build():
    os.makedirs(FOLDER, exist_ok=True)
    done = subprocess.run(["verilator", "--binary", "-j", "1", "--timing", "--top-module", "bhima_model_tb", "--Mdir",
                           os.path.join(FOLDER, "obj"), "-o", "model_tb", os.path.join(ROOT, "model", "bhima_model.sv"),
                           os.path.join(ROOT, "model", "bhima_model_tb.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("the model does not build:\n" + done.stdout[-2000:] + done.stderr[-2000:])


def run(params, *settings):
    out = os.path.join(FOLDER, "record.txt")
    command = [BINARY, f"+out={out}", *settings] + ([f"+params={params}"] if params else [])
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("the model stopped: " + (done.stdout + done.stderr).strip()[-500:])
    with open(out) as handle:
        return [list(map(float, line.split())) for line in handle]


# ---- LINEARITY

def linearity(params):
    print("| mode | points | gain (V/V) | within 1.99..2.01 | INL (mV) | at vin (V) |")
    print("|---|---|---|---|---|---|")
    for mode, fast in MODES.items():
        rows = run(params, "+stimulus=staircase", f"+fast={fast}", "+from=0.2", "+to=0.6", "+points=4001",
                   f"+dwell_us={LINEARITY[mode]['dwell_us']}")
        x = [row[0] for row in rows]
        y = [row[1] for row in rows]
        mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
        slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
        residual = [b - (mean_y + slope * (a - mean_x)) for a, b in zip(x, y)]
        worst = max(range(len(x)), key=lambda k: abs(residual[k]))
        verdict = "yes" if 1.99 <= slope <= 2.01 else "NO"
        print(f"| {mode} | {len(x)} | {slope:.5f} | {verdict} | {1e3 * residual[worst]:+.4f} | {x[worst]:.3f} |")


# ---- SPECTRUM

def fft(values):
    size = len(values)
    if size == 1:
        return list(values)
    even, odd = fft(values[0::2]), fft(values[1::2])
    twiddled = [cmath.exp(-2j * math.pi * k / size) * odd[k] for k in range(size // 2)]
    return [even[k] + twiddled[k] for k in range(size // 2)] + [even[k] - twiddled[k] for k in range(size // 2)]


def spectrum(params):
    print("| mode | frequency (kHz) | fundamental (V peak) | THD (dB) | SFDR (dB) | worst spur |")
    print("|---|---|---|---|---|---|")
    for mode, sample_us, settle_us in SPECTRUM:
        freq = CYCLES / (SAMPLES * sample_us * 1e-6)
        rows = run(params, "+stimulus=sine", f"+fast={MODES[mode]}", "+offset=0.4", "+amplitude=0.2", f"+freq={freq}",
                   f"+settle_us={settle_us}", f"+sample_us={sample_us}", f"+samples={SAMPLES}")
        if len(rows) != SAMPLES:
            sys.exit(f"{len(rows)} samples, {SAMPLES} expected")
        values = [row[1] for row in rows]
        mean = sum(values) / len(values)
        power = [abs(bin_) ** 2 for bin_ in fft([v - mean for v in values])[:SAMPLES // 2]]
        fundamental = power[CYCLES]
        harmonic = [power[(h * CYCLES) % SAMPLES if (h * CYCLES) % SAMPLES < SAMPLES // 2
                          else SAMPLES - (h * CYCLES) % SAMPLES] for h in HARMONICS]
        spur = max(range(1, SAMPLES // 2), key=lambda k: 0 if k == CYCLES else power[k])
        thd = 10 * math.log10(sum(harmonic) / fundamental)
        sfdr = 10 * math.log10(fundamental / power[spur])
        amplitude = 2 * math.sqrt(fundamental) / SAMPLES
        print(f"| {mode} | {freq / 1e3:.2f} | {amplitude:.4f} | {thd:.1f} | {sfdr:.1f} | bin {spur} ({spur / CYCLES:.2f} f) |")


def main():
    parser = argparse.ArgumentParser(description="Long records of the bhima_buffer model")
    parser.add_argument("record", choices=["linearity", "spectrum"])
    parser.add_argument("--params", help="a parameter file from the model bench (default: the model's tt figures)")
    arguments = parser.parse_args()
    if arguments.params and not os.path.isfile(arguments.params):
        sys.exit(f"no parameter file {arguments.params}")
    started = time.time()
    build()
    print(f"Model record: {arguments.record}, figures from {arguments.params or 'the model defaults (tt)'}")
    print()
    {"linearity": linearity, "spectrum": spectrum}[arguments.record](arguments.params)
    print()
    print(f"Run time {time.time() - started:.0f} s (build included).")


if __name__ == "__main__":
    main()
