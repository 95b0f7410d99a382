#!/usr/bin/env python3
# =============================================================================
# plot_figures.py: datasheet plots from a sign-off run
# =============================================================================
"""Writes doc/comp_step_tt.png, doc/bandwidth_tt.png and doc/noise_tt.png from
the records of the last `signoff run` (build/signoff/hauclamp/spec).  Needs
matplotlib."""

import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import channel as model  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "hauclamp", "spec")
NOTE = "doc/plot_figures.py from the signoff run at tt (3.3 V, 27 C)\nA1 extracted, other cells schematic"


def load(*parts):
    path = os.path.join(RUN, *parts)
    if not os.path.exists(path):
        sys.exit(f"plot_figures: no record {path}; run make signoff first")
    return np.loadtxt(path, skiprows=1, ndmin=2)


def column(path, name):
    """One vector of a wrdata record, found by its name in the header."""
    with open(os.path.join(RUN, *path)) as record:
        names = record.readline().split()
    if name not in names:
        sys.exit(f"plot_figures: no {name} in {os.path.join(*path)}")
    return load(*path)[:, names.index(name)]


def compensated_step():
    record = ("comp_step", "tt", "steps.dat")
    time = column(record, "time") * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(time, (column(record, "v(pip)") - 1.4) * 1e3, color="0.7", label="pipette")
    axis.plot(time, (column(record, "v(xcell.vm)") - 1.4) * 1e3, label="membrane")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("potential to the bath (mV)")
    axis.set_title(f"Compensated 100 mV steps, 75% of 4 MOhm\n{NOTE}", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "comp_step_tt.png"))


def bandwidth():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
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


def noise():
    rows = load("noise", "tt", "noise_density.dat")
    path = os.path.join(RUN, "model", "tt", "channel.json")
    if not os.path.exists(path):
        sys.exit(f"plot_figures: no model parameters {path}; run make signoff first")
    with open(path) as stream:
        channel = model.Channel(**json.load(stream))
    frequency = rows[:, 0]
    densities = model.noise_densities(channel, frequency)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(frequency, rows[:, 1] * 1e15, color="black", label="transistors, total")
    total = np.sqrt(sum(density ** 2 for density in densities.values()))
    axis.loglog(frequency, total * 1e15, color="tab:red", linestyle="--", label="model, total")
    for name, label in (("rf", "model, Rf"), ("a1", "model, A1"), ("vc", "model, vc"), ("a2", "model, A2")):
        axis.loglog(frequency, densities[name] * 1e15, linewidth=0.8, label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input current noise (fA/rtHz)")
    axis.set_title(f"Input noise, 5 MOhm range, 5 pF electrode\n{NOTE}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", "noise_tt.png"))


if __name__ == "__main__":
    compensated_step()
    bandwidth()
    noise()
