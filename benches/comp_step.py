#!/usr/bin/env python3
# =============================================================================
# comp_step.py: compensated 100 mV steps with the trim search
# =============================================================================

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET_RCOMP = 3.0e6
CELL_RS = 4.0e6
FIRST_CODE = 24
LAG_CODES = range(8)
EDGE = 6.25e-6
HOLD_V = 0.08
STEP_V = 0.1
SEARCH_STEP_V = 0.02
RAIL_MARGIN_V = 0.15

LEVELS = ["a2", "a3", "a4", "hauclamp"]


class BenchError(Exception):
    pass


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


def run_deck(name, text):
    folder = os.environ["SIGNOFF_DIR"]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as deck:
        deck.write(text + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed: {errors[:3] or result.returncode}")
    return result.stdout


def operating_point_check(stage):
    return f"""op
let offset = v(xdut.o1) - v(xdut.vc)
if abs(offset) > 0.02
  echo "{stage}: A1 output $&offset V from vc, operating point suspect"
  quit 1
end"""


def switch_on(code, time):
    """Turns the code's bits on during a transient that starts at code 0.

    An operating point taken with the compensation on can land on the latched
    state of the positive loop, which the channel never reaches from code 0.
    """
    return "\n".join(f"alter @vcomp{bit}[pwl] = [ 0 0 {time:.6g} 0 {time + 1e-7:.6g} 3.3 ]"
                      for bit in range(6) if code >> bit & 1)


# -----------------------------------------------------------------------------
# Compensation code from the measured Rcomp
# -----------------------------------------------------------------------------

def rcomp_at(codes):
    # Electrode alone, so that no DC path at pip closes the positive loop
    text = preamble("comp_step: Rcomp at each code", ["channel.inc", "static_logic.inc"])
    text += f"""
.param range_bit = 1 lag_code = 3 comp_code = 0
vclamp vclamp 0 {{vref}}
celectrode pip vref 5p
itest  0 pip dc 0
.control
set num_threads = 1
{operating_point_check("rcomp")}
foreach code {" ".join(str(code) for code in codes)}
  alterparam comp_code = $code
  reset
  op
  let vc_zero = v(xdut.vc)
  let ip_zero = i(vpipette)
  set vc_zero_text = "$&vc_zero"
  set ip_zero_text = "$&ip_zero"
  alter itest dc = 20n
  op
  let rcomp = (v(xdut.vc) - $vc_zero_text) / (i(vpipette) - $ip_zero_text)
  echo "rcomp_at_code $code $&rcomp"
end
.endc"""
    name = "rcomp_" + "_".join(str(code) for code in codes)
    found = re.findall(r"^rcomp_at_code\s+(\S+)\s+(\S+)", run_deck(name, text), re.MULTILINE)
    table = {int(float(code)): float(value) for code, value in found}
    if sorted(table) != sorted(codes):
        raise BenchError(f"Rcomp was not measured at codes {codes}")
    return table


def choose_code():
    """Code whose measured Rcomp is nearest 3.0 MOhm.

    Rcomp is linear in the code, so one measurement at code 24 points to the
    code, and the codes either side confirm it.
    """
    table = rcomp_at([FIRST_CODE])
    estimate = round(FIRST_CODE * TARGET_RCOMP / table[FIRST_CODE])
    candidates = [code for code in (estimate - 1, estimate, estimate + 1) if 1 <= code <= 63]
    table.update(rcomp_at([code for code in candidates if code not in table]))
    for _ in range(63):
        code = min(table, key=lambda k: abs(table[k] - TARGET_RCOMP))
        beyond = code + (1 if table[code] < TARGET_RCOMP else -1)
        if beyond in table or not 1 <= beyond <= 63:
            return code, table
        table.update(rcomp_at([beyond]))
    raise BenchError("no code settles the Rcomp search")


# -----------------------------------------------------------------------------
# Lag code from short steps on the loop itself
# -----------------------------------------------------------------------------

def command_source(levels):
    """PWL command for pipette potentials given as (time, volts) corners."""
    points = " ".join(f"{time:.9g} {{vref - ({volts:.6g})}}" for time, volts in levels)
    return f"vclamp vclamp 0 pwl({points})"


def lag_search(code):
    start = 150e-6
    stop = 350e-6
    text = preamble("comp_step: lag search", ["channel.inc", "static_logic.inc", "cell.inc"])
    text += f"""
.param range_bit = 1 lag_code = 0 comp_code = 0
xcell pip vref cell
{command_source([(0, 0), (start, 0), (start + EDGE, SEARCH_STEP_V)])}
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save v(pip) v(xdut.vc) v(xdut.o1)
foreach lag {" ".join(str(lag) for lag in LAG_CODES)}
  alterparam lag_code = $lag
  reset
  {operating_point_check("lag search")}
  {switch_on(code, 5e-6)}
  tran 0.1u {stop:.6g} 0 0.25u
  wrdata lag{{$lag}}.dat v(pip)
end
.endc"""
    run_deck("lag_search", text)

    # Settled: at most one overshoot and one return of more than 5% of the
    # step. The pipette of a compensated cell humps above the command and
    # decays with the membrane, while a ringing loop swings four times or more.
    settled = []
    for lag in LAG_CODES:
        rows = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], f"lag{lag}.dat"), 2)
        swings = measure.reversals(rows[:, 0], rows[:, 1], start + EDGE, stop, 0.05 * SEARCH_STEP_V)
        print(f"lag search: code {lag}, {swings} reversals", file=sys.stderr)
        if swings <= 2:
            settled.append(lag)
    if not settled:
        raise BenchError("no lag code settles")
    return settled[0]


# -----------------------------------------------------------------------------
# Both polarities
# -----------------------------------------------------------------------------

def steps(code, lag):
    first = 200e-6
    second = 700e-6
    stop = 1200e-6
    low, high = -HOLD_V, -HOLD_V + STEP_V
    text = preamble("comp_step: -80 to +20 mV and back", ["channel.inc", "static_logic.inc", "cell.inc"])
    text += f"""
.param range_bit = 1 lag_code = {lag} comp_code = 0
xcell pip vref cell
{command_source([(0, low), (first, low), (first + EDGE, high), (second, high), (second + EDGE, low)])}
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
save v(xcell.vm) v(xdut.o1) v(xdut.vc)
{operating_point_check("steps")}
{switch_on(code, 5e-6)}
tran 0.1u {stop:.6g} 0 0.25u
wrdata steps.dat v(xcell.vm) v(xdut.o1)
.endc"""
    run_deck("steps", text)

    rows = measure.read_columns(os.path.join(os.environ["SIGNOFF_DIR"], "steps.dat"), 3)
    time, membrane, output = rows[:, 0], rows[:, 1], rows[:, 2]
    up = (time >= first - 50e-6) & (time < second)
    down = time >= second - 50e-6
    depolarizing = measure.step_response(time[up], membrane[up], first, EDGE, 20e-6)
    hyperpolarizing = measure.step_response(time[down], membrane[down], second, EDGE, 20e-6)

    vdd = float(os.environ["SIGNOFF_VDD"])
    steady = time >= first - 50e-6
    railed = steady & ((output > vdd - RAIL_MARGIN_V) | (output < RAIL_MARGIN_V))
    rail_time = np.sum(np.diff(time) * railed[:-1])
    return depolarizing, hyperpolarizing, rail_time


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    try:
        code, table = choose_code()
        lag = lag_search(code)
        depolarizing, hyperpolarizing, rail_time = steps(code, lag)
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"comp_step: {error}", file=sys.stderr)
        return 1

    print(f"tau_us = {1e6 * max(depolarizing[0], hyperpolarizing[0]):.4g}")
    print(f"overshoot_pct = {max(depolarizing[1], hyperpolarizing[1]):.4g}")
    print(f"tau_depolarizing_us = {1e6 * depolarizing[0]:.4g}")
    print(f"tau_hyperpolarizing_us = {1e6 * hyperpolarizing[0]:.4g}")
    print(f"comp_code = {code}")
    print(f"rcomp_mohm = {table[code] / 1e6:.4g}")
    print(f"comp_pct = {100 * table[code] / CELL_RS:.4g}")
    print(f"lag_code = {lag}")
    print(f"a1_rail_us = {1e6 * rail_time:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
