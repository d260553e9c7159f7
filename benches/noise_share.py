#!/usr/bin/env python3
import math
import os
import re
import sys

DIVIDER = re.compile(r"^onoise_total_r\.xbuf\.xdiv\.(\S+)$")
SOURCE = "onoise_total_rs"


def read_totals(path):
    totals = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                totals[match[1]] = float(match[2])
    return totals


def shares(totals):
    total = totals.get("onoise_total")
    if total is None or not math.isfinite(total) or total <= 0:
        raise ValueError("no integrated output noise (onoise_total)")
    # The devices' contributions are independent, so their powers add.
    divider_power = 0.0
    count = 0
    for name, value in totals.items():
        match = DIVIDER.match(name)
        if match and not match[1].endswith(("_thermal", "_1overf")):
            divider_power += value ** 2
            count += 1
    if count == 0:
        raise ValueError("no noise contribution from the divider's resistors")
    if SOURCE not in totals:
        raise ValueError("no noise contribution from the source resistor")
    return {"divider_uv": math.sqrt(divider_power) * 1e6,
            "source_uv": totals[SOURCE] * 1e6,
            "divider_share_pct": 100 * divider_power / total ** 2}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = shares(read_totals(os.path.join(folder, "noise_totals.txt")))
    except (OSError, ValueError) as error:
        print(f"divider_share_pct = no_value ({error})")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
