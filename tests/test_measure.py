# =============================================================================
# test_measure.py: bench post-processing against known answers
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
FREQUENCY = np.logspace(1, 9, 321)


def write_response(path, frequency, response):
    rows = np.column_stack([frequency, response.real, response.imag])
    np.savetxt(path, rows, header="frequency t t", comments="")


def two_pole_loop(dc_gain, first_pole, second_pole):
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def expected_margin(dc_gain, first_pole, second_pole):
    f = np.logspace(2, 9, 200001)
    magnitude = dc_gain / np.sqrt((1 + (f / first_pole) ** 2) * (1 + (f / second_pole) ** 2))
    crossing = f[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first_pole) + np.arctan(crossing / second_pole))


def run(folder, *arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


# -----------------------------------------------------------------------------
# Phase margin
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("second_pole", [1e6, 3e6, 2e7])
def test_margin_of_two_pole_loop(second_pole):
    margin, _ = measure.phase_margin(FREQUENCY, two_pole_loop(1e4, 100.0, second_pole))
    assert margin == pytest.approx(expected_margin(1e4, 100.0, second_pole), abs=0.5)


def test_margin_tells_a_pole_moved_by_two():
    near, _ = measure.phase_margin(FREQUENCY, two_pole_loop(1e4, 100.0, 1e6))
    far, _ = measure.phase_margin(FREQUENCY, two_pole_loop(1e4, 100.0, 2e6))
    assert far - near > 10


def test_margin_refuses_positive_feedback():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, -two_pole_loop(1e4, 100.0, 1e6))


def test_margin_refuses_loop_without_gain():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, two_pole_loop(0.5, 100.0, 1e6))


def three_pole_loop(dc_gain, poles):
    s = 1j * FREQUENCY
    return dc_gain / np.prod([1 + s / pole for pole in poles], axis=0)


def expected_gain_margin(dc_gain, poles):
    f = np.logspace(2, 9, 200001)
    phase = -np.degrees(sum(np.arctan(f / pole) for pole in poles))
    at = f[np.argmin(np.abs(phase + 180.0))]
    magnitude = dc_gain / np.sqrt(np.prod([1 + (at / pole) ** 2 for pole in poles], axis=0))
    return -20.0 * np.log10(magnitude), at


# Three poles at 100 Hz and two equal ones: the phase reaches -180 degrees
# where the two equal poles give 45 degrees each, at the second pole.
@pytest.mark.parametrize("dc_gain", [1e4, 3e4])
def test_gain_margin_of_three_pole_loop(dc_gain):
    poles = (100.0, 1e6, 1e6)
    margin, at = measure.gain_margin(FREQUENCY, three_pole_loop(dc_gain, poles))
    true_margin, true_at = expected_gain_margin(dc_gain, poles)
    assert margin == pytest.approx(true_margin, abs=0.2)
    assert at == pytest.approx(true_at, rel=0.02)


def test_gain_margin_tells_the_gain_doubled():
    low, _ = measure.gain_margin(FREQUENCY, three_pole_loop(1e4, (100.0, 1e6, 1e6)))
    high, _ = measure.gain_margin(FREQUENCY, three_pole_loop(2e4, (100.0, 1e6, 1e6)))
    assert low - high == pytest.approx(20.0 * np.log10(2.0), abs=0.1)


def test_gain_margin_is_negative_for_an_unstable_loop():
    margin, _ = measure.gain_margin(FREQUENCY, three_pole_loop(1e6, (100.0, 1e6, 1e6)))
    assert margin < 0.0


def test_gain_margin_refuses_a_loop_that_never_reaches_180():
    with pytest.raises(measure.MeasureError):
        measure.gain_margin(FREQUENCY, two_pole_loop(1e4, 100.0, 1e6))


@pytest.mark.parametrize("names", [("loop_a.dat", "loop_b.dat"), ("loop_b.dat", "loop_a.dat")])
def test_worst_margin_in_either_order(tmp_path, names):
    write_response(tmp_path / names[0], FREQUENCY, two_pole_loop(1e4, 100.0, 1e6))
    write_response(tmp_path / names[1], FREQUENCY, two_pole_loop(1e4, 100.0, 2e7))
    result = run(tmp_path, "margin", "pm=loop_*.dat")
    assert result.returncode == 0
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(expected_margin(1e4, 100.0, 1e6), abs=0.5)


def test_missing_record_fails(tmp_path):
    result = run(tmp_path, "margin", "pm=loop_*.dat")
    assert result.returncode != 0 and "pm_deg" not in result.stdout


def test_garbled_record_fails(tmp_path):
    (tmp_path / "loop_a.dat").write_text("frequency t t\n1 2 x\n3 4\n")
    result = run(tmp_path, "margin", "pm=loop_a.dat")
    assert result.returncode != 0 and "pm_deg" not in result.stdout


# -----------------------------------------------------------------------------
# Bandwidth
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [30e3, 60e3, 250e3])
def test_bandwidth_of_one_pole(pole):
    response = 5e6 / (1 + 1j * FREQUENCY / pole)
    assert measure.bandwidth(FREQUENCY, response) == pytest.approx(pole, rel=0.01)


def test_bandwidth_refuses_flat_response():
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(FREQUENCY, np.ones_like(FREQUENCY) + 0j)


# -----------------------------------------------------------------------------
# Endpoint nonlinearity
# -----------------------------------------------------------------------------

def test_endpoint_of_a_bow():
    current = np.linspace(-240e-9, 240e-9, 49)
    output = 5e6 * current + 2.4e-3 * (1 - (current / 240e-9) ** 2)
    assert measure.endpoint_nonlinearity(current, output) == pytest.approx(0.2, rel=1e-3)


def test_endpoint_ignores_gain_and_offset():
    current = np.linspace(-240e-9, 240e-9, 49)
    assert measure.endpoint_nonlinearity(current, 4.1e6 * current + 0.3) == pytest.approx(0, abs=1e-9)


def test_endpoint_sweep_order_does_not_matter():
    current = np.linspace(-240e-9, 240e-9, 49)
    output = 5e6 * current + 1e-3 * (current / 240e-9) ** 3
    assert measure.endpoint_nonlinearity(current[::-1], output[::-1]) == pytest.approx(
        measure.endpoint_nonlinearity(current, output))


# -----------------------------------------------------------------------------
# DAC transfer
# -----------------------------------------------------------------------------

def test_dac_of_an_ideal_ramp():
    step, dnl, inl = measure.dac_linearity(0.3125e-3 * np.arange(64) + 1.4)
    assert step == pytest.approx(0.3125e-3, rel=1e-9)
    assert np.max(np.abs(dnl)) < 1e-9 and np.max(np.abs(inl)) < 1e-9


def test_dac_tells_a_step_of_twice_its_size():
    values = np.arange(64, dtype=float)
    values[32:] += 1.0
    step, dnl, inl = measure.dac_linearity(values)
    assert step == pytest.approx(64 / 63, rel=1e-9)
    assert np.max(dnl) == pytest.approx(2 / step - 1, rel=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(31 / 64, rel=1e-6)


@pytest.mark.parametrize("deep, shallow", [(10, 40), (40, 10)])
def test_dac_worst_step_in_either_order(deep, shallow):
    # a step of 0.3 at one code and of 0.7 at another
    values = np.arange(64, dtype=float)
    values[deep:] -= 0.7
    values[shallow:] -= 0.3
    step, dnl, _ = measure.dac_linearity(values)
    assert np.argmin(dnl) == deep - 1
    assert np.min(dnl) == pytest.approx(0.3 / step - 1, rel=1e-9)


def test_dac_refuses_a_falling_output():
    with pytest.raises(measure.MeasureError):
        measure.dac_linearity(-np.arange(64, dtype=float))


@pytest.mark.parametrize("values", [[0.0, 1.0], [0.0, np.nan, 2.0, 3.0], np.ones((8, 8))])
def test_dac_refuses_garbled_input(values):
    with pytest.raises(measure.MeasureError):
        measure.dac_linearity(values)


# -----------------------------------------------------------------------------
# Step response
# -----------------------------------------------------------------------------

EDGE = 6.25e-6
START = 20e-6


def exponential_step(tau, change, initial=-0.08):
    time = np.linspace(0, 600e-6, 6001)
    middle = START + EDGE / 2
    value = initial + change * np.where(time > middle, 1 - np.exp(-(time - middle) / tau), 0.0)
    return time, value


@pytest.mark.parametrize("change", [0.1, -0.1])
@pytest.mark.parametrize("tau", [30e-6, 60e-6])
def test_step_time_constant_both_polarities(tau, change):
    time, value = exponential_step(tau, change)
    measured, overshoot = measure.step_response(time, value, START, EDGE, 20e-6)
    assert measured == pytest.approx(tau, rel=0.02)
    assert overshoot == pytest.approx(0, abs=0.2)


@pytest.mark.parametrize("change", [0.1, -0.1])
def test_step_overshoot_of_second_order(change):
    zeta = 0.5
    omega = 2 * np.pi * 10e3
    time = np.linspace(0, 1e-3, 20001)
    since = np.clip(time - START, 0, None)
    root = np.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * since) * (np.cos(omega * root * since)
                                                 + zeta / root * np.sin(omega * root * since))
    _, overshoot = measure.step_response(time, change * shape, START, 1e-9, 50e-6)
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * zeta / root), rel=0.02)


def test_step_refuses_a_flat_record():
    time = np.linspace(0, 600e-6, 601)
    with pytest.raises(measure.MeasureError):
        measure.step_response(time, np.zeros_like(time), START, EDGE, 20e-6)


def test_ringing_window():
    time = np.linspace(0, 100e-6, 1001)
    steady = 0.01 + 0.002 * np.sin(2 * np.pi * 50e3 * time)
    decaying = 0.01 + 0.002 * np.sin(2 * np.pi * 50e3 * time) * np.exp(-time / 20e-6)
    assert measure.ringing(time, steady, 0, 100e-6, 0.01) == pytest.approx(0.002, rel=0.01)
    assert measure.ringing(time, decaying, 80e-6, 100e-6, 0.01) < 0.002 * np.exp(-4) * 1.01


def test_reversals_of_a_ringing_step():
    time = np.linspace(0, 200e-6, 4001)
    ringing_step = 1 - np.exp(-time / 40e-6) * np.cos(2 * np.pi * 25e3 * time)
    smooth_step = 1 - np.exp(-time / 40e-6)
    assert measure.reversals(time, ringing_step, 0, 200e-6, 0.005) >= 6
    assert measure.reversals(time, smooth_step, 0, 200e-6, 0.005) == 0


def test_reversals_count_one_overshoot():
    time = np.linspace(0, 200e-6, 4001)
    overshoot = np.where(time < 50e-6, time / 50e-6 * 1.1, 1.1 - 0.1 * (time - 50e-6) / 150e-6)
    assert measure.reversals(time, overshoot, 0, 200e-6, 0.005) == 1
    assert measure.reversals(time, -overshoot, 0, 200e-6, 0.005) == 1


# -----------------------------------------------------------------------------
# Settling of the pipette
# -----------------------------------------------------------------------------

SEARCH_EDGE = 6.25e-6


def pipette_step(step, shape):
    time = np.linspace(0, 350e-6, 1401)
    since = np.clip(time - 150e-6, 0, None)
    return time, step * shape(since)


def hump(since):
    """A compensated cell: the pipette rises with the edge, humps 30% over the
    command and returns with the membrane."""
    rise = np.clip(since / SEARCH_EDGE, 0, 1)
    return rise * (1 + 0.3 * np.exp(-since / 40e-6))


def ringing_step(since):
    return np.clip(since / SEARCH_EDGE, 0, 1) * (1 - np.exp(-since / 150e-6) * np.cos(2 * np.pi * 40e3 * since))


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_settling_of_a_compensated_pipette(step):
    time, value = pipette_step(step, hump)
    count = measure.settling(time, value, 150e-6, 350e-6, step)
    assert count == 1 and measure.settled(count)


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_settling_of_a_ringing_pipette(step):
    time, value = pipette_step(step, ringing_step)
    count = measure.settling(time, value, 150e-6, 350e-6, step)
    assert count >= 10 and not measure.settled(count)


def test_settling_counts_a_loop_that_rings_before_the_step():
    time, value = pipette_step(0.02, hump)
    oscillation = -0.004 * np.sin(2 * np.pi * 40e3 * time)
    count = measure.settling(time, value + oscillation, 150e-6, 350e-6, 0.02)
    assert not measure.settled(count)


def test_settling_refuses_a_swapped_sign():
    time, value = pipette_step(0.02, hump)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, value, 150e-6, 350e-6, -0.02)


def test_settling_refuses_a_record_without_the_step():
    time, value = pipette_step(0.02, hump)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, np.zeros_like(time), 150e-6, 350e-6, 0.02)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, value, 150e-6, 400e-6, 0.02)


# -----------------------------------------------------------------------------
# Residual capacitance after the C-fast search
# -----------------------------------------------------------------------------

def charging_record(capacitance, step=0.1, rt=5e6, seal=0.0):
    """iout and pipette for a 5 us command edge at 20 us that charges the
    capacitance through Rf, with a residual seal conductance after it."""
    time = np.linspace(0.0, 100e-6, 4001)
    rise = np.clip((time - 20e-6) / 5e-6, 0.0, 1.0)
    pipette = 1.4 + step * rise
    charging = capacitance * step / 5e-6 * ((time >= 20e-6) & (time <= 25e-6))
    current = 1.4 + rt * (charging + seal * step * rise)
    return time, current, pipette


@pytest.mark.parametrize("capacitance", [0.3e-12, -0.3e-12, 1.2e-12])
def test_residual_capacitance_of_a_known_charge(capacitance):
    time, current, pipette = charging_record(capacitance)
    found = measure.residual_capacitance(time, current, pipette, 20e-6, 60e-6, 5e6)
    assert found == pytest.approx(capacitance, rel=0.01)


def test_residual_capacitance_follows_the_step_sign():
    time, current, pipette = charging_record(0.5e-12, step=-0.1)
    assert measure.residual_capacitance(time, current, pipette, 20e-6, 60e-6, 5e6) == pytest.approx(0.5e-12, rel=0.01)


def test_residual_capacitance_leaves_out_most_of_a_seal_current():
    # 1 nS of residual seal stays short of its final current by half the
    # 5 us edge, 0.0025 pF, against 0.5 pF for 1 nS over the whole window
    time, current, pipette = charging_record(0.0, seal=1e-9)
    found = measure.residual_capacitance(time, current, pipette, 20e-6, 60e-6, 5e6)
    assert found == pytest.approx(-2.5e-15, rel=0.01)


def test_residual_capacitance_refuses_short_or_flat_records():
    time, current, pipette = charging_record(0.3e-12)
    with pytest.raises(measure.MeasureError):
        measure.residual_capacitance(time, current, pipette, 20e-6, 90e-6, 5e6)
    with pytest.raises(measure.MeasureError):
        measure.residual_capacitance(time, current, np.full_like(time, 1.4), 20e-6, 60e-6, 5e6)
    with pytest.raises(measure.MeasureError):
        measure.residual_capacitance(time, current, pipette, 20e-6, 60e-6, 0.0)


# -----------------------------------------------------------------------------
# C-fast search
# -----------------------------------------------------------------------------

def counted(residual):
    tried = []

    def trial(code):
        tried.append(code)
        return residual(code)
    return trial, tried


@pytest.mark.parametrize("zero", [5.3, 47.6, 120.2])
def test_nearest_zero_of_a_line(zero):
    trial, tried = counted(lambda code: 0.104e-12 * (zero - code))
    code, left, step = measure.nearest_zero(trial, 32, 128)
    assert code == round(zero)
    assert abs(left) <= 0.052e-12
    assert step == pytest.approx(0.104e-12, rel=1e-9)
    assert len(tried) <= 5


def test_nearest_zero_of_a_bent_line():
    # the code-0 point lies 0.4 pF low, as a long lag can leave it
    def residual(code):
        return 0.104e-12 * (90.3 - code) - (0.4e-12 if code == 0 else 0.0)
    code, _, _ = measure.nearest_zero(residual, 32, 128)
    assert code == 90


def test_nearest_zero_refuses_the_ends():
    with pytest.raises(measure.MeasureError):
        measure.nearest_zero(lambda code: 0.104e-12 * (130 - code), 32, 128)
    with pytest.raises(measure.MeasureError):
        measure.nearest_zero(lambda code: 0.104e-12 * (0.2 - code), 32, 128)


def test_nearest_zero_refuses_a_rising_residual():
    with pytest.raises(measure.MeasureError):
        measure.nearest_zero(lambda code: 0.104e-12 * (code - 40), 32, 128)


def test_settling_of_a_garbled_record_fails(tmp_path):
    path = tmp_path / "search.dat"
    path.write_text("time v(pip)\n0 1.4\n1e-6 nan\n2e-6 1.41\n3e-6 1.42\n4e-6 1.42\n5e-6 1.42\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(path), 2)
    path.write_text("time v(pip)\n0 1.4\n1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(path), 2)


# -----------------------------------------------------------------------------
# Lag trim search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("edge", [0, 1, 5, 17, 31, 32, 62, 63])
@pytest.mark.parametrize("start", [0, 9, 30, 63, 80, -4])
def test_search_finds_the_edge(edge, start):
    tried = []

    def settles(code):
        tried.append(code)
        return code >= edge

    found, results = measure.first_settled(settles, start, 64)
    assert found == edge
    assert results[edge] and (edge == 0 or results[edge - 1] is False)
    assert len(tried) == len(set(tried)) <= 15


def test_search_near_its_start_is_short():
    tried = []

    def settles(code):
        tried.append(code)
        return code >= 22

    assert measure.first_settled(settles, 21, 64)[0] == 22
    assert sorted(tried) == [21, 22, 23, 24]


# Wide electrode at slow: 18 and 19 ring, 20 settles alone, 21 and 22 ring,
# and every code from 23 settles
LONE_SETTLED = {20} | set(range(23, 64))


@pytest.mark.parametrize("start", [0, 16, 19, 20, 21, 24, 31, 63])
def test_search_passes_over_a_lone_settled_code(start):
    found, results = measure.first_settled(lambda code: code in LONE_SETTLED, start, 64)
    assert found == 23
    assert results[24] and results[25]


def test_search_needs_two_settled_codes_above():
    found, _ = measure.first_settled(lambda code: code in {40, 42} | set(range(50, 64)), 41, 64)
    assert found == 50


def test_search_fails_when_no_code_settles():
    tried = []

    def settles(code):
        tried.append(code)
        return False

    with pytest.raises(measure.MeasureError):
        measure.first_settled(settles, 20, 64)
    assert 63 in tried


def test_search_returns_the_top_code_only_when_it_settled():
    found, results = measure.first_settled(lambda code: code == 63, 10, 64)
    assert found == 63 and results[63] and not results[62]


def test_search_stops_on_a_garbled_trial():
    def settles(code):
        raise measure.MeasureError("garbled record")

    with pytest.raises(measure.MeasureError):
        measure.first_settled(settles, 20, 64)


# -----------------------------------------------------------------------------
# Wrong-way kicks at a mode's switching
# -----------------------------------------------------------------------------

ON, OFF = 100e-6, 400e-6


def switched_record(kick_on, kick_off, shift=4.8e-3, offset=-0.08):
    """A level that dips kick_on the wrong way at ON before it moves by shift,
    and overshoots kick_off the wrong way at OFF before it returns."""
    corners = [(0.0, 0.0), (ON, 0.0), (ON + 10e-6, -kick_on), (ON + 100e-6, shift), (OFF, shift),
               (OFF + 10e-6, shift + kick_off), (OFF + 100e-6, 0.0), (600e-6, 0.0)]
    time = np.linspace(0.0, 600e-6, 6001)
    value = np.interp(time, *zip(*corners))
    return time, offset + value


def test_kicks_of_a_known_record():
    on, off, worse = measure.wrong_way_kicks(*switched_record(3.0e-3, 1.0e-3), ON, OFF)
    assert on == pytest.approx(3.0e-3, rel=1e-6)
    assert off == pytest.approx(1.0e-3, rel=1e-6)
    assert worse == pytest.approx(3.0e-3, rel=1e-6)


def test_kicks_keep_their_size_with_the_sign_swapped():
    time, value = switched_record(3.0e-3, 1.0e-3)
    on, off, _ = measure.wrong_way_kicks(time, -value, ON, OFF)
    assert on == pytest.approx(3.0e-3, rel=1e-6)
    assert off == pytest.approx(1.0e-3, rel=1e-6)


@pytest.mark.parametrize("kick_on, kick_off", [(2.5e-3, 0.4e-3), (0.4e-3, 2.5e-3)])
def test_kicks_take_the_worse_switching(kick_on, kick_off):
    on, off, worse = measure.wrong_way_kicks(*switched_record(kick_on, kick_off), ON, OFF)
    assert (on, off) == (pytest.approx(kick_on, rel=1e-6), pytest.approx(kick_off, rel=1e-6))
    assert worse == pytest.approx(2.5e-3, rel=1e-6)


def test_a_record_that_only_moves_the_right_way_has_no_kick():
    time, value = switched_record(-1.0e-3, -1.0e-3)
    assert measure.wrong_way_kicks(time, value, ON, OFF) == (0.0, 0.0, 0.0)


@pytest.mark.parametrize("garble", ["reversed", "nan", "short", "flat", "order"])
def test_kicks_refuse_a_garbled_record(garble):
    time, value = switched_record(3.0e-3, 1.0e-3)
    on, off = ON, OFF
    if garble == "reversed":
        time = time[::-1]
    elif garble == "nan":
        value[3000] = np.nan
    elif garble == "short":
        value = value[:-1]
    elif garble == "flat":
        value = np.full_like(time, -0.08)
    else:
        on, off = OFF, ON
    with pytest.raises(measure.MeasureError):
        measure.wrong_way_kicks(time, value, on, off)
