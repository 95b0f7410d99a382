# =============================================================================
# test_a3_margins.py: A3 loop scan record against known loops
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import write_a3_margins  # noqa: E402

FREQUENCY = np.logspace(-1, 9, 201)


def loop(second_pole, dc_gain=1e5):
    s = 1j * FREQUENCY * 2 * np.pi
    return dc_gain / ((1 + s / (2 * np.pi * 10.0)) * (1 + s / (2 * np.pi * second_pole)) * (1 + s / (2 * np.pi * 1e8)))


def write(folder, lag, comp, cfast, gain):
    rows = np.column_stack([FREQUENCY, gain.real, gain.imag])
    np.savetxt(folder / f"loop_lag{lag}_comp{comp}_cfast{cfast}.dat", rows, header="frequency t t", comments="")


def scan(tmp_path, low_lag=None, skip=(), garble=None):
    """Every mode and code with a second pole at 5 MHz, one code's at 0.4 MHz."""
    folder = tmp_path / "spec" / "a3_loop_full" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "opamp.spice").write_text("")
    for comp, cfast in write_a3_margins.MODES:
        for lag in range(64):
            if (comp, cfast, lag) in skip:
                continue
            write(folder, lag, comp, cfast, loop(0.4e6 if lag == low_lag else 5e6))
    if garble:
        (folder / f"loop_lag{garble[2]}_comp{garble[0]}_cfast{garble[1]}.dat").write_text("frequency t t\nnan\n")
    return tmp_path


def rows_of(output):
    return [line for line in output.read_text().splitlines() if line[:1].isdigit() and "deg" not in line]


@pytest.mark.parametrize("low_lag", [5, 60])
def test_lowest_margin_and_its_code(tmp_path, low_lag):
    folder = scan(tmp_path, low_lag=low_lag)
    found = write_a3_margins.margins(folder / "spec" / "a3_loop_full" / "tt")
    row, held = write_a3_margins.mode_row(found, 0, 0)
    f = np.logspace(-1, 9, 400001)
    s = 2j * np.pi * f
    exact = 1e5 / ((1 + s / (2 * np.pi * 10.0)) * (1 + s / (2 * np.pi * 0.4e6)) * (1 + s / (2 * np.pi * 1e8)))
    true_margin = 180.0 + np.degrees(np.angle(exact[np.nonzero(np.abs(exact) <= 1.0)[0][0]]))
    value, code = row[3].split()
    assert float(value) == pytest.approx(true_margin, abs=0.5)
    assert code == f"({low_lag})"
    assert not held


def test_every_code_held(tmp_path):
    folder = scan(tmp_path)
    output = tmp_path / "a3_margins.rst"
    assert write_a3_margins.main([str(folder), "tt", str(output)]) == 0
    assert "none" in output.read_text()


def test_missing_corner_and_code_fail(tmp_path):
    folder = scan(tmp_path, skip={(1, 49, 7)})
    output = tmp_path / "a3_margins.rst"
    assert write_a3_margins.main([str(folder), "tt,fast", str(output)]) == 1
    text = output.read_text()
    assert "1 codes not run" in text
    assert "No record was made at fast." in text


def test_garbled_record_fails(tmp_path):
    folder = scan(tmp_path, skip={(0, 49, 3)}, garble=(0, 49, 3))
    output = tmp_path / "a3_margins.rst"
    assert write_a3_margins.main([str(folder), "tt", str(output)]) == 1
    assert "failed at 3" in output.read_text()
