#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "meas"))
from model_fit import (NO_SECOND_POLE, MeasureError, complex_columns, divider_fit, loop_figures,  # noqa: E402
                       model_loop, read_columns, settle_time, slew_rates)

MODES = {"FAST": 1, "LP": 0}
FIT_BAND = (0.3e6, 10e6)       # Hz, where the lumped divider holds
SLEW_WINDOW = {"FAST": 20e-9, "LP": 100e-9}
STEP_STOP_US = {"FAST": 5.0, "LP": 25.0}
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                    r"unable to open|undefined parameter|could not find", re.I | re.M)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: the model bench runs under signoff")
    return value


# ---- DECKS

def flatten(path):
    """A deck's lines with its .include files read in (paths relative to the deck), less .end."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            lines += flatten((path.parent / match[1]).resolve())
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines


def simulate(bench, name, parameters):
    """Run a bench deck at the signoff corner in its own folder; returns the folder and the log."""
    folder = Path(environment("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    body = flatten(ROOT / "benches" / bench)[1:]
    settings = " ".join(f"{key}={value}" for key, value in parameters.items())
    deck = [f"* model bench: {bench} at {environment('SIGNOFF_CORNER')}, {settings}",
            f".include {environment('SIGNOFF_HEADER')}",
            f".include {environment('SIGNOFF_NETLIST')}",
            *body,
            f".param vdd={environment('SIGNOFF_VDD')} {settings}",
            ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"{bench} ({settings}) failed: {reason}; see {folder}/run.log")
    return folder, log


def printed(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    try:
        return float(match[1])
    except (TypeError, ValueError):
        raise BenchError(f"the deck printed no value of {name}") from None


# ---- BLOCK RUNS

def characterise(mode, cf=None):
    """The model's figures in one mode from the loop runs at three inputs and the slew run.

    Cf, a MIM capacitor, is the same in both modes: the low-power fit takes the fast-mode value,
    because its feedback factor can be flat over the band, which leaves Cf undetermined.
    """
    fast = MODES[mode]
    figures = {}
    for vin, key in ((0.4, "A0"), (0.2, "A0_BOTTOM"), (0.6, "A0_TOP")):
        folder, log = simulate("model_loop.sp", f"loop_{mode.lower()}_{vin}", {"fast": fast, "vin": vin})
        if abs(printed(log, "op_vout") - 2 * vin) > 0.010:
            raise BenchError(f"vout is not within 10 mV of 2 vin at vin = {vin} V ({mode.lower()} mode)")
        rows = read_columns(folder / "loop.dat", 9)
        freq = [row[0] for row in rows]
        loop, vin_ac, fb, vout = complex_columns(rows, 1, 4)
        measured = loop_figures(freq, loop, vin_ac, fb, vout)
        figures[f"{key}_{mode}"] = measured["a0"]
        if vin != 0.4:
            continue
        figures[f"GBW_{mode}"] = measured["gbw"]
        figures[f"P2_{mode}"] = measured["p2"]
        if measured["p2"] == NO_SECOND_POLE * measured["ugf"]:
            print(f"note: the op-amp leads its dominant pole at the {mode.lower()} crossover; no second pole")
        vout_dc, idiv = printed(log, "op_vout"), printed(log, "op_idiv")
        figures[f"VOS_{mode}"] = vout_dc / measured["a0"] - printed(log, "op_vin_fb")
        closed = read_columns(folder / "closed.dat", 7)
        runs = [(freq, vin_ac, fb, vout), ([row[0] for row in closed], *complex_columns(closed, 1, 3))]
        divider = divider_fit(runs, vout_dc / idiv, (fb[0] / vout[0]).real, FIT_BAND, cf)
        for name in ("r1", "r2", "cf", "cfb", "cx"):
            figures[f"{name.upper()}_{mode}"] = divider[name]
        figures[f"transistor_pm_{mode}"] = measured["pm"]

    folder, _ = simulate("model_slew.sp", f"slew_{mode.lower()}", {"fast": fast})
    rows = read_columns(folder / "slew.dat", 3)
    # A working loop has settled near 2 vin at the end of each hold: 1.2 V, then 0.4 V.
    high = [row[2] for row in rows if row[1] > 0.59]
    if not high or abs(high[-1] - 1.2) > 0.010 or abs(rows[-1][2] - 0.4) > 0.010:
        ends = f"{high[-1]:.4f} and {rows[-1][2]:.4f} V" if high else f"no high input, then {rows[-1][2]:.4f} V"
        raise BenchError(f"vout did not settle to 1.2 V and 0.4 V in the slew run: {ends} ({mode.lower()} mode)")
    rise, fall = slew_rates([row[0] for row in rows], [row[2] for row in rows], SLEW_WINDOW[mode])
    figures[f"SR_RISE_{mode}"] = rise
    figures[f"SR_FALL_{mode}"] = fall
    return figures


def miller_capacitors():
    """The gain-2 Miller capacitance (CCA + CCC) and CCB at the corner, from an AC run of the
    second stage's own sizes."""
    text = (ROOT / "cells" / "bhima_second_stage.spice").read_text()
    sizes = {}
    for name in ("XCCA", "XCCC", "XCCB"):
        match = re.search(rf"^{name}\s.*?\bw=([0-9.]+)\s+l=([0-9.]+)", text, re.M)
        if not match:
            raise BenchError(f"cells/bhima_second_stage.spice has no {name} with w= and l=")
        sizes[name] = match.groups()
    parameters = {"wa": sizes["XCCA"][0], "la": sizes["XCCA"][1], "wc": sizes["XCCC"][0], "lc": sizes["XCCC"][1],
                  "wb": sizes["XCCB"][0], "lb": sizes["XCCB"][1]}
    _, log = simulate("model_cc.sp", "miller", parameters)
    return (printed(log, "cca_pf") + printed(log, "ccc_pf")) * 1e-12, printed(log, "ccb_pf") * 1e-12


# ---- MODEL

def build_model():
    folder = Path(environment("SIGNOFF_DIR")) / "verilator"
    command = ["verilator", "--binary", "-j", "1", "--timing", "--top-module", "bhima_model_tb", "--Mdir", str(folder),
               "-o", "model_tb", str(ROOT / "model" / "bhima_model.sv"), str(ROOT / "model" / "bhima_model_tb.sv")]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder.parent / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"Verilator failed; see {folder.parent}/verilator.log")
    return folder / "model_tb"


def model_step(binary, parameters, mode):
    out = Path(environment("SIGNOFF_DIR")) / f"model_step_{mode.lower()}.txt"
    command = [str(binary), "+stimulus=step", f"+fast={MODES[mode]}", f"+stop_us={STEP_STOP_US[mode]}",
               f"+params={parameters}", f"+out={out}"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise BenchError(f"the model's step failed: {(done.stdout + done.stderr).strip()[-300:]}")
    rows = read_columns_plain(out, 3)
    return settle_time([r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows], 0.4, 0.4e-3, 1e-6)


def read_columns_plain(path, columns):
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines()]
    if len(rows) < 3 or any(len(row) != columns for row in rows):
        raise BenchError(f"{path}: not {columns} columns of numbers")
    return rows


# ---- BENCH

def main():
    started = time.time()
    figures = {}
    figures |= characterise("FAST")
    figures |= characterise("LP", figures["CF_FAST"])
    extra = {name: figures.pop(name) for name in list(figures) if name.startswith("transistor_")}
    figures["KICK_TO_FAST"] = 0.0
    figures["KICK_TO_LP"] = 0.0
    parameters = Path(environment("SIGNOFF_DIR")) / "model_params.txt"
    parameters.write_text("".join(f"{name} {value:.9g}\n" for name, value in figures.items()))

    building = time.time()
    binary = build_model()
    built = time.time()
    model_fast = model_step(binary, parameters, "FAST")
    model_lp = model_step(binary, parameters, "LP")

    _, log = simulate("settle.sp", "settle_fast", {"fast": 1})
    transistor = printed(log, "settle_us") * 1e-6
    cca, ccb = miller_capacitors()
    miller = {"FAST": cca, "LP": cca + ccb}

    for mode in MODES:
        ugf, pm = model_loop(figures, mode)
        low = mode.lower()
        print(f"a0_{low}_db = {20 * math.log10(figures[f'A0_{mode}']):.4f}")
        print(f"gbw_{low}_mhz = {figures[f'GBW_{mode}'] / 1e6:.5g}")
        print(f"p2_{low}_mhz = {figures[f'P2_{mode}'] / 1e6:.5g}")
        print(f"sr_rise_{low}_v_us = {figures[f'SR_RISE_{mode}'] / 1e6:.5g}")
        print(f"sr_fall_{low}_v_us = {figures[f'SR_FALL_{mode}'] / 1e6:.5g}")
        print(f"vos_{low}_mv = {figures[f'VOS_{mode}'] * 1e3:.5g}")
        print(f"cf_{low}_pf = {figures[f'CF_{mode}'] * 1e12:.5g}")
        print(f"cfb_{low}_pf = {figures[f'CFB_{mode}'] * 1e12:.5g}")
        print(f"cx_{low}_pf = {figures[f'CX_{mode}'] * 1e12:.5g}")
        print(f"ugf_{low}_mhz = {ugf / 1e6:.5g}")
        print(f"pm_{low}_deg = {pm:.4f}")
        print(f"transistor_pm_{low}_deg = {extra[f'transistor_pm_{mode}']:.4f}")
        print(f"gm1_{low}_us = {2 * math.pi * figures[f'GBW_{mode}'] * miller[mode] * 1e6:.5g}")
    print(f"model_settle_fast_us = {model_fast * 1e6:.4f}")
    print(f"model_settle_lp_us = {model_lp * 1e6:.4f}")
    print(f"transistor_settle_fast_us = {transistor * 1e6:.4f}")
    print(f"settle_err_pct = {100 * abs(model_fast - transistor) / transistor:.3f}")
    print(f"note: Verilator build {built - building:.0f} s, whole bench {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, subprocess.TimeoutExpired) as error:
        print(f"settle_err_pct = no_value ({error})")
        sys.exit(1)
