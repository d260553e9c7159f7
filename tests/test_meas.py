#!/usr/bin/env python3
import cmath
import math
import os
import re
import subprocess
import sys

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "meas")
NO_VALUE = "no_value"


def run(deck):
    """The 'name = value' lines that ngspice prints for one deck (values as text)."""
    proc = subprocess.run(["ngspice", "-b", deck], cwd=HERE, capture_output=True, text=True, timeout=300)
    values = {}
    for line in (proc.stdout + proc.stderr).splitlines():
        match = re.match(r"^([a-z_][a-z0-9_]*) = (\S+)", line.strip())
        if match:
            values[match[1]] = match[2]
    return values


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def tian_answer():
    gain = 1000 * 0.5 * 200e3 / 210e3

    def loop(f):
        return gain / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e6))

    low, high = 1e3, 1e8
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if abs(loop(mid)) > 1 else (low, mid)
    return {"ugf_hz": (mid, 0.005), "pm_deg": (180 + math.degrees(cmath.phase(loop(mid))), 0.2 / 66),
            "loop_gain_db": (20 * math.log10(abs(loop(1.0))), 0.001)}


def settle_answer():
    tau, rise = 100e-9, 5e-9
    return (tau * math.log(1000 * (tau / rise) * math.expm1(rise / tau)) - rise / 2) * 1e6


# case: {figure: (answer, relative tolerance) | NO_VALUE | ABSENT}
ABSENT = "absent"
CASES = {
    "slope_line.sp": {"gain": (2.004, 1e-6), "inl_mv": (0.0, 1e-3)},
    "slope_flat.sp": {"gain": NO_VALUE},
    "settle_rise.sp": {"settle_us": (settle_answer(), 0.01)},
    "settle_fall.sp": {"settle_us": NO_VALUE},
    "settle_small.sp": {"settle_us": NO_VALUE},
    "settle_nosig.sp": {"settle_us": ABSENT},
    "samperr_big_first.sp": {"errmax_mv": (3.0, 0.005), "nsamp": (2, 0)},
    "samperr_big_last.sp": {"errmax_mv": (3.0, 0.005), "nsamp": (2, 0)},
    "recovery_up.sp": {"peak_mv": (50.0, 0.01), "recovery_us": (math.log(50 / 0.4), 0.01)},
    "recovery_down.sp": {"peak_mv": (50.0, 0.01), "recovery_us": (math.log(50 / 0.4), 0.01)},
    "tian_neg.sp": tian_answer(),
    "tian_pos.sp": {"pm_deg": NO_VALUE},
    "betafit_lead.sp": {"cfb_cf": (1.2, 0.005)},
    "betafit_lag.sp": {"cfb_cf": (0.8, 0.005)},
    "betafit_noband.sp": {"cfb_cf": NO_VALUE},
    "edges_pulse.sp": {"rises": (7, 0), "falls": (8, 0)},
}


def check(deck, expected):
    got = run(deck)
    fails = []
    for name, want in expected.items():
        text = got.get(name)
        if want == ABSENT:
            if number(text) is not None:
                fails.append(f"{name} printed {text}, but its input was missing")
        elif want == NO_VALUE:
            if text is None or not text.startswith(NO_VALUE):
                fails.append(f"{name} is {text}, expected no value")
        else:
            answer, tolerance = want
            value = number(text)
            if value is None:
                fails.append(f"{name} is {text}, expected {answer:.6g}")
            elif abs(value - answer) > max(tolerance * abs(answer), 1e-9 if answer == 0 else 0):
                fails.append(f"{name} = {value:.6g}, expected {answer:.6g} within {tolerance:.3g}")
    return fails


def main():
    failed = 0
    for deck, expected in CASES.items():
        fails = check(deck, expected)
        print(("FAIL " if fails else "ok   ") + deck + "".join(f"\n     {fail}" for fail in fails))
        failed += bool(fails)
    print(f"{len(CASES) - failed} of {len(CASES)} measurement cases give their known answers")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
