#!/usr/bin/env python3
# =============================================================================
# model_fit.py: behavioural model fit against the transistors
# =============================================================================

import dataclasses
import json
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import comp_step  # noqa: E402
import measure  # noqa: E402
from comp_step import BenchError, Spice, preamble  # noqa: E402
from model import channel as model  # noqa: E402
from model import fit  # noqa: E402
from model.channel import ModelError  # noqa: E402

ROOT = comp_step.ROOT
CELLS = ["a1", "opamp", "bias", "mdac", "ctrl", "driver", "cinj"]

TEST_CURRENT = 20e-9
TEST_VOLTAGE = 0.1
OFFSET_LIMIT_V = 0.02
NOISE_SWEEP = "dec 20 10 10k"
FIT_BAND = (1e3, 10e3)
LOW_FIT_BAND = (30e3, 300e3)
FIT_ELECTRODE = 5e-12
NOISE_ELECTRODE_STEP = 10e-12
NOISE_SPLIT_BAND = (3e3, 10e3)
UNITY_BAND = (100e3, 3e6)
POLE_PROBE_HZ = 300e3
A4_CODES = [8, 24, 40, 63]
LEAK_CODES = [8, 24, 40, 63]
LEAK_COMPARED = 31
LAG_CODES = [0, 21, 42, 63]
CFAST_CODES = [16, 48, 80, 127]
CFAST_PROBE_HZ = 2e6
CINJ_PROBE_HZ = 100e3

# compensated step, as comp_step runs it
STEP_GRID = 0.1e-6
FIT_CELL = model.Cell()


def figure(name, value):
    print(f"{name} = {value:.4g}", flush=True)


def checked_offset(spice, expression, where):
    offset = spice.scalars(offset=expression)["offset"]
    if abs(offset) > OFFSET_LIMIT_V:
        raise BenchError(f"{where}: operating point {offset:.3g} V from vref")


def complex_record(spice, name, vectors):
    """Frequency and each complex vector of the current AC or noise plot."""
    path = os.path.join(spice.folder, f"{name}.dat")
    if os.path.exists(path):
        os.remove(path)
    spice.command(f"wrdata {name}.dat " + " ".join(vectors))
    rows = measure.read_columns(path, 1 + 2 * len(vectors))
    return rows[:, 0], [rows[:, 1 + 2 * k] + 1j * rows[:, 2 + 2 * k] for k in range(len(vectors))]


def noise_record(spice, name, output, source, kind):
    """Noise density over the noise band, input- or output-referred."""
    spice.command("destroy all", f"noise {output} {source} {NOISE_SWEEP}", "setplot noise1")
    path = os.path.join(spice.folder, f"{name}.dat")
    if os.path.exists(path):
        os.remove(path)
    spice.command(f"wrdata {name}.dat {kind}_spectrum")
    rows = measure.read_columns(path, 2)
    return rows[:, 0], rows[:, 1]


def band(frequency, limits):
    return (frequency >= limits[0] * 0.999) & (frequency <= limits[1] * 1.001)


# -----------------------------------------------------------------------------
# A1 with its feedback network
# -----------------------------------------------------------------------------

def feedback_excitations(spice):
    """1 / Zf and the admittance at pip, from a test current and then vc,
    and A1's gain from its two inputs to o1 in the second run."""
    spice.command("alter itest acmag = 1", "alter vvc acmag = 0", "destroy all", "ac dec 10 100 10meg")
    frequency, (pip_i, o1_i) = complex_record(spice, "a1_current", ["v(pip)", "v(o1)"])
    spice.command("alter itest acmag = 0", "alter vvc acmag = 1", "destroy all", "ac dec 10 100 10meg")
    _, (pip_v, o1_v, vc_v) = complex_record(spice, "a1_vc", ["v(pip)", "v(o1)", "v(vc)"])
    spice.command("alter vvc acmag = 0")
    feedback, pip = fit.feedback_and_pip(pip_i, o1_i, pip_v, o1_v)
    return frequency, feedback, pip, o1_v / (vc_v - pip_v)


def a1_block():
    found = {}
    with Spice("a1", preamble("model: A1 block", ["model_a1.inc"])) as spice:
        spice.command("op")
        checked_offset(spice, "v(o1) - v(vref)", "A1 block")
        zero = spice.scalars(drop="v(o1) - v(pip)", sheet="sheet_xhigh")
        found["rf_sheet"] = zero["sheet"]
        found["temperature_c"] = float(os.environ["SIGNOFF_TEMP"])

        # DC feedback on both ranges
        spice.command(f"alter itest dc = {TEST_CURRENT:g}", "op")
        found["rf"] = abs(spice.scalars(drop="v(o1) - v(pip)")["drop"] - zero["drop"]) / TEST_CURRENT
        spice.command("alter itest dc = 0", "alterparam range_bit = 0", "reset", "op")
        checked_offset(spice, "v(o1) - v(vref)", "A1 block, 500 kOhm range")
        low_zero = spice.scalars(drop="v(o1) - v(pip)")["drop"]
        spice.command(f"alter itest dc = {TEST_CURRENT:g}", "op")
        parallel = abs(spice.scalars(drop="v(o1) - v(pip)")["drop"] - low_zero) / TEST_CURRENT
        if not 0.0 < parallel < found["rf"]:
            raise BenchError(f"A1 block: 500 kOhm range {parallel:.4g} Ohm against Rf {found['rf']:.4g} Ohm")
        found["r_low"] = 1.0 / (1.0 / parallel - 1.0 / found["rf"])
        spice.command("alter itest dc = 0", "alterparam range_bit = 1", "reset", "op")
        checked_offset(spice, "v(o1) - v(vref)", "A1 block")

        # Zf and pip from two excitations
        frequency, feedback, pip, open_loop = feedback_excitations(spice)
        inband = band(frequency, FIT_BAND)
        found["cf"] = float(np.median(fit.capacitance(frequency[inband], feedback[inband])))
        c_total = float(np.median(fit.capacitance(frequency[inband], pip[inband])))
        found["c_pip"] = c_total - FIT_ELECTRODE
        unity = band(frequency, UNITY_BAND)
        found["a1_unity"] = fit.unity_frequency(frequency[unity], open_loop[unity])

        # A1's input noise as a current at pip, with the electrode and with
        # ten picofarads more, which separate the part that grows with the
        # capacitance at pip
        densities = {}
        for electrode in (FIT_ELECTRODE, FIT_ELECTRODE + NOISE_ELECTRODE_STEP):
            spice.command(f"alter celectrode c = {electrode:g}")
            frequency, densities[electrode] = noise_record(spice, f"a1_noise_{electrode * 1e12:g}p", "v(o1)",
                                                           "itest", "inoise")
        spice.command(f"alter celectrode c = {FIT_ELECTRODE:g}")
        feedback_at = 1.0 / found["rf"] + 2j * np.pi * frequency * found["cf"]
        en, found["a1_c_noise"], spread = fit.split_a1_noise(
            frequency, feedback_at, found["c_pip"] + FIT_ELECTRODE, NOISE_ELECTRODE_STEP,
            densities[FIT_ELECTRODE], densities[FIT_ELECTRODE + NOISE_ELECTRODE_STEP], NOISE_SPLIT_BAND)
        figure("fit_a1_c_noise_spread_pf", spread * 1e12)
        found["a1_white"], found["a1_corner"], worst = fit.white_flicker(frequency, en)

        # the 500 kOhm range's feedback capacitance
        spice.command("alterparam range_bit = 0", "reset", "op")
        checked_offset(spice, "v(o1) - v(vref)", "A1 block, 500 kOhm range")
        frequency, feedback, _, _ = feedback_excitations(spice)
        inband = band(frequency, LOW_FIT_BAND)
        found["c_low"] = float(np.median(fit.capacitance(frequency[inband], feedback[inband])))
        spice.command("alterparam range_bit = 1", "reset")
    figure("fit_a1_noise_worst_pct", 100 * worst)
    return found


# -----------------------------------------------------------------------------
# A2 and A4
# -----------------------------------------------------------------------------

def a2a4_block():
    found = {}
    with Spice("a2a4", preamble("model: A2 and A4 blocks", ["static_logic.inc", "logic_pins.inc",
                                                           "model_a2a4.inc"])) as spice:
        spice.command("alterparam comp_code = 0", "reset", "op")
        checked_offset(spice, "v(iout) - v(vref)", "A2 block")
        iout_zero = spice.scalars(iout="v(iout)")["iout"]
        spice.command(f"alter vo1 dc = {spice_vref() + TEST_VOLTAGE:.6g}", "op")
        found["a2_gain"] = (spice.scalars(iout="v(iout)")["iout"] - iout_zero) / TEST_VOLTAGE

        # fraction at each code
        gains = []
        for code in A4_CODES:
            spice.command(f"alter vo1 dc = {spice_vref():.6g}", f"alterparam comp_code = {code}", "reset", "op")
            checked_offset(spice, "v(frac) - v(vref)", f"A4 block, code {code}")
            low = spice.scalars(iout="v(iout)", frac="v(frac)")
            spice.command(f"alter vo1 dc = {spice_vref() + TEST_VOLTAGE:.6g}", "op")
            high = spice.scalars(iout="v(iout)", frac="v(frac)")
            gains.append(-(high["frac"] - low["frac"]) / (high["iout"] - low["iout"]))
        found["a4_gain"], worst = fit.proportional(np.array(A4_CODES), np.array(gains))
        figure("fit_a4_code_worst_pct", 100 * worst)

        # one pole each, at the top code
        spice.command(f"alter vo1 dc = {spice_vref():.6g}", "alter vo1 acmag = 1", "op", "destroy all",
                      f"ac lin 1 {POLE_PROBE_HZ:g} {POLE_PROBE_HZ:g}")
        response = spice.scalars(a2_re="real(v(iout))", a2_im="imag(v(iout))",
                                 a4_re="real(v(frac) / v(iout))", a4_im="imag(v(frac) / v(iout))")
        found["a2_pole"] = fit.single_pole(POLE_PROBE_HZ, found["a2_gain"],
                                           complex(response["a2_re"], response["a2_im"]))
        found["a4_pole"] = fit.single_pole(POLE_PROBE_HZ, -fit_fraction(found["a4_gain"], A4_CODES[-1]),
                                           complex(response["a4_re"], response["a4_im"]))

        # leak through A5 and Rw, against A2's own rejection of vc at code 0
        spice.command("alter vo1 acmag = 0", "alterparam comp_code = 0", "reset")
        slopes = {}
        for code in [0] + LEAK_CODES:
            spice.command(f"alter vvc dc = {spice_vref():.6g}", f"alterparam leak_code = {code}", "reset", "op")
            checked_offset(spice, "v(leak) - v(vref)", f"A5 block, code {code}")
            low = spice.scalars(iout="v(iout)", leak="v(leak)")
            spice.command(f"alter vvc dc = {spice_vref() + TEST_VOLTAGE:.6g}", "op")
            high = spice.scalars(iout="v(iout)", leak="v(leak)")
            slopes[code] = ((high["iout"] - low["iout"]) / TEST_VOLTAGE, (high["leak"] - low["leak"]) / TEST_VOLTAGE)
        taken = [slopes[0][0] - slopes[code][0] for code in LEAK_CODES]
        found["leak_w"], worst = fit.proportional(np.array(LEAK_CODES), np.array(taken))
        figure("fit_leak_code_worst_pct", 100 * worst)

        # A5's pole at the top code
        spice.command(f"alter vvc dc = {spice_vref():.6g}", "alter vvc acmag = 1", "op", "destroy all",
                      f"ac lin 1 {POLE_PROBE_HZ:g} {POLE_PROBE_HZ:g}")
        response = spice.scalars(real="real(v(leak) / v(vc))", imaginary="imag(v(leak) / v(vc))")
        found["a5_pole"] = fit.single_pole(POLE_PROBE_HZ, slopes[LEAK_CODES[-1]][1],
                                           complex(response["real"], response["imaginary"]))

        # A2's output noise, at codes 0 as in the noise row
        spice.command("alter vvc acmag = 0", "alterparam leak_code = 0", "alterparam comp_code = 0", "reset")
        frequency, density = noise_record(spice, "a2_noise", "v(iout)", "vo1", "onoise")
        found["a2_white"], found["a2_corner"], worst = fit.white_flicker(frequency, density)
    figure("fit_a2_noise_worst_pct", 100 * worst)
    return found


def fit_fraction(gain, code):
    return gain * code / model.CODES


def spice_vref():
    return float(os.environ["SIGNOFF_VREF"])


# -----------------------------------------------------------------------------
# A3 and the lag
# -----------------------------------------------------------------------------

def a3_block():
    found = {}
    vref = spice_vref()
    with Spice("a3", preamble("model: A3 block", ["static_logic.inc", "logic_pins.inc",
                                                 "model_a3.inc"])) as spice:
        spice.command("alterparam comp_code = 0", "alterparam lag_code = 0", "reset", "op")
        checked_offset(spice, "v(vc) - v(vref)", "A3 block")
        checked_offset(spice, "v(spare) - v(vref)", "spare op-amp")
        zero = spice.scalars(vc="v(vc)", current="i(vclamp)")

        # R3a from its current, R3f from the gain
        spice.command(f"alter vclamp dc = {vref - TEST_VOLTAGE:.6g}", "op")
        moved = spice.scalars(vc="v(vc)", current="i(vclamp)")
        found["r3a"] = TEST_VOLTAGE / abs(moved["current"] - zero["current"])
        found["r3f"] = found["r3a"] * (moved["vc"] - zero["vc"]) / TEST_VOLTAGE

        # R3b with the fraction switch on
        spice.command(f"alter vclamp dc = {vref:.6g}", "alterparam comp_code = 1", "reset", "op")
        checked_offset(spice, "v(vc) - v(vref)", "A3 block, fraction on")
        low = spice.scalars(vc="v(vc)")["vc"]
        spice.command(f"alter vfrac dc = {vref + TEST_VOLTAGE:.6g}", "op")
        drop = low - spice.scalars(vc="v(vc)")["vc"]
        if not drop > 0.0:
            raise BenchError(f"A3 block: the fraction moves vc by {-drop:.3g} V, not against it")
        found["r3b"] = found["r3f"] * TEST_VOLTAGE / drop
        spice.command(f"alter vfrac dc = {vref:.6g}", "alterparam comp_code = 0")

        # lag at a few codes, as comp_step measures it
        lags = []
        for code in LAG_CODES:
            lags.append(comp_step_lag(spice, code))
        found["lag_zero"], found["lag_step"], worst = fit.line(np.array(LAG_CODES), np.array(lags))
        figure("fit_lag_worst_pct", 100 * worst)

        # the short lag, with any C-fast code set
        lags = [comp_step_lag(spice, code, cfast=1) for code in LAG_CODES]
        found["lag_zero_short"], found["lag_step_short"], worst = fit.line(np.array(LAG_CODES), np.array(lags))
        figure("fit_lag_short_worst_pct", 100 * worst)

        # vc's noise at code 0, for the check of the model's own equation
        spice.command("alterparam lag_code = 0", "alterparam cfast_code = 0", "reset")
        frequency, vc_density = noise_record(spice, "vc_noise", "v(vc)", "vclamp", "onoise")

        # the op-amp's input noise, as a follower at vref
        spare_frequency, density = noise_record(spice, "opamp_noise", "v(spare)", "vspare", "inoise")
        found["opamp_white"], found["opamp_corner"], worst = fit.white_flicker(spare_frequency, density)
    figure("fit_opamp_noise_worst_pct", 100 * worst)
    return found, frequency, vc_density


def comp_step_lag(spice, code, cfast=0):
    spice.command(f"alterparam lag_code = {code}", f"alterparam cfast_code = {cfast}", "reset", "destroy all",
                  f"ac lin 1 {comp_step.LAG_PROBE_HZ:g} {comp_step.LAG_PROBE_HZ:g}")
    found = spice.scalars(real="real(-1 / v(vc))", imaginary="imag(-1 / v(vc))")
    if found["real"] <= 0.0 or found["imaginary"] <= 0.0:
        raise BenchError(f"A3 block: response at lag code {code} is not a lag: {found}")
    return found["imaginary"] / found["real"] / (2 * np.pi * comp_step.LAG_PROBE_HZ)


# -----------------------------------------------------------------------------
# A6 and Cinj
# -----------------------------------------------------------------------------

def a6_block():
    """Cinj and k from the current into a held pipette, A6's pole and its
    output noise."""
    found = {}
    vref = spice_vref()
    with Spice("a6", preamble("model: A6 block", ["static_logic.inc", "logic_pins.inc",
                                                 "model_a6.inc"])) as spice:
        carried = {}
        for code in [0] + CFAST_CODES:
            spice.command(f"alterparam cfast_code = {code}", "reset", "op")
            checked_offset(spice, "v(vn) - v(vref)", f"A6 block, code {code}")
            spice.command("alter vvc acmag = 1", "destroy all", f"ac lin 1 {CINJ_PROBE_HZ:g} {CINJ_PROBE_HZ:g}")
            current = spice.scalars(real="real(i(vpip) / v(vc))", imaginary="imag(i(vpip) / v(vc))")
            if abs(current["real"]) > 0.05 * abs(current["imaginary"]):
                raise BenchError(f"A6 block: the current into pip at code {code} is not a capacitor's: {current}")
            carried[code] = abs(current["imaginary"]) / (2 * np.pi * CINJ_PROBE_HZ)

        # every unit on vc at code 0; the selected share adds k Cinj code / 128
        found["cinj"] = carried[0]
        added = np.array([carried[code] - carried[0] for code in CFAST_CODES])
        half, worst = fit.proportional(np.array(CFAST_CODES), added / found["cinj"])
        found["cfast_k"] = half * model.CFAST_CODES / model.CODES
        figure("fit_cfast_code_worst_pct", 100 * worst)

        # vn against vc, one pole
        spice.command("destroy all", f"ac lin 1 {CFAST_PROBE_HZ:g} {CFAST_PROBE_HZ:g}")
        response = spice.scalars(real="real(v(vn) / v(vc))", imaginary="imag(v(vn) / v(vc))")
        found["a6_pole"] = fit.single_pole(CFAST_PROBE_HZ, 1.0 + found["cfast_k"],
                                           complex(response["real"], response["imaginary"]))

        # output noise, which reaches pip through the selected share alone
        spice.command("alter vvc acmag = 0", "alterparam cfast_code = 0", "reset")
        frequency, density = noise_record(spice, "a6_noise", "v(vn)", "vvc", "onoise")
        found["a6_white"], found["a6_corner"], worst = fit.white_flicker(frequency, density)
    figure("fit_a6_noise_worst_pct", 100 * worst)
    return found


# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def transistor_noise():
    """The noise bench's own deck, on the same cells as the model's blocks."""
    source = os.path.join(ROOT, "benches", "noise.sp")
    with open(source) as deck:
        lines = deck.read().splitlines()[1:]
    body = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            body.append(f".include {os.path.normpath(os.path.join(ROOT, 'benches', match.group(1)))}")
        else:
            body.append(line)
    folder = os.environ["SIGNOFF_DIR"]
    path = os.path.join(folder, "noise_5m.sp")
    with open(path, "w") as deck:
        deck.write("* model: noise_5m on the transistors\n"
                   f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                   + "\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "noise_5m.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if comp_step.ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"noise_5m on the transistors failed (exit {result.returncode}): {errors[:3]}")
    printed = {}
    for line in result.stdout.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    for name in ("in_rms_pa", "in_rf_pa", "in_a2_pa"):
        if name not in printed:
            raise BenchError(f"noise_5m on the transistors printed no {name}")
    return printed


def transistor_leak(code):
    """Conductance that the leak code takes from iout on the channel, with the
    seal at pip and the compensation off, referred through the simulated
    5 MOhm range."""
    with Spice("leak", comp_step.before_break_in_deck()) as spice:
        spice.command("alterparam leak_code = 0", "reset")
        before = comp_step.leak_slope(spice)
        spice.command(f"alterparam leak_code = {code}", "reset")
        after = comp_step.leak_slope(spice)
        return (before - after) / comp_step.transimpedance(spice)


def transistor_steps(code, lag, cfast=0):
    with Spice(f"channel_{cfast}", comp_step.channel_deck()) as spice:
        return comp_step.steps(spice, "steps", code, lag, cfast=cfast)


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def scaled_cell(cell, admittance):
    return model.Cell(rs=cell.rs / admittance, cm=cell.cm * admittance, rm=cell.rm / admittance,
                      seal=cell.seal / admittance, electrode=cell.electrode * admittance)


def model_search_trial(channel, code, lag, cell=None, cfast=0):
    """Reversals of the model's pipette after comp_step's search step, on the
    cell given or the specification's with the margin."""
    time = np.arange(0.0, comp_step.SEARCH_STOP + STEP_GRID / 2, STEP_GRID)
    command = model.ramp_steps(time, 0.0, comp_step.SEARCH_STEP_V, comp_step.SEARCH_START, 1.0, comp_step.EDGE)
    if cell is None:
        cell = scaled_cell(FIT_CELL, comp_step.MARGIN)
    pip = model.simulate(channel, cell, code, lag, time, command, cfast_code=cfast)[:, model.PIP]
    return measure.settling(time, pip, comp_step.SEARCH_START, comp_step.SEARCH_STOP, comp_step.SEARCH_STEP_V)


def model_step_states(channel, code, lag, cell=FIT_CELL, cfast=0):
    """Time and states of comp_step's two steps in the model."""
    time = np.arange(0.0, comp_step.STEPS_STOP + STEP_GRID / 2, STEP_GRID)
    command = model.ramp_steps(time, -comp_step.HOLD_V, -comp_step.HOLD_V + comp_step.STEP_V,
                               comp_step.FIRST_STEP, comp_step.SECOND_STEP, comp_step.EDGE)
    return time, model.simulate(channel, cell, code, lag, time, command, cfast_code=cfast)


def step_figures(time, membrane):
    """tau and overshoot of the worse polarity."""
    up = (time >= comp_step.FIRST_STEP - 50e-6) & (time < comp_step.SECOND_STEP)
    down = time >= comp_step.SECOND_STEP - 50e-6
    first = measure.step_response(time[up], membrane[up], comp_step.FIRST_STEP, comp_step.EDGE, 20e-6)
    second = measure.step_response(time[down], membrane[down], comp_step.SECOND_STEP, comp_step.EDGE, 20e-6)
    return max(first[0], second[0]), max(first[1], second[1])


def model_steps(channel, code, lag, cell=FIT_CELL, cfast=0):
    time, states = model_step_states(channel, code, lag, cell, cfast)
    return step_figures(time, states[:, model.MEMBRANE])


def model_trim(channel, electrode=comp_step.ELECTRODE, target=comp_step.TARGET_RCOMP, cfast=0):
    """Code nearest the target Rcomp and the lag code of comp_step's search,
    both from the model. With C-fast on, the search starts from Rcomp times
    the capacitance that C-fast leaves, its margin is 0.25 pF more at pip,
    and each trial must also settle with C-fast 1 pF above its code."""
    code = min(range(1, model.CODES), key=lambda c: abs(model.rcomp(channel, c) - target))
    lags = [model.lag(channel, 0, cfast), model.lag(channel, comp_step.LAG_CODES - 1, cfast)]
    trials = [(scaled_cell(dataclasses.replace(FIT_CELL, electrode=electrode), comp_step.MARGIN), cfast)]
    if cfast:
        left = electrode + channel.c_pip + comp_step.DRIFT - model.neutralized(channel, cfast)
        start = comp_step.start_code(model.rcomp(channel, code), max(left, 0.0), lags)
        over = cfast + int(round(comp_step.OVER_NEUTRALIZED / model.neutralized(channel, 1)))
        trials = [(dataclasses.replace(FIT_CELL, electrode=electrode + comp_step.DRIFT), cfast),
                  (dataclasses.replace(FIT_CELL, electrode=electrode), min(over, model.CFAST_CODES - 1))]
    else:
        start = comp_step.start_code(model.rcomp(channel, code), comp_step.loop_capacitance(electrode), lags)

    def settles(trial):
        return all(model.stable(channel, trial_cell, code, trial, cfast_code=trial_cfast)
                   and measure.settled(model_search_trial(channel, code, trial, trial_cell, trial_cfast))
                   for trial_cell, trial_cfast in trials)

    lag, _ = measure.first_settled(settles, start, comp_step.LAG_CODES)
    return code, lag


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run():
    a1 = a1_block()
    a2a4 = a2a4_block()
    a3, vc_frequency, vc_density = a3_block()
    a6 = a6_block()
    channel = model.Channel(**a1, **a2a4, **a3, **a6)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "channel.json"), "w") as stream:
        json.dump(dataclasses.asdict(channel), stream, indent=1)

    # parameters
    figure("rf_mohm", model.rf_true(channel) / 1e6)
    figure("cf_ff", channel.cf * 1e15)
    figure("c_pip_ff", channel.c_pip * 1e15)
    figure("a1_white_nv", channel.a1_white * 1e9)
    figure("a1_corner_hz", channel.a1_corner)
    figure("a1_unity_mhz", channel.a1_unity / 1e6)
    figure("a2_white_nv", channel.a2_white * 1e9)
    figure("a2_corner_hz", channel.a2_corner)
    figure("opamp_white_nv", channel.opamp_white * 1e9)
    figure("opamp_corner_hz", channel.opamp_corner)
    figure("lag_zero_us", channel.lag_zero * 1e6)
    figure("lag_step_us", channel.lag_step * 1e6)
    figure("lag_zero_short_us", channel.lag_zero_short * 1e6)
    figure("lag_step_short_us", channel.lag_step_short * 1e6)
    figure("a1_c_noise_pf", channel.a1_c_noise * 1e12)
    figure("c_low_pf", channel.c_low * 1e12)
    figure("cinj_pf", channel.cinj * 1e12)
    figure("cfast_k", channel.cfast_k)
    figure("a6_pole_mhz", channel.a6_pole / 1e6)
    figure("a6_white_nv", channel.a6_white * 1e9)
    figure("a6_corner_hz", channel.a6_corner)

    # the model's vc equation against A3's own noise
    equation = model.vc_noise(channel, vc_frequency)
    figure("vc_noise_worst_pct", 100 * np.max(np.abs(equation / vc_density - 1.0)))

    # gain
    figure("gain_err_5m_pct", model.gain_error_pct(channel, 1))
    figure("gain_err_500k_pct", model.gain_error_pct(channel, 0))

    # noise against the transistors
    shares = model.input_noise(channel)
    transistors = transistor_noise()
    for name in ("rf", "a1", "vc", "a6", "a2"):
        figure(f"in_{name}_pa", shares[name] * 1e12)
    figure("in_rms_pa", shares["total"] * 1e12)
    figure("in_rms_transistor_pa", transistors["in_rms_pa"])
    figure("in_a2_transistor_pa", transistors["in_a2_pa"])
    figure("noise_err_pct", 100 * abs(shares["total"] * 1e12 / transistors["in_rms_pa"] - 1.0))

    # The simulator drops Rf's temperature coefficient, so the leak and the
    # step are compared on the Rf that the transistors simulate.
    simulated = dataclasses.replace(channel, rf=channel.rf / model.rf_factor(channel))
    figure("leak_w", channel.leak_w)
    figure("leak_31_ns", 1e9 * model.leak_conductance(simulated, LEAK_COMPARED))
    figure("leak_31_transistor_ns", 1e9 * transistor_leak(LEAK_COMPARED))
    code, lag = model_trim(simulated)
    figure("comp_code", code)
    figure("rcomp_mohm", model.rcomp(simulated, code) / 1e6)
    figure("lag_code", lag)
    tau, overshoot = model_steps(simulated, code, lag)
    figure("tau_us", tau * 1e6)
    figure("overshoot_pct", overshoot)
    steps = transistor_steps(code, lag)
    figure("tau_transistor_us", steps["tau"] * 1e6)
    figure("overshoot_transistor_pct", steps["overshoot"])

    # The model's own C-fast code and short lag at 80%, run on the
    # transistors. A1's loop carries Cinj whatever the code, and only the
    # command path sees the net capacitance.
    cfast = model.cfast_code_for(simulated, comp_step.ELECTRODE + simulated.c_pip)
    code, lag = model_trim(simulated, target=comp_step.TARGET_80, cfast=cfast)
    figure("cfast_code", cfast)
    figure("comp_code_80", code)
    figure("lag_code_80", lag)
    tau, overshoot = model_steps(simulated, code, lag, cfast=cfast)
    figure("tau_80_us", tau * 1e6)
    figure("overshoot_80_pct", overshoot)
    steps = transistor_steps(code, lag, cfast)
    figure("tau_80_transistor_us", steps["tau"] * 1e6)
    figure("overshoot_80_transistor_pct", steps["overshoot"])


def main():
    try:
        run()
    except (BenchError, ModelError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
