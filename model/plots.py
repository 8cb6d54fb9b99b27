#!/usr/bin/env python3
# Tuning and lock plots at tt for doc/plots

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import blocks  # noqa: E402
from blocks import ROOT, log  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "txpll.sim.loop", "spec", "loop", "tt_fref_mhz_234.375")
OUT = os.path.join(ROOT, "doc", "plots")
COMMAND = ["signoff", "sim", "signoff/txpll.toml", "loop", "--corner", "tt"]
POINTS = [0.3, 0.45, 0.6, 0.75, 0.9]


def figures(log_text):
    values = {}
    for line in log_text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip().isidentifier():
            values[name.strip()] = value.strip()
    return values


def lock_plot(pyplot, values):
    settle = np.loadtxt(os.path.join(RUN, "settle_phase.txt"))
    transistor = np.loadtxt(os.path.join(RUN, "transistor_phase.txt"))
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)

    # Align both runs on the reference edge of the step
    for data, label, style in ((settle, "settling run, fitted oscillator and dividers", ".-"),
                               (transistor, "transistor run, every block", "o")):
        time = (data[:, 0] - data[0, 0]) * 1e6
        top.plot(time, data[:, 1] * 1e12, style, markersize=2.5, linewidth=0.7, label=label)
        bottom.plot(time, data[:, 2], style, markersize=2.5, linewidth=0.8, label=label)
    top.axhspan(-25, 25, color="0.9")
    top.set_ylabel("FB - REF (ps)")
    top.grid(alpha=0.3)
    top.legend(fontsize=7)
    bottom.set_ylabel("VCTRL, cycle mean (V)")
    bottom.set_xlabel("time from the step (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"txpll loop at tt, 234.375 MHz, band {values.get('band', '?')}, schematic blocks and "
                    f"extracted divider\nlock error "
                    f"{values.get('lock_error_ps', '?')} ps (settling run), {values.get('power_mw', '?')} mW "
                    f"(transistor run)", fontsize=9)
    figure.text(0.01, 0.01, "run: " + " ".join(COMMAND), fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(OUT, "lock_tt.png"), dpi=90)


def tuning_plot(pyplot):
    setup = blocks.Setup(os.path.join(RUN, "header.spice"), os.path.join(RUN, "cells.spice"),
                         os.path.join(ROOT, "build", "plots", "tuning_tt"), 1.2, 234.375e6)
    figure, axis = pyplot.subplots(figsize=(7, 5))
    for band in range(blocks.BANDS):
        log(f"band {band}")
        voltage, frequency = blocks.tuning_curve(setup, band, POINTS)
        axis.plot(voltage, frequency / 1e9, ".-", linewidth=0.8, label=str(band))
    axis.axhspan(7.2, 7.5, color="0.9")
    axis.set_xlabel("VCTRL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.grid(alpha=0.3)
    axis.legend(title="band", fontsize=6, ncol=2, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axis.set_title("txpll oscillator tuning at tt (1.2 V, 25 C, coil Q 11), schematic oscillator, "
                   "extracted divider", fontsize=9)
    figure.text(0.01, 0.01, "run: model/plots.py on the header and cells of " + " ".join(COMMAND), fontsize=7,
                color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(OUT, "tuning_tt.png"), dpi=90)


def main():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    os.makedirs(OUT, exist_ok=True)

    # Run the closed loop afresh.  signoff exits non-zero while a row of the
    # bench is unmeasured, so the figures themselves decide.
    if "--reuse" not in sys.argv:
        log("closed loop at tt: " + " ".join(COMMAND))
        subprocess.run(COMMAND, cwd=ROOT)
    log_path = os.path.join(RUN, "command.log")
    values = {}
    if os.path.exists(log_path):
        with open(log_path) as handle:
            values = figures(handle.read())
    needed = [os.path.join(RUN, name) for name in ("settle_phase.txt", "transistor_phase.txt")]
    if "lock_error_ps" not in values or not all(os.path.exists(path) for path in needed):
        log("the loop run gave no lock figures")
        return 1
    lock_plot(pyplot, values)
    log("wrote doc/plots/lock_tt.png")

    # Sweep every band with the same models and cells
    tuning_plot(pyplot)
    log("wrote doc/plots/tuning_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
