#!/usr/bin/env python3
# =============================================================================
# comp_step.py: compensated 100 mV steps with the lag trim search
# =============================================================================

import csv
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = ["a2", "a3", "a4", "a6", "hauclamp"]

# leak subtraction, before break-in
LEAK_W = 0.2
LEAK_CODES = 64
SEAL = 100e6
OPEN = 1e15
LEAK_HOLDS = (-0.08, 0.02)
TEST_CURRENT = 20e-9

# compensation code
TARGET_RCOMP = 3.0e6
CELL_RS = 4.0e6
TARGET_80 = 0.8 * CELL_RS
FIRST_CODE = 24

# C-fast, before break-in with the seal subtracted
CFAST_CODES = 128
CFAST_PROBE = 32
CFAST_STEP_V = 0.1
CFAST_START = 20e-6
CFAST_WINDOW = 100e-6
OVER_NEUTRALIZED = 1e-12

# lag trim
LAG_CODES = 64
LAG_PROBE_HZ = 10e3
ELECTRODE = 5e-12
WIDE_ELECTRODE = 10e-12
PIP_ALLOWANCE = 0.5e-12
MARGIN = 1.10
DRIFT = 0.25e-12
OVERSHOOT_LIMIT_PCT = 10.0

# commands
EDGE = 6.25e-6
SWITCH_ON = 5e-6
SEARCH_START, SEARCH_STOP = 150e-6, 350e-6
SETTLE_WINDOW = SEARCH_STOP - SEARCH_START
FIRST_STEP, SECOND_STEP, STEPS_STOP = 200e-6, 700e-6, 1200e-6
HOLD_V = 0.08
STEP_V = 0.1
SEARCH_STEP_V = 0.02
RAIL_MARGIN_V = 0.15
OFFSET_LIMIT_V = 0.02

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                   r"no such command|not available|no such vector|unable to open|undefined parameter|"
                   r"is not a valid|too (few|many) parameters|singular matrix", re.IGNORECASE)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# ngspice in pipe mode
# -----------------------------------------------------------------------------

class Spice:
    """One ngspice process in pipe mode (ngspice -p), fed on its standard input.

    The models and the netlist are read once, and each trial of a search is an
    alterparam, a reset and an analysis in the same process. Every batch of
    commands ends with the echo of a marker, and the output up to the marker
    is checked for errors before anything is read from it.
    """

    def __init__(self, name, text):
        self.name = name
        self.folder = os.environ["SIGNOFF_DIR"]
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as deck:
            deck.write(text + "\n.end\n")
        self.log = open(os.path.join(self.folder, f"{name}.log"), "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", path], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.batches = 0
        self.command("set noaskquit", "set wr_singlescale", "set wr_vecnames")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def command(self, *lines):
        self.batches += 1
        marker = f"@@{self.name}_{self.batches}"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.name}: ngspice has ended") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise BenchError(f"{self.name}: ngspice ended during {lines[0]!r}")
        errors = [line.strip() for line in output if ERROR.search(line)]
        if errors:
            raise BenchError(f"{self.name}: {lines[0]!r} failed: {errors[:3]}")
        return output

    def scalars(self, **expressions):
        """Real values of ngspice expressions in the current plot."""
        names = [f"value_{name}" for name in expressions]
        lines = [f"let {name} = {expression}" for name, expression in zip(names, expressions.values())]
        output = self.command(*lines, *(f"print {name}" for name in names))
        found = {}
        for line in output:
            match = re.match(r"^\s*value_(\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
        if sorted(found) != sorted(expressions):
            raise BenchError(f"{self.name}: printed {sorted(found)} for {sorted(expressions)}")
        return found

    def record(self, name, vectors):
        path = os.path.join(self.folder, f"{name}.dat")
        if os.path.exists(path):
            os.remove(path)
        self.command(f"wrdata {name}.dat " + " ".join(vectors))
        return measure.read_columns(path, len(vectors) + 1)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def preamble(title, includes):
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT}/spice/{level}.spice" for level in LEVELS]
    lines += [f".include {ROOT}/benches/{name}" for name in includes]
    lines += ["vdd vdd 0 {vdd}"]
    return "\n".join(lines)


def before_break_in_deck():
    # The electrode and the seal, as before break-in. The Rcomp measurement
    # opens the seal, so that no DC path at pip closes the positive loop.
    return preamble("comp_step: leak, C-fast and Rcomp before break-in", ["channel.inc", "static_logic.inc"]) + f"""
.param range_bit = 1 lag_code = 10 comp_code = 0 leak_code = 0 cfast_code = 0 seal = {SEAL:g}
.param electrode = {ELECTRODE:g}
vclamp vclamp 0 {{vref}}
celectrode pip vref {{electrode}}
rseal  pip vref {{seal}}
itest  0 pip dc 0
.save v(iout) v(pip) v(vref) v(xdut.o1) v(xdut.vc) i(vpipette)"""


def channel_deck():
    # The command's levels and times are parameters, as are the cell, so that
    # one circuit serves the search, the steps and the drift and wide cases.
    return preamble("comp_step: lag search and steps", ["channel.inc", "static_logic.inc", "cell.inc"]) + f"""
.param range_bit = 1 lag_code = 0 comp_code = 0 cfast_code = 0
.param cell_electrode = {ELECTRODE:g} cell_admittance = 1 cell_rs = {CELL_RS:g} pip_extra = 0
.param cmd_low = 0 cmd_high = {SEARCH_STEP_V:g} cmd_first = {SEARCH_START:g} cmd_second = 1 cmd_edge = {EDGE:g}
xcell  pip vref cell electrode={{cell_electrode}} admittance={{cell_admittance}} rs={{cell_rs}}
cextra pip vref {{pip_extra}}
vclamp vclamp 0 dc {{vref}} ac 1 pwl(0 {{vref - cmd_low}} {{cmd_first}} {{vref - cmd_low}}
+ {{cmd_first + cmd_edge}} {{vref - cmd_high}} {{cmd_second}} {{vref - cmd_high}}
+ {{cmd_second + cmd_edge}} {{vref - cmd_low}})
.save v(pip) v(xcell.vm) v(xdut.o1) v(xdut.vc) v(xdut.vn)"""


def switch_on(code, time):
    """Turns the code's bits on during a transient that starts at code 0.

    An operating point taken with the compensation on can land on the latched
    state of the positive loop, which the channel never reaches from code 0.
    """
    return [f"alter @vcomp{bit}[pwl] = [ 0 0 {time:.6g} 0 {time + 1e-7:.6g} 3.3 ]"
            for bit in range(6) if code >> bit & 1]


# -----------------------------------------------------------------------------
# Leak code before break-in
# -----------------------------------------------------------------------------

def checked_op(spice, where):
    spice.command("destroy all", "op")
    offset = spice.scalars(offset="v(xdut.o1) - v(xdut.vc)")["offset"]
    if abs(offset) > OFFSET_LIMIT_V:
        raise BenchError(f"{where}: A1 output {offset:.3g} V from vc, operating point suspect")


def hold(spice, volts):
    """iout and the pipette against the bath at a holding level."""
    vref = float(os.environ["SIGNOFF_VREF"])
    spice.command(f"alter vclamp dc = {vref - volts:.6g}")
    checked_op(spice, f"hold at {1e3 * volts:g} mV")
    found = spice.scalars(iout="v(iout) - v(vref)", pip="v(pip) - v(vref)")
    return found["iout"], found["pip"]


def leak_slope(spice):
    """iout per pipette volt between the two holds: the transimpedance times
    the DC conductance at pip, less what the leak code subtracts."""
    (low_iout, low_pip), (high_iout, high_pip) = (hold(spice, volts) for volts in LEAK_HOLDS)
    return (high_iout - low_iout) / (high_pip - low_pip)


def transimpedance(spice):
    """iout per pipette current at the current holding level, 5 MOhm range."""
    checked_op(spice, "transimpedance")
    zero = spice.scalars(iout="v(iout)", ip="i(vpipette)")
    spice.command(f"alter itest dc = {TEST_CURRENT:g}", "destroy all", "op")
    loaded = spice.scalars(iout="v(iout)", ip="i(vpipette)")
    spice.command("alter itest dc = 0")
    gain = (loaded["iout"] - zero["iout"]) / (loaded["ip"] - zero["ip"])
    if not gain > 0.0:
        raise BenchError(f"transimpedance {gain:.3g} Ohm, not positive")
    return gain


def leak_search(spice):
    """Leak code nearest the DC conductance at pip, with the compensation off.

    Code k takes w k / 64 from iout per pipette volt, so the code is 64 / w
    times the slope at code 0. Returns the code and the slopes at code 0 and
    at that code.
    """
    spice.command("alterparam comp_code = 0", "alterparam leak_code = 0", "reset")
    before = leak_slope(spice)
    code = int(round(LEAK_CODES * before / LEAK_W))
    if not 0 < code < LEAK_CODES - 1:
        raise BenchError(f"leak: {before:.4g} V/V at code 0 asks for code {code}, at an end of the range")
    spice.command(f"alterparam leak_code = {code}", "reset")
    return code, before, leak_slope(spice)


# -----------------------------------------------------------------------------
# C-fast code before break-in
# -----------------------------------------------------------------------------

def residual_at(spice, code, transimpedance):
    """Capacitance that the command still charges through Rf at this C-fast
    code, from the charge of iout's fast transient after a 100 mV step."""
    vref = float(os.environ["SIGNOFF_VREF"])
    step = (f"alter @vclamp[pwl] = [ 0 {vref:.6g} {CFAST_START:.6g} {vref:.6g} "
            f"{CFAST_START + EDGE:.6g} {vref - CFAST_STEP_V:.6g} ]")
    spice.command(f"alterparam cfast_code = {code}", "reset", step, "destroy all",
                  f"tran 0.1u {CFAST_START + CFAST_WINDOW:.6g} 0 0.2u")
    rows = spice.record(f"cfast_{code}", ["v(iout)", "v(pip)"])
    return measure.residual_capacitance(rows[:, 0], rows[:, 1], rows[:, 2], CFAST_START, CFAST_WINDOW,
                                        transimpedance)


def cfast_search(spice, leak_code):
    """C-fast code whose residual capacitance is nearest zero, with the leak
    code set and the compensation off. Returns the code, the residual there
    and the capacitance of one code."""
    vref = float(os.environ["SIGNOFF_VREF"])
    spice.command(f"alter vclamp dc = {vref:.6g}", "alter itest dc = 0", f"alterparam seal = {SEAL:g}",
                  "alterparam comp_code = 0", f"alterparam leak_code = {leak_code}", "alterparam cfast_code = 0",
                  "reset")
    transimpedance_now = transimpedance(spice)
    try:
        return measure.nearest_zero(lambda code: residual_at(spice, code, transimpedance_now), CFAST_PROBE,
                                    CFAST_CODES)
    except measure.MeasureError as error:
        raise BenchError(f"C-fast: {error}") from None


# -----------------------------------------------------------------------------
# Compensation code from the measured Rcomp
# -----------------------------------------------------------------------------

def rcomp_at(spice, code):
    spice.command(f"alterparam comp_code = {code}", "reset", "destroy all", "op")
    zero = spice.scalars(vc="v(xdut.vc)", ip="i(vpipette)", offset="v(xdut.o1) - v(xdut.vc)")
    # each code's operating point is checked, because the positive loop also
    # has a latched DC solution
    if abs(zero["offset"]) > OFFSET_LIMIT_V:
        raise BenchError(f"rcomp: A1 output {zero['offset']:.3g} V from vc at code {code}, "
                         "operating point suspect")
    spice.command("alter itest dc = 20n", "destroy all", "op")
    loaded = spice.scalars(vc="v(xdut.vc)", ip="i(vpipette)")
    rcomp = (loaded["vc"] - zero["vc"]) / (loaded["ip"] - zero["ip"])
    if not rcomp > 0.0:
        raise BenchError(f"rcomp: {rcomp:.3g} Ohm at code {code}, not a positive compensation")
    return rcomp


def choose_codes(spice, targets):
    """Codes whose measured Rcomp is nearest each target, with the seal open
    and the leak and C-fast at code 0.

    Rcomp is linear in the code, so one measurement at code 24 points to
    each code, and the codes either side confirm it. Returns the codes and
    the table of measured Rcomp.
    """
    vref = float(os.environ["SIGNOFF_VREF"])
    spice.command(f"alter vclamp dc = {vref:.6g}", "alter itest dc = 0", f"alterparam seal = {OPEN:g}",
                  "alterparam leak_code = 0", "alterparam cfast_code = 0", "alterparam comp_code = 0", "reset")
    checked_op(spice, "rcomp")

    table = {FIRST_CODE: rcomp_at(spice, FIRST_CODE)}
    codes = []
    for target in targets:
        estimate = round(FIRST_CODE * target / table[FIRST_CODE])
        for code in (estimate - 1, estimate, estimate + 1):
            if 1 <= code <= 63 and code not in table:
                table[code] = rcomp_at(spice, code)
        codes.append(nearest_rcomp(spice, table, target))
    return codes, table


def nearest_rcomp(spice, table, target):
    for _ in range(63):
        code = min(table, key=lambda k: abs(table[k] - target))
        beyond = code + (1 if table[code] < target else -1)
        if beyond in table or not 1 <= beyond <= 63:
            return code
        table[beyond] = rcomp_at(spice, beyond)
    raise BenchError("no code settles the Rcomp search")


def choose_code(spice):
    """Code whose measured Rcomp is nearest 3.0 MOhm, and the table."""
    (code,), table = choose_codes(spice, [TARGET_RCOMP])
    return code, table


# -----------------------------------------------------------------------------
# Runs on the channel
# -----------------------------------------------------------------------------

def measured_lag(spice, lag, cfast=0):
    """A3's lag at this corner, from vc against the command at 10 kHz with the
    compensation off, where vc = -(R3f / R3a) / (1 + s * lag). Any C-fast
    code selects the short lag."""
    spice.command(f"alterparam lag_code = {lag}", f"alterparam cfast_code = {cfast}", "reset", "destroy all",
                    f"ac lin 1 {LAG_PROBE_HZ:g} {LAG_PROBE_HZ:g}")
    found = spice.scalars(real="real(-1 / v(xdut.vc))", imaginary="imag(-1 / v(xdut.vc))")
    if found["real"] <= 0.0 or found["imaginary"] <= 0.0:
        raise BenchError(f"A3's response at lag code {lag} is not a lag: {found}")
    return found["imaginary"] / found["real"] / (2 * np.pi * LAG_PROBE_HZ)


def transient(spice, name, code, stop, settings):
    """One transient from code 0, with the code switched on at 5 us.

    Returns time, pip, vm, o1, vc and vn from this run's own record.
    """
    spice.command(*(f"alterparam {key} = {value:.6g}" for key, value in settings.items()), "reset",
                    *switch_on(code, SWITCH_ON), "destroy all", f"tran 0.1u {stop:.6g} 0 0.25u")
    rows = spice.record(name, ["v(pip)", "v(xcell.vm)", "v(xdut.o1)", "v(xdut.vc)", "v(xdut.vn)"])
    time = rows[:, 0]
    if time[0] != 0.0 or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{name}: the record runs from {time[0]:.3g} to {time[-1]:.3g} s")
    offset = rows[0, 3] - rows[0, 4]
    if abs(offset) > OFFSET_LIMIT_V:
        raise BenchError(f"{name}: A1 output {offset:.3g} V from vc at the start, operating point suspect")
    return time, rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4], rows[:, 5]


def search_trial(spice, code, lag, electrode, cfast=0, leak=0, admittance=MARGIN, extra=0.0):
    """Reversals of the pipette after a 20 mV step, with the cell's admittance
    raised by the margin.

    Scaling every element of the cell by 1.10 raises Rcomp / Rs and Rcomp * Ce
    by the same share, so the margin follows the cell. It leaves out 10% of
    pip's own capacitance (A1's input and its wiring), about 0.04 pF.
    """
    time, pip, _, _, _, _ = transient(spice, f"search_{electrode * 1e12:g}p_{cfast}_{lag}", code, SEARCH_STOP, {
        "lag_code": lag, "leak_code": leak, "cfast_code": cfast, "cell_electrode": electrode,
        "cell_admittance": admittance, "cell_rs": CELL_RS, "pip_extra": extra, "cmd_low": 0, "cmd_high": SEARCH_STEP_V,
        "cmd_first": SEARCH_START, "cmd_second": 1})
    count = measure.settling(time, pip, SEARCH_START, SEARCH_START + SETTLE_WINDOW, SEARCH_STEP_V)
    print(f"search, {electrode * 1e12:g} pF electrode, C-fast {cfast}: lag code {lag}, {count} reversals",
          file=sys.stderr)
    return count


def loop_capacitance(electrode):
    """Capacitance that the lag search starts from with C-fast off: the
    electrode with the margin and pip's allowance."""
    return MARGIN * electrode + PIP_ALLOWANCE


def start_code(rcomp, capacitance, lags):
    """Code whose measured lag is nearest Rcomp * C."""
    target = rcomp * capacitance
    step = (lags[-1] - lags[0]) / (LAG_CODES - 1)
    return int(round((target - lags[0]) / step))


def lag_search(spice, code, rcomp, electrode, lags, cfast=0, leak=0, capacitance=None, over=None):
    """First lag code that settles with the margin, from the code nearest
    Rcomp times the capacitance given (with C-fast off, the electrode with
    the margin and pip's allowance).

    With C-fast on, the margin is the 0.25 pF of drift at pip that it stands
    for, because scaling the whole cell also raises Rcomp / Rs, and the cell
    loop's damping, not the electrode, then limits the lag. Each trial must
    also settle with C-fast at the code over.
    """
    if capacitance is None:
        capacitance = loop_capacitance(electrode)
    first = start_code(rcomp, capacitance, lags)

    def settles(lag):
        if over is None:
            return measure.settled(search_trial(spice, code, lag, electrode))
        if not measure.settled(search_trial(spice, code, lag, electrode, over, leak, admittance=1)):
            return False
        return measure.settled(search_trial(spice, code, lag, electrode, cfast, leak, admittance=1, extra=DRIFT))

    try:
        lag, tried = measure.first_settled(settles, first, LAG_CODES)
    except measure.MeasureError as error:
        raise BenchError(f"{electrode * 1e12:g} pF electrode: no lag code settles with the "
                         f"compensation raised by {100 * (MARGIN - 1):.0f}% ({error})") from None
    print(f"search, {electrode * 1e12:g} pF electrode: started at {first}, chose {lag} after "
          f"{len(tried)} trials {sorted(tried)}", file=sys.stderr)
    return lag, len(tried)


def steps(spice, name, code, lag, electrode=ELECTRODE, extra=0.0, rs=CELL_RS,
          timing=(FIRST_STEP, SECOND_STEP, STEPS_STOP), leak=0, cfast=0):
    """-80 to +20 mV and back on the nominal cell, with extra capacitance at pip.

    A cell with a larger Rs needs a longer timing (first step, second step,
    end of the record) to settle between the steps. The membrane's error at
    the -80 mV hold is the membrane less the command over the 20 us before
    the first step, so that a membrane beyond the command reads negative.
    """
    first, second, stop = timing
    time, pip, membrane, output, _, driver = transient(spice, name, code, stop, {
        "lag_code": lag, "leak_code": leak, "cfast_code": cfast, "cell_electrode": electrode,
        "cell_admittance": 1, "cell_rs": rs,
        "pip_extra": extra, "cmd_low": -HOLD_V, "cmd_high": -HOLD_V + STEP_V, "cmd_first": first,
        "cmd_second": second})
    vref = float(os.environ["SIGNOFF_VREF"])
    held = (time >= first - 20e-6) & (time <= first)
    hold_error = np.mean(membrane[held]) - vref + HOLD_V

    up = (time >= first - 50e-6) & (time < second)
    down = time >= second - 50e-6
    depolarizing = measure.step_response(time[up], membrane[up], first, EDGE, 20e-6)
    hyperpolarizing = measure.step_response(time[down], membrane[down], second, EDGE, 20e-6)
    swings = max(measure.settling(time, pip, first, first + SETTLE_WINDOW, STEP_V),
                 measure.settling(time, pip, second, second + SETTLE_WINDOW, -STEP_V))

    vdd = float(os.environ["SIGNOFF_VDD"])
    steady = time >= first - 50e-6
    railed = steady & ((output > vdd - RAIL_MARGIN_V) | (output < RAIL_MARGIN_V))
    rail_time = np.sum(np.diff(time) * railed[:-1])
    return {"tau": max(depolarizing[0], hyperpolarizing[0]),
            "overshoot": max(depolarizing[1], hyperpolarizing[1]),
            "tau_depolarizing": depolarizing[0], "tau_hyperpolarizing": hyperpolarizing[0],
            "reversals": swings, "rail": rail_time, "hold_error": hold_error,
            "driver_low": np.min(driver[steady]), "driver_high": np.max(driver[steady])}


# -----------------------------------------------------------------------------
# Trim and rows
# -----------------------------------------------------------------------------

def figure(name, value):
    print(f"{name} = {value:.4g}", flush=True)


def trim():
    """The specification's cell at 75% with C-fast off, with the leak set as
    before break-in, the drift case and the wide electrode."""
    with Spice("before", before_break_in_deck()) as spice:
        leak_code, leak_before, leak_after = leak_search(spice)
        code, table = choose_code(spice)
    figure("leak_code", leak_code)
    figure("leak_slope_before", leak_before)
    figure("leak_slope_after", leak_after)
    rcomp = table[code]
    figure("comp_code", code)
    figure("rcomp_mohm", rcomp / 1e6)
    figure("comp_pct", 100 * rcomp / CELL_RS)

    with Spice("channel", channel_deck()) as spice:
        lags = [measured_lag(spice, 0), measured_lag(spice, LAG_CODES - 1)]
        figure("lag_zero_us", 1e6 * lags[0])
        figure("lag_top_us", 1e6 * lags[1])

        # specification's cell
        lag, trials = lag_search(spice, code, rcomp, ELECTRODE, lags)
        figure("lag_code", lag)
        figure("search_trials", trials)
        nominal = steps(spice, "steps", code, lag)
        figure("tau_us", 1e6 * nominal["tau"])
        figure("overshoot_pct", nominal["overshoot"])
        figure("tau_depolarizing_us", 1e6 * nominal["tau_depolarizing"])
        figure("tau_hyperpolarizing_us", 1e6 * nominal["tau_hyperpolarizing"])
        figure("reversals", nominal["reversals"])
        figure("a1_rail_us", 1e6 * nominal["rail"])
        figure("membrane_hold_error_mv", 1e3 * nominal["hold_error"])
        if nominal["overshoot"] > OVERSHOOT_LIMIT_PCT:
            raise BenchError(f"lag code {lag}, the first that settles with the margin, overshoots by "
                             f"{nominal['overshoot']:.3g}% at the nominal pip, above comp_overshoot's "
                             f"{OVERSHOOT_LIMIT_PCT:g}%")

        # drift after the trim
        drift = steps(spice, "steps_drift", code, lag, extra=DRIFT)
        figure("tau_drift_us", 1e6 * drift["tau"])
        figure("overshoot_drift_pct", drift["overshoot"])
        figure("reversals_drift", drift["reversals"])
        figure("a1_rail_drift_us", 1e6 * drift["rail"])

        # the leak as set before break-in, which the compensation no longer sees
        leak = steps(spice, "steps_leak", code, lag, leak=leak_code)
        figure("membrane_hold_error_leak_mv", 1e3 * leak["hold_error"])
        figure("tau_leak_us", 1e6 * leak["tau"])
        figure("overshoot_leak_pct", leak["overshoot"])

        # wide electrode
        wide_lag, wide_trials = lag_search(spice, code, rcomp, WIDE_ELECTRODE, lags)
        figure("lag_code_wide", wide_lag)
        figure("search_trials_wide", wide_trials)
        wide = steps(spice, "steps_wide", code, wide_lag, electrode=WIDE_ELECTRODE)
        figure("tau_wide_us", 1e6 * wide["tau"])
        figure("overshoot_wide_pct", wide["overshoot"])
        figure("reversals_wide", wide["reversals"])
        figure("a1_rail_wide_us", 1e6 * wide["rail"])

        # compensation switched on and off at the hold, leak and lag as trimmed
        kick = kicks(spice, code, lag, leak_code)
        figure("kick_on_mv", 1e3 * kick["on"])
        figure("kick_off_mv", 1e3 * kick["off"])
        figure("kick_mv", 1e3 * kick["worse"])
        figure("kick_shift_mv", 1e3 * kick["shift"])
        figure("kick_pip_span_mv", 1e3 * kick["pip_span"])


def switched(code, on, off):
    """Turns the code's bits on at on and off again at off, from code 0."""
    return [f"alter @vcomp{bit}[pwl] = [ 0 0 {on:.6g} 0 {on + 1e-7:.6g} 3.3 {off:.6g} 3.3 {off + 1e-7:.6g} 0 ]"
            for bit in range(6) if code >> bit & 1]


def kicks(spice, code, lag, leak, on=20e-6, off=320e-6, stop=520e-6):
    """The membrane's wrong-way kicks and the pipette's span while the
    compensation is switched on at on and off at off, at the -80 mV hold.

    The compensation settles within off - on, and the kick at off comes
    well within stop - off, although the membrane takes Rs * Cm to return.
    """
    settings = {"lag_code": lag, "leak_code": leak, "cfast_code": 0, "cell_electrode": ELECTRODE,
                "cell_admittance": 1, "cell_rs": CELL_RS, "pip_extra": 0, "cmd_low": -HOLD_V,
                "cmd_high": -HOLD_V, "cmd_first": 2 * stop, "cmd_second": 3 * stop}
    spice.command(*(f"alterparam {key} = {value:.6g}" for key, value in settings.items()), "reset",
                  *switched(code, on, off), "save v(vref)", "destroy all", f"tran 0.1u {stop:.6g} 0 0.25u")
    rows = spice.record("kick", ["v(pip)", "v(xcell.vm)", "v(vref)", "v(xdut.o1)", "v(xdut.vc)"])

    # Both plates of the cell move with vref's small bounce at each edge,
    # so the membrane and the pipette are taken against it.
    time, pip, membrane = rows[:, 0], rows[:, 1] - rows[:, 3], rows[:, 2] - rows[:, 3]
    if time[0] != 0.0 or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"kick: the record runs from {time[0]:.3g} to {time[-1]:.3g} s")
    if abs(rows[0, 4] - rows[0, 5]) > OFFSET_LIMIT_V:
        raise BenchError("kick: A1 output far from vc at the start, operating point suspect")

    kick_on, kick_off, worse = measure.wrong_way_kicks(time, membrane, on, off)
    before_on = (time >= on - 20e-6) & (time <= on)
    before_off = (time >= off - 20e-6) & (time <= off)
    shift = np.mean(membrane[before_off]) - np.mean(membrane[before_on])
    return {"on": kick_on, "off": kick_off, "worse": worse, "shift": shift, "pip_span": np.ptp(pip)}


def before_break_in(electrode, target):
    """Leak and C-fast before break-in for the electrode given, then the
    compensation code nearest the target Rcomp. Returns the leak code, the
    C-fast search's code, residual and step, the compensation code and its
    Rcomp."""
    with Spice("before", before_break_in_deck()) as spice:
        leak_code, _, _ = leak_search(spice)
        spice.command(f"alterparam electrode = {electrode:g}", "reset")
        searched = cfast_search(spice, leak_code)
        spice.command(f"alterparam electrode = {ELECTRODE:g}", "reset")
        (code,), table = choose_codes(spice, [target])
    return leak_code, searched, code, table[code]


def short_lags(spice, cfast):
    lags = [measured_lag(spice, 0, cfast), measured_lag(spice, LAG_CODES - 1, cfast)]
    figure("lag_short_zero_us", 1e6 * lags[0])
    figure("lag_short_top_us", 1e6 * lags[1])
    return lags


def step_figures(result, case, driver):
    figure(f"tau_{case}_us", 1e6 * result["tau"])
    figure(f"overshoot_{case}_pct", result["overshoot"])
    figure(f"reversals_{case}", result["reversals"])
    figure(f"a1_rail_{case}_us", 1e6 * result["rail"])
    figure(f"a6_low_{driver}_v", result["driver_low"])
    figure(f"a6_high_{driver}_v", result["driver_high"])


def trim_cfast():
    """The three compensations in their order for the specification's cell
    at 80%: leak and C-fast before break-in, then Rcomp and the short lag.
    The 80% trim is then run with 0.25 pF more at pip and with C-fast 1 pF
    over."""
    leak_code, (cfast, residual, cfast_step), code, rcomp = before_break_in(ELECTRODE, TARGET_80)
    figure("leak_code", leak_code)
    figure("cfast_code", cfast)
    figure("cfast_residual_pf", 1e12 * abs(residual))
    figure("cfast_step_pf", 1e12 * cfast_step)
    figure("comp_code_80", code)
    figure("comp_80_pct", 100 * rcomp / CELL_RS)

    # The lag search starts from Rcomp times what C-fast leaves with the
    # margin, and each trial must also settle with C-fast 1 pF over.
    with Spice("channel", channel_deck()) as spice:
        lags = short_lags(spice, cfast)
        left = max(residual, 0.0) + DRIFT
        over = over_code(cfast, cfast_step)
        lag, trials = lag_search(spice, code, rcomp, ELECTRODE, lags, cfast, leak_code, left, over)
        figure("lag_code_80", lag)
        figure("search_trials_80", trials)
        step_figures(steps(spice, "steps_80", code, lag, leak=leak_code, cfast=cfast), "80", "80")

        drift = steps(spice, "steps_80_drift", code, lag, extra=DRIFT, leak=leak_code, cfast=cfast)
        figure("tau_cfast_drift_us", 1e6 * drift["tau"])
        figure("overshoot_cfast_drift_pct", drift["overshoot"])
        figure("reversals_cfast_drift", drift["reversals"])

        figure("cfast_code_over", over)
        figure("reversals_cfast_over", over_neutralized(spice, code, lag, leak_code, over))


def trim_cfast_wide():
    """The same order of compensations for the 10 pF electrode at 75%."""
    leak_code, (cfast, residual, cfast_step), code, rcomp = before_break_in(WIDE_ELECTRODE, TARGET_RCOMP)
    figure("leak_code", leak_code)
    figure("cfast_code_wide", cfast)
    figure("cfast_residual_wide_pf", 1e12 * abs(residual))
    figure("cfast_step_pf", 1e12 * cfast_step)
    figure("comp_code", code)
    figure("comp_pct", 100 * rcomp / CELL_RS)

    with Spice("channel", channel_deck()) as spice:
        lags = short_lags(spice, cfast)
        left = max(residual, 0.0) + DRIFT
        lag, trials = lag_search(spice, code, rcomp, WIDE_ELECTRODE, lags, cfast, leak_code, left,
                                 over_code(cfast, cfast_step))
        figure("lag_code_wide_cfast", lag)
        figure("search_trials_wide_cfast", trials)
        wide = steps(spice, "steps_wide_cfast", code, lag, electrode=WIDE_ELECTRODE, leak=leak_code, cfast=cfast)
        step_figures(wide, "wide_cfast", "wide")


def over_code(cfast, step):
    """C-fast code 1 pF above the one given."""
    over = cfast + int(round(OVER_NEUTRALIZED / step))
    if over > CFAST_CODES - 1:
        raise BenchError(f"C-fast code {over}, 1 pF over {cfast}, lies beyond the range")
    return over


def over_neutralized(spice, code, lag, leak, cfast):
    """Pipette reversals of the trimmed channel's two steps with C-fast at
    the code given. Only the reversals are taken, because a channel that
    oscillates has no time constant."""
    time, pip, _, _, _, _ = transient(spice, "steps_80_over", code, STEPS_STOP, {
        "lag_code": lag, "leak_code": leak, "cfast_code": cfast, "cell_electrode": ELECTRODE,
        "cell_admittance": 1, "cell_rs": CELL_RS, "pip_extra": 0, "cmd_low": -HOLD_V,
        "cmd_high": -HOLD_V + STEP_V, "cmd_first": FIRST_STEP, "cmd_second": SECOND_STEP})
    return max(measure.settling(time, pip, FIRST_STEP, FIRST_STEP + SETTLE_WINDOW, STEP_V),
               measure.settling(time, pip, SECOND_STEP, SECOND_STEP + SETTLE_WINDOW, -STEP_V))


# -----------------------------------------------------------------------------
# Full scan, outside CI
# -----------------------------------------------------------------------------

def scan():
    """Every lag code on the specification's cell, written to scan.csv."""
    with Spice("before", before_break_in_deck()) as spice:
        code, table = choose_code(spice)
    fields = ["lag_code", "lag_us", "search_reversals", "tau_us", "overshoot_pct", "reversals",
              "a1_rail_us", "failure"]
    failures = 0
    path = os.path.join(os.environ["SIGNOFF_DIR"], "scan.csv")
    with Spice("channel", channel_deck()) as spice, open(path, "w", newline="") as stream:
        stream.write(f"# {os.environ['SIGNOFF_CORNER']} ({os.environ['SIGNOFF_PROCESS']}, "
                     f"{os.environ['SIGNOFF_VDD']} V, {os.environ['SIGNOFF_TEMP']} C) with comp code {code}, "
                     f"Rcomp {table[code] / 1e6:.4g} MOhm\n")
        writer = csv.DictWriter(stream, fieldnames=fields)
        writer.writeheader()
        for lag in range(LAG_CODES):
            row = {"lag_code": lag}
            try:
                row["lag_us"] = f"{1e6 * measured_lag(spice, lag):.2f}"
                row["search_reversals"] = search_trial(spice, code, lag, ELECTRODE)
                result = steps(spice, f"scan_{lag}", code, lag)
                row.update(tau_us=f"{1e6 * result['tau']:.1f}", overshoot_pct=f"{result['overshoot']:.1f}",
                           reversals=result["reversals"], a1_rail_us=f"{1e6 * result['rail']:.1f}")
            except measure.MeasureError as error:
                row["failure"] = f"measurement: {error}"
            except BenchError as error:
                row["failure"] = f"simulation: {error}"
                failures += 1
            writer.writerow(row)
            stream.flush()
            print(f"scan: {row}", file=sys.stderr)
    figure("scan_codes", LAG_CODES)
    figure("scan_simulation_failures", failures)
    if failures:
        raise BenchError(f"{failures} lag codes failed to simulate")


def main(arguments):
    try:
        if arguments == ["--scan"]:
            scan()
        elif arguments == ["--cfast"]:
            trim_cfast()
        elif arguments == ["--cfast-wide"]:
            trim_cfast_wide()
        elif not arguments:
            trim()
        else:
            raise BenchError(f"unknown arguments {arguments}")
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"comp_step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
