# =============================================================================
# test_pip_load.py: pip load and Rf orientation on hand-written netlists
# =============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "benches", "pip_load.py")
CASES = os.path.join(HERE, "cases")


def run(case, netlist_variable=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    arguments = [sys.executable, SCRIPT]
    if netlist_variable is None:
        arguments.append(os.path.join(CASES, case))
    else:
        environment["SIGNOFF_NETLIST"] = netlist_variable
    return subprocess.run(arguments, capture_output=True, text=True, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_load_per_net():
    values = figures(run("pip_load_known.spice"))
    assert values == pytest.approx({
        "pip_vss_ff": 100.0, "pip_fb_ff": 30.0, "pip_vc_ff": 2.0, "pip_o1_ff": 0.5,
        "pip_total_ff": 132.5, "rf_r1_on_pip": 1.0})


def test_flipped_rf_reads_zero():
    values = figures(run("pip_load_flipped.spice"))
    assert values["rf_r1_on_pip"] == 0
    assert values["pip_total_ff"] == pytest.approx(132.5)


def test_doubled_capacitors_double_the_load():
    known = figures(run("pip_load_known.spice"))
    double = figures(run("pip_load_double.spice"))
    assert double["pip_total_ff"] == pytest.approx(265.0)
    for name in ("pip_vss_ff", "pip_fb_ff", "pip_vc_ff", "pip_o1_ff"):
        assert double[name] == pytest.approx(2 * known[name])


def test_netlist_from_the_environment():
    path = os.path.join(CASES, "pip_load_known.spice")
    assert figures(run(None, netlist_variable=path))["pip_total_ff"] == pytest.approx(132.5)


@pytest.mark.parametrize("case", ["pip_load_garbled.spice", "pip_load_no_cell.spice",
                                  "pip_load_no_rf.spice", "pip_load_open.spice",
                                  "pip_load_missing.spice"])
def test_bad_netlist_fails(case):
    result = run(case)
    assert result.returncode != 0
    assert "pip_total_ff" not in result.stdout


def test_no_netlist_given_fails():
    result = run(None, netlist_variable="")
    assert result.returncode != 0
