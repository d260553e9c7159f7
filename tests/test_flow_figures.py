#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
FAILED = None

# (route metrics, slack log, figures expected, or FAILED)
CASES_TABLE = [
    ("route_clean.json", "slack_slow_first.txt", {"route_violations": 0, "setup_slack_ns": 1.5, "hold_slack_ns": 0.1}),
    ("route_dirty.json", "slack_slow_first.txt", {"route_violations": 5, "setup_slack_ns": 1.5, "hold_slack_ns": 0.1}),
    ("route_clean.json", "slack_fast_first.txt", {"route_violations": 0, "setup_slack_ns": -0.25, "hold_slack_ns": -0.02}),
    ("route_no_antenna.json", "slack_slow_first.txt", FAILED),
    ("route_not_count.json", "slack_slow_first.txt", FAILED),
    ("route_garbled.json", "slack_slow_first.txt", FAILED),
    ("route_missing.json", "slack_slow_first.txt", FAILED),
    ("route_clean.json", "slack_one_corner.txt", FAILED),
    ("route_clean.json", "slack_twice.txt", FAILED),
    ("route_clean.json", "slack_no_paths.txt", FAILED),
    ("route_clean.json", "slack_garbled.txt", FAILED),
]


def figures(route, slack):
    proc = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "figures.py"),
                           os.path.join(CASES, route), os.path.join(CASES, slack)],
                          capture_output=True, text=True, timeout=60)
    values = {}
    for line in proc.stdout.splitlines():
        match = re.match(r"^([a-z_]+) = (\S+)$", line)
        if match:
            values[match[1]] = float(match[2])
    return proc.returncode, values


def main():
    status = 0
    for route, slack, expected in CASES_TABLE:
        code, values = figures(route, slack)
        if expected is FAILED:
            good = code != 0 and not values
        else:
            good = code == 0 and values.keys() == expected.keys() and all(
                abs(values[name] - answer) < 1e-9 for name, answer in expected.items())
        print(f"{'ok  ' if good else 'FAIL'} {route} {slack}: exit {code}, {values or 'no figure'}")
        status |= not good
    return status


if __name__ == "__main__":
    sys.exit(main())
