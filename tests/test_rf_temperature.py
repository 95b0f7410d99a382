# =============================================================================
# test_rf_temperature.py: Rf temperature correction of the figures
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")


def run(folder, *arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def write_log(path, gain_5m_mohm, gain_500k_kohm, celsius, sheet):
    path.write_text("Doing analysis at TEMP = 0.000000\n"
                    f"gain_5m_mohm = {gain_5m_mohm}\n"
                    f"gain_500k_kohm = {gain_500k_kohm}\n"
                    f"temperature_c       =  {celsius:e}\n"
                    f"rf_sheet_ohm = {sheet}\n")


# -----------------------------------------------------------------------------
# Hand values
# -----------------------------------------------------------------------------

# dt = T - 25 C, tc1 = -1.47e-3 - 5e-7 * rs, tc2 = 2.7e-6
@pytest.mark.parametrize("celsius, sheet, factor", [
    (0.0, 2300.0, 1.0671875),     # 1 + 2.62e-3 * 25 + 2.7e-6 * 625
    (27.0, 2000.0, 0.9950708),    # 1 - 2.47e-3 * 2 + 2.7e-6 * 4
    (70.0, 2300.0, 0.8875675),    # 1 - 2.62e-3 * 45 + 2.7e-6 * 2025
    (0.0, 1700.0, 1.0596875),     # 1 + 2.32e-3 * 25 + 2.7e-6 * 625
])
def test_rf_factor_by_hand(celsius, sheet, factor):
    assert measure.rf_temperature_factor(celsius, sheet) == pytest.approx(factor, abs=1e-7)


def test_rf_factor_sign_follows_temperature():
    assert measure.rf_temperature_factor(0.0, 2000.0) > 1.0 > measure.rf_temperature_factor(70.0, 2000.0)


def test_500k_range_moves_only_through_rf():
    # A2 gain 1, Rf 5 MOhm simulated, R500 555.6 kOhm; Rf 10% high in silicon
    rf, branch = 5e6, 5.556e5
    parallel = rf * branch / (rf + branch)
    gain_5m, gain_500k = measure.corrected_transimpedance(rf, parallel, 1.1)
    assert gain_5m == pytest.approx(5.5e6)
    assert gain_500k == pytest.approx(5.5e6 * branch / (5.5e6 + branch), rel=1e-9)


def test_slow_cold_gain_error_by_hand():
    # Rf 15% high at res high, times 1.0671875 at 0 C: 22.73%
    gain_5m, gain_500k = measure.corrected_transimpedance(5.75e6, 5.4673e5, 1.0671875)
    assert measure.gain_error_pct(gain_5m, gain_500k) == pytest.approx(22.73, abs=0.01)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_log_gives_corrected_figure(tmp_path):
    write_log(tmp_path / "run.log", 5.0, 500.0, 70.0, 2300.0)
    result = run(tmp_path, "transimpedance", "gain_err=run.log")
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain_err_pct"]) == pytest.approx(100 * (1 - 0.8875675), rel=1e-3)
    assert float(printed["gain_err_rf_factor"]) == pytest.approx(0.8875675, rel=1e-4)


@pytest.mark.parametrize("text", [
    "gain_5m_mohm = 5.0\ngain_500k_kohm = 500\ntemperature_c = 27\n",
    "gain_5m_mohm = 5.0\ngain_5m_mohm = 5.1\ngain_500k_kohm = 500\ntemperature_c = 27\nrf_sheet_ohm = 2000\n",
    "gain_5m_mohm = nan\ngain_500k_kohm = 500\ntemperature_c = 27\nrf_sheet_ohm = 2000\n",
    "gain_5m_mohm = five\ngain_500k_kohm = 500\ntemperature_c = 27\nrf_sheet_ohm = 2000\n",
])
def test_incomplete_or_garbled_log_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    result = run(tmp_path, "transimpedance", "gain_err=run.log")
    assert result.returncode != 0 and "gain_err_pct" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = run(tmp_path, "transimpedance", "gain_err=run.log")
    assert result.returncode != 0 and "gain_err_pct" not in result.stdout


# -----------------------------------------------------------------------------
# Bandwidth
# -----------------------------------------------------------------------------

def write_pole(path, gain, pole):
    frequency = np.logspace(2, 7, 201)
    response = gain / (1 + 1j * frequency / pole)
    rows = np.column_stack([frequency, response.real, response.imag])
    np.savetxt(path, rows, header="frequency v(iout) v(iout)", comments="")


def test_bandwidth_scales_with_rf(tmp_path):
    # Rf 10% low at 70 C on res high: the 5 MOhm pole rises by 1 / 0.8875675
    write_pole(tmp_path / "bw_5m.dat", 5e6, 150e3)
    write_pole(tmp_path / "bw_500k.dat", 5e5, 300e3)
    write_log(tmp_path / "run.log", 5.0, 500.0, 70.0, 2300.0)
    result = run(tmp_path, "bandwidth_rf", "f3db=run.log")
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["f3db_5m_sim_khz"]) == pytest.approx(150, rel=0.01)
    assert float(printed["f3db_5m_khz"]) == pytest.approx(150 / 0.8875675, rel=0.01)
    parallel = 1 / (1 / 5e5 + (1 / 0.8875675 - 1) / 5e6)
    assert float(printed["f3db_500k_khz"]) == pytest.approx(300 * 5e5 / parallel, rel=0.01)


def test_bandwidth_without_records_fails(tmp_path):
    write_log(tmp_path / "run.log", 5.0, 500.0, 70.0, 2300.0)
    result = run(tmp_path, "bandwidth_rf", "f3db=run.log")
    assert result.returncode != 0 and "f3db_5m_khz" not in result.stdout
