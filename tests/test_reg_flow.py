# =============================================================================
# test_reg_flow.py: register flow figures from stored reports
# =============================================================================

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "reg_flow.py")

sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import reg_flow  # noqa: E402

TIMING = {
    ("hauclamp_reg", "slow"): "reg_flow_reg_slow.rpt",
    ("hauclamp_reg", "fast"): "reg_flow_reg_fast.rpt",
    ("hauclamp_reg_pair", "slow"): "reg_flow_pair_slow.rpt",
    ("hauclamp_reg_pair", "fast"): "reg_flow_pair_fast.rpt",
}

POWER = {"shift": "reg_flow_power_shift.rpt", "idle": "reg_flow_power_idle.rpt"}


def build(folder, timing=None, drc="", route="reg_flow_route.txt", power=None):
    """A flow folder laid out as reg_flow.sh leaves it."""
    files = {**TIMING, **(timing or {})}
    for state, case in {**POWER, **(power or {})}.items():
        if case is not None:
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(os.path.join(CASES, case), folder / f"hauclamp_reg_{state}.power.rpt")
    for design in ("hauclamp_reg", "hauclamp_reg_pair"):
        reports = folder / "reports" / "sky130hd" / design / "base"
        logs = folder / "logs" / "sky130hd" / design / "base"
        reports.mkdir(parents=True)
        logs.mkdir(parents=True)
        if drc:
            shutil.copy(os.path.join(CASES, drc), reports / "5_route_drc.rpt")
        else:
            (reports / "5_route_drc.rpt").write_text("")
        shutil.copy(os.path.join(CASES, route), logs / "5_2_route.log")
        for corner in ("slow", "fast"):
            case = files[(design, corner)]
            if case is not None:
                shutil.copy(os.path.join(CASES, case), folder / f"{design}_{corner}.sta.rpt")
    return folder


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, "--reports", str(folder)],
                          capture_output=True, text=True)


# -----------------------------------------------------------------------------
# Known reports
# -----------------------------------------------------------------------------

def test_known_figures(tmp_path):
    values = reg_flow.figures(build(tmp_path))
    assert values["reg_drc_violations"] == 0
    assert values["reg_antenna_violations"] == 0
    assert values["reg_setup_slack_slow_ns"] == pytest.approx(8.6320)
    assert values["reg_hold_slack_slow_ns"] == pytest.approx(0.7224)
    assert values["reg_setup_slack_fast_ns"] == pytest.approx(9.5159)
    assert values["reg_hold_slack_fast_ns"] == pytest.approx(0.3096)
    assert values["reg_core_area_um2"] == pytest.approx(17296.589)
    assert values["reg_pair_setup_slack_slow_ns"] == pytest.approx(8.2800)
    assert values["reg_pair_hold_slack_fast_ns"] == pytest.approx(0.2962)
    assert values["reg_pair_skew_late_ns"] == pytest.approx(25.2080)
    assert values["reg_pair_skew_early_ns"] == pytest.approx(23.8876)
    assert values["reg_power_shift_uw"] == pytest.approx(292.5921, rel=1e-6)
    assert values["reg_power_idle_uw"] == pytest.approx(0.003120683, rel=1e-6)


def test_skew_takes_the_worse_corner_in_either_order(tmp_path):
    swapped = {("hauclamp_reg_pair", "slow"): "reg_flow_pair_fast.rpt",
               ("hauclamp_reg_pair", "fast"): "reg_flow_pair_slow.rpt"}
    values = reg_flow.figures(build(tmp_path, swapped))
    assert values["reg_pair_skew_late_ns"] == pytest.approx(25.2080)
    assert values["reg_pair_skew_early_ns"] == pytest.approx(23.8876)
    assert values["reg_pair_hold_slack_slow_ns"] == pytest.approx(0.2962)


def test_printed_figures(tmp_path):
    result = run(build(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["reg_drc_violations"] == "0"
    assert float(printed["reg_hold_slack_fast_ns"]) == pytest.approx(0.3096)
    assert printed["reg_power_shift_uw"] == "292.6"
    assert printed["reg_power_idle_uw"] == "0.003121"
    assert len(printed) == 17


def test_drc_entries_are_counted(tmp_path):
    values = reg_flow.figures(build(tmp_path, drc="reg_flow_drc_three.rpt", route="reg_flow_route_three.txt"))
    assert values["reg_drc_violations"] == 3
    assert values["reg_pair_drc_violations"] == 3


# -----------------------------------------------------------------------------
# Garbled and missing reports
# -----------------------------------------------------------------------------

def test_drc_report_against_log(tmp_path):
    with pytest.raises(reg_flow.ReportError, match="route log counts 0"):
        reg_flow.figures(build(tmp_path, drc="reg_flow_drc_three.rpt"))


def test_route_log_without_count():
    with pytest.raises(reg_flow.ReportError, match="no violation count"):
        reg_flow.drc_count("", "[INFO DRT-0194] Start detail routing.\n")


@pytest.mark.parametrize("case, message", [
    ("reg_flow_reg_garbled.rpt", "not a number"),
    ("reg_flow_reg_unconstrained.rpt", "unconstrained"),
    ("reg_flow_reg_no_path.rpt", "no constrained slack"),
])
def test_bad_timing_report(tmp_path, case, message):
    folder = build(tmp_path, {("hauclamp_reg", "fast"): case})
    with pytest.raises(reg_flow.ReportError, match=message):
        reg_flow.figures(folder)
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_pair_without_hop(tmp_path):
    folder = build(tmp_path, {("hauclamp_reg_pair", "slow"): "reg_flow_reg_slow.rpt"})
    with pytest.raises(reg_flow.ReportError, match="hop_setup_slack_ns"):
        reg_flow.figures(folder)


def test_run_error():
    text = open(os.path.join(CASES, "reg_flow_reg_slow.rpt")).read()
    with pytest.raises(reg_flow.ReportError, match="error"):
        reg_flow.timing_figures(text + "[ERROR STA-0001] read_spef failed\n", False)


def test_missing_timing_report(tmp_path):
    result = run(build(tmp_path, {("hauclamp_reg", "fast"): None}))
    assert result.returncode != 0
    assert "hauclamp_reg_fast.sta.rpt" in result.stderr
    assert result.stdout == ""


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_power_states_swapped(tmp_path):
    with pytest.raises(reg_flow.ReportError, match="beyond leakage"):
        reg_flow.power_figures(read_case("reg_flow_power_shift.rpt"), "idle")
    with pytest.raises(reg_flow.ReportError, match="period"):
        reg_flow.power_figures(read_case("reg_flow_power_idle.rpt"), "shift")
    folder = build(tmp_path, power={"shift": "reg_flow_power_idle.rpt", "idle": "reg_flow_power_shift.rpt"})
    with pytest.raises(reg_flow.ReportError, match="while shift"):
        reg_flow.figures(folder)


@pytest.mark.parametrize("case, message", [
    ("reg_flow_power_garbled.rpt", "Total row not read"),
    ("reg_flow_power_crashed.rpt", "0 Total rows"),
])
def test_bad_power_report(tmp_path, case, message):
    folder = build(tmp_path, power={"shift": case})
    with pytest.raises(reg_flow.ReportError, match=message):
        reg_flow.figures(folder)
    result = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""


def test_power_report_checks():
    text = read_case("reg_flow_power_shift.rpt")
    with pytest.raises(reg_flow.ReportError, match="add up"):
        reg_flow.power_figures(text.replace("2.925921e-04 100.0%", "5.851842e-04 100.0%"), "shift")
    with pytest.raises(reg_flow.ReportError, match="period"):
        reg_flow.power_figures(text.replace("clock_period_ns 50.000000", "clock_period_ns 100.000000"), "shift")
    with pytest.raises(reg_flow.ReportError, match="error"):
        reg_flow.power_figures(text + "Error: power.tcl, 2 cannot read file x.\n", "shift")


def test_missing_power_report(tmp_path):
    result = run(build(tmp_path, power={"idle": None}))
    assert result.returncode != 0
    assert "hauclamp_reg_idle.power.rpt" in result.stderr
    assert result.stdout == ""


def test_missing_drc_report(tmp_path):
    folder = build(tmp_path)
    os.remove(folder / "reports" / "sky130hd" / "hauclamp_reg_pair" / "base" / "5_route_drc.rpt")
    with pytest.raises(reg_flow.ReportError, match="5_route_drc.rpt"):
        reg_flow.figures(folder)


def test_missing_folder(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""
