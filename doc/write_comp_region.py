#!/usr/bin/env python3
# =============================================================================
# write_comp_region.py: region records to doc/comp_region.rst
# =============================================================================

import csv
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import comp_region  # noqa: E402
import comp_step  # noqa: E402
import measure  # noqa: E402
from model import channel as model  # noqa: E402
from rst_text import netlist_sources, paragraph, table  # noqa: E402

BENCH = "comp_region"
TAU_LIMIT_US = 1e6 * comp_region.TAU_LIMIT

MAP_NUMBERS = ["rs_mohm", "comp_pct", "comp_code", "rcomp_mohm", "comp_set_pct", "beyond_top", "gap_us",
               "grid_us", "stable_codes", "failures"]
MAP_OPTIONAL = ["best_code", "best_tau_us", "best_overshoot_pct", "settled_tau_us"]
ELECTRODE_NUMBERS = ["electrode_pf", "comp_code", "stable_codes", "failures"]
POINT_NUMBERS = ["model_tau_us", "model_overshoot_pct", "transistor_tau_us", "transistor_overshoot_pct",
                 "model_reversals", "transistor_reversals", "a1_rail_us", "map_tau_us", "fine_tau_us"]
CFAST_MAP_NUMBERS = ["cfast_code", "left_ff"]
CFAST_ELECTRODE_NUMBERS = ["beyond_array"]
CFAST_ELECTRODE_OPTIONAL = ["cfast_code", "left_ff"]
CFAST_POINT_NUMBERS = ["cfast_code", "a6_low_v", "a6_high_v"]


class RecordError(Exception):
    pass


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def number(row, key, path, optional=False):
    text = (row.get(key) or "").strip()
    if not text and optional:
        return None
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{path}: {key} is {text!r}, not a number") from None


def read_csv(path, fields):
    """Condition line and rows of a record, which must hold every field."""
    try:
        with open(path) as stream:
            condition = stream.readline()
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    if not condition.startswith("# "):
        raise RecordError(f"{path}: no condition line")
    if not rows:
        raise RecordError(f"{path}: no rows")
    missing = [field for field in fields if field not in rows[0]]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    return condition[2:].strip(), rows


def read_map(path, cfast=False):
    """Rows of a map, with C-fast's code and what it leaves in a map that
    has C-fast set."""
    numbers = MAP_NUMBERS + (CFAST_MAP_NUMBERS if cfast else [])
    condition, rows = read_csv(path, numbers + MAP_OPTIONAL + ["meeting_codes"])
    parsed = []
    for row in rows:
        entry = {key: number(row, key, path) for key in numbers}
        if cfast and not entry["cfast_code"] > 0:
            raise RecordError(f"{path}: C-fast code {entry['cfast_code']:g} in a map with C-fast set")
        entry.update({key: number(row, key, path, optional=True) for key in MAP_OPTIONAL})
        entry["meeting_codes"] = row["meeting_codes"]
        entry["held"] = bool(row["meeting_codes"]) and not entry["beyond_top"]
        if bool(row["meeting_codes"]) != (entry["best_tau_us"] is not None):
            raise RecordError(f"{path}: meeting codes {row['meeting_codes']!r} without a best tau, or the reverse")
        if entry["best_tau_us"] is not None and entry["best_tau_us"] > TAU_LIMIT_US:
            raise RecordError(f"{path}: a meeting code with tau {entry['best_tau_us']} us")
        parsed.append(entry)
    return condition, parsed


def read_electrode(path, cfast=False):
    numbers = ELECTRODE_NUMBERS + (CFAST_ELECTRODE_NUMBERS if cfast else [])
    optional = ["best_code", "best_tau_us", "best_overshoot_pct"] + (CFAST_ELECTRODE_OPTIONAL if cfast else [])
    _, rows = read_csv(path, numbers + optional + ["meeting_codes"])
    parsed = []
    for row in rows:
        entry = {key: number(row, key, path) for key in numbers}
        entry.update({key: number(row, key, path, optional=True) for key in optional})
        entry["meeting_codes"] = row["meeting_codes"]
        if cfast and entry["meeting_codes"] and (entry["beyond_array"] or entry["cfast_code"] is None):
            raise RecordError(f"{path}: {entry['electrode_pf']:g} pF is held without a C-fast code in the array")
        parsed.append(entry)
    return sorted(parsed, key=lambda entry: entry["electrode_pf"])


def read_points(path, cfast=False):
    numbers = POINT_NUMBERS + (CFAST_POINT_NUMBERS if cfast else [])
    _, rows = read_csv(path, ["point", "rs_mohm", "comp_pct", "comp_code", "lag_code", "failure"] + numbers)
    for row in rows:
        for key in numbers:
            row[key] = number(row, key, path, optional=True)
    return rows


def read_figures(path):
    """Figures that the bench printed as "name = value"."""
    figures = {}
    try:
        with open(path) as stream:
            for line in stream:
                match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    return figures


def read_revision(path):
    try:
        with open(path) as stream:
            return json.load(stream)["revision"]
    except (OSError, ValueError, KeyError) as error:
        raise RecordError(f"{path}: {error}") from None


# -----------------------------------------------------------------------------
# Region
# -----------------------------------------------------------------------------

def runs(steps):
    """Runs of held values, from (value, held) pairs in any order."""
    found = []
    previous = False
    for value, held in sorted(steps):
        if held and previous:
            found[-1][1] = value
        elif held:
            found.append([value, value])
        previous = held
    return found


def held_ranges(rows):
    """Held compensation at each Rs, as runs of the map's steps."""
    ranges = {}
    for rs in sorted({row["rs_mohm"] for row in rows}):
        held = runs((row["comp_pct"], row["held"]) for row in rows if row["rs_mohm"] == rs)
        ranges[rs] = ", ".join(f"{low:g}%" if low == high else f"{low:g}-{high:g}%" for low, high in held) or "none"
    return ranges


def held_electrodes(entries):
    held = runs((entry["electrode_pf"], bool(entry["meeting_codes"])) for entry in entries)
    return ", ".join(f"{low:.2f}-{high:.2f}" for low, high in held) or "none"


def grid_values(rows, key):
    return sorted({row[key] for row in rows})


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def tau_map(rows):
    """Best tau of each point, top where the compensation needs more than
    the top code."""
    compensations = grid_values(rows, "comp_pct")
    header = ["Rs (MOhm)"] + [f"{comp:g}%" for comp in compensations]
    body = []
    for rs in grid_values(rows, "rs_mohm"):
        line = [f"{rs:g}"]
        for comp in compensations:
            row = next(row for row in rows if row["rs_mohm"] == rs and row["comp_pct"] == comp)
            if row["beyond_top"]:
                line.append("top")
            elif row["best_tau_us"] is None:
                line.append("-")
            else:
                line.append(f"{row['best_tau_us']:.1f}")
        body.append(line)
    return table(header, body)


def held_table(rows):
    header = ["Rs (MOhm)", "Comp (%)", "Code", "Set (%)", "Lag codes", "Best", "tau (us)", "Overshoot (%)"]
    body = [[f"{row['rs_mohm']:g}", f"{row['comp_pct']:g}", f"{row['comp_code']:.0f}", f"{row['comp_set_pct']:.1f}",
             row["meeting_codes"], f"{row['best_code']:.0f}", f"{row['best_tau_us']:.1f}",
             f"{row['best_overshoot_pct']:.1f}"] for row in rows if row["held"]]
    return table(header, body) if body else ["No point of the map is held.", ""]


def misses(row):
    """Rows and the settling count that the transistors miss at a point."""
    found = []
    if row["transistor_tau_us"] > TAU_LIMIT_US:
        found.append(f"tau {row['transistor_tau_us']:.1f} us")
    if row["transistor_overshoot_pct"] > comp_region.OVERSHOOT_LIMIT_PCT:
        found.append(f"overshoot {row['transistor_overshoot_pct']:.1f}%")
    if row["transistor_reversals"] > measure.SETTLED_REVERSALS:
        found.append(f"{row['transistor_reversals']:.0f} reversals")
    if row["a1_rail_us"] > 0.0:
        found.append(f"A1 at a rail for {row['a1_rail_us']:.1f} us")
    return found


def agreement(records, key="points"):
    compared = [(corner, row) for corner, record in records.items() for row in record[key]
                if row["model_tau_us"] is not None and row["transistor_tau_us"] is not None]
    if not compared:
        return "No point was compared."
    tau_corner, tau_row = max(compared, key=lambda item: abs(item[1]["model_tau_us"] / item[1]["transistor_tau_us"] - 1))
    over_corner, over_row = max(compared, key=lambda item: abs(item[1]["model_overshoot_pct"]
                                                                - item[1]["transistor_overshoot_pct"]))
    tau_error = 100 * (tau_row["model_tau_us"] / tau_row["transistor_tau_us"] - 1)
    over_error = over_row["model_overshoot_pct"] - over_row["transistor_overshoot_pct"]
    text = (f"The model's tau lies within {abs(tau_error):.1f}% of the transistors' at every point compared "
            f"({tau_error:+.1f}% at {tau_corner}, {tau_row['point']}), and its overshoot within "
            f"{abs(over_error):.1f} points ({over_error:+.1f} at {over_corner}, {over_row['point']}).")
    missed = [f"{corner}, {row['point']} ({', '.join(misses(row))})" for corner, row in compared if misses(row)]
    if missed:
        text += (" The transistors miss a row or the settling count that the model's choice meets at "
                 + "; ".join(missed) + ".")
    else:
        text += " The transistors meet both rows and settle at every point."
    return text


def fixed(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def tau_grid(rows):
    """Settled tau, held and beyond-top flags of a map, compensation down
    the rows and Rs across."""
    import numpy as np

    resistances = grid_values(rows, "rs_mohm")
    compensations = grid_values(rows, "comp_pct")
    tau = np.full((len(compensations), len(resistances)), np.nan)
    held = np.zeros_like(tau, dtype=bool)
    beyond = np.zeros_like(tau, dtype=bool)
    for row in rows:
        i, j = compensations.index(row["comp_pct"]), resistances.index(row["rs_mohm"])
        beyond[i, j] = bool(row["beyond_top"])
        if row["settled_tau_us"] is not None and not beyond[i, j]:
            tau[i, j] = row["settled_tau_us"]
        held[i, j] = row["held"]
    return resistances, compensations, tau, held, beyond


def plot_map(axis, rows, title):
    import matplotlib.patches as patches
    import numpy as np

    resistances, compensations, tau, held, beyond = tau_grid(rows)
    axis.set_facecolor("0.8")
    mesh = axis.pcolormesh(np.arange(len(resistances) + 1), np.arange(len(compensations) + 1),
                           np.ma.masked_invalid(tau), cmap="viridis", vmin=20, vmax=150, shading="flat")
    for i, j in zip(*np.nonzero(beyond)):
        axis.add_patch(patches.Rectangle((j, i), 1, 1, facecolor="white", edgecolor="0.6", hatch="///",
                                         linewidth=0))

    # region edge, between held and other cells
    for i, j in zip(*np.nonzero(held)):
        for di, dj, line in ((-1, 0, ([j, j + 1], [i, i])), (1, 0, ([j, j + 1], [i + 1, i + 1])),
                             (0, -1, ([j, j], [i, i + 1])), (0, 1, ([j + 1, j + 1], [i, i + 1]))):
            ni, nj = i + di, j + dj
            if not (0 <= ni < len(compensations) and 0 <= nj < len(resistances)) or not held[ni, nj]:
                axis.plot(*line, color="red", linewidth=2)

    axis.set_xticks(np.arange(len(resistances)) + 0.5, [f"{rs:g}" for rs in resistances], fontsize=8)
    axis.set_yticks(np.arange(len(compensations)) + 0.5, [f"{comp:g}" for comp in compensations], fontsize=8)
    axis.set_xlabel("Rs (MOhm)")
    axis.set_ylabel("compensation (% of Rs)")
    axis.set_title(title, fontsize=9)
    return mesh


def plot(rows, cfast_rows, corner, revision, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.patches as patches
    import matplotlib.pyplot as plt

    code = cfast_rows[0]["cfast_code"]
    left = cfast_rows[0]["left_ff"]
    figure, axes = plt.subplots(1, 2, figsize=(12.0, 4.9), dpi=100, sharey=True)
    plot_map(axes[0], rows, "C-fast off, long lag")
    mesh = plot_map(axes[1], cfast_rows, f"C-fast code {code:.0f} ({left:+.0f} fF left), short lag")
    axes[1].set_ylabel("")
    figure.suptitle(f"Best tau at {corner} from the behavioural model, 5 pF electrode\n"
                    f"make comp_region, run at revision {revision}", fontsize=10)
    figure.legend(handles=[patches.Patch(facecolor="none", edgecolor="red", linewidth=2, label="region edge"),
                           patches.Patch(facecolor="0.8", label="no settled code within 10% overshoot"),
                           patches.Patch(facecolor="white", edgecolor="0.6", hatch="///",
                                         label="beyond top code")],
                  loc="lower center", ncol=3, fontsize=8, frameon=False)
    figure.colorbar(mesh, ax=list(axes), label="best tau (us)", extend="max", fraction=0.03, pad=0.02)
    figure.subplots_adjust(left=0.06, right=0.88, top=0.86, bottom=0.19, wspace=0.06)
    figure.savefig(path)
    plt.close(figure)


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def corner_folder(folder, corner):
    return os.path.join(folder, "spec", BENCH, corner)


def read_corner(where):
    condition, rows = read_map(os.path.join(where, "map.csv"))
    cfast_condition, cfast_rows = read_map(os.path.join(where, "map_cfast.csv"), cfast=True)
    return {"condition": condition, "rows": rows, "cfast_condition": cfast_condition, "cfast_rows": cfast_rows,
            "electrode": read_electrode(os.path.join(where, "electrode.csv")),
            "cfast_electrode": read_electrode(os.path.join(where, "electrode_cfast.csv"), cfast=True),
            "points": read_points(os.path.join(where, "transistor.csv")),
            "cfast_points": read_points(os.path.join(where, "transistor_cfast.csv"), cfast=True),
            "figures": read_figures(os.path.join(where, "command.log")),
            "revision": read_revision(os.path.join(where, "channel.json"))}


def title_lines(title, rule="="):
    return [title, rule * len(title), ""]


def edge_misses(records, key):
    """Corners whose edge point the transistors miss, as a phrase."""
    edges = [corner for corner, record in records.items() for row in record[key]
             if row["point"] == "edge" and row["transistor_tau_us"] is not None and misses(row)]
    if not edges:
        return None
    return "every corner" if len(edges) == len(records) else ", ".join(edges)


def electrode_table(records, key):
    """Held electrodes of each corner, the largest with its lag codes, and
    the codes that hold the specification's 5 pF."""
    body = []
    complete = True
    cfast = key == "cfast_electrode"
    for corner, record in records.items():
        entries = record[key]
        held = [entry for entry in entries if entry["meeting_codes"]]
        nominal = next((entry for entry in entries if entry["electrode_pf"] == 5.0), None)
        if held:
            largest = max(held, key=lambda entry: entry["electrode_pf"])
            line = [corner, f"{largest['comp_code']:.0f}"]
            if cfast:
                line.append(f"{largest['cfast_code']:.0f}")
            body.append(line + [held_electrodes(entries), f"{largest['electrode_pf']:.2f}",
                                largest["meeting_codes"], fixed(largest["best_tau_us"]),
                                fixed(largest["best_overshoot_pct"]), nominal["meeting_codes"] if nominal else ""])
        else:
            body.append([corner, "", "none"] + [""] * (6 if cfast else 5))
            complete = False
    header = ["Corner", "Code"] + (["C-fast"] if cfast else []) + ["Held (pF)", "Largest (pF)", "Lag codes",
                                                                   "tau (us)", "Overshoot (%)", "At 5 pF"]
    return table(header, body), complete


def point_tables(records, key):
    """The points of one set, then the model's and the transistors' results
    side by side."""
    cfast = key == "cfast_points"
    failed = False
    body = []
    for corner, record in records.items():
        for row in record[key]:
            line = [corner, row["point"], row["rs_mohm"], row["comp_pct"], row["comp_code"]]
            if cfast:
                line.append(fixed(row["cfast_code"], 0))
            body.append(line + [row["lag_code"], row.get("first_us", ""), row.get("gap_us", ""), row["failure"]])
            failed = failed or bool(row["failure"])
    lines = table(["Corner", "Point", "Rs (MOhm)", "Comp (%)", "Code"] + (["C-fast"] if cfast else [])
                  + ["Lag", "First step (us)", "Spacing (us)", "Failure"], body)
    lines += paragraph(
        "The results are side by side below, M for the model and T for the transistors. A1 rail is A1's time "
        "within 0.15 V of a rail on the transistors."
        + (" A6 gives the driver's lowest and highest output on the transistors." if cfast else ""))
    body = []
    for corner, record in records.items():
        for row in record[key]:
            if row["failure"] and row["transistor_tau_us"] is None:
                continue
            line = [corner, row["point"], fixed(row["model_tau_us"]), fixed(row["transistor_tau_us"]),
                    fixed(row["model_overshoot_pct"]), fixed(row["transistor_overshoot_pct"]),
                    fixed(row["model_reversals"], 0), fixed(row["transistor_reversals"], 0),
                    fixed(row["a1_rail_us"])]
            if cfast:
                line.append("" if row["a6_low_v"] is None else f"{row['a6_low_v']:.2f} to {row['a6_high_v']:.2f}")
            body.append(line)
    lines += table(["Corner", "Point", "tau M (us)", "tau T (us)", "Overshoot M (%)", "Overshoot T (%)",
                    "Reversals M", "Reversals T", "A1 rail (us)"] + (["A6 (V)"] if cfast else []), body)
    lines += paragraph(agreement(records, key))
    grid_errors = [abs(row["map_tau_us"] - row["fine_tau_us"]) for record in records.values()
                   for row in record[key] if row["map_tau_us"] is not None and row["fine_tau_us"] is not None]
    if grid_errors:
        lines += paragraph(
            f"At the same points, the map's tau on its own grid differs from the model on a 0.1 us grid by "
            f"{max(grid_errors):.2f} us at most.")
    return lines, failed


def write(folder, corners, output, picture, wall_seconds):
    status = 0
    records = {}
    problems = []
    for corner in corners:
        try:
            records[corner] = read_corner(corner_folder(folder, corner))
        except RecordError as error:
            problems.append(f"No complete record was made at {corner} ({error}).")
            status = 1
    revisions = sorted({record["revision"] for record in records.values()})

    lines = [".. " + "=" * 76,
             ".. comp_region.rst: compensable region from the model, generated",
             ".. " + "=" * 76,
             "",
             "============================",
             "hauclamp compensable region",
             "============================",
             ""]
    lines += paragraph(
        "Series-resistance compensation holds the membrane to the comp rows (tau of at most 70 us and "
        "overshoot of at most 10% for the 100 mV step) only over part of the cells that a screening chip "
        "meets. This record maps that region over Rs and the compensation set, with every lag code, from "
        "the behavioural model fitted at each corner, first with the electrode-capacitance neutralization "
        "(C-fast) off and then with it set for the electrode. Three points of each map are checked on the "
        "transistors.")
    lines += paragraph(
        "This file is generated by ``make comp_region`` (``signoff sim benches/records.toml comp_region`` "
        "and ``doc/write_comp_region.py``) and is not edited by hand. The run was made at revision "
        f"{', '.join(revisions) or 'unknown'}. {netlist_sources(folder)[:-1]} for the block fits and the "
        "transistor points.")

    # conditions
    lines += title_lines("1. Conditions")
    lines += paragraph(
        "The model is fitted at each corner from block simulations by the functions of the ``model`` bench "
        "(``benches/model_fit.py``). The map uses Rf at the corner's temperature with the kit's temperature "
        "coefficient, as the chip sees it. The transistors simulate Rf without that coefficient, so the "
        "model is compared with them on the Rf that they simulate. The conditions of every step are "
        "listed below.")
    cell = model.Cell()
    lines += table(["Item", "Value"], [
        ["Command", f"{-1e3 * comp_step.HOLD_V:g} to {1e3 * (comp_step.STEP_V - comp_step.HOLD_V):+g} mV and back, "
                    f"{0.8e6 * comp_step.EDGE:g} us 10-90% edge"],
        ["tau", "middle of the edge to 63.2%, worse polarity"],
        ["Overshoot", "% of the change, worse polarity"],
        ["Cell", f"Cm {cell.cm * 1e12:g} pF, Rm {cell.rm / 1e6:g} MOhm, seal {cell.seal / 1e6:g} MOhm, "
                 f"{cell.electrode * 1e12:g} pF electrode"],
        ["Range", "5 MOhm"],
        ["Rs", f"{comp_region.RS_MOHM[0]:g} to {comp_region.RS_MOHM[-1]:g} MOhm, {len(comp_region.RS_MOHM)} values"],
        ["Compensation", f"{comp_region.COMP_PCT[0]:g} to {comp_region.COMP_PCT[-1]:g}% of Rs, "
                         f"{len(comp_region.COMP_PCT)} values, the code nearest by the model's Rcomp"],
        ["C-fast", "off (code 0), or the code nearest the electrode and pip's own capacitance"],
        ["Lag codes", f"0 to {comp_step.LAG_CODES - 1}, every code, the short lag with C-fast set"],
        ["Step spacing", f"{comp_region.GAP_TIME_CONSTANTS} Cm (Rs || Rm), at least "
                         f"{1e6 * comp_region.MIN_GAP:g} us"],
        ["Time grid", f"spacing / {comp_region.GRID_POINTS}, {1e6 * comp_region.FINE_GRID:g} to "
                      f"{1e6 * comp_region.COARSE_GRID:g} us"],
        ["Settles", f"stable, {measure.SETTLED_REVERSALS} reversals or fewer, A1's output and, with C-fast "
                    f"set, A6's {comp_step.RAIL_MARGIN_V:g} V inside each rail"],
        ["Meets", f"settles, tau <= {TAU_LIMIT_US:g} us, overshoot <= {comp_region.OVERSHOOT_LIMIT_PCT:g}%"]])
    lines += paragraph(
        "A code is stable when every eigenvalue of the model's state matrix has a negative real part. "
        "Unstable codes are not simulated. Reversals are counted on the pipette as ``comp_step`` counts "
        f"them (swings of more than 5% of the step within {1e6 * comp_step.SETTLE_WINDOW:g} us of each step). "
        f"A code whose membrane still moves by more than {100 * comp_region.DRIFT_LIMIT:g}% of the step in "
        "the last eighth of the spacing is counted as unsettled, because its tau would then be read against "
        "a wrong final value. The model has no rails, so a code that takes A1's output (o1) within the rail "
        "margin of ``comp_step`` is refused, because the transistors clip there and overshoot far more "
        "than the model (design notes, section 5.11). The command is sampled at the middle of each "
        "interval of the grid, so that the model's hold adds no delay on a coarse grid.")
    lines += paragraph(
        "With C-fast set, the code is the one that the C-fast search of ``comp_step`` would find, the code "
        "whose neutralized capacitance lies nearest the electrode and pip's own capacitance. It is the same "
        "at every point of the map, because the electrode is. Any C-fast bit switches the lag bank's fixed "
        "units out, so every lag code of that map is a short lag. A6's output (vn) must then stay inside "
        "the rail margin as A1's does, because a clipped driver returns the electrode's charge to the "
        "command path. Neither map adds the margins of the lag search (the cell's admittance raised by "
        f"{100 * (comp_step.MARGIN - 1):.0f}% "
        "with C-fast off, and 0.25 pF more at pip and a C-fast code 1 pF over with it set), so the search "
        "can choose a longer lag than the best code of the map.")

    # region
    lines += title_lines("2. Region")
    if records:
        resistances = grid_values(next(iter(records.values()))["rows"], "rs_mohm")
        for key, points_key, opening in (
                ("rows", "points",
                 "The table below gives, at each Rs, the compensation steps of the map with C-fast off for "
                 "which some lag code meets both rows and settles. Compensation beyond the DAC's top code "
                 "is never held."),
                ("cfast_rows", "cfast_points",
                 "The same steps with C-fast set for the 5 pF electrode and the short lag are given "
                 "below.")):
            lines += paragraph(opening)
            ranges = {corner: held_ranges(record[key]) for corner, record in records.items()}
            lines += table(["Rs (MOhm)"] + list(records),
                           [[f"{rs:g}"] + [ranges[corner].get(rs, "") for corner in records] for rs in resistances])
            where = edge_misses(records, points_key)
            if where:
                section = f"{len(corners) + 4}.{2 if key == 'cfast_rows' else 1}"
                lines += paragraph(
                    f"At {where} the transistors miss the settling count or a row at the edge point that "
                    f"the model holds (section {section}), so the large-Rs end of this region from the model "
                    "is optimistic there.")
        if "tt" in records:
            lines += [f".. image:: {os.path.basename(picture)}", ""]
            lines += paragraph(
                "The figure shows the best tau at tt among the codes that settle within the overshoot row, "
                "whatever their tau, with C-fast off on the left and set on the right. The region lies "
                "inside the red edge.")

    # each corner
    for number, corner in enumerate(corners, start=3):
        lines += title_lines(f"{number}. {corner}")
        if corner not in records:
            lines += [f"No record was made at {corner}.", ""]
            continue
        record = records[corner]
        figures = record["figures"]

        lines += title_lines(f"{number}.1 C-fast off", "-")
        rows = record["rows"]
        lines += paragraph(
            f"The tables below come from the model at {record['condition']}. The lag runs from "
            f"{figures.get('lag_zero_us', float('nan')):.2f} to {figures.get('lag_top_us', float('nan')):.2f} us "
            f"and the top code gives {figures.get('rcomp_top_mohm', float('nan')):.3g} MOhm. The first gives "
            "the best tau in us of each point, a dash where no code meets both rows, and top where the "
            "compensation lies beyond the top code.")
        lines += tau_map(rows)
        lines += paragraph("The held points are listed below with every lag code that meets both rows.")
        lines += held_table(rows)

        lines += title_lines(f"{number}.2 C-fast set", "-")
        cfast_rows = record["cfast_rows"]
        lines += paragraph(
            f"With C-fast at code {cfast_rows[0]['cfast_code']:.0f} the array neutralizes "
            f"{figures.get('cfast_step_ff', float('nan')) * cfast_rows[0]['cfast_code'] / 1e3:.3f} pF in steps of "
            f"{figures.get('cfast_step_ff', float('nan')):.1f} fF, which leaves {cfast_rows[0]['left_ff']:+.0f} fF "
            "of the electrode and pip's own capacitance on the command path (less than zero where it "
            "over-neutralizes). The short lag runs from "
            f"{figures.get('lag_short_zero_us', float('nan')):.2f} to "
            f"{figures.get('lag_short_top_us', float('nan')):.2f} us. The first table below gives the best tau "
            f"in us of each point, as in section {number}.1.")
        lines += tau_map(cfast_rows)
        lines += paragraph("The held points with C-fast set are listed below with every lag code that meets "
                           "both rows.")
        lines += held_table(cfast_rows)

        failures = sum(row["failures"] for row in rows + cfast_rows)
        if failures:
            lines += paragraph(f"{failures:.0f} codes could not be measured, and codes.csv or codes_cfast.csv "
                               "names each one.")
            status = 1

    # electrode range
    base = len(corners) + 3
    lines += title_lines(f"{base}. Electrode range")
    lines += paragraph(
        f"At Rs of {comp_region.ELECTRODE_RS / 1e6:g} MOhm and {100 * comp_region.ELECTRODE_COMP:g}%, the "
        f"electrode was swept from {comp_region.ELECTRODES_PF[0]:g} to {comp_region.ELECTRODES_PF[-1]:g} pF in "
        f"{comp_region.ELECTRODES_PF[1] - comp_region.ELECTRODES_PF[0]:g} pF steps, and the last held step was "
        f"refined to {comp_region.ELECTRODE_RESOLUTION * 1e12:g} pF. The table below gives the electrodes "
        "held over the sweep with C-fast off and the largest electrode for which some lag code still meets "
        "both rows and settles, with the lag codes, tau and overshoot there. The last column gives the lag "
        "codes that hold the specification's 5 pF.")
    body, complete = electrode_table(records, "electrode")
    lines += body
    status = status if complete else 1
    reach = [f"{record['figures']['cfast_top_pf']:.2f} pF at {corner}" for corner, record in records.items()
             if "cfast_top_pf" in record["figures"]]
    lines += paragraph(
        "With C-fast, each electrode takes its own code, the one nearest the electrode and pip's own "
        "capacitance, and the short lag. The search refuses a code at either end of the array, so an "
        "electrode whose code would be 127 or more is not held. Code 126 neutralizes "
        + (", ".join(reach) if reach else "an unknown capacitance") + ". The electrodes held with C-fast are "
        "given below, with the C-fast code at the largest.")
    body, complete = electrode_table(records, "cfast_electrode")
    lines += body
    status = status if complete else 1

    # transistors
    lines += title_lines(f"{base + 1}. Transistors against the model")
    lines += paragraph(
        "Three points of each map were run on the channel with ``comp_step``'s deck and steps, with the "
        "cell's Rs as a parameter. The small point is the smallest Rs of the corner's region at its highest "
        "held compensation, and the edge point is the largest Rs of the region at its highest held "
        "compensation. Each point must also be held by the model on the Rf that the transistors simulate, "
        "which can move a point at the edge out of the region, and otherwise the next point inward is "
        "taken. The code is the one nearest the compensation on that Rf, and the lag code is the model's "
        "best meeting code there. The first step waits half a spacing for the compensation, switched on at "
        "5 us, to settle, and the model runs the same times on a 0.1 us grid. The leak code is 0.")
    lines += title_lines(f"{base + 1}.1 C-fast off", "-")
    lines += paragraph("The specification point is 4 MOhm at 75%. The points with C-fast off are listed below.")
    body, failed = point_tables(records, "points")
    lines += body
    lines += title_lines(f"{base + 1}.2 C-fast set", "-")
    lines += paragraph(
        "The specification point is 4 MOhm at 80%, and the other two are taken from the map with C-fast "
        "set. The channel's ``cfast_code`` parameter takes the map's code, so that the transistors switch "
        "the array's units and the lag bank's short mode themselves. The points with C-fast set are listed "
        "below.")
    body, cfast_failed = point_tables(records, "cfast_points")
    lines += body
    if failed or cfast_failed:
        status = 1

    # run
    lines += title_lines(f"{base + 2}. Run")
    body = [[corner] + [f"{record['figures'].get(name, float('nan')):.0f}"
                        for name in ("fit_seconds", "map_seconds", "cfast_map_seconds", "elapsed_seconds",
                                     "simulation_failures", "measurement_failures")]
            for corner, record in records.items()]
    lines += paragraph(
        "The table below gives each corner's run time in seconds, from the start of its block fits, and its "
        "failures. The transistor points of each map run in their own ngspice process beside the model's "
        "later sweeps.")
    lines += table(["Corner", "Fits", "Map", "C-fast map", "All", "Simulation failures", "Measurement failures"],
                   body)
    if wall_seconds is not None:
        lines += paragraph(f"The corners ran three at a time, and the whole run took {wall_seconds / 60:.1f} "
                           "minutes.")
    for problem in problems:
        lines += paragraph(problem)

    with open(output, "w") as stream:
        stream.write("\n".join(lines).rstrip() + "\n")
    if "tt" in records:
        plot(records["tt"]["rows"], records["tt"]["cfast_rows"], "tt", records["tt"]["revision"], picture)
    else:
        status = 1
    return status


def main(arguments):
    if len(arguments) not in (4, 5):
        print("usage: write_comp_region.py RUN_FOLDER CORNERS OUTPUT PICTURE [WALL_SECONDS]", file=sys.stderr)
        return 2
    folder, corners, output, picture = arguments[0], arguments[1].split(","), arguments[2], arguments[3]
    wall_seconds = float(arguments[4]) if len(arguments) == 5 else None
    try:
        return write(folder, corners, output, picture, wall_seconds)
    except RecordError as error:
        print(f"write_comp_region: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
