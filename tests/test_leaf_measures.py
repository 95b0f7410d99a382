# =============================================================================
# test_leaf_measures.py: leaf bench figures against known answers
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")


def write_record(path, codes, values):
    np.savetxt(path, np.column_stack([codes, values]), header="v-sweep fraction", comments="")
    return path


def short_step(codes, at, shortfall):
    """A ramp of one per code whose step into code at is short by shortfall."""
    values = np.arange(codes, dtype=float)
    values[at:] -= shortfall
    return values


def expected_dnl(codes, shortfall):
    return (1.0 - shortfall) / ((codes - 1 - shortfall) / (codes - 1)) - 1.0


def run(folder, *arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


# -----------------------------------------------------------------------------
# DAC steps
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("shortfall", [0.1, 0.2, 0.4])
def test_dac_steps_of_one_short_step(tmp_path, shortfall):
    path = write_record(tmp_path / "ladder.dat", np.arange(64), 0.3 + 0.01 * short_step(64, 32, shortfall))
    figures = measure.figure_dac_steps([str(path)])
    assert figures["dnl_lsb"] == pytest.approx(expected_dnl(64, shortfall), abs=1e-9)
    assert figures["codes"] == 64


def test_dac_steps_tells_a_step_twice_as_short(tmp_path):
    near = write_record(tmp_path / "near.dat", np.arange(64), short_step(64, 32, 0.2))
    far = write_record(tmp_path / "far.dat", np.arange(64), short_step(64, 32, 0.4))
    near_dnl = measure.figure_dac_steps([str(near)])["dnl_lsb"]
    far_dnl = measure.figure_dac_steps([str(far)])["dnl_lsb"]
    assert far_dnl / near_dnl == pytest.approx(2.0, rel=0.02)


def test_dac_steps_takes_the_worst_record(tmp_path):
    good = write_record(tmp_path / "dnl_low.dat", np.arange(64), np.arange(64.0))
    bad = write_record(tmp_path / "dnl_high.dat", np.arange(64), short_step(64, 16, 0.3))
    for order in ([good, bad], [bad, good]):
        figures = measure.figure_dac_steps([str(path) for path in order])
        assert figures["dnl_lsb"] == pytest.approx(expected_dnl(64, 0.3), abs=1e-9)


def test_dac_steps_refuses_a_swapped_sign(tmp_path):
    path = write_record(tmp_path / "ladder.dat", np.arange(64), -short_step(64, 32, 0.2))
    with pytest.raises(measure.MeasureError):
        measure.figure_dac_steps([str(path)])


def test_dac_steps_counts_a_code_that_falls(tmp_path):
    path = write_record(tmp_path / "ladder.dat", np.arange(64), short_step(64, 32, 1.5))
    assert measure.figure_dac_steps([str(path)])["dnl_lsb"] < -1.0


@pytest.mark.parametrize("garble", ["nan", "skipped_code", "odd_count", "one_column", "text"])
def test_dac_steps_refuses_garbled_input(tmp_path, garble):
    path = tmp_path / "ladder.dat"
    codes, values = np.arange(64, dtype=float), np.arange(64, dtype=float)
    if garble == "nan":
        values[20] = np.nan
        write_record(path, codes, values)
    elif garble == "skipped_code":
        write_record(path, np.delete(codes, 40), np.delete(values, 40))
    elif garble == "odd_count":
        write_record(path, codes[:48], values[:48])
    elif garble == "one_column":
        np.savetxt(path, values, header="fraction", comments="")
    else:
        path.write_text("v-sweep fraction\n0 0\n1 one\n2 2\n3 3\n4 4\n")
    with pytest.raises(measure.MeasureError):
        measure.figure_dac_steps([str(path)])


def test_dac_steps_from_the_command_line(tmp_path):
    write_record(tmp_path / "mdac_dnl_low.dat", np.arange(64), short_step(64, 32, 0.25))
    write_record(tmp_path / "mdac_dnl_high.dat", np.arange(64), np.arange(64.0))
    result = run(tmp_path, "dac_steps", "ladder=mdac_dnl_*.dat")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["ladder_dnl_lsb"]) == pytest.approx(expected_dnl(64, 0.25), abs=1e-3)
    assert float(printed["ladder_codes"]) == 64


def test_dac_steps_fails_without_a_record(tmp_path):
    result = run(tmp_path, "dac_steps", "ladder=mdac_dnl_*.dat")
    assert result.returncode == 1
    assert "ladder_dnl_lsb" not in result.stdout


# -----------------------------------------------------------------------------
# Code steps
# -----------------------------------------------------------------------------

def capacitance_record(path, step_pf, codes=128, offset_pf=10.0):
    return write_record(path, np.arange(codes), offset_pf + step_pf * np.arange(codes))


@pytest.mark.parametrize("step", [0.1, 0.117, 0.2])
def test_steps_of_an_even_array(tmp_path, step):
    path = capacitance_record(tmp_path / "cinj_step.dat", step)
    assert measure.figure_least_step([str(path)])["pf"] == pytest.approx(step, rel=1e-9)
    figures = measure.figure_greatest_step([str(path)])
    assert figures["pf"] == pytest.approx(step, rel=1e-9)
    assert figures["range_pf"] == pytest.approx(127 * step, rel=1e-9)


def test_steps_find_one_long_and_one_short_step(tmp_path):
    values = 10.0 + 0.1 * np.arange(128)
    values[64:] += 0.05
    values[100:] -= 0.08
    path = write_record(tmp_path / "cinj_step.dat", np.arange(128), values)
    assert measure.figure_least_step([str(path)])["pf"] == pytest.approx(0.02, abs=1e-9)
    assert measure.figure_greatest_step([str(path)])["pf"] == pytest.approx(0.15, abs=1e-9)


def test_steps_tell_a_step_twice_as_long(tmp_path):
    single = capacitance_record(tmp_path / "single.dat", 0.1)
    double = capacitance_record(tmp_path / "double.dat", 0.2)
    ratio = (measure.figure_greatest_step([str(double)])["pf"]
             / measure.figure_greatest_step([str(single)])["pf"])
    assert ratio == pytest.approx(2.0, rel=1e-9)


def test_steps_of_a_swapped_sign_are_negative(tmp_path):
    path = capacitance_record(tmp_path / "cinj_step.dat", -0.109)
    assert measure.figure_least_step([str(path)])["pf"] == pytest.approx(-0.109, rel=1e-9)
    assert measure.figure_greatest_step([str(path)])["range_pf"] < 0


@pytest.mark.parametrize("garble", ["nan", "skipped_code", "three_columns"])
def test_steps_refuse_garbled_input(tmp_path, garble):
    path = tmp_path / "cinj_step.dat"
    codes, values = np.arange(128, dtype=float), 10.0 + 0.1 * np.arange(128)
    if garble == "nan":
        values[7] = np.nan
        write_record(path, codes, values)
    elif garble == "skipped_code":
        write_record(path, np.delete(codes, 3), np.delete(values, 3))
    else:
        np.savetxt(path, np.column_stack([codes, values, values]), header="code a b", comments="")
    for figure in (measure.figure_least_step, measure.figure_greatest_step):
        with pytest.raises(measure.MeasureError):
            figure([str(path)])


def test_steps_print_both_ends_under_one_name(tmp_path):
    values = 10.0 + 0.1 * np.arange(128)
    values[64:] += 0.05
    write_record(tmp_path / "cinj_step.dat", np.arange(128), values)
    printed = []
    for kind in ("least_step", "greatest_step"):
        result = run(tmp_path, kind, "step=cinj_step.dat")
        assert result.returncode == 0, result.stderr
        printed += [line.split(" = ") for line in result.stdout.splitlines()]
    steps = [float(value) for name, value in printed if name == "step_pf"]
    assert steps == [pytest.approx(0.1), pytest.approx(0.15)]
