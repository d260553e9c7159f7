#!/usr/bin/env python3
# Datasheet curves from the run folders of `signoff run signoff/bhima.toml` (build/signoff/bhima):
# settling and loop response at tt in both modes, the offset samples at every corner, and each
# sample's chopped offset (the mean of its two chop states) against its state-0 offset.
# Usage: plot_curves.py RUN_FOLDER OUTPUT_FOLDER
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

MODES = {1: "fast", 0: "low power"}


def columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < count or len(data) < 10:
        raise ValueError(f"{path}: expected at least {count} columns of data")
    return data


def settling(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, fast in zip(axes, (1, 0)):
        data = columns(os.path.join(run, "spec", "settle", f"tt_fast_{fast}", "settle_wave.txt"), 4)
        time_us, vout, vsource = data[:, 0] * 1e6, data[:, 1], data[:, 3]
        final = vout[time_us > time_us[-1] - 1].mean()
        axis.plot(time_us, vout, label="vout")
        axis.plot(time_us, 2 * vsource, "--", label="2 x source")
        inset = axis.inset_axes([0.45, 0.15, 0.5, 0.4])
        late = time_us > 1.2
        inset.plot(time_us[late], 1e3 * (vout[late] - final))
        inset.axhspan(-0.4, 0.4, color="0.85")
        inset.set_ylim(-2, 2)
        inset.set_ylabel("error (mV)", fontsize=7)
        inset.tick_params(labelsize=7)
        axis.set_title(f"{MODES[fast]} mode, tt")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "settling.png"), dpi=90)


def loop(run, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for fast in (1, 0):
        data = columns(os.path.join(run, "spec", "loop", f"tt_fast_{fast}", "loop_response.txt"), 4)
        gain_axis.semilogx(data[:, 0], data[:, 1], label=f"{MODES[fast]} mode")
        phase_axis.semilogx(data[:, 0], data[:, 3], label=f"{MODES[fast]} mode")
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.legend(fontsize=8)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title("Loop gain of the gain-2 loop, tt, vin = 0.4 V")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "loop_gain.png"), dpi=90)


def offset_logs(run, fast):
    """The offset bench's logs of one mode at gain 2, by corner: {corner: [log text, ...]}."""
    logs = {}
    for path in sorted(glob.glob(os.path.join(run, "spec", "offset", f"*_fast_{fast}_sample_*", "run.log"))):
        corner = re.sub(r"_fast_.*", "", os.path.basename(os.path.dirname(path)))
        logs.setdefault(corner, []).append(open(path).read())
    if not logs:
        raise ValueError(f"no offset samples in {run} for fast = {fast}")
    return logs


def figure_of(text, name, where):
    match = re.search(rf"^{name} = (\S+)", text, re.M)
    if not match:
        raise ValueError(f"{where}: no {name}")
    return float(match[1])


def offset_panels(run, out, name, xlabel, ylabel, draw):
    """One panel a mode, one set of marks a corner, drawn by draw(axis, corner, log texts)."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, fast in zip(axes, (1, 0)):
        for corner, texts in sorted(offset_logs(run, fast).items()):
            draw(axis, corner, texts)
        axis.set_title(f"{MODES[fast]} mode, gain 2")
        axis.set_xlabel(xlabel)
        axis.legend(fontsize=7)
    axes[0].set_ylabel(ylabel)
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=90)


def offsets(run, out):
    def draw(axis, corner, texts):
        values = [figure_of(text, "vos_mv", corner) for text in texts]
        axis.hist(values, bins=np.arange(-4, 4.01, 0.5), histtype="step",
                  label=f"{corner}: sigma {np.std(values, ddof=1):.2f} mV ({len(values)})")
    offset_panels(run, out, "offset_histogram.png", "input offset (mV)", "samples", draw)


def chopped(run, out):
    def draw(axis, corner, texts):
        state0 = [figure_of(text, "vos_mv", corner) for text in texts]
        chop = [1000 * figure_of(text, "vos_chop_mv", corner) for text in texts]
        axis.plot(state0, chop, ".", label=f"{corner}: mean {np.mean(chop):+.0f} uV, sigma {np.std(chop, ddof=1):.0f} uV")
    offset_panels(run, out, "chop_offset.png", "state-0 input offset (mV)", "chopped input offset (uV)", draw)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py RUN_FOLDER OUTPUT_FOLDER")
    run, out = sys.argv[1:]
    settling(run, out)
    loop(run, out)
    offsets(run, out)
    chopped(run, out)


if __name__ == "__main__":
    main()
