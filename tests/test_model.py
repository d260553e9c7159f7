#!/usr/bin/env python3
import math
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches", "meas"))
from model_fit import settle_time, slew_rates  # noqa: E402

FOLDER = os.path.join(ROOT, "build", "model-test")
BINARY = os.path.join(FOLDER, "obj", "model_tb")
failures = []


def near(name, value, answer, tolerance):
    good = abs(value - answer) <= tolerance * abs(answer)
    print(f"{'ok  ' if good else 'FAIL'} {name}: {value:.6g} (answer {answer:.6g} +- {100 * tolerance:g}%)")
    if not good:
        failures.append(name)


def write_figures(name, figures):
    path = os.path.join(FOLDER, name)
    with open(path, "w") as handle:
        handle.write("".join(f"{key} {value!r}\n" for key, value in figures.items()))
    return path


def run(figures_path, *settings):
    out = os.path.join(FOLDER, "out.txt")
    done = subprocess.run([BINARY, f"+params={figures_path}", f"+out={out}", *settings],
                          capture_output=True, text=True, timeout=300)
    rows = []
    if done.returncode == 0:
        with open(out) as handle:
            rows = [list(map(float, line.split())) for line in handle]
    return done, rows


# ---- BUILD
os.makedirs(FOLDER, exist_ok=True)
build = subprocess.run(["verilator", "--binary", "-j", "1", "--timing", "--top-module", "bhima_model_tb", "--Mdir",
                        os.path.join(FOLDER, "obj"), "-o", "model_tb", os.path.join(ROOT, "model", "bhima_model.sv"),
                        os.path.join(ROOT, "model", "bhima_model_tb.sv")], capture_output=True, text=True)
if build.returncode != 0:
    print(build.stdout[-2000:] + build.stderr[-2000:])
    print("FAILED: the model does not build")
    sys.exit(1)

# ---- FIGURES WITH KNOWN ANSWERS
# One pole: A0 and P2 far out of the way, a flat divider (R1 Cf = R2 C_fb) and an almost unlimited
# slew rate, so the fast-mode loop is a single pole at GBW beta. Low-power mode differs in every
# figure, so that a swapped mode shows.
single = {}
for mode, gbw, a0 in (("FAST", 1e6, 1e9), ("LP", 0.25e6, 100.0)):
    single |= {f"A0_{mode}": a0, f"A0_BOTTOM_{mode}": a0, f"A0_TOP_{mode}": a0, f"GBW_{mode}": gbw,
               f"P2_{mode}": 1e12, f"SR_RISE_{mode}": 1e12, f"SR_FALL_{mode}": 1e12, f"VOS_{mode}": 0.0,
               f"R1_{mode}": 200e3, f"R2_{mode}": 200e3, f"CF_{mode}": 0.5e-12, f"CFB_{mode}": 0.5e-12,
               f"CX_{mode}": 1e-21}
single |= {"KICK_TO_FAST": 0.0, "KICK_TO_LP": 0.0}
path = write_figures("single.txt", single)

# step: 0.4 V into a first-order loop, tau = 1/(2 pi GBW beta), with the input's 5 ns ramp
done, rows = run(path, "+stimulus=step", "+fast=1", "+stop_us=8")
tau, rise = 1 / (2 * math.pi * 1e6 * 0.5), 5e-9
answer = tau * math.log(1000 * tau / rise * math.expm1(rise / tau)) - rise / 2
near("step settling, one pole", settle_time([r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows],
                                            0.4, 0.4e-3, 1e-6), answer, 0.01)

# DC gain: vout = (vin + Vos) / (beta + 1/A0) in low-power mode, A0 = 100, Vos = 1 mV
figures = single | {"VOS_LP": 1e-3}
done, rows = run(write_figures("gain.txt", figures), "+stimulus=staircase", "+fast=0", "+from=0.2", "+to=0.6",
                 "+points=3", "+dwell_us=40")
for vin, vout in rows:
    near(f"DC output at vin {vin:.1f} V", vout, (vin + 1e-3) / (0.5 + 1 / 100), 1e-4)

# gain that falls toward the ends: 1/A linear in vout between 0.4, 0.8 and 1.2 V
ends = {"LP": (50.0, 100.0, 200.0)}
figures = single | {"A0_BOTTOM_LP": 50.0, "A0_TOP_LP": 200.0}


def dc_error(v):
    bottom, middle, top = (1 / a for a in ends["LP"])
    end = top if v >= 0.8 else bottom
    inside = min(max(v, 0.4), 1.2)
    at = middle + (end - middle) * abs(inside - 0.8) / 0.4
    return 0.8 * middle + (inside - 0.8) * (middle + at) / 2 + (v - inside) * end


def solve(vin):
    low, high = 0.0, 1.8
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if vin - 0.5 * middle > dc_error(middle) else (low, middle)
    return middle


done, rows = run(write_figures("ends.txt", figures), "+stimulus=staircase", "+fast=0", "+from=0.2", "+to=0.6",
                 "+points=3", "+dwell_us=40")
for vin, vout in rows:
    near(f"DC output at vin {vin:.1f} V, gain falling to the ends", vout, solve(vin), 2e-5)

# slew: GBW far above SR / 70 mV, so a 0.4 V step slews; rise and fall differ
figures = single | {"GBW_FAST": 50e6, "P2_FAST": 500e6, "SR_RISE_FAST": 2e6, "SR_FALL_FAST": 4e6}
path = write_figures("slew.txt", figures)
done, rows = run(path, "+stimulus=step", "+fast=1", "+stop_us=3")
near("slew rate rising", slew_rates([r[0] for r in rows], [r[2] for r in rows], 20e-9)[0], 2e6, 0.02)
done, rows = run(path, "+stimulus=step", "+fast=1", "+stop_us=3", "+from=0.5", "+to=0.3")
near("slew rate falling", slew_rates([r[0] for r in rows], [r[2] for r in rows], 20e-9)[1], 4e6, 0.02)

# mode-change kick: vout moves by the kick of the new mode and recovers
figures = single | {"KICK_TO_FAST": 0.05, "KICK_TO_LP": -0.02}
done, rows = run(write_figures("kick.txt", figures), "+stimulus=modes", "+fast=1", "+from=0.4", "+points=3",
                 "+dwell_us=20")
settled = [r[2] for r in rows if r[1] == 1][0]
to_lp = [r[2] for r in rows if 20e-6 <= r[0] < 40e-6]
to_fast = [r[2] for r in rows if r[0] >= 40e-6]
near("kick to low power", min(to_lp) - settled, -0.02, 0.02)
near("kick to fast", max(to_fast) - to_lp[-1], 0.05, 0.02)
near("recovered after the kick", to_fast[-1], settled, 1e-4)

# ---- FILES THAT MUST STOP THE RUN
good = write_figures("good.txt", single)
with open(good) as handle:
    lines = handle.read().splitlines()
bad = {
    "missing file": None,
    "value not a number": [line if not line.startswith("GBW_FAST ") else "GBW_FAST fast" for line in lines],
    "name missing": [line for line in lines if not line.startswith("P2_LP ")],
    "unknown name": [line.replace("CF_FAST", "CF_FASTER") for line in lines],
    "name twice": lines + ["CF_FAST 1e-12"],
    "negative capacitance": [line if not line.startswith("CFB_LP ") else "CFB_LP -1e-12" for line in lines],
    "empty file": [],
}
for name, content in bad.items():
    path = os.path.join(FOLDER, "bad.txt")
    if content is None:
        path = os.path.join(FOLDER, "no-such-file.txt")
    else:
        with open(path, "w") as handle:
            handle.write("".join(line + "\n" for line in content))
    done, _ = run(path, "+stimulus=step", "+stop_us=2")
    if done.returncode == 0:
        print(f"FAIL {name}: the model ran")
        failures.append(name)
    else:
        print(f"ok   {name}: stopped ({(done.stdout + done.stderr).strip().splitlines()[0][:100]})")

print("the model gives every answer" if not failures else f"FAILED: {', '.join(failures)}")
sys.exit(1 if failures else 0)
