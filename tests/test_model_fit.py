#!/usr/bin/env python3
import cmath
import math
import os
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "meas"))
from model_fit import (MeasureError, divider_fit, loop_figures, model_loop, read_columns,  # noqa: E402
                       settle_time, slew_rates)

failures = []


def near(name, value, answer, tolerance):
    good = abs(value - answer) <= tolerance * abs(answer)
    print(f"{'ok  ' if good else 'FAIL'} {name}: {value:.6g} (answer {answer:.6g} +- {100 * tolerance:g}%)")
    if not good:
        failures.append(name)


def refused(name, function, *arguments):
    try:
        function(*arguments)
    except MeasureError as error:
        print(f"ok   {name}: refused ({error})")
        return
    print(f"FAIL {name}: gave a value")
    failures.append(name)


def log_axis(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


# ---- LOOP: a two-pole op-amp closed through an RC divider
A0, GBW, P2 = 2000.0, 5e6, 20e6
R1, R2, CF, CFB = 240e3, 160e3, 0.5e-12, 0.9e-12
FREQ = log_axis(1.0, 1e9, 50)


def beta(f):
    s = 2j * math.pi * f
    return (1 / R1 + s * CF) / (1 / R1 + 1 / R2 + s * (CF + CFB))


def opamp(f):
    return A0 / ((1 + 1j * f * A0 / GBW) * (1 + 1j * f / P2))


def crossing(loop):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return middle, 180 + math.degrees(cmath.phase(loop(middle)))


loop = [opamp(f) * beta(f) for f in FREQ]
vout = [1.0 + 0j for _ in FREQ]
fb = [beta(f) for f in FREQ]
zeros = [0j for _ in FREQ]
figures = loop_figures(FREQ, loop, zeros, fb, vout)
ugf, pm = crossing(lambda f: opamp(f) * beta(f))
near("loop a0", figures["a0"], A0, 1e-4)
near("loop gbw", figures["gbw"], GBW, 0.005)
near("loop p2", figures["p2"], P2, 0.01)
near("loop ugf", figures["ugf"], ugf, 0.005)
near("loop pm", figures["pm"], pm, 0.005)
# a nulling zero below the crossover leads the phase: no second pole, GBW from the magnitude
def leading(f):
    return A0 * (1 + 1j * f / 4e6) / ((1 + 1j * f * A0 / GBW) * (1 + 1j * f / 40e6))


lead = loop_figures(FREQ, [leading(f) * beta(f) for f in FREQ], zeros, fb, vout)
ugf = crossing(lambda f: leading(f) * beta(f))[0]
near("loop leading p2", lead["p2"], 1000 * ugf, 0.01)
near("loop leading gbw", lead["gbw"], abs(leading(ugf)) * ugf, 0.01)
refused("loop positive feedback", loop_figures, FREQ, [-t for t in loop], zeros, fb, vout)
refused("loop never below 0 dB", loop_figures, FREQ, [1e4 + 0j for _ in FREQ], zeros, fb, vout)

# ---- DIVIDER: fb from its own node equation, the input moving in one run and still in the other
CX = 0.15e-12


def node(f, vin, vout):
    s = 2j * math.pi * f
    return (vout * (1 / R1 + s * CF) + s * CX * vin) / (1 / R1 + 1 / R2 + s * (CF + CFB))


closed_vin = [1.0 + 0j for _ in FREQ]
closed_vout = [2.0 / (1 + 1j * f / 3e6) for f in FREQ]
runs = [(FREQ, zeros, [node(f, 0, v) for f, v in zip(FREQ, vout)], vout),
        (FREQ, closed_vin, [node(f, x, v) for f, x, v in zip(FREQ, closed_vin, closed_vout)], closed_vout)]
fit = divider_fit(runs, R1 + R2, R2 / (R1 + R2), (0.3e6, 10e6))
near("divider r1", fit["r1"], R1, 1e-9)
near("divider r2", fit["r2"], R2, 1e-9)
near("divider cf", fit["cf"], CF, 1e-4)
near("divider cfb", fit["cfb"], CFB, 1e-4)
near("divider cx", fit["cx"], CX, 1e-4)
refused("divider empty band", divider_fit, runs, R1 + R2, R2 / (R1 + R2), (1e10, 1e11))
refused("divider no ratio", divider_fit, runs, R1 + R2, 1.2, (0.3e6, 10e6))

# ---- SLEW: a trapezoid, rising at 5 V/us and falling at 3 V/us, in both orders
TIME = [k * 1e-9 for k in range(4001)]


def trapezoid(t, first, second):
    up = min(max((t - 0.5e-6) * first, 0), 0.8)
    return up - min(max((t - 2.0e-6) * second, 0), 0.8)


rise, fall = slew_rates(TIME, [0.4 + trapezoid(t, 5e6, 3e6) for t in TIME], 20e-9)
near("slew rise", rise, 5e6, 0.001)
near("slew fall", fall, 3e6, 0.001)
rise, fall = slew_rates(TIME, [1.2 - trapezoid(t, 5e6, 3e6) for t in TIME], 20e-9)
near("slew fall first", fall, 5e6, 0.001)
near("slew rise second", rise, 3e6, 0.001)
refused("slew flat", slew_rates, TIME, [0.8 for _ in TIME], 20e-9)

# ---- SETTLING: the input ramps 0.3 -> 0.5 V in 5 ns at 1 us, the output follows with tau = 100 ns
TAU, RISE, T0 = 100e-9, 5e-9, 1e-6
TIME = [k * 0.5e-9 for k in range(10001)]


def ramp(t):
    return min(max((t - T0) / RISE, 0.0), 1.0)


def lag(t):
    if t <= T0:
        return 0.0
    if t <= T0 + RISE:
        x = t - T0
        return (x - TAU * (1 - math.exp(-x / TAU))) / RISE
    return 1 - TAU / RISE * math.expm1(RISE / TAU) * math.exp(-(t - T0) / TAU)


source = [0.3 + 0.2 * ramp(t) for t in TIME]
answer = TAU * math.log(1000 * TAU / RISE * math.expm1(RISE / TAU)) - RISE / 2
near("settle rise", settle_time(TIME, source, [0.6 + 0.4 * lag(t) for t in TIME], 0.4, 0.4e-3, 1e-6), answer, 0.01)
refused("settle falling output", settle_time, TIME, source, [1.0 - 0.4 * lag(t) for t in TIME], 0.4, 0.4e-3, 1e-6)
refused("settle half step", settle_time, TIME, source, [0.6 + 0.2 * lag(t) for t in TIME], 0.4, 0.4e-3, 1e-6)
refused("settle flat source", settle_time, TIME, [0.3 for _ in TIME], [0.6 for _ in TIME], 0.4, 0.4e-3, 1e-6)

# ---- THE MODEL'S LOOP: one pole under a flat divider crosses at GBW beta with 90 degrees
flat = {"A0_FAST": 1e6, "GBW_FAST": 1e6, "P2_FAST": 1e12, "R1_FAST": 200e3, "R2_FAST": 200e3,
        "CF_FAST": 0.5e-12, "CFB_FAST": 0.5e-12}
ugf, pm = model_loop(flat, "FAST")
near("model ugf", ugf, 0.5e6, 0.001)
near("model pm", pm, 90.0, 0.001)

# ---- DATA FILES
with tempfile.TemporaryDirectory() as folder:
    good = os.path.join(folder, "good.dat")
    with open(good, "w") as handle:
        handle.write(" time v(vout)\n" + "".join(f"{k}e-9 {0.1 * k}\n" for k in range(5)))
    near("read rows", len(read_columns(good, 2)), 5, 0)
    garbled = os.path.join(folder, "garbled.dat")
    with open(garbled, "w") as handle:
        handle.write(" time v(vout)\n1e-9 0.1\n2e-9 nan\n3e-9 0.3\n4e-9 x\n")
    refused("read garbled", read_columns, garbled, 2)
    refused("read wrong columns", read_columns, good, 3)
    refused("read missing", read_columns, os.path.join(folder, "missing.dat"), 2)

print("all model measurements give their answers" if not failures else f"FAILED: {', '.join(failures)}")
sys.exit(1 if failures else 0)
