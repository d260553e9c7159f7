#!/usr/bin/env python3
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CORNER_LINE = re.compile(r"^(\w+) corner: setup slack (\S+) ns, hold slack (\S+) ns$")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def finite(text):
    value = float(text)
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ValueError(f"{text} is not a finite slack")
    return value


def route_violations(path):
    with open(path) as file:
        metrics = json.load(file)
    total = 0
    for name in ROUTE_METRICS:
        value = metrics[name]
        if not isinstance(value, int) or value < 0:
            raise ValueError(f"{name} is {value!r}, not a count")
        total += value
    return total


def worst_slack(path):
    slack = {}
    with open(path) as file:
        for line in file:
            match = CORNER_LINE.match(line.strip())
            if not match:
                continue
            corner = match[1]
            if corner not in CORNERS or corner in slack:
                raise ValueError(f"corner {corner} unknown or given twice")
            slack[corner] = (finite(match[2]), finite(match[3]))
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise ValueError(f"no slack for the {' and '.join(missing)} corner")
    return min(setup for setup, _ in slack.values()), min(hold for _, hold in slack.values())


def main():
    if len(sys.argv) != 3:
        print("usage: figures.py 5_2_route.json slack.log")
        return 1
    try:
        violations = route_violations(sys.argv[1])
        setup, hold = worst_slack(sys.argv[2])
    except (OSError, KeyError, ValueError) as error:
        print(f"FAIL: {error!r}")
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
