# =============================================================================
# test_reg_runners.py: log parsing of the register bench and reset test
# =============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
BENCHES = os.path.join(HERE, "..", "benches")
CASES = os.path.join(HERE, "cases")


def run(script, arguments, environment=None):
    return subprocess.run([sys.executable, os.path.join(BENCHES, script), *arguments],
                          capture_output=True, text=True, env=environment)


def read_log(script, case):
    return run(script, ["--log", os.path.join(CASES, case)])


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in values
            values[name] = int(value)
    return values


# -----------------------------------------------------------------------------
# reg_bench
# -----------------------------------------------------------------------------

def test_bench_passing_log():
    assert figures(read_log("reg_bench.py", "reg_bench_pass.txt")) == {"failures": 0, "frames": 1275}


def test_bench_failing_cases_are_counted_and_named():
    result = read_log("reg_bench.py", "reg_bench_fail.txt")
    assert figures(result) == {"failures": 2, "frames": 30}
    named = [line for line in result.stdout.splitlines() if line.startswith("FAIL ")]
    assert [line.split(":")[0] for line in named] == ["FAIL slip +1 comp 24", "FAIL load after 60 bits"]


@pytest.mark.parametrize("case", ["reg_bench_garbled.txt", "reg_bench_no_count.txt",
                                  "reg_bench_lines_missing.txt", "reg_bench_twice.txt"])
def test_bench_unreadable_log_fails(case):
    result = read_log("reg_bench.py", case)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_bench_missing_log_fails():
    assert read_log("reg_bench.py", "reg_bench_absent.txt").returncode != 0


def test_bench_without_icarus_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = run("reg_bench.py", [], environment)
    assert result.returncode != 0
    assert "iverilog" in result.stderr


# -----------------------------------------------------------------------------
# reg_reset
# -----------------------------------------------------------------------------

def test_reset_passing_log():
    assert figures(read_log("reg_reset.py", "reg_reset_pass.txt")) == {"unknown_outputs": 0}


def test_reset_unknown_outputs_are_counted_and_named():
    result = read_log("reg_reset.py", "reg_reset_unknown.txt")
    assert figures(result) == {"unknown_outputs": 3}
    assert [line for line in result.stdout.splitlines() if line.startswith("unknown output ")] == [
        "unknown output comp[3]", "unknown output sdo", "unknown output frame_error"]


@pytest.mark.parametrize("case", ["reg_reset_garbled.txt", "reg_reset_no_count.txt",
                                  "reg_reset_known_at_start.txt"])
def test_reset_unreadable_log_fails(case):
    result = read_log("reg_reset.py", case)
    assert result.returncode != 0
    assert "unknown_outputs =" not in result.stdout


def test_reset_without_kit_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = run("reg_reset.py", [], environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
