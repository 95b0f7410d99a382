#!/usr/bin/env python3
# =============================================================================
# reg_flow.py: routed figures of the control register
# =============================================================================

import math
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
SCRIPT = os.path.join(ROOT, "flow", "reg_flow.sh")
DESIGNS = {"reg": "hauclamp_reg", "reg_pair": "hauclamp_reg_pair"}
CORNERS = ("slow", "fast")
POWER_STATES = ("shift", "idle")
PLATFORM = "sky130hd"
VARIANT = "base"

# A slack this large means that no path was constrained
SLACK_LIMIT_NS = 1.0e4

# sclk of the datasheet's power figures
POWER_PERIOD_NS = 50.0

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
DRC_TOTAL = re.compile(r"Number of violations = (\d+)\.")
FIGURE_LINE = re.compile(r"^(\w+) (\S+)\s*$")
POWER_TOTAL = re.compile(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\d.]+%$")
PERIOD_LINE = re.compile(rf"^clock_period_ns {NUMBER}$", re.MULTILINE)


class ReportError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def drc_count(report, route_log):
    """Violations in the router's final report, which its log must confirm."""
    entries = len(DRC_ENTRY.findall(report))
    totals = DRC_TOTAL.findall(route_log)
    if not totals:
        raise ReportError("the route log gives no violation count")
    if int(totals[-1]) != entries:
        raise ReportError(f"the route log counts {totals[-1]} violations, the report lists {entries}")
    return entries


def timing_figures(text, pair):
    """The figures of one OpenROAD timing run, which must have ended cleanly."""
    if re.search(r"^(\[ERROR|Error:)", text, re.MULTILINE):
        raise ReportError("the timing run reported an error")
    names = ["core_area_um2", "antenna_violations", "setup_slack_ns", "hold_slack_ns"]
    if pair:
        names += ["hop_setup_slack_ns", "hop_hold_slack_ns"]

    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ReportError(f"{match.group(1)} is given twice")
            if not re.fullmatch(NUMBER, match.group(2)):
                raise ReportError(f"{match.group(1)} is not a number: {match.group(2)}")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ReportError("missing " + ", ".join(missing))

    for name, value in found.items():
        if not math.isfinite(value) or (name.endswith("slack_ns") and abs(value) >= SLACK_LIMIT_NS):
            raise ReportError(f"{name} = {value} is no constrained slack")
    if found["antenna_violations"] != int(found["antenna_violations"]) or found["antenna_violations"] < 0:
        raise ReportError("the antenna count is not a count")

    setup = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not setup:
        raise ReportError("no check_setup result")
    if setup.group(1).strip():
        raise ReportError("check_setup: " + setup.group(1).strip().splitlines()[0])
    return found


def power_figures(text, state):
    """Internal, switching, leakage and total power of one OpenROAD run (W)."""
    if re.search(r"^(\[ERROR|Error:)", text, re.MULTILINE):
        raise ReportError("the power run reported an error")
    rows = [line.strip() for line in text.splitlines() if line.strip().startswith("Total")]
    if len(rows) != 1:
        raise ReportError(f"{len(rows)} Total rows in the power report, not 1")
    match = POWER_TOTAL.match(rows[0])
    if not match:
        raise ReportError("Total row not read: " + rows[0])
    internal, switching, leakage, total = (float(value) for value in match.groups())

    if min(internal, switching, leakage) < 0 or leakage <= 0:
        raise ReportError("a power below zero, or no leakage")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-4):
        raise ReportError("the Total row does not add up")

    if state == "shift":
        periods = PERIOD_LINE.findall(text)
        if len(periods) != 1 or not math.isclose(float(periods[0]), POWER_PERIOD_NS, rel_tol=1e-6):
            raise ReportError(f"sclk period is not {POWER_PERIOD_NS} ns")
        if internal + switching <= 0:
            raise ReportError("no switching while a frame is shifted")
    elif internal + switching != 0:
        raise ReportError("power beyond leakage with sclk stopped")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(folder):
    values = {}
    for prefix, design in DESIGNS.items():
        pair = prefix == "reg_pair"
        run = os.path.join(PLATFORM, design, VARIANT)
        report = read(os.path.join(folder, "reports", run, "5_route_drc.rpt"))
        route_log = read(os.path.join(folder, "logs", run, "5_2_route.log"))
        values[f"{prefix}_drc_violations"] = drc_count(report, route_log)

        corners = {}
        for corner in CORNERS:
            text = read(os.path.join(folder, f"{design}_{corner}.sta.rpt"))
            try:
                corners[corner] = timing_figures(text, pair)
            except ReportError as error:
                raise ReportError(f"{design} at {corner}: {error}") from None

        values[f"{prefix}_antenna_violations"] = int(max(c["antenna_violations"] for c in corners.values()))
        for corner in CORNERS:
            values[f"{prefix}_setup_slack_{corner}_ns"] = corners[corner]["setup_slack_ns"]
            values[f"{prefix}_hold_slack_{corner}_ns"] = corners[corner]["hold_slack_ns"]
        if pair:
            # The second copy's sclk may lag by the hop's hold slack and lead
            # by its setup slack, at the worse corner.
            values["reg_pair_skew_late_ns"] = min(c["hop_hold_slack_ns"] for c in corners.values())
            values["reg_pair_skew_early_ns"] = min(c["hop_setup_slack_ns"] for c in corners.values())
        else:
            values["reg_core_area_um2"] = corners["slow"]["core_area_um2"]
            for state in POWER_STATES:
                text = read(os.path.join(folder, f"{design}_{state}.power.rpt"))
                try:
                    power = power_figures(text, state)
                except ReportError as error:
                    raise ReportError(f"{design} while {state}: {error}") from None
                values[f"reg_power_{state}_uw"] = power["total"] * 1e6
    return values


def significant(value, digits=4):
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def print_figures(values):
    for name, value in values.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_uw"):
            # Leakage is a few nW, so power keeps four significant digits
            print(f"{name} = {significant(value)}")
        else:
            print(f"{name} = {value:.4f}")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(arguments):
    if arguments[:1] == ["--reports"] and len(arguments) == 2:
        try:
            print_figures(figures(arguments[1]))
        except ReportError as error:
            print(f"reg_flow: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments:
        print("usage: reg_flow.py [--reports FOLDER]", file=sys.stderr)
        return 2

    # The script ends by printing the figures with --reports
    return subprocess.run(["bash", SCRIPT], cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
