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
from concurrent.futures import ThreadPoolExecutor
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
SPECIFICATION_POINT_CFAST = (4, 80)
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

# the same records with C-fast set
CFAST_CODE_FIELDS = CODE_FIELDS + ["cfast_code", "vn_low_v", "vn_high_v"]
CFAST_MAP_FIELDS = MAP_FIELDS + ["cfast_code", "left_ff"]
CFAST_ELECTRODE_FIELDS = ELECTRODE_FIELDS + ["cfast_code", "left_ff", "beyond_array"]
CFAST_POINT_FIELDS = POINT_FIELDS + ["cfast_code", "a6_low_v", "a6_high_v"]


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


def model_step(channel, cell, code, lag, record, cfast=0):
    """comp_step's steps on the model: tau, overshoot, reversals and drift,
    with A1's output range and, with C-fast on, A6's."""
    time = np.arange(0.0, record.stop + record.grid / 2, record.grid)

    # The command is sampled in the middle of each interval, where a linear
    # edge takes its mean, so that the model's hold adds no half-step delay
    # on a coarse grid.
    command = model.ramp_steps(time + record.grid / 2, -comp_step.HOLD_V, -comp_step.HOLD_V + comp_step.STEP_V,
                               record.first, record.second, comp_step.EDGE)
    states = model.simulate(channel, cell, code, lag, time, command, cfast_code=cfast)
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
    step = {"tau": max(depolarizing[0], hyperpolarizing[0]),
            "overshoot": max(depolarizing[1], hyperpolarizing[1]),
            "reversals": reversals, "drift": drift,
            "o1_low": float(np.min(output[steady])), "o1_high": float(np.max(output[steady]))}
    if cfast:
        driver = states[steady, model.VN]
        step.update(vn_low=float(np.min(driver)), vn_high=float(np.max(driver)))
    return step


def headroom():
    """Output window of A1 and A6 from vref, comp_step's rail margin inside
    each rail."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    return comp_step.RAIL_MARGIN_V - vref, vdd - comp_step.RAIL_MARGIN_V - vref


def within(step, window):
    swings = [(step["o1_low"], step["o1_high"])]
    if "vn_low" in step:
        swings.append((step["vn_low"], step["vn_high"]))
    return all(window[0] < low and high < window[1] for low, high in swings)


def settles(step, window):
    """Settled, and inside the output window of A1 and, with C-fast on, A6.

    The model has no rails, so a step that takes A1's output within the rail
    margin is refused: the transistors clip there and overshoot far more.
    A6 swings (12/5)(vc - vref), and a clipped driver leaves the electrode's
    charge to the command path.
    """
    return measure.settled(step["reversals"]) and step["drift"] <= DRIFT_LIMIT and within(step, window)


def meets(step, window):
    return settles(step, window) and step["tau"] <= TAU_LIMIT and step["overshoot"] <= OVERSHOOT_LIMIT_PCT


# -----------------------------------------------------------------------------
# Lag codes at one cell
# -----------------------------------------------------------------------------

def nearest_code(channel, target):
    return min(range(model.CODES), key=lambda code: abs(model.rcomp(channel, code) - target))


def cfast_code(channel, electrode):
    """C-fast code that the search sets for an electrode, the one nearest
    neutralizing it with pip's own capacitance. None where that code lies
    at an end of the array, which the search refuses."""
    if not electrode >= 0.0:
        raise ModelError(f"electrode of {electrode!r} F")
    code = model.cfast_code_for(channel, electrode + channel.c_pip)
    return code if 0 < code < model.CFAST_CODES - 1 else None


def left_over(channel, electrode, cfast):
    """Capacitance that the command still charges through Rf, F."""
    return model.command_load(channel, electrode, cfast)


def beyond_top(channel, target):
    top = model.rcomp(channel, model.CODES - 1)
    return target > top + (top - model.rcomp(channel, model.CODES - 2)) / 2


def code_rows(channel, cell, code, record, window, cfast=0):
    """One row for each lag code, the short lag with C-fast on. Unstable
    codes are not simulated."""
    rows = []
    for lag in range(comp_step.LAG_CODES):
        row = {"lag_code": lag, "lag_us": f"{1e6 * model.lag(channel, lag, cfast):.2f}", "settled": 0, "meets": 0,
               "failure": ""}
        row["stable"] = int(model.stable(channel, cell, code, lag, cfast_code=cfast))
        if row["stable"]:
            try:
                step = model_step(channel, cell, code, lag, record, cfast)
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
                if cfast:
                    row.update(vn_low_v=f"{step['vn_low']:.3f}", vn_high_v=f"{step['vn_high']:.3f}")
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

def sweep_map(channel, window, folder, cfast=0):
    """Every point of the map, C-fast off or at the code given, which is
    the same at every point because the electrode is."""
    points = {}
    failures = {"simulation": 0, "measurement": 0}
    suffix = "_cfast" if cfast else ""
    constant = {"cfast_code": cfast, "left_ff": f"{1e15 * left_over(channel, model.Cell().electrode, cfast):.1f}"}
    with open(os.path.join(folder, f"map{suffix}.csv"), "w", newline="") as map_stream, \
            open(os.path.join(folder, f"codes{suffix}.csv"), "w", newline="") as code_stream:
        map_stream.write(header(channel, cfast))
        code_stream.write(header(channel, cfast))
        map_writer = csv.DictWriter(map_stream, fieldnames=CFAST_MAP_FIELDS if cfast else MAP_FIELDS,
                                    extrasaction="ignore")
        code_writer = csv.DictWriter(code_stream, fieldnames=CFAST_CODE_FIELDS if cfast else CODE_FIELDS,
                                     extrasaction="ignore")
        map_writer.writeheader()
        code_writer.writeheader()
        for rs_mohm in RS_MOHM:
            cell = model.Cell(rs=rs_mohm * 1e6)
            record = record_for(cell)
            for comp_pct in COMP_PCT:
                target = comp_pct / 100 * cell.rs
                code = nearest_code(channel, target)
                rows = code_rows(channel, cell, code, record, window, cfast)
                for row in rows:
                    code_writer.writerow({"rs_mohm": rs_mohm, "comp_pct": comp_pct, "comp_code": code,
                                          **constant, **row})
                found, meeting = summary(rows)
                over = beyond_top(channel, target)
                map_writer.writerow({"rs_mohm": rs_mohm, "comp_pct": comp_pct, "comp_code": code,
                                     "rcomp_mohm": f"{model.rcomp(channel, code) / 1e6:.3f}",
                                     "comp_set_pct": f"{100 * model.rcomp(channel, code) / cell.rs:.1f}",
                                     "beyond_top": int(over), "gap_us": f"{1e6 * (record.second - record.first):.0f}",
                                     "grid_us": f"{1e6 * record.grid:.3f}", **constant, **found})
                map_stream.flush()
                code_stream.flush()
                failures["simulation"] += failed_by_simulation(rows)
                failures["measurement"] += found["failures"] - failed_by_simulation(rows)
                points[(rs_mohm, comp_pct)] = {"held": bool(meeting) and not over, "rows": rows, "code": code,
                                               "best": found.get("best_code")}
            print(f"map{suffix}: {rs_mohm:g} MOhm done", file=sys.stderr, flush=True)
    return points, failures


def header(channel, cfast=0):
    mode = f", C-fast code {cfast} ({1e12 * model.neutralized(channel, cfast):.3f} pF neutralized)" if cfast else ""
    return (f"# {os.environ['SIGNOFF_CORNER']} ({os.environ['SIGNOFF_PROCESS']}, {os.environ['SIGNOFF_VDD']} V, "
            f"{os.environ['SIGNOFF_TEMP']} C), model fitted at this corner, Rf {model.rf_true(channel) / 1e6:.4g} MOhm "
            f"at {channel.temperature_c:g} C with the kit's temperature coefficient{mode}\n")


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

def electrode_held(channel, window, electrode, code, with_cfast=False):
    """Whether some lag code holds the cell with this electrode, its summary
    and rows, and the C-fast code set for it. With C-fast on, an electrode
    whose code lies at an end of the array is not held and not simulated."""
    cell = model.Cell(rs=ELECTRODE_RS, electrode=electrode)
    cfast = 0
    if with_cfast:
        cfast = cfast_code(channel, electrode)
        if cfast is None:
            return False, {"beyond_array": 1}, [], None
    rows = code_rows(channel, cell, code, record_for(cell), window, cfast)
    found, meeting = summary(rows)
    if with_cfast:
        found.update(cfast_code=cfast, left_ff=f"{1e15 * left_over(channel, electrode, cfast):.1f}", beyond_array=0)
    return bool(meeting), found, rows, cfast


def sweep_electrode(channel, window, folder, with_cfast=False):
    """Largest electrode for which a lag code meets both rows, C-fast off or
    set for each electrode.

    The coarse sweep keeps every electrode's result, and the last held step
    is refined by bisection to the given resolution.
    """
    code = nearest_code(channel, ELECTRODE_COMP * ELECTRODE_RS)
    results = []
    failures = 0
    name = "electrode_cfast.csv" if with_cfast else "electrode.csv"
    with open(os.path.join(folder, name), "w", newline="") as stream:
        stream.write(header(channel))
        writer = csv.DictWriter(stream, fieldnames=CFAST_ELECTRODE_FIELDS if with_cfast else ELECTRODE_FIELDS)
        writer.writeheader()

        def one(electrode_pf):
            nonlocal failures
            held, found, rows, _ = electrode_held(channel, window, electrode_pf * 1e-12, code, with_cfast)
            failures += failed_by_simulation(rows)
            writer.writerow({"electrode_pf": f"{electrode_pf:.3f}", "comp_code": code, "stable_codes": 0,
                             "railed_codes": 0, "failures": 0, **found})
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


def candidates(points, specification=SPECIFICATION_POINT):
    """Points of the map to try for each transistor point, in order.

    The small and large ends take the map's held points at the smallest and
    the largest Rs, each from its highest held compensation down.
    """
    held = [key for key, point in points.items() if point["held"]]
    return {"small": sorted(held, key=lambda key: (key[0], -key[1]))[:POINT_TRIALS],
            "specification": [specification],
            "edge": sorted(held, key=lambda key: (-key[0], -key[1]))[:POINT_TRIALS]}


def choose(simulated, window, keys, cfast=0):
    """First point that the model holds on the simulated Rf, with its code
    and best lag code there. A point at the region's edge can be lost to
    the few percent by which the simulated Rf differs."""
    for rs_mohm, comp_pct in keys:
        cell = model.Cell(rs=rs_mohm * 1e6)
        code = nearest_code(simulated, comp_pct / 100 * cell.rs)
        found, meeting = summary(code_rows(simulated, cell, code, record_for(cell), window, cfast))
        if meeting:
            return rs_mohm, comp_pct, code, found["best_code"]
    return None


def transistor_point(spice, channel, window, name, keys, points, cfast=0):
    """One point of the map on the transistors, with the model beside it."""
    simulated = simulated_rf(channel)
    choice = choose(simulated, window, keys, cfast)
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
    if cfast:
        row["cfast_code"] = cfast

    # model on the simulated Rf, and the map's best code on a fine grid
    step = model_step(simulated, cell, code, lag, record, cfast)
    row.update(model_tau_us=f"{1e6 * step['tau']:.2f}", model_overshoot_pct=f"{step['overshoot']:.2f}",
               model_reversals=step["reversals"])
    point = points[(rs_mohm, comp_pct)]
    if point["best"] is not None:
        coarse = point["rows"][point["best"]]["step"]["tau"]
        fine = model_step(channel, cell, point["code"], point["best"], record_for(cell, grid=FINE_GRID),
                          cfast)["tau"]
        row.update(map_tau_us=f"{1e6 * coarse:.2f}", fine_tau_us=f"{1e6 * fine:.2f}")

    try:
        steps = comp_step.steps(spice, f"point_{name}{'_cfast' if cfast else ''}", code, lag, rs=cell.rs,
                                timing=(record.first, record.second, record.stop), cfast=cfast)
    except (BenchError, measure.MeasureError) as error:
        row["failure"] = f"transistors: {error}"
        return row
    row.update(transistor_tau_us=f"{1e6 * steps['tau']:.2f}", transistor_overshoot_pct=f"{steps['overshoot']:.2f}",
               transistor_reversals=steps["reversals"], a1_rail_us=f"{1e6 * steps['rail']:.1f}")
    if cfast:
        row.update(a6_low_v=f"{steps['driver_low']:.3f}", a6_high_v=f"{steps['driver_high']:.3f}")
    return row


def transistor_points(channel, window, points, folder, cfast=0):
    """Three points of a map on the transistors, with C-fast at the map's
    code if it has one, written to transistor.csv or transistor_cfast.csv."""
    suffix = "_cfast" if cfast else ""
    specification = SPECIFICATION_POINT_CFAST if cfast else SPECIFICATION_POINT
    rows = []
    with Spice(f"channel{suffix}", comp_step.channel_deck()) as spice:
        for name, keys in candidates(points, specification).items():
            row = transistor_point(spice, channel, window, name, keys, points, cfast)
            print(f"point{suffix}: {row}", file=sys.stderr, flush=True)
            rows.append(row)
    with open(os.path.join(folder, f"transistor{suffix}.csv"), "w", newline="") as stream:
        stream.write(header(channel, cfast))
        writer = csv.DictWriter(stream, fieldnames=CFAST_POINT_FIELDS if cfast else POINT_FIELDS)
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


def map_figures(points, prefix):
    held = [key for key, point in points.items() if point["held"]]
    figure(f"{prefix}region_points", len(held))
    figure(f"{prefix}map_points", len(points))
    edge = region_edge(points)
    if edge:
        figure(f"{prefix}region_rs_max_mohm", edge[0])
        figure(f"{prefix}region_comp_at_rs_max_pct", edge[1])


def electrode_figures(found, prefix):
    code, electrode, complete, _ = found
    figure(f"{prefix}electrode_comp_code", code)
    if electrode is not None:
        figure(f"{prefix}electrode_max_pf", electrode)
        figure(f"{prefix}electrode_below_all_held", int(complete))


def point_figures(rows, prefix):
    for row in rows:
        for key in ("model_tau_us", "transistor_tau_us", "model_overshoot_pct", "transistor_overshoot_pct"):
            if row.get(key):
                figure(f"{prefix}{row['point']}_{key}", float(row[key]))


def run():
    folder = os.environ["SIGNOFF_DIR"]
    started = clock.monotonic()

    # model at this corner
    a1 = model_fit.a1_block()
    a2a4 = model_fit.a2a4_block()
    a3, _, _ = model_fit.a3_block()
    a6 = model_fit.a6_block()
    channel = model.Channel(**a1, **a2a4, **a3, **a6)
    with open(os.path.join(folder, "channel.json"), "w") as stream:
        json.dump({**dataclasses.asdict(channel), "revision": revision()}, stream, indent=1)
    cfast = cfast_code(channel, model.Cell().electrode)
    if cfast is None:
        raise BenchError("the C-fast code for the 5 pF electrode lies at an end of the array")
    figure("rf_mohm", model.rf_true(channel) / 1e6)
    figure("rf_simulated_mohm", channel.rf / 1e6)
    figure("c_pip_ff", channel.c_pip * 1e15)
    figure("lag_zero_us", channel.lag_zero * 1e6)
    figure("lag_top_us", model.lag(channel, comp_step.LAG_CODES - 1) * 1e6)
    figure("lag_short_zero_us", model.lag(channel, 0, cfast) * 1e6)
    figure("lag_short_top_us", model.lag(channel, comp_step.LAG_CODES - 1, cfast) * 1e6)
    figure("rcomp_top_mohm", model.rcomp(channel, model.CODES - 1) / 1e6)
    figure("cfast_code", cfast)
    figure("cfast_step_ff", model.neutralized(channel, 1) * 1e15)
    figure("cfast_top_pf", model.neutralized(channel, model.CFAST_CODES - 2) * 1e12)
    figure("cfast_left_ff", left_over(channel, model.Cell().electrode, cfast) * 1e15)
    figure("fit_seconds", clock.monotonic() - started)

    # The transistor points run in their own ngspice processes beside the
    # model's sweeps, so that a corner takes less than the sum of both.
    window = headroom()
    with ThreadPoolExecutor(max_workers=2) as pool:
        points, failures = sweep_map(channel, window, folder)
        map_figures(points, "")
        figure("map_seconds", clock.monotonic() - started)
        plain_points = pool.submit(transistor_points, channel, window, points, folder)

        cfast_points, cfast_failures = sweep_map(channel, window, folder, cfast)
        map_figures(cfast_points, "cfast_")
        figure("cfast_map_seconds", clock.monotonic() - started)
        short_points = pool.submit(transistor_points, channel, window, cfast_points, folder, cfast)

        # electrode range, C-fast off and set for each electrode
        for key in failures:
            failures[key] += cfast_failures[key]
        plain = sweep_electrode(channel, window, folder)
        electrode_figures(plain, "")
        short = sweep_electrode(channel, window, folder, with_cfast=True)
        electrode_figures(short, "cfast_")
        failures["simulation"] += plain[3] + short[3]
        figure("electrode_seconds", clock.monotonic() - started)

        rows = plain_points.result()
        cfast_rows = short_points.result()
    point_figures(rows, "")
    point_figures(cfast_rows, "cfast_")
    point_failures = [(f"{row['point']}{' with C-fast' if mode else ''}", row["failure"])
                      for mode, found in ((0, rows), (cfast, cfast_rows)) for row in found if row["failure"]]

    figure("simulation_failures", failures["simulation"])
    figure("measurement_failures", failures["measurement"])
    figure("point_failures", len(point_failures))
    figure("elapsed_seconds", clock.monotonic() - started)
    if failures["simulation"]:
        raise BenchError(f"{failures['simulation']} model runs failed to simulate")
    if point_failures:
        raise BenchError("transistor points failed: " + "; ".join(f"{name}: {failure}"
                                                                  for name, failure in point_failures))


def main():
    try:
        run()
    except (BenchError, ModelError, measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"comp_region: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
