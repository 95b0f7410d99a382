#!/usr/bin/env python3
# =============================================================================
# measure.py: figures from bench records
# =============================================================================
"""Bench post-processing: phase margin, -3 dB bandwidth, endpoint nonlinearity,
DAC steps, step response, settling and the lag trim search.

    python3 benches/measure.py margin FIGURE=GLOB ...
    python3 benches/measure.py bandwidth FIGURE=GLOB ...
    python3 benches/measure.py endpoint FIGURE=GLOB ...
    python3 benches/measure.py transimpedance FIGURE=LOG
    python3 benches/measure.py bandwidth_rf FIGURE=LOG

Records are ngspice wrdata files written with wr_singlescale and wr_vecnames,
read from $SIGNOFF_DIR.  Where a glob matches several records, the worst one
gives the figure.  The transimpedance kind reads the figures that a deck
printed as "name = value" lines in its log; bandwidth_rf reads the same log
beside the records bw_5m.dat and bw_500k.dat.
"""

import glob
import os
import re
import sys

import numpy as np

FULL_SCALE_V = 1.2
SETTLED_REVERSALS = 2
CONFIRM_CODES = 2
RF_NOMINAL = 5.0e6
RANGE_500K_NOMINAL = 5.0e5

# res_xhigh_po temperature coefficient, as the kit's model files give it
RF_TNOM_C = 25.0
RF_TC2 = 2.7e-6


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def read_columns(path, columns):
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if rows.shape[0] < 5 or rows.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns and 5 rows or more")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")
    return rows


def read_response(path):
    rows = read_columns(path, 3)
    frequency = rows[:, 0]
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError(f"{path}: frequency is not increasing")
    return frequency, rows[:, 1] + 1j * rows[:, 2]


def log_crossing(x0, x1, y0, y1, level):
    share = (y0 - level) / (y0 - y1)
    return 10 ** (np.log10(x0) + share * (np.log10(x1) - np.log10(x0))), share


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------

def phase_margin(frequency, gain):
    """Margin at the first unity crossing, with the phase unwrapped from DC."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    if abs(np.angle(gain[0], deg=True)) > 45.0:
        raise MeasureError("loop gain at the lowest frequency is not positive")
    below = np.nonzero(magnitude <= 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to one")

    k = below[0]
    crossing, share = log_crossing(frequency[k - 1], frequency[k],
                                   np.log10(magnitude[k - 1]), np.log10(magnitude[k]), 0.0)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return 180.0 + phase[k - 1] + share * (phase[k] - phase[k - 1]), crossing


def gain_margin(frequency, gain):
    """Gain margin in dB at the first -180 degree crossing of the phase,
    unwrapped from DC, and that frequency. It is negative when the loop
    gain is above one there. A loop whose phase never reaches -180 degrees
    within the record has none, which is an error here."""
    phase_margin(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    beyond = np.nonzero(phase <= -180.0)[0]
    if beyond.size == 0 or beyond[0] == 0:
        raise MeasureError("the phase never crosses -180 degrees within the record")
    k = beyond[0]
    at, share = log_crossing(frequency[k - 1], frequency[k], phase[k - 1], phase[k], -180.0)
    level = np.log10(np.abs(gain[k - 1])) + share * (np.log10(np.abs(gain[k])) - np.log10(np.abs(gain[k - 1])))
    return -20.0 * level, at


# -----------------------------------------------------------------------------
# Closed-loop response
# -----------------------------------------------------------------------------

def bandwidth(frequency, response):
    """-3 dB frequency against the response at the lowest frequency."""
    magnitude = np.abs(response)
    level = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < level)[0]
    if magnitude[0] <= 0.0 or below.size == 0:
        raise MeasureError("response never falls 3 dB")
    k = below[0]
    crossing, _ = log_crossing(frequency[k - 1], frequency[k],
                               magnitude[k - 1], magnitude[k], level)
    return crossing


# -----------------------------------------------------------------------------
# Transfer curve
# -----------------------------------------------------------------------------

def endpoint_nonlinearity(x, y):
    """Largest deviation from the line through the end points, in % of 1.2 V."""
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x[-1] == x[0]:
        raise MeasureError("the sweep has no span")
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return 100.0 * np.max(np.abs(y - line)) / FULL_SCALE_V


# -----------------------------------------------------------------------------
# DAC transfer
# -----------------------------------------------------------------------------

def dac_linearity(values):
    """Step, DNL and INL of a DAC's output at codes 0, 1, 2 and so on.

    The step is the endpoint span over the number of steps, and the output
    must rise with the code. DNL is each step against it less one, and INL
    each code's distance from the endpoint line, both in steps.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise MeasureError("a DAC transfer needs three codes or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a DAC transfer holds a value that is not finite")
    step = (values[-1] - values[0]) / (values.size - 1)
    if not step > 0.0:
        raise MeasureError("the DAC output does not rise with the code")
    dnl = np.diff(values) / step - 1.0
    inl = (values - values[0]) / step - np.arange(values.size)
    return step, dnl, inl


# -----------------------------------------------------------------------------
# Step response
# -----------------------------------------------------------------------------

def step_response(time, value, start, edge, settle):
    """Time constant and overshoot of one step.

    start is the beginning of the command edge and edge its 0-100% duration;
    the final value is the mean over the last settle seconds of the record.
    The time constant runs from the middle of the edge to 63.2% of the change.
    """
    before = value[time <= start]
    after = time >= time[-1] - settle
    if before.size == 0 or np.count_nonzero(after) < 2:
        raise MeasureError("record does not cover the step and its settling")
    initial = before[-1]
    final = np.mean(value[after])
    change = final - initial
    if abs(change) <= 0.0:
        raise MeasureError("no step in the record")

    direction = np.sign(change)
    progress = (value - initial) * direction / abs(change)
    window = time >= start
    reached = np.nonzero(window & (progress >= 1.0 - np.exp(-1.0)))[0]
    if reached.size == 0:
        raise MeasureError("the step never reaches 63.2%")
    k = reached[0]
    t63 = time[k - 1] + (1.0 - np.exp(-1.0) - progress[k - 1]) / (progress[k] - progress[k - 1]) * (time[k] - time[k - 1])
    tau = t63 - (start + edge / 2.0)
    overshoot = max(0.0, 100.0 * (np.max(progress[window]) - 1.0))
    return tau, overshoot


def ringing(time, value, start, stop, final):
    """Largest deviation from final within [start, stop]."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("no samples in the ringing window")
    return np.max(np.abs(value[window] - final))


def reversals(time, value, start, stop, hysteresis):
    """Direction changes within [start, stop] that swing by more than hysteresis."""
    window = (time >= start) & (time <= stop)
    samples = value[window]
    if samples.size < 3:
        raise MeasureError("no samples in the ringing window")
    count = 0
    direction = 0
    extreme = samples[0]
    for sample in samples[1:]:
        if direction == 0:
            if abs(sample - extreme) > hysteresis:
                direction = 1 if sample > extreme else -1
                extreme = sample
        elif (sample - extreme) * direction > 0:
            extreme = sample
        elif (extreme - sample) * direction > hysteresis:
            count += 1
            direction = -direction
            extreme = sample
    return count


def settling(time, value, start, stop, step, quiet=20e-6):
    """Reversals of a record after a command step of step volts at start.

    The hysteresis is 5% of the step. A record that is quiet for the given
    time before the step must first move the way of the command, so one of the
    wrong sign or without the step is refused. A record that already swings
    before the step is a ringing loop, and its swings before the step count.
    """
    if step == 0.0 or not stop > start:
        raise MeasureError("no command step")
    if time[0] > start - quiet or time[-1] < stop:
        raise MeasureError("record does not cover the settling window")
    hysteresis = 0.05 * abs(step)
    before = value[(time >= start - quiet) & (time <= start)]
    if np.ptp(before) > hysteresis:
        return reversals(time, value, start - quiet, stop, hysteresis)

    samples = value[(time >= start) & (time <= stop)]
    moved = np.nonzero(np.abs(samples - samples[0]) > hysteresis)[0]
    if moved.size == 0:
        raise MeasureError("the record does not follow the command step")
    if np.sign(samples[moved[0]] - samples[0]) != np.sign(step):
        raise MeasureError("the record moves against the command step")
    return reversals(time, value, start, stop, hysteresis)


def settled(count):
    # A compensated pipette humps over the command once and returns with the
    # membrane, while a ringing loop swings four times or more.
    return count <= SETTLED_REVERSALS


def residual_capacitance(time, current, pipette, start, window, transimpedance, quiet=10e-6):
    """Capacitance at the pipette that the command still charges through Rf.

    current is iout and pipette the pipette's potential. The charge of
    iout's transient is its area above its settled level from the start of
    the command edge to the end of the window, referred through the
    transimpedance and divided by the pipette's step. The settled levels
    are the means over the quiet time before the step and at the end of the
    window; a residual seal current changes the second, and its area
    during the edge is left in.
    """
    if not transimpedance > 0.0 or not window > quiet:
        raise MeasureError("no transimpedance or no window")
    stop = start + window
    if time[0] > start - quiet or time[-1] < stop:
        raise MeasureError("record does not cover the step and its window")
    before = (time >= start - quiet) & (time <= start)
    after = (time >= stop - quiet) & (time <= stop)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasureError("too few samples before the step or at the end of the window")
    step = np.mean(pipette[after]) - np.mean(pipette[before])
    if abs(step) <= 0.0:
        raise MeasureError("the pipette does not step")
    inside = (time >= start) & (time <= stop)
    excess = current[inside] - np.mean(current[after])
    area = float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time[inside])))
    return area / transimpedance / step


# -----------------------------------------------------------------------------
# Lag trim search
# -----------------------------------------------------------------------------

def first_settled(settles, start, count, confirm=CONFIRM_CODES):
    """Smallest code of range(count) that settles with the next confirm
    codes settling too.

    Codes are tried from start in doubling strides until the edge is
    bracketed by two tried codes, then by bisection. The codes above the edge
    are then tried, because a lone settled code can lie below the edge, and
    the search goes on above any of them that fails. Returns the code and
    {code: result} of every code tried.
    """
    tried = {}

    def attempt(code):
        if code not in tried:
            tried[code] = bool(settles(code))
        return tried[code]

    def upward(low):
        stride = 1
        while True:
            high = min(low + stride, count - 1)
            if attempt(high):
                return high
            if high == count - 1:
                raise MeasureError(f"no code up to {count - 1} settles")
            low = high
            stride *= 2

    def bisect(low, high):
        # low has failed (or lies below code 0) and high has settled
        while high - low > 1:
            middle = (low + high) // 2
            if attempt(middle):
                high = middle
            else:
                low = middle
        return high

    start = min(max(int(start), 0), count - 1)
    if attempt(start):
        high, stride = start, 1
        low = high - stride
        while low >= 0 and attempt(low):
            high = low
            stride *= 2
            low = max(high - stride, -1)
        high = bisect(max(low, -1), high)
    else:
        high = bisect(start, upward(start))

    while True:
        above = range(high + 1, min(high + confirm, count - 1) + 1)
        failing = next((code for code in above if not attempt(code)), None)
        if failing is None:
            return high, tried
        high = bisect(failing, upward(failing))


def nearest_zero(residual, probe, count):
    """Code of range(count) whose residual is nearest zero, for a residual
    that falls with the code by about the same step each code.

    The residuals at code 0 and at the probe point to a code, the two codes
    tried nearest zero point to it again, and the codes either side of zero
    confirm it. A code at either end of the range is refused, because the
    right one may lie beyond it. Returns the code, its residual and the step
    of one code.
    """
    table = {0: residual(0), probe: residual(probe)}
    step = (table[0] - table[probe]) / probe
    if not step > 0.0:
        raise MeasureError(f"code {probe} leaves {table[probe]:.3g} against {table[0]:.3g} at code 0, not less")
    for _ in range(count):
        nearer, near = sorted(table, key=lambda code: abs(table[code]))[:2]
        if table[near] != table[nearer]:
            step = (table[near] - table[nearer]) / (nearer - near)
        if not step > 0.0:
            raise MeasureError(f"the residual rises from code {near} to code {nearer}")
        estimate = int(round(nearer + table[nearer] / step))
        if not 0 < estimate < count - 1:
            raise MeasureError(f"{table[nearer]:.3g} at code {nearer} asks for code {estimate}, at an end of the range")
        if estimate not in table:
            table[estimate] = residual(estimate)
            continue
        code = min(table, key=lambda k: abs(table[k]))
        beyond = code + (1 if table[code] > 0.0 else -1)
        if beyond in table:
            return code, table[code], step
        table[beyond] = residual(beyond)
    raise MeasureError("the search did not settle on a code")


# -----------------------------------------------------------------------------
# Rf temperature coefficient
# -----------------------------------------------------------------------------

def rf_temperature_factor(celsius, sheet_ohm):
    """Rf at celsius over the simulated Rf, which has no temperature coefficient."""
    tc1 = -1.47e-3 - 5e-7 * sheet_ohm
    dt = celsius - RF_TNOM_C
    return 1.0 + tc1 * dt + RF_TC2 * dt * dt


def corrected_transimpedance(gain_5m, gain_500k, factor):
    """Both ranges with Rf scaled by factor.

    The 5 MOhm range is A2's gain times Rf, and the 500 kOhm range is A2's
    gain times Rf || R500, so 1 / G500 moves by (1 / factor - 1) / G5M.
    """
    if gain_5m <= 0.0 or gain_500k <= 0.0 or factor <= 0.0:
        raise MeasureError("transimpedances and the Rf factor must be positive")
    return factor * gain_5m, 1.0 / (1.0 / gain_500k + (1.0 / factor - 1.0) / gain_5m)


def gain_error_pct(gain_5m, gain_500k):
    return 100.0 * max(abs(gain_5m / RF_NOMINAL - 1.0), abs(gain_500k / RANGE_500K_NOMINAL - 1.0))


def read_printed(path, names):
    """Values that a deck printed once each as "name = value"."""
    try:
        with open(path) as log:
            text = log.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise MeasureError(f"{path}: {name} is not a number: {found[0]!r}") from error
        if not np.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    return values


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def figure_margin(paths):
    results = [phase_margin(*read_response(path)) for path in paths]
    margin, crossing = min(results, key=lambda result: result[0])
    return {"deg": margin, "ugf_khz": crossing / 1e3}


def figure_bandwidth(paths):
    return {"khz": min(bandwidth(*read_response(path)) for path in paths) / 1e3}


def figure_endpoint(paths):
    def one(path):
        rows = read_columns(path, 3)
        return endpoint_nonlinearity(rows[:, 1], rows[:, 2])
    return {"pct": max(one(path) for path in paths)}


def rf_factor_from_log(path):
    printed = read_printed(path, ["temperature_c", "rf_sheet_ohm"])
    return rf_temperature_factor(printed["temperature_c"], printed["rf_sheet_ohm"])


def figure_transimpedance(paths):
    if len(paths) != 1:
        raise MeasureError("the transimpedance kind reads exactly one log")
    printed = read_printed(paths[0], ["gain_5m_mohm", "gain_500k_kohm"])
    factor = rf_factor_from_log(paths[0])
    gain_5m, gain_500k = corrected_transimpedance(1e6 * printed["gain_5m_mohm"],
                                                  1e3 * printed["gain_500k_kohm"], factor)
    return {"pct": gain_error_pct(gain_5m, gain_500k),
            "rf_factor": factor,
            "5m_mohm": gain_5m / 1e6,
            "500k_kohm": gain_500k / 1e3}


def figure_bandwidth_rf(paths):
    """Both ranges' -3 dB frequencies with Rf at its temperature.

    The Rf Cf pole sets the bandwidth, so each range's figure scales with
    the inverse of its transimpedance, taken from the records at 100 Hz.
    """
    if len(paths) != 1:
        raise MeasureError("the bandwidth_rf kind reads exactly one log")
    factor = rf_factor_from_log(paths[0])
    folder = os.path.dirname(paths[0])
    frequency_5m, response_5m = read_response(os.path.join(folder, "bw_5m.dat"))
    frequency_500k, response_500k = read_response(os.path.join(folder, "bw_500k.dat"))
    gain_5m, gain_500k = abs(response_5m[0]), abs(response_500k[0])
    true_5m, true_500k = corrected_transimpedance(gain_5m, gain_500k, factor)
    simulated_5m = bandwidth(frequency_5m, response_5m)
    simulated_500k = bandwidth(frequency_500k, response_500k)
    return {"5m_khz": simulated_5m * gain_5m / true_5m / 1e3,
            "500k_khz": simulated_500k * gain_500k / true_500k / 1e3,
            "5m_sim_khz": simulated_5m / 1e3,
            "500k_sim_khz": simulated_500k / 1e3}


KINDS = {"margin": figure_margin, "bandwidth": figure_bandwidth, "endpoint": figure_endpoint,
         "transimpedance": figure_transimpedance, "bandwidth_rf": figure_bandwidth_rf}


def run(name, measure_paths, arguments):
    """Prints the figures of each FIGURE=GLOB argument, the records read from
    $SIGNOFF_DIR. Returns 1 when any figure could not be measured."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    status = 0
    for argument in arguments:
        figure, _, pattern = argument.partition("=")
        paths = sorted(glob.glob(os.path.join(folder, pattern)))
        try:
            if not figure or not pattern:
                raise MeasureError(f"bad argument {argument!r}")
            if not paths:
                raise MeasureError(f"no record matches {pattern}")
            values = measure_paths(paths)
        except MeasureError as error:
            print(f"{name}: {figure}: {error}", file=sys.stderr)
            status = 1
            continue
        for unit, value in values.items():
            print(f"{figure}_{unit} = {value:.4g}")
    return status


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in KINDS:
        print("usage: measure.py KIND FIGURE=GLOB ..., KIND one of " + ", ".join(KINDS), file=sys.stderr)
        return 2
    return run("measure", KINDS[arguments[0]], arguments[1:])


# -----------------------------------------------------------------------------
# Leaf figures
# -----------------------------------------------------------------------------

def dac_record(path):
    """A DAC's output against its code from a record of two columns, the
    code running 0, 1, 2 and so on to the top of a binary range."""
    rows = read_columns(path, 2)
    codes = rows[:, 0]
    count = codes.size
    if count < 4 or count & (count - 1):
        raise MeasureError(f"{path}: {count} codes is no binary range")
    if not np.allclose(codes, np.arange(count), rtol=0.0, atol=1e-6):
        raise MeasureError(f"{path}: codes do not run 0, 1, 2 and so on")
    return rows[:, 1]


def figure_dac_steps(paths):
    """Worst DNL and INL over every record, in steps of each record's own
    endpoint line."""
    worst_dnl, worst_inl, counts = np.inf, 0.0, set()
    for path in paths:
        values = dac_record(path)
        counts.add(values.size)
        _, dnl, inl = dac_linearity(values)
        worst_dnl = min(worst_dnl, float(np.min(dnl)))
        worst_inl = max(worst_inl, float(np.max(np.abs(inl))))
    if len(counts) != 1:
        raise MeasureError("the records hold different numbers of codes")
    return {"dnl_lsb": worst_dnl, "inl_lsb": worst_inl, "codes": counts.pop()}


def code_steps(paths):
    """Every step between adjacent codes over the records, with each
    record's span from its first code to its last."""
    steps, spans = [], []
    for path in paths:
        values = dac_record(path)
        steps.append(np.diff(values))
        spans.append(values[-1] - values[0])
    return np.concatenate(steps), spans


def figure_least_step(paths):
    steps, _ = code_steps(paths)
    return {"pf": float(np.min(steps))}


def figure_greatest_step(paths):
    steps, spans = code_steps(paths)
    return {"pf": float(np.max(steps)), "range_pf": float(min(spans))}


# -----------------------------------------------------------------------------
# Switching transients
# -----------------------------------------------------------------------------

def wrong_way_kicks(time, value, on, off, quiet=20e-6):
    """Excursions of a record the wrong way after a mode is switched on at
    on and off again at off.

    The levels are the means over the quiet time before each switching, and
    the level before off is the one that switching on leads to. Each kick is
    the record's largest excursion beyond the level it starts from, away from
    the level it goes to, up to the next switching or the end of the record,
    and 0 when it never moves that way. Returns the kicks at on and at off
    and the worse of the two.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite sample")
    if time.size < 2 or not np.all(np.diff(time) >= 0) or not time[-1] > time[0]:
        raise MeasureError("time is not increasing")
    if not (quiet > 0 and on - quiet >= time[0] and off - quiet >= on and time[-1] > off):
        raise MeasureError("record does not hold both switchings with their quiet times")

    levels = []
    for switching in (on, off):
        window = (time >= switching - quiet) & (time <= switching)
        if np.count_nonzero(window) < 2:
            raise MeasureError("too few samples before a switching")
        levels.append(np.mean(value[window]))
    start, new = levels
    if new == start:
        raise MeasureError("the level does not move between the switchings")
    direction = np.sign(new - start)

    held = (time >= on) & (time <= off)
    after = time >= off
    if np.count_nonzero(after) < 2:
        raise MeasureError("too few samples after switching off")
    kick_on = max(0.0, float(np.max((start - value[held]) * direction)))
    kick_off = max(0.0, float(np.max((value[after] - new) * direction)))
    return kick_on, kick_off, max(kick_on, kick_off)


KINDS["dac_steps"] = figure_dac_steps
KINDS["least_step"] = figure_least_step
KINDS["greatest_step"] = figure_greatest_step


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
