#!/usr/bin/env python3
# =============================================================================
# cfast_choice.py: Cinj, the driver's gain and the short lag from the model
# =============================================================================

import csv
import dataclasses
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import comp_step  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402
from comp_step import BenchError  # noqa: E402
from model import channel as model  # noqa: E402
from model.channel import ModelError  # noqa: E402

# candidates: Cinj at tt and k = alpha0 - 1 of the fixed-gain driver
CINJ_PF = [7.0, 7.5, 8.0, 8.5, 9.0, 9.5, 10.0]
GAINS = [1.0, 1.25, 4 / 3, 1.4, 1.5]
LAG_UNITS = {"unit": 1.0, "half": 0.5, "quarter": 0.25}

# the lag bank's 27.25 um MIM unit at tt, against which Cinj is scaled
MIM_UNIT_TT = 1.5015e-12

# A6 before it is drawn: an input noise of 15 nV/rtHz times the gain
# 1 + k, and the closed-loop pole that the driver is designed for
A6_INPUT_NOISE = 15e-9
A6_POLE = 10e6

# with C-fast on, a half unit stays across R3f

# conditions
RANGE_MIN = 11e-12
STEP_MAX = 0.2e-12
WIDE_ELECTRODE = comp_step.WIDE_ELECTRODE
TARGET_80 = 0.8 * comp_step.CELL_RS
TARGET_75 = comp_step.TARGET_RCOMP
OVER_NEUTRALIZED = 1e-12

FIELDS = ["cinj_pf", "gain", "lag", "cinj_corner_pf", "range_pf", "step_pf", "noise_pa", "a1_pa", "a6_pa",
          "bw_500k_khz", "bw_500k_bare_khz", "comp_code_80", "cfast_code", "lag_code_80", "tau_80_us",
          "overshoot_80_pct", "overshoot_drift_pct", "reversals_over", "comp_code_wide", "cfast_code_wide",
          "lag_code_wide", "overshoot_wide_pct", "vn_low_v", "vn_high_v", "failure"]


def figure(name, value):
    print(f"{name} = {value:.4g}", flush=True)


def mim_unit():
    """The 27.25 um MIM unit at this corner, from an AC run."""
    folder = os.environ["SIGNOFF_DIR"]
    path = os.path.join(folder, "mim_unit.sp")
    with open(path, "w") as deck:
        deck.write(f"""* cfast_choice: MIM unit
.include {os.environ['SIGNOFF_HEADER']}
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 mf=1 m=1
vunit top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let unit_f = -imag(i(vunit)) / (2 * pi * 1e6)
print unit_f
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.strip().startswith("unit_f ="):
            return float(line.split("=")[1])
    raise BenchError(f"the MIM unit printed no capacitance (exit {result.returncode})")


def candidate(base, cinj, gain, lag_units):
    """The fitted channel with a C-fast candidate. The short lag keeps half
    a unit at code 0, and the landed bank's 20 fixed units give the share of
    A3's own bandwidth in its lag at code 0."""
    own = base.lag_zero - 20 * base.lag_step
    return dataclasses.replace(
        base, cinj=cinj, cfast_k=gain, a6_pole=A6_POLE, a6_white=(1.0 + gain) * A6_INPUT_NOISE,
        a6_corner=base.opamp_corner, lag_zero_short=max(own, 0.0) + 0.5 * base.lag_step,
        lag_step_short=base.lag_step * lag_units)


def step_run(channel, code, lag, cell, cfast):
    time, states = model_fit.model_step_states(channel, code, lag, cell, cfast)
    tau, overshoot = model_fit.step_figures(time, states[:, model.MEMBRANE])
    pip = states[:, model.PIP]
    swings = max(measure.settling(time, pip, comp_step.FIRST_STEP, comp_step.FIRST_STEP + comp_step.SETTLE_WINDOW,
                                  comp_step.STEP_V),
                 measure.settling(time, pip, comp_step.SECOND_STEP,
                                  comp_step.SECOND_STEP + comp_step.SETTLE_WINDOW, -comp_step.STEP_V))
    return tau, overshoot, swings, states[:, model.VN]


def evaluate(channel, vref, vdd):
    row = {"cinj_corner_pf": f"{channel.cinj * 1e12:.3f}",
           "range_pf": f"{model.neutralized(channel, model.CFAST_CODES - 1) * 1e12:.2f}",
           "step_pf": f"{model.neutralized(channel, 1) * 1e12:.3f}"}
    shares = model.input_noise(channel)
    row.update(noise_pa=f"{shares['total'] * 1e12:.3f}", a1_pa=f"{shares['a1'] * 1e12:.3f}",
               a6_pa=f"{shares['a6'] * 1e12:.3f}")
    bare = dataclasses.replace(channel, cinj=1e-18)
    row["bw_500k_khz"] = f"{model.bandwidth(channel, model.Cell(), 0) / 1e3:.1f}"
    row["bw_500k_bare_khz"] = f"{model.bandwidth(bare, model.Cell(), 0) / 1e3:.1f}"

    # specification's cell at 80%
    cfast = model.cfast_code_for(channel, comp_step.ELECTRODE + channel.c_pip)
    if not 0 < cfast < model.CFAST_CODES - 1:
        raise ModelError(f"C-fast code {cfast} at an end of its range")
    code, lag = model_fit.model_trim(channel, target=TARGET_80, cfast=cfast)
    tau, overshoot, _, vn = step_run(channel, code, lag, model_fit.FIT_CELL, cfast)
    row.update(comp_code_80=code, cfast_code=cfast, lag_code_80=lag, tau_80_us=f"{tau * 1e6:.1f}",
               overshoot_80_pct=f"{overshoot:.1f}")
    drifted = dataclasses.replace(model_fit.FIT_CELL, electrode=comp_step.ELECTRODE + comp_step.DRIFT)
    row["overshoot_drift_pct"] = f"{step_run(channel, code, lag, drifted, cfast)[1]:.1f}"
    over = cfast + int(round(OVER_NEUTRALIZED / model.neutralized(channel, 1)))
    row["reversals_over"] = step_run(channel, code, lag, model_fit.FIT_CELL, min(over, model.CFAST_CODES - 1))[2]

    # wide electrode at 75%
    wide_cfast = model.cfast_code_for(channel, WIDE_ELECTRODE + channel.c_pip)
    if not 0 < wide_cfast < model.CFAST_CODES - 1:
        raise ModelError(f"C-fast code {wide_cfast} for the wide electrode at an end of its range")
    wide_code, wide_lag = model_fit.model_trim(channel, WIDE_ELECTRODE, TARGET_75, wide_cfast)
    wide = dataclasses.replace(model_fit.FIT_CELL, electrode=WIDE_ELECTRODE)
    _, wide_overshoot, _, wide_vn = step_run(channel, wide_code, wide_lag, wide, wide_cfast)
    row.update(comp_code_wide=wide_code, cfast_code_wide=wide_cfast, lag_code_wide=wide_lag,
               overshoot_wide_pct=f"{wide_overshoot:.1f}")

    # A6's output over both runs
    swing = np.concatenate([vn, wide_vn])
    row.update(vn_low_v=f"{vref + np.min(swing):.3f}", vn_high_v=f"{vref + np.max(swing):.3f}")
    return row


def run():
    vref = float(os.environ["SIGNOFF_VREF"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    a1 = model_fit.a1_block()
    a2a4 = model_fit.a2a4_block()
    a3, _, _ = model_fit.a3_block()
    factor = mim_unit() / MIM_UNIT_TT
    figure("mim_factor", factor)
    placeholder = dict(cinj=1e-12, cfast_k=1.0, a6_pole=1e6, a6_white=1e-9, a6_corner=0.0)
    base = model.Channel(**a1, **a2a4, **a3, **placeholder)

    path = os.path.join(os.environ["SIGNOFF_DIR"], "candidates.csv")
    failures = 0
    with open(path, "w", newline="") as stream:
        stream.write(f"# {os.environ['SIGNOFF_CORNER']} ({os.environ['SIGNOFF_PROCESS']}, {vdd} V, "
                     f"{os.environ['SIGNOFF_TEMP']} C), MIM {factor:.4f} of tt\n")
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        for cinj in CINJ_PF:
            for gain in GAINS:
                for name, units in LAG_UNITS.items():
                    row = {"cinj_pf": cinj, "gain": gain, "lag": name}
                    try:
                        row.update(evaluate(candidate(base, cinj * 1e-12 * factor, gain, units), vref, vdd))
                    except (ModelError, measure.MeasureError) as error:
                        row["failure"] = str(error)
                        failures += 1
                    writer.writerow(row)
                    stream.flush()
                    print(f"cfast_choice: {row}", file=sys.stderr)
    figure("candidates", len(CINJ_PF) * len(GAINS) * len(LAG_UNITS))
    figure("candidate_failures", failures)


def main():
    try:
        run()
    except (BenchError, ModelError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"cfast_choice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
