#!/usr/bin/env python3
# =============================================================================
# comp_region.py: compensable region of the channel from the model
# =============================================================================

import csv
import dataclasses
import json
import os
import subprocess
import sys
import time as clock
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import comp_step  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402
from comp_step import BenchError, Spice  # noqa: E402
from model import channel as model  # noqa: E402
from model.channel import ModelError  # noqa: E402

# map
RS_MOHM = [2, 2.5, 3, 3.5, 4, 5, 6, 7, 8, 9, 10, 12, 14, 16, 18, 20]
COMP_PCT = [0, 10, 20, 30, 40, 50, 60, 65, 70, 75, 80, 85, 90]
TAU_LIMIT = 70e-6
OVERSHOOT_LIMIT_PCT = comp_step.OVERSHOOT_LIMIT_PCT

# record
GAP_TIME_CONSTANTS = 8
MIN_GAP = comp_step.SECOND_STEP - comp_step.FIRST_STEP
GRID_POINTS = 1250
FINE_GRID = 0.1e-6
COARSE_GRID = 2e-6
DRIFT_LIMIT = 0.005
TAIL = 20e-6

# electrode range
ELECTRODE_RS = 4e6
ELECTRODE_COMP = 0.75
ELECTRODES_PF = [2.0 + 0.5 * k for k in range(37)]
ELECTRODE_RESOLUTION = 0.05e-12

# transistor points
SPECIFICATION_POINT = (4, 75)
POINT_TRIALS = 6

CODE_FIELDS = ["rs_mohm", "comp_pct", "comp_code", "lag_code", "lag_us", "stable", "reversals", "tau_us",
               "overshoot_pct", "drift_pct", "o1_low_v", "o1_high_v", "settled", "meets", "failure"]
MAP_FIELDS = ["rs_mohm", "comp_pct", "comp_code", "rcomp_mohm", "comp_set_pct", "beyond_top", "gap_us",
              "grid_us", "stable_codes", "railed_codes", "meeting_codes", "best_code", "best_tau_us",
              "best_overshoot_pct", "settled_tau_us", "failures"]
ELECTRODE_FIELDS = ["electrode_pf", "comp_code", "stable_codes", "railed_codes", "meeting_codes", "best_code",
                    "best_tau_us", "best_overshoot_pct", "settled_tau_us", "failures"]
POINT_FIELDS = ["point", "rs_mohm", "comp_pct", "comp_code", "rcomp_mohm", "lag_code", "first_us", "gap_us",
                "model_tau_us", "model_overshoot_pct", "model_reversals", "transistor_tau_us",
                "transistor_overshoot_pct", "transistor_reversals", "a1_rail_us", "map_tau_us",
                "fine_tau_us", "failure"]


def figure(name, value):
    print(f"{name} = {value:.4g}", flush=True)


# -----------------------------------------------------------------------------
# Records of the model
# -----------------------------------------------------------------------------

@dataclass
class Record:
    first: float
    second: float
    stop: float
    grid: float


def record_for(cell, grid=None, first=comp_step.FIRST_STEP):
    """Step times and grid for a cell.

    The steps lie eight of the uncompensated membrane's time constants,
    Cm (Rs || Rm), apart, and never closer than comp_step's 500 us, so that
    the membrane settles at 20 MOhm too. The grid follows the gap.
    """
    membrane = cell.cm * cell.rs * cell.rm / (cell.rs + cell.rm)
    gap = max(MIN_GAP, GAP_TIME_CONSTANTS * membrane)
    gap = round(gap * 1e6) * 1e-6
    if grid is None:
        grid = min(max(gap / GRID_POINTS, FINE_GRID), COARSE_GRID)
    return Record(first, first + gap, first + 2 * gap, grid)


def tail_drift(time, value, start, end):
    """Change of a segment's mean over its last 20 us against the 20 us that
    end an eighth of the segment earlier, as a share of the step."""
    earlier = end - (end - start) / 8
    last = value[(time >= end - TAIL) & (time < end)]
    before = value[(time >= earlier - TAIL) & (time < earlier)]
    initial = value[time <= start]
    if last.size < 2 or before.size < 2 or initial.size == 0:
        raise measure.MeasureError("record does not cover the tail of the step")
    change = np.mean(last) - initial[-1]
    if change == 0.0:
        raise measure.MeasureError("no step in the record")
    return abs(np.mean(last) - np.mean(before)) / abs(change)


def model_step(channel, cell, code, lag, record):
    """comp_step's steps on the model: tau, overshoot, reversals and drift."""
    time = np.arange(0.0, record.stop + record.grid / 2, record.grid)

    # The command is sampled in the middle of each interval, where a linear
    # edge takes its mean, so that the model's hold adds no half-step delay
    # on a coarse grid.
    command = model.ramp_steps(time + record.grid / 2, -comp_step.HOLD_V, -comp_step.HOLD_V + comp_step.STEP_V,
                               record.first, record.second, comp_step.EDGE)
    states = model.simulate(channel, cell, code, lag, time, command)
    membrane, pip, output = states[:, model.MEMBRANE], states[:, model.PIP], states[:, model.O1]

    up = (time >= record.first - 50e-6) & (time < record.second)
    down = time >= record.second - 50e-6
    depolarizing = measure.step_response(time[up], membrane[up], record.first, comp_step.EDGE, TAIL)
    hyperpolarizing = measure.step_response(time[down], membrane[down], record.second, comp_step.EDGE, TAIL)
    window = comp_step.SETTLE_WINDOW
    reversals = max(measure.settling(time, pip, record.first, record.first + window, comp_step.STEP_V),
                    measure.settling(time, pip, record.second, record.second + window, -comp_step.STEP_V))
    drift = max(tail_drift(time[up], membrane[up], record.first, record.second),
                tail_drift(time[down], membrane[down], record.second, time[-1]))
    steady = time >= record.first - 50e-6
    return {"tau": max(depolarizing[0], hyperpolarizing[0]),
            "overshoot": max(depolarizing[1], hyperpolarizing[1]),
            "reversals": reversals, "drift": drift,
            "o1_low": float(np.min(output[steady])), "o1_high": float(np.max(output[steady]))}


def headroom():
    """A1's output window from vref, comp_step's rail margin inside each rail."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    return comp_step.RAIL_MARGIN_V - vref, vdd - comp_step.RAIL_MARGIN_V - vref


def within(step, window):
    return window[0] < step["o1_low"] and step["o1_high"] < window[1]


def settles(step, window):
    """Settled, and inside A1's output window.

    The model has no rails, so a step that takes A1's output within the rail
    margin is refused: the transistors clip there and overshoot far more.
    """
    return measure.settled(step["reversals"]) and step["drift"] <= DRIFT_LIMIT and within(step, window)


def meets(step, window):
    return settles(step, window) and step["tau"] <= TAU_LIMIT and step["overshoot"] <= OVERSHOOT_LIMIT_PCT


# -----------------------------------------------------------------------------
# Lag codes at one cell
# -----------------------------------------------------------------------------

def nearest_code(channel, target):
    return min(range(model.CODES), key=lambda code: abs(model.rcomp(channel, code) - target))


def beyond_top(channel, target):
    top = model.rcomp(channel, model.CODES - 1)
    return target > top + (top - model.rcomp(channel, model.CODES - 2)) / 2


def code_rows(channel, cell, code, record, window):
    """One row for each lag code. Unstable codes are not simulated."""
    rows = []
    for lag in range(comp_step.LAG_CODES):
        row = {"lag_code": lag, "lag_us": f"{1e6 * model.lag(channel, lag):.2f}", "settled": 0, "meets": 0,
               "failure": ""}
        row["stable"] = int(model.stable(channel, cell, code, lag))
        if row["stable"]:
            try:
                step = model_step(channel, cell, code, lag, record)
            except measure.MeasureError as error:
                row["failure"] = f"measurement: {error}"
            except ModelError as error:
                row["failure"] = f"simulation: {error}"
            else:
                row.update(reversals=step["reversals"], tau_us=f"{1e6 * step['tau']:.2f}",
                           overshoot_pct=f"{step['overshoot']:.2f}", drift_pct=f"{100 * step['drift']:.3f}",
                           o1_low_v=f"{step['o1_low']:.3f}", o1_high_v=f"{step['o1_high']:.3f}",
                           settled=int(settles(step, window)), meets=int(meets(step, window)),
                           railed=int(not within(step, window)), step=step)
        rows.append(row)
    return rows


def code_ranges(codes):
    """Runs of consecutive codes, as 3-7, 9."""
    runs = []
    for code in codes:
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    return ", ".join(str(low) if low == high else f"{low}-{high}" for low, high in runs)


def summary(rows):
    """Meeting codes, the best of them, and the fastest settled code within
    the overshoot row whatever its tau."""
    meeting = [row for row in rows if row["meets"]]
    settled = [row for row in rows if row["settled"] and row["step"]["overshoot"] <= OVERSHOOT_LIMIT_PCT]
    found = {"stable_codes": sum(row["stable"] for row in rows),
             "railed_codes": sum(row.get("railed", 0) for row in rows),
             "meeting_codes": code_ranges([row["lag_code"] for row in meeting]),
             "failures": sum(1 for row in rows if row["failure"])}
    if meeting:
        best = min(meeting, key=lambda row: row["step"]["tau"])
        found.update(best_code=best["lag_code"], best_tau_us=f"{1e6 * best['step']['tau']:.2f}",
                     best_overshoot_pct=f"{best['step']['overshoot']:.2f}")
    if settled:
        found["settled_tau_us"] = f"{1e6 * min(row['step']['tau'] for row in settled):.2f}"
    return found, meeting


def failed_by_simulation(rows):
    return sum(1 for row in rows if row["failure"].startswith("simulation"))


# -----------------------------------------------------------------------------
# Map over Rs and compensation
# -----------------------------------------------------------------------------

def sweep_map(channel, window, folder):
    points = {}
    failures = {"simulation": 0, "measurement": 0}
    with open(os.path.join(folder, "map.csv"), "w", newline="") as map_stream, \
            open(os.path.join(folder, "codes.csv"), "w", newline="") as code_stream:
        map_stream.write(header(channel))
        code_stream.write(header(channel))
        map_writer = csv.DictWriter(map_stream, fieldnames=MAP_FIELDS)
        code_writer = csv.DictWriter(code_stream, fieldnames=CODE_FIELDS, extrasaction="ignore")
        map_writer.writeheader()
        code_writer.writeheader()
        for rs_mohm in RS_MOHM:
            cell = model.Cell(rs=rs_mohm * 1e6)
            record = record_for(cell)
            for comp_pct in COMP_PCT:
                target = comp_pct / 100 * cell.rs
                code = nearest_code(channel, target)
                rows = code_rows(channel, cell, code, record, window)
                for row in rows:
                    code_writer.writerow({"rs_mohm": rs_mohm, "comp_pct": comp_pct, "comp_code": code, **row})
                found, meeting = summary(rows)
                over = beyond_top(channel, target)
                map_writer.writerow({"rs_mohm": rs_mohm, "comp_pct": comp_pct, "comp_code": code,
                                     "rcomp_mohm": f"{model.rcomp(channel, code) / 1e6:.3f}",
                                     "comp_set_pct": f"{100 * model.rcomp(channel, code) / cell.rs:.1f}",
                                     "beyond_top": int(over), "gap_us": f"{1e6 * (record.second - record.first):.0f}",
                                     "grid_us": f"{1e6 * record.grid:.3f}", **found})
                map_stream.flush()
                code_stream.flush()
                failures["simulation"] += failed_by_simulation(rows)
                failures["measurement"] += found["failures"] - failed_by_simulation(rows)
                points[(rs_mohm, comp_pct)] = {"held": bool(meeting) and not over, "rows": rows, "code": code,
                                               "best": found.get("best_code")}
            print(f"map: {rs_mohm:g} MOhm done", file=sys.stderr, flush=True)
    return points, failures


def header(channel):
    return (f"# {os.environ['SIGNOFF_CORNER']} ({os.environ['SIGNOFF_PROCESS']}, {os.environ['SIGNOFF_VDD']} V, "
            f"{os.environ['SIGNOFF_TEMP']} C), model fitted at this corner, Rf {model.rf_true(channel) / 1e6:.4g} MOhm "
            f"at {channel.temperature_c:g} C with the kit's temperature coefficient\n")


def region_edge(points):
    """Largest Rs in the region, and its largest held compensation."""
    held = [key for key, point in points.items() if point["held"]]
    if not held:
        return None
    rs_mohm = max(key[0] for key in held)
    return rs_mohm, max(key[1] for key in held if key[0] == rs_mohm)


# -----------------------------------------------------------------------------
# Electrode range at the specification's Rs and 75%
# -----------------------------------------------------------------------------

def electrode_held(channel, window, electrode, code):
    cell = model.Cell(rs=ELECTRODE_RS, electrode=electrode)
    rows = code_rows(channel, cell, code, record_for(cell), window)
    found, meeting = summary(rows)
    return bool(meeting), found, rows


def sweep_electrode(channel, window, folder):
    """Largest electrode for which a lag code meets both rows.

    The coarse sweep keeps every electrode's result, and the last held step
    is refined by bisection to the given resolution.
    """
    code = nearest_code(channel, ELECTRODE_COMP * ELECTRODE_RS)
    results = []
    failures = 0
    with open(os.path.join(folder, "electrode.csv"), "w", newline="") as stream:
        stream.write(header(channel))
        writer = csv.DictWriter(stream, fieldnames=ELECTRODE_FIELDS)
        writer.writeheader()

        def one(electrode_pf):
            nonlocal failures
            held, found, rows = electrode_held(channel, window, electrode_pf * 1e-12, code)
            failures += failed_by_simulation(rows)
            writer.writerow({"electrode_pf": f"{electrode_pf:.3f}", "comp_code": code, **found})
            stream.flush()
            return held

        for electrode_pf in ELECTRODES_PF:
            results.append((electrode_pf, one(electrode_pf)))
        held = [electrode for electrode, ok in results if ok]
        if not held:
            return code, None, False, failures
        low = max(held)
        complete = all(ok for electrode, ok in results if electrode <= low)
        if low == ELECTRODES_PF[-1]:
            return code, low, complete, failures
        high = low + (ELECTRODES_PF[1] - ELECTRODES_PF[0])
        while high - low > ELECTRODE_RESOLUTION * 1e12 * 1.001:
            middle = round((low + high) / 2, 4)
            if one(middle):
                low = middle
            else:
                high = middle
    return code, low, complete, failures


# -----------------------------------------------------------------------------
# Transistor points
# -----------------------------------------------------------------------------

def simulated_rf(channel):
    # The simulator drops Rf's temperature coefficient, so the transistors
    # are compared with the model on the Rf that they simulate.
    return dataclasses.replace(channel, rf=channel.rf / model.rf_factor(channel))


def comparison_record(cell):
    """The map's record, with the first step late enough for the transistors'
    compensation, switched on at 5 us, to settle at the holding level."""
    gap = record_for(cell).second - comp_step.FIRST_STEP
    first = max(comp_step.FIRST_STEP, round((comp_step.SWITCH_ON + gap / 2) * 1e6) * 1e-6)
    return record_for(cell, grid=FINE_GRID, first=first)


def candidates(points):
    """Points of the map to try for each transistor point, in order.

    The small and large ends take the map's held points at the smallest and
    the largest Rs, each from its highest held compensation down.
    """
    held = [key for key, point in points.items() if point["held"]]
    return {"small": sorted(held, key=lambda key: (key[0], -key[1]))[:POINT_TRIALS],
            "specification": [SPECIFICATION_POINT],
            "edge": sorted(held, key=lambda key: (-key[0], -key[1]))[:POINT_TRIALS]}


def choose(simulated, window, keys):
    """First point that the model holds on the simulated Rf, with its code
    and best lag code there. A point at the region's edge can be lost to
    the few percent by which the simulated Rf differs."""
    for rs_mohm, comp_pct in keys:
        cell = model.Cell(rs=rs_mohm * 1e6)
        code = nearest_code(simulated, comp_pct / 100 * cell.rs)
        found, meeting = summary(code_rows(simulated, cell, code, record_for(cell), window))
        if meeting:
            return rs_mohm, comp_pct, code, found["best_code"]
    return None


def transistor_point(spice, channel, window, name, keys, points):
    """One point of the map on the transistors, with the model beside it."""
    simulated = simulated_rf(channel)
    choice = choose(simulated, window, keys)
    if choice is None:
        tried = ", ".join(f"{rs:g} MOhm at {comp:g}%" for rs, comp in keys) or "none"
        return {"point": name, "failure": f"no point that the model holds on the simulated Rf (tried {tried})"}
    rs_mohm, comp_pct, code, lag = choice
    cell = model.Cell(rs=rs_mohm * 1e6)
    record = comparison_record(cell)
    row = {"point": name, "rs_mohm": f"{rs_mohm:g}", "comp_pct": f"{comp_pct:g}", "comp_code": code,
           "rcomp_mohm": f"{model.rcomp(simulated, code) / 1e6:.3f}", "lag_code": lag,
           "first_us": f"{1e6 * record.first:.0f}", "gap_us": f"{1e6 * (record.second - record.first):.0f}",
           "failure": ""}

    # model on the simulated Rf, and the map's best code on a fine grid
    step = model_step(simulated, cell, code, lag, record)
    row.update(model_tau_us=f"{1e6 * step['tau']:.2f}", model_overshoot_pct=f"{step['overshoot']:.2f}",
               model_reversals=step["reversals"])
    point = points[(rs_mohm, comp_pct)]
    if point["best"] is not None:
        coarse = point["rows"][point["best"]]["step"]["tau"]
        fine = model_step(channel, cell, point["code"], point["best"], record_for(cell, grid=FINE_GRID))["tau"]
        row.update(map_tau_us=f"{1e6 * coarse:.2f}", fine_tau_us=f"{1e6 * fine:.2f}")

    try:
        steps = comp_step.steps(spice, f"point_{name}", code, lag, rs=cell.rs,
                                timing=(record.first, record.second, record.stop))
    except (BenchError, measure.MeasureError) as error:
        row["failure"] = f"transistors: {error}"
        return row
    row.update(transistor_tau_us=f"{1e6 * steps['tau']:.2f}", transistor_overshoot_pct=f"{steps['overshoot']:.2f}",
               transistor_reversals=steps["reversals"], a1_rail_us=f"{1e6 * steps['rail']:.1f}")
    return row


def transistor_points(channel, window, points, folder):
    rows = []
    with Spice("channel", comp_step.channel_deck()) as spice:
        for name, keys in candidates(points).items():
            row = transistor_point(spice, channel, window, name, keys, points)
            print(f"point: {row}", file=sys.stderr, flush=True)
            rows.append(row)
    with open(os.path.join(folder, "transistor.csv"), "w", newline="") as stream:
        stream.write(header(channel))
        writer = csv.DictWriter(stream, fieldnames=POINT_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return rows


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def revision():
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=comp_step.ROOT,
                           capture_output=True, text=True)
    return found.stdout.strip() if found.returncode == 0 else "unknown"


def run():
    folder = os.environ["SIGNOFF_DIR"]
    started = clock.monotonic()

    # model at this corner
    a1 = model_fit.a1_block()
    a2a4 = model_fit.a2a4_block()
    a3, _, _ = model_fit.a3_block()
    channel = model.Channel(**a1, **a2a4, **a3)
    with open(os.path.join(folder, "channel.json"), "w") as stream:
        json.dump({**dataclasses.asdict(channel), "revision": revision()}, stream, indent=1)
    figure("rf_mohm", model.rf_true(channel) / 1e6)
    figure("rf_simulated_mohm", channel.rf / 1e6)
    figure("c_pip_ff", channel.c_pip * 1e15)
    figure("lag_zero_us", channel.lag_zero * 1e6)
    figure("lag_top_us", model.lag(channel, comp_step.LAG_CODES - 1) * 1e6)
    figure("rcomp_top_mohm", model.rcomp(channel, model.CODES - 1) / 1e6)
    figure("fit_seconds", clock.monotonic() - started)

    # map
    window = headroom()
    points, failures = sweep_map(channel, window, folder)
    held = [key for key, point in points.items() if point["held"]]
    figure("region_points", len(held))
    figure("map_points", len(points))
    edge = region_edge(points)
    if edge:
        figure("region_rs_max_mohm", edge[0])
        figure("region_comp_at_rs_max_pct", edge[1])
    figure("map_seconds", clock.monotonic() - started)

    # electrode range
    code, electrode, complete, electrode_failures = sweep_electrode(channel, window, folder)
    failures["simulation"] += electrode_failures
    figure("electrode_comp_code", code)
    if electrode is not None:
        figure("electrode_max_pf", electrode)
        figure("electrode_below_all_held", int(complete))
    figure("electrode_seconds", clock.monotonic() - started)

    # transistors
    rows = transistor_points(channel, window, points, folder)
    for row in rows:
        for key in ("model_tau_us", "transistor_tau_us", "model_overshoot_pct", "transistor_overshoot_pct"):
            if row.get(key):
                figure(f"{row['point']}_{key}", float(row[key]))
    point_failures = [row for row in rows if row["failure"]]

    figure("simulation_failures", failures["simulation"])
    figure("measurement_failures", failures["measurement"])
    figure("point_failures", len(point_failures))
    figure("elapsed_seconds", clock.monotonic() - started)
    if failures["simulation"]:
        raise BenchError(f"{failures['simulation']} model runs failed to simulate")
    if point_failures:
        raise BenchError("transistor points failed: " + "; ".join(f"{row['point']}: {row['failure']}"
                                                                  for row in point_failures))


def main():
    try:
        run()
    except (BenchError, ModelError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"comp_region: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
