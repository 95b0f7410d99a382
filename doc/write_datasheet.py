#!/usr/bin/env python3
# =============================================================================
# write_datasheet.py: datasheet tables from a sign-off run
# =============================================================================

import csv
import json
import math
import os
import re
import statistics
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIGNOFF = os.path.join(ROOT, "build", "signoff")
TEMPLATE = os.path.join(ROOT, "doc", "datasheet_template.rst")
OUTPUT = os.path.join(ROOT, "doc", "datasheet.rst")
CORNERS = ["tt", "slow", "slow_cold", "fast"]

CHANNEL = "A1 extracted, other blocks schematic"
SOURCES = {
    "a2_loop": "schematic",
    "a3_loop": "schematic",
    "a4_loop": "schematic",
    "pip_load": "extracted layout",
    "model": "model, fitted to A1 extracted and the blocks' schematics",
}

# blocks of the channel besides A1, with their instances
BLOCKS = {
    "bias": [("bias", 1)],
    "ctrl": [("ctrl", 1)],
    "a2": [("a2", 1), ("opamp", 1)],
    "a3": [("a3", 1), ("opamp", 1)],
    "a4": [("a4", 1), ("opamp", 1), ("mdac", 1)],
}
NETLISTS = {"bias": "build/netlist/bias.spice", "ctrl": "build/netlist/ctrl.spice",
            "opamp": "build/netlist/opamp.spice", "mdac": "build/netlist/mdac.spice",
            "a2": "spice/a2.spice", "a3": "spice/a3.spice", "a4": "spice/a4.spice"}


class DatasheetError(Exception):
    pass


# -----------------------------------------------------------------------------
# Run records
# -----------------------------------------------------------------------------

def read_values(config):
    path = os.path.join(SIGNOFF, config, "spec", "values.csv")
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}; run signoff run signoff/{config}.toml first")
    table = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            table.setdefault(row["row"], []).append(row)
    return table


def read_rows(path):
    with open(os.path.join(ROOT, path), "rb") as stream:
        return tomllib.load(stream).get("spec", [])


def printed(path, names):
    """name = value lines of a run's log."""
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}")
    found = {}
    with open(path) as stream:
        for line in stream:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return found


def number(value):
    value = float(value)
    if value.is_integer():
        return f"{int(value)}"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def grid(header, rows):
    """An RST list table."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if str(cell) else "     -" for cell in cells[1:]]
    return "\n".join(out)


def limit(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {unit}"


def corner_cells(entries, spec):
    """Figure at each corner, the worst sample where the row has samples."""
    cells = []
    for corner in CORNERS:
        here = [entry for entry in entries if entry["where"] == corner
                or entry["where"].startswith(corner + " sample") or entry["where"].startswith(corner + ",")]
        if not here:
            cells.append("")
            continue
        values = [float(entry["value"]) for entry in here]
        if len(values) == 1:
            cells.append(number(values[0]))
        else:
            worst = min(values) if "min" in spec and "max" not in spec else max(values)
            cells.append(f"{number(worst)} (worst of {len(values)})")
    return cells


def source(spec):
    bench = spec["figure"].split(".")[0]
    return SOURCES.get(bench, CHANNEL)


def rows_table(specs, values, run, fixed_source=None):
    rows = []
    for spec in specs:
        entries = values.get(spec["name"])
        if entries is None:
            raise DatasheetError(f"row {spec['name']} has no value in the {run} run")
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        rows.append([name, limit(spec), *corner_cells(entries, spec), fixed_source or source(spec),
                     spec.get("about", "")])
    return grid(["row", "limit", *CORNERS, "source", "condition"], rows)


def offset_table():
    folder = os.path.join(SIGNOFF, "hauclamp", "spec", "offset")
    samples = sorted(name for name in os.listdir(folder) if name.startswith("tt_sample_"))
    if len(samples) != 30:
        raise DatasheetError(f"{len(samples)} offset samples in {folder}, not 30")
    plain, compensated = [], []
    for sample in samples:
        found = printed(os.path.join(folder, sample, "run.log"), ["vos_mv", "vos_comp_mv"])
        plain.append(found["vos_mv"])
        compensated.append(found["vos_comp_mv"])
    rows = []
    for label, values in (("compensation off", plain), ("compensation on, code 24", compensated)):
        rows.append([label, number(statistics.mean(values)), number(statistics.stdev(values)),
                     number(max(values, key=abs))])
    return grid(["condition", "mean, mV", "sigma, mV", "largest, mV"], rows)


def model_table():
    names = ["in_rf_pa", "in_a1_pa", "in_vc_pa", "in_a2_pa", "in_rms_pa", "in_rms_transistor_pa", "noise_err_pct",
             "gain_err_5m_pct", "gain_err_500k_pct", "comp_code", "lag_code", "tau_us", "tau_transistor_us",
             "overshoot_pct", "overshoot_transistor_pct"]
    labels = {"in_rf_pa": "Rf, pA", "in_a1_pa": "A1, pA", "in_vc_pa": "vc, pA", "in_a2_pa": "A2, pA",
              "in_rms_pa": "total, model, pA", "in_rms_transistor_pa": "total, transistors, pA",
              "noise_err_pct": "noise difference, %", "gain_err_5m_pct": "gain error 5 MOhm, model, %",
              "gain_err_500k_pct": "gain error 500 kOhm, model, %", "comp_code": "comp code",
              "lag_code": "lag code", "tau_us": "tau, model, us", "tau_transistor_us": "tau, transistors, us",
              "overshoot_pct": "overshoot, model, %", "overshoot_transistor_pct": "overshoot, transistors, %"}
    found = {corner: printed(os.path.join(SIGNOFF, "hauclamp", "spec", "model", corner, "command.log"), names)
             for corner in CORNERS}
    rows = [[labels[name], *(number(found[corner][name]) for corner in CORNERS)] for name in names]
    return grid(["figure", *CORNERS], rows)


def wide_table():
    names = ["lag_code_wide", "tau_wide_us", "overshoot_wide_pct", "reversals_wide", "a1_rail_wide_us"]
    labels = ["lag code", "tau, us", "overshoot, %", "reversals", "A1 at a rail, us"]
    found = {corner: printed(os.path.join(SIGNOFF, "hauclamp", "spec", "comp_step", corner, "command.log"), names)
             for corner in CORNERS}
    rows = [[label, *(number(found[corner][name]) for corner in CORNERS)] for name, label in zip(names, labels)]
    return grid(["10 pF electrode, 4 MOhm at 75%", *CORNERS], rows)


# -----------------------------------------------------------------------------
# Area
# -----------------------------------------------------------------------------

DEVICE = re.compile(r"sky130_fd_pr__(\w+)")
PARAMETER = re.compile(r"\b(w|l|m|mult|mf)\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


def device_area(path):
    """Summed device area of one subcircuit file, um2, and its instances
    of other subcircuits. MOS count their gate area, resistors their body
    and MIM capacitors their plate."""
    with open(os.path.join(ROOT, path)) as stream:
        text = stream.read()
    text = re.sub(r"\n\+", " ", text)
    area = 0.0
    for line in text.splitlines():
        if not line[:1].lower() == "x":
            continue
        device = DEVICE.search(line)
        if not device:
            continue
        values = {key.lower(): float(value) for key, value in PARAMETER.findall(line)}
        if "w" not in values or "l" not in values:
            raise DatasheetError(f"{path}: no W or L in {line.split()[0]}")
        count = values.get("m", 1.0) if "mf" not in values else values["mf"]
        area += values["w"] * values["l"] * count
    return area


def area_table(a1_area):
    rows = [["a1 (with Rf, Cf and the 500 kOhm branch)", f"{a1_area:,.0f}", "drawn layout, bounding box"]]
    total = a1_area
    for block, parts in BLOCKS.items():
        block_area = sum(device_area(NETLISTS[name]) * count for name, count in parts)
        total += block_area
        rows.append([block, f"{block_area:,.0f}", "estimate, summed device area"])
    rows.append(["channel", f"{total:,.0f}", "a1 drawn, the rest estimated"])
    return grid(["block", "area, um2", "source"], rows)


# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

def main():
    try:
        values = read_values("hauclamp")
        a1_values = read_values("a1")
        locked = read_rows("signoff/hauclamp.limits.toml")
        project = read_rows("signoff/hauclamp.toml")
        a1_rows = read_rows("signoff/a1.limits.toml")
        with open(os.path.join(SIGNOFF, "a1", "report.json")) as stream:
            a1_area = json.load(stream)["figures"]["a1.area_um2"]
        parts = {
            "rows": rows_table(locked, values, "hauclamp"),
            "project_rows": rows_table(project, values, "hauclamp"),
            "a1_rows": rows_table(a1_rows, a1_values, "a1", "A1 extracted, alone on a bench bias"),
            "offset": offset_table(),
            "model": model_table(),
            "wide": wide_table(),
            "area": area_table(a1_area),
        }
        with open(TEMPLATE) as stream:
            text = stream.read()
        for key, table in parts.items():
            marker = "{{" + key + "}}"
            if marker not in text:
                raise DatasheetError(f"the template has no {marker}")
            text = text.replace(marker, table)
        if "{{" in text:
            raise DatasheetError("the template has a marker that no table fills")
    except (DatasheetError, OSError, KeyError, ValueError) as error:
        print(f"write_datasheet: {error}", file=sys.stderr)
        return 1
    with open(OUTPUT, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
