#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "noise_share.py")

# Output noise 5 uV in all: divider resistors 3 uV (two of 2.4 and 1.8 uV, each with its thermal
# part listed as well), source 2 uV, the rest elsewhere. Divider share (3/5)^2 = 36%.
KNOWN = """onoise_total = 5.0e-06
onoise_total_r.xbuf.xdiv.x0.x0.rbody = 2.4e-06
onoise_total_r.xbuf.xdiv.x0.x0.rbody_thermal = 2.4e-06
onoise_total_r.xbuf.xdiv.x1.x0.rbody = 1.8e-06
onoise_total_r.xbuf.xdiv.x1.x0.rbody_1overf = 0.0e+00
onoise_total_rs = 2.0e-06
onoise_total_r.xbuf.xcore.x41.x0.rbody = 2.2e-06
inoise_total_r.xbuf.xdiv.x0.x0.rbody = 9.9e-06
"""
CASES = {
    "known": (KNOWN, {"divider_uv": 3.0, "source_uv": 2.0, "divider_share_pct": 36.0}),
    "no_divider": ("onoise_total = 5.0e-06\nonoise_total_rs = 2.0e-06\n", None),
    "no_total": ("onoise_total_r.xbuf.xdiv.x0.x0.rbody = 2.4e-06\nonoise_total_rs = 2.0e-06\n", None),
    "garbled": ("onoise_total = five\n", None),
    "missing": (None, None),
}


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "noise_totals.txt"), "w") as handle:
                handle.write(text)
        proc = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    values = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition(" = ")
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return proc.returncode, values


failures = 0
for case, (text, answer) in CASES.items():
    code, values = run(text)
    if answer is None:
        good = code != 0 and not any(isinstance(v, float) for v in values.values())
    else:
        good = code == 0 and all(abs(values.get(k, float("nan")) - v) <= 1e-3 * v for k, v in answer.items())
    print(f"{'ok  ' if good else 'FAIL'} noise_share {case}: {values}")
    failures += not good
sys.exit(1 if failures else 0)
