#!/usr/bin/env python3
# =============================================================================
# plot_figures.py: datasheet plots from a sign-off run
# =============================================================================
"""Writes doc/comp_step_tt.png and doc/bandwidth_tt.png from the records of the
last `signoff run` (build/signoff/hauclamp/spec).  Needs matplotlib."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "hauclamp", "spec")
NOTE = "A1 extracted, other cells schematic; signoff run, tt (3.3 V, 27 C)"


def load(*parts):
    path = os.path.join(RUN, *parts)
    if not os.path.exists(path):
        sys.exit(f"plot_figures: no record {path}; run make signoff first")
    return np.loadtxt(path, skiprows=1, ndmin=2)


def compensated_step():
    rows = load("comp_step", "tt", "steps.dat")
    time, membrane = rows[:, 0] * 1e6, (rows[:, 1] - 1.4) * 1e3
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, membrane)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("membrane potential (mV)")
    axis.set_title(f"Compensated 100 mV steps, 75% of 4 MOhm\n{NOTE}", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "comp_step_tt.png"))


def bandwidth():
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, label in (("bw_5m.dat", "5 MOhm"), ("bw_500k.dat", "500 kOhm")):
        rows = load("bandwidth", "tt", name)
        magnitude = np.abs(rows[:, 1] + 1j * rows[:, 2])
        axis.semilogx(rows[:, 0], 20 * np.log10(magnitude / magnitude[0]), label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dB, to 100 Hz)")
    axis.set_ylim(-20, 3)
    axis.set_title(f"Current output response\n{NOTE}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "bandwidth_tt.png"))


if __name__ == "__main__":
    compensated_step()
    bandwidth()
