#!/usr/bin/env python3
# =============================================================================
# write_fullscale_sweep.py: full-scale records and model to an rst file
# =============================================================================

import os
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import fullscale  # noqa: E402
from rst_text import netlist_sources, paragraph, table  # noqa: E402
from model import fullscale as headroom  # noqa: E402

RANGES = [("5m", "5 MOhm"), ("500k", "500 kOhm")]
COMMANDS_MV = [-150, -100, -50, 0, 50, 100, 150]
MODEL_COMMANDS_V = np.round(np.arange(-0.15, 0.1501, 0.01), 3)
MODEL_SUPPLIES_V = np.round(np.arange(3.0, 3.601, 0.1), 2)
BLOCKS = {"pipette": "A1", "transfer": "A2"}
LIMITS = {("positive", "pipette"): "o1_high", ("positive", "transfer"): "iout_high",
          ("negative", "pipette"): "o1_low", ("negative", "transfer"): "iout_low"}
MATCH_V = 1e-3


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def run_folder(folder, corner, supply):
    return os.path.join(folder, "spec", "fullscale", f"{corner}_vdd_{supply}")


def stop_reason(run):
    """The last message of a run that stopped, from its log."""
    try:
        with open(os.path.join(run, "run.log")) as stream:
            lines = [line.strip() for line in stream]
    except OSError:
        return "no run log"
    messages = [line for line in lines if line.startswith("fullscale:") or "error" in line.lower()]
    return messages[-1] if messages else "the run log ends without a reason"


def read_point(run, range_name, command_mv, supply):
    path = os.path.join(run, f"fs_{range_name}_{command_mv}mv.dat")
    if not os.path.isdir(run):
        return "no run"
    if not os.path.exists(path):
        return "no record: " + stop_reason(run)
    try:
        record = fullscale.measure_record(path)
    except fullscale.MeasureError as error:
        return str(error).replace(path + ": ", "")
    if abs(record.command - command_mv / 1000) > MATCH_V or abs(record.supply - float(supply)) > MATCH_V:
        return f"record is for {1000 * record.command:.1f} mV at {record.supply:.3f} V"
    return record


def read_all(folder, corners, supplies):
    points = {}
    for corner in corners:
        for supply in supplies:
            run = run_folder(folder, corner, supply)
            for range_name, _ in RANGES:
                for command_mv in COMMANDS_MV:
                    points[corner, supply, range_name, command_mv] = read_point(run, range_name, command_mv, supply)
    return points


def run_minutes(folder, corners, supplies):
    """Wall time from the first deck written to the last record."""
    starts, ends = [], []
    for corner in corners:
        for supply in supplies:
            run = run_folder(folder, corner, supply)
            if not os.path.isdir(run):
                continue
            names = os.listdir(run)
            starts += [os.path.getmtime(os.path.join(run, name)) for name in names if name == "run.sp"]
            ends += [os.path.getmtime(os.path.join(run, name)) for name in names if name.endswith(".dat")]
    if not starts or not ends:
        return None
    return (max(ends) - min(starts)) / 60





# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def observations(points, corner, range_name, supplies):
    found = []
    for supply in supplies:
        for command_mv in COMMANDS_MV:
            record = points[corner, supply, range_name, command_mv]
            if isinstance(record, str):
                continue
            for polarity in ("positive", "negative"):
                reach = getattr(record, polarity)
                if reach.edge is None:
                    continue
                value = reach.o1 if reach.bound == "pipette" else reach.iout
                found.append((LIMITS[polarity, reach.bound], record.supply, value))
    return found


def deviations(model, points, corner, range_name, supplies):
    """Largest model error of the linear range and of the full scale in V,
    the polarities compared and whether all of them were at the 1.2 V cap."""
    linear, full, count, capped = 0.0, 0.0, 0, True
    for supply in supplies:
        for command_mv in COMMANDS_MV:
            record = points[corner, supply, range_name, command_mv]
            if isinstance(record, str):
                continue
            predicted_linear = model.linear_range(record.command, record.supply, record.bath)
            predicted_full = model.full_scale(record.command, record.supply, record.bath)
            for k, polarity in enumerate(("positive", "negative")):
                reach = getattr(record, polarity)
                full = max(full, abs(predicted_full[k] - reach.full_scale))
                capped = capped and min(predicted_full[k], reach.full_scale) >= fullscale.FULL_SCALE_V
                if reach.edge is not None:
                    linear = max(linear, abs(predicted_linear[k] - reach.edge))
                count += 1
    return linear, full, count, capped


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def edge_cell(reach):
    if reach.edge is None:
        return "beyond"
    return f"{reach.edge:.3f} {BLOCKS[reach.bound]}"


def worst(records, attribute):
    """Smallest figure over records and polarities, with where it occurs
    unless it is the full 1.2 V."""
    found = []
    for record in records:
        for polarity, sign in (("positive", "+"), ("negative", "-")):
            value = getattr(getattr(record, polarity), attribute)
            if value is not None:
                found.append((value, f"{sign}, {1000 * record.command:.0f} mV"))
    if not found:
        return "none"
    value, where = min(found, key=lambda item: item[0])
    if attribute == "full_scale" and value >= fullscale.FULL_SCALE_V:
        return f"{value:.3f}"
    return f"{value:.3f} ({where})"


def overview(points):
    """Sentences on the smallest full scale and linear range of every point."""
    found = []
    for (corner, supply, range_name, _), record in points.items():
        if isinstance(record, str):
            continue
        for polarity in ("positive", "negative"):
            reach = getattr(record, polarity)
            where = (f"{corner} at {supply} V, {dict(RANGES)[range_name]} range, {polarity} "
                     f"polarity at {1000 * record.command:.0f} mV")
            found.append((reach.full_scale, reach.edge, reach.bound, where))
    if not found:
        return "No point ran."
    short = [item for item in found if item[0] < fullscale.FULL_SCALE_V]
    if short:
        value, _, bound, where = min(short, key=lambda item: item[0])
        text = (f"{len(short)} of {len(found)} polarities fall short of the specification's 1.2 V. "
                f"The smallest usable full scale is {value:.3f} V ({where}), set by {BLOCKS[bound]}.")
    else:
        text = f"Every one of the {len(found)} polarities that ran keeps the specification's 1.2 V."
    edges = [item for item in found if item[1] is not None]
    if edges:
        _, edge, bound, where = min(edges, key=lambda item: item[1])
        text += f" The smallest linear range is {edge:.3f} V ({where}), set by {BLOCKS[bound]}."
    return text


def limit_cell(model, name, supplies):
    if name not in model.lines:
        return "not seen"
    return " / ".join(f"{model.lines[name](float(supply)):.3f}" for supply in supplies)


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 4 or len(arguments[2].split(",")) < 3:
        print("usage: write_fullscale_sweep.py RUN_FOLDER CORNERS SUPPLIES OUTPUT, "
              "three supplies or more in rising order", file=sys.stderr)
        return 2
    folder, corners, supplies, output = arguments[0], arguments[1].split(","), arguments[2].split(","), arguments[3]
    fit_supplies = [supplies[0], supplies[-1]]
    held_supplies = supplies[1:-1]
    points = read_all(folder, corners, supplies)
    failures = [(key, value) for key, value in points.items() if isinstance(value, str)]
    minutes = run_minutes(folder, corners, supplies)
    command = (f"``make fullscale_sweep``, which runs ``signoff sim benches/records.toml fullscale "
               f"--corner {','.join(corners)} --at vdd={','.join(supplies)}`` and then "
               f"``doc/write_fullscale_sweep.py``")

    lines = [".. " + "=" * 76,
             ".. fullscale_sweep.rst: usable full scale against command and supply, generated",
             ".. " + "=" * 76,
             "",
             "=========================",
             "hauclamp full-scale sweep",
             "=========================",
             ""]
    lines += paragraph(f"This file is generated by {command}, and is not edited by hand.")

    # design and definition
    lines += ["1. Headroom", "===========", ""]
    lines += paragraph("A1 holds the pipette at vc = vref + command, and A2 gives iout - vref = o1 - vc. "
                       "The positive full scale therefore ends where o1 reaches A1's upper swing limit "
                       "or iout reaches A2's, and the negative full scale ends at the lower limits:")
    lines += ["::", "",
              "    positive = min(1.2 V, o1_high - vc, iout_high - vref)",
              "    negative = min(1.2 V, vc - o1_low, vref - iout_low)", ""]
    lines += paragraph("The specification's full scale is +-1.2 V at iout. A command moves vc by up to "
                       "150 mV from vref, so it takes that much headroom from one polarity.")

    lines += ["2. Definition", "=============", ""]
    lines += paragraph("The usable full scale in each polarity is the largest |iout - vref|, up to the "
                       "specification's 1.2 V, over which the DC transfer from pipette current to iout "
                       "stays within 0.1% of 1.2 V (1.2 mV) of its small-signal line through zero "
                       "current, and the pipette stays within 1 mV of its potential at zero current. "
                       "The line and the zero-current potentials are taken from the two sweep points "
                       "either side of zero current. Between the last point within both bounds and "
                       "the first point outside, the edge is placed by linear interpolation of the "
                       "larger share of its bound, so it is found within one step of the sweep. The "
                       "linear range is the same edge without the 1.2 V cap. An edge set by the "
                       "pipette is A1's (o1 out of swing), and one set by the transfer alone is A2's.")

    lines += ["3. Conditions", "=============", ""]
    lines += paragraph(netlist_sources(folder, "Every transistor figure"))
    lines += paragraph("The bench (``benches/fullscale.sp``) drives pip from a voltage source through "
                       "10 MOhm on the 5 MOhm range and 1 MOhm on the 500 kOhm range, with the "
                       "specification's cell and electrode at pip and compensation off. At each command "
                       "(vclamp = vref - command) it sweeps the source in steps of 50 mV at iout, from "
                       "where a straight transfer would pass vdd by 0.1 V to where it would pass 0 V by "
                       "0.1 V, so that every swing limit lies inside the sweep. Every point is checked "
                       "for Rf's false solution, and a sweep with such a point is run again from the "
                       "other end.")
    lines += paragraph(f"The corners are those of the sign-off ({', '.join(corners)}). At each of them "
                       f"the supply is set to {', '.join(supplies)} V by ``--at vdd``, which replaces "
                       "the corner's vdd parameter and keeps its process, temperature, resistors and "
                       "capacitors. The deck takes its supply and nothing else from "
                       "that parameter, and the kit's models do not read it. The logic inputs stay at "
                       "3.3 V, as in every bench.")

    # transistor results
    lines += ["4. Transistor results", "=====================", ""]
    lines += paragraph(overview(points))
    lines += paragraph("The table below gives, at each corner and supply, the smallest usable full "
                       "scale (FS) and the smallest linear range of each range over every command and "
                       "both polarities, with the polarity and command where it occurs.")
    rows = []
    for corner in corners:
        for supply in supplies:
            row = [corner, supply]
            for range_name, _ in RANGES:
                records = [points[corner, supply, range_name, mv] for mv in COMMANDS_MV]
                records = [record for record in records if not isinstance(record, str)]
                row += [worst(records, "full_scale"), worst(records, "edge")]
            rows.append(row)
    lines += table(["Corner", "vdd (V)", "5 MOhm FS (V)", "5 MOhm linear (V)",
                    "500 kOhm FS (V)", "500 kOhm linear (V)"], rows)

    lines += paragraph("The tables below give the linear range of every point in volts, with the "
                       "block that ends it. The usable full scale is the smaller of that and 1.2 V. "
                       "Beyond means that the transfer stayed within its bounds to the end of the "
                       "sweep, and a failed point names its failure in section 6.")
    number = 0
    for corner in corners:
        for range_name, range_title in RANGES:
            number += 1
            title = f"4.{number} {corner}, {range_title}"
            lines += [title, "-" * len(title), ""]
            header = ["Command (mV)"] + [f"{supply} V {sign}" for supply in supplies for sign in "+-"]
            rows = []
            for command_mv in COMMANDS_MV:
                row = [str(command_mv)]
                for supply in supplies:
                    record = points[corner, supply, range_name, command_mv]
                    if isinstance(record, str):
                        row += ["failed", "failed"]
                    else:
                        row += [edge_cell(record.positive), edge_cell(record.negative)]
                rows.append(row)
            lines += table(header, rows)

    # model
    lines += ["5. Headroom model", "=================", ""]
    lines += paragraph(f"``model/fullscale.py`` evaluates the equations of section 1. At each corner and "
                       f"range it fits each swing limit as a straight line in the supply, by least "
                       f"squares, to the edges measured at {' and '.join(fit_supplies)} V. An A1 edge "
                       f"gives o1 there and an A2 edge gives iout there. The points at "
                       f"{', '.join(held_supplies)} V are left out of the fit and are compared below.")
    models = {}
    rows = []
    for corner in corners:
        for range_name, range_title in RANGES:
            try:
                model = headroom.HeadroomModel(observations(points, corner, range_name, fit_supplies))
            except headroom.ModelError as error:
                failures.append(((corner, "fit", range_name, None), f"model not fitted: {error}"))
                continue
            models[corner, range_name] = model
            rows.append([corner, range_title] + [limit_cell(model, name, fit_supplies)
                                                 for name in ("o1_high", "o1_low", "iout_high", "iout_low")])
    lines += paragraph(f"The table below gives the fitted limits at {' and '.join(fit_supplies)} V. "
                       "A limit that never ended a fitted sweep is not seen and never binds in the model.")
    lines += table(["Corner", "Range", "o1_high (V)", "o1_low (V)", "iout_high (V)", "iout_low (V)"], rows)

    lines += paragraph("The table below gives the model's largest error against the transistors, for "
                       "the linear range and for the usable full scale, at the supplies left out of the "
                       "fit and at those in it. Points lists the polarities compared.")
    rows = []
    held_worst = [0.0, 0.0, 0, True]
    for (corner, range_name), model in models.items():
        row = [corner, dict(RANGES)[range_name]]
        for supplies_compared in (held_supplies, fit_supplies):
            linear, full, count, capped = deviations(model, points, corner, range_name, supplies_compared)
            if count == 0:
                failures.append(((corner, ",".join(supplies_compared), range_name, None),
                                 "no transistor point to compare with the model"))
                row += ["none", "none", "0"]
            else:
                row += [f"{1000 * linear:.1f}", f"{1000 * full:.1f}", str(count)]
            if supplies_compared is held_supplies:
                held_worst = [max(held_worst[0], linear), max(held_worst[1], full), held_worst[2] + count,
                              held_worst[3] and capped]
        rows.append(row)
    lines += table(["Corner", "Range", "Left out, linear (mV)", "Left out, FS (mV)", "Points",
                    "Fitted, linear (mV)", "Fitted, FS (mV)", "Points"], rows)
    if held_worst[2]:
        text = (f"Over the {held_worst[2]} polarities left out of the fit, the model's linear range is "
                f"within {1000 * held_worst[0]:.1f} mV of the transistors. ")
        if held_worst[3]:
            text += ("Both give the full 1.2 V at each of them, so the usable full scale agrees "
                     "exactly and only the linear range tests the model. ")
        else:
            text += f"Its usable full scale is within {1000 * held_worst[1]:.1f} mV. "
        lines += paragraph(text + "The sweep's step of 50 mV bounds how closely an edge is found.")

    lines += paragraph(f"The table below fills in the commands and supplies between the transistor "
                       f"points. At each supply from {MODEL_SUPPLIES_V[0]:.1f} to {MODEL_SUPPLIES_V[-1]:.1f} V "
                       f"in steps of 0.1 V it gives the model's smallest usable full scale over the "
                       f"commands from -150 to +150 mV in steps of 10 mV, for each range and polarity, "
                       f"and in parentheses the smallest linear range.")
    rows = []
    for corner in corners:
        for supply in MODEL_SUPPLIES_V:
            row = [corner, f"{supply:.1f}"]
            for range_name, _ in RANGES:
                model = models.get((corner, range_name))
                if model is None:
                    row += ["no model", "no model"]
                    continue
                positive, negative = model.grid(MODEL_COMMANDS_V, [supply])
                linear = np.array([model.linear_range(command, supply) for command in MODEL_COMMANDS_V])
                row += [f"{positive.min():.3f} ({linear[:, 0].min():.3f})",
                        f"{negative.min():.3f} ({linear[:, 1].min():.3f})"]
            rows.append(row)
    lines += table(["Corner", "vdd (V)", "5 MOhm + (V)", "5 MOhm - (V)",
                    "500 kOhm + (V)", "500 kOhm - (V)"], rows)

    # failures and run time
    lines += ["6. Failures and run time", "========================", ""]
    if failures:
        lines += paragraph(f"{len(failures)} points failed. The table below lists each with the "
                           "reason from its run or its measurement.")
        rows = [[corner, supply, dict(RANGES)[range_name], "" if command_mv is None else str(command_mv), reason]
                for (corner, supply, range_name, command_mv), reason in failures]
        lines += table(["Corner", "vdd (V)", "Range", "Command (mV)", "Failure"], rows)
    else:
        lines += paragraph("No point failed, and the model was fitted at every corner and range.")
    if minutes is None:
        lines += paragraph("No run left a record, so no run time is given.")
    else:
        lines += paragraph(f"The runs took {minutes:.0f} minutes from the first deck to the last record.")

    with open(output, "w") as stream:
        stream.write("\n".join(lines).rstrip() + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
