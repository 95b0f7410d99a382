# =============================================================================
# test_model.py: behavioural model and its fits, hand values
# =============================================================================

import dataclasses
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
from channels import quiet  # noqa: E402
from model import channel as model  # noqa: E402
from model import fit  # noqa: E402
from model.channel import ModelError  # noqa: E402

KT_25C = 1.380649e-23 * 298.15
BAND = model.NOISE_HIGH - model.NOISE_LOW
CUBE_BAND = (model.NOISE_HIGH ** 3 - model.NOISE_LOW ** 3) / 3


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def test_rf_thermal_noise():
    shares = model.input_noise(quiet(r3f=1.0, r3a=1.0))
    assert shares["rf"] == pytest.approx(np.sqrt(4 * KT_25C / 5e6 * BAND), rel=1e-3)
    assert shares["rf"] == pytest.approx(5.74e-12, rel=2e-3)


def test_a1_noise_through_capacitance_and_rf():
    # 20 nV/rtHz against 1 / 5 MOhm and 5.5 pF (electrode, Cf and pip)
    channel = quiet(a1_white=20e-9, r3f=1.0, r3a=1.0)
    capacitive = 20e-9 * 2 * np.pi * 5.5e-12 * np.sqrt(CUBE_BAND)
    resistive = 20e-9 / 5e6 * np.sqrt(BAND)
    expected = np.sqrt(capacitive ** 2 + resistive ** 2)
    assert model.input_noise(channel)["a1"] == pytest.approx(expected, rel=5e-3)


def test_a1_flicker_adds_corner_over_frequency():
    white = model.input_noise(quiet(a1_white=20e-9, rf=1e15, cf=1e-18))["a1"]
    flicker = model.input_noise(quiet(a1_white=20e-9, a1_corner=1e3, rf=1e15, cf=1e-18))["a1"]
    # (2 pi C)^2 white^2 (f^3 / 3 + corner f^2 / 2) over the band
    ratio = np.sqrt(1 + 1e3 * (model.NOISE_HIGH ** 2 - model.NOISE_LOW ** 2) / 2 / CUBE_BAND)
    assert flicker / white == pytest.approx(ratio, rel=5e-3)


def test_vc_noise_reaches_the_input_through_pip_alone():
    # A2 subtracts vc, so Rf and Cf carry none of it: a 100 kOhm Rf would
    # add 40 pA if they did
    channel = quiet(rf=1e5, opamp_white=20e-9, r3f=1.0, r3a=1.0, lag_zero=1e-12, lag_step=1e-12)
    vc = 2 * 20e-9
    expected = vc * 2 * np.pi * 5.3e-12 * np.sqrt(CUBE_BAND)
    assert model.input_noise(channel)["vc"] == pytest.approx(expected, rel=5e-3)


def test_vc_resistor_noise_and_lag_pole():
    channel = quiet(r3f=400e3, r3a=400e3, lag_zero=20e-6)
    frequency = np.array([1.0, 1.0 / (2 * np.pi * 20e-6)])
    density = model.vc_noise(channel, frequency)
    assert density[0] == pytest.approx(np.sqrt(8 * KT_25C * 400e3), rel=1e-3)
    assert density[1] == pytest.approx(density[0] / np.sqrt(2), rel=1e-3)


def test_a2_noise_referred_through_its_gain_and_rf():
    channel = quiet(a2_white=100e-9, a2_gain=0.5, r3f=1.0, r3a=1.0)
    expected = 100e-9 / (0.5 * 5e6) * np.sqrt(BAND)
    assert model.input_noise(channel)["a2"] == pytest.approx(expected, rel=1e-3)


def test_total_is_the_root_sum_of_squares():
    shares = model.input_noise(quiet(a1_white=20e-9, a2_white=100e-9, opamp_white=10e-9))
    parts = [shares[name] for name in ("rf", "a1", "vc", "a2")]
    assert shares["total"] == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-9)


def test_a1_noise_grows_with_cinj():
    # 20 nV/rtHz against 5.5 pF, then 15.5 pF with 10 pF of Cinj in A1's loop
    bare = model.input_noise(quiet(a1_white=20e-9, rf=1e15, cf=1e-18))["a1"]
    loaded = model.input_noise(quiet(a1_white=20e-9, rf=1e15, cf=1e-18, cinj=10e-12))["a1"]
    assert loaded / bare == pytest.approx(15.3 / 5.3, rel=2e-3)


def test_a1_uncorrelated_part_adds_in_quadrature():
    # 5.3 pF at pip and 2 pF of A1's own give sqrt(5.3^2 + 2^2) = 5.665 pF
    bare = model.input_noise(quiet(a1_white=20e-9, rf=1e15, cf=1e-18))["a1"]
    hidden = model.input_noise(quiet(a1_white=20e-9, rf=1e15, cf=1e-18, a1_c_noise=2e-12))["a1"]
    assert hidden / bare == pytest.approx(np.hypot(5.3, 2.0) / 5.3, rel=2e-3)


def test_a6_noise_through_the_selected_share_of_cinj():
    # code 0 leaves every unit on vc, code 32 puts a quarter of 8 pF on vn
    channel = quiet(a6_white=50e-9, cinj=8e-12, r3f=1.0, r3a=1.0)
    assert model.input_noise(channel)["a6"] == 0.0
    expected = 50e-9 * 2 * np.pi * 2e-12 * np.sqrt(CUBE_BAND)
    assert model.input_noise(channel, cfast_code=32)["a6"] == pytest.approx(expected, rel=5e-3)


def test_vc_noise_cancels_at_the_neutralizing_code():
    # k = 2 and Cinj = 5.3 pF: code 64 neutralizes 5.3 pF, code 32 half of it
    channel = quiet(opamp_white=20e-9, r3f=1.0, r3a=1.0, lag_zero=1e-12, lag_step=1e-12, cinj=5.3e-12)
    at_zero = model.input_noise(channel)["vc"]
    assert model.input_noise(channel, cfast_code=64)["vc"] == pytest.approx(0.0, abs=1e-6 * at_zero)
    assert model.input_noise(channel, cfast_code=32)["vc"] == pytest.approx(at_zero / 2, rel=1e-6)


def test_alpha_and_neutralized_capacitance():
    channel = quiet(cinj=7.5e-12)
    assert model.alpha(channel, 0) == 1.0
    assert model.alpha(channel, 127) == pytest.approx(1 + 2 * 127 / 128, rel=1e-12)
    assert model.neutralized(channel, 1) == pytest.approx(7.5e-12 / 64, rel=1e-12)
    assert model.cfast_code_for(channel, 5.3e-12) == 45
    assert model.cfast_code_for(channel, 5.3e-12 + 1e-12) == 54


def test_short_lag_with_cfast_on():
    assert model.lag(quiet(), 10, cfast_code=1) == pytest.approx(3.15e-6, rel=1e-9)
    assert model.lag(quiet(), 10, cfast_code=0) == pytest.approx(18e-6, rel=1e-9)


# -----------------------------------------------------------------------------
# Bandwidth
# -----------------------------------------------------------------------------

def test_bandwidth_of_the_500k_range_without_a1_limit():
    # an ideal A1 leaves Rf || R_low with C_low: 500 kOhm and 1 pF, 318 kHz,
    # behind A2's pole far above it
    channel = quiet(a1_unity=1e12, a2_pole=1e12)
    cell = model.Cell(seal=1e15, rm=1e15, rs=1e15, electrode=5e-12)
    assert model.bandwidth(channel, cell, 0) == pytest.approx(1 / (2 * np.pi * 500e3 * 1e-12), rel=0.01)


def test_bandwidth_falls_when_cinj_loads_a_slow_a1():
    # at 1 MHz of unity gain, 10 pF more at pip raises the noise gain from
    # about 6.3 to 16 and takes the loop below the feedback pole
    cell = model.Cell()
    bare = model.bandwidth(quiet(a1_unity=1e6), cell, 0)
    loaded = model.bandwidth(quiet(a1_unity=1e6, cinj=10e-12), cell, 0)
    assert loaded < 0.8 * bare


def test_bandwidth_refuses_a_flat_response():
    channel = quiet(a1_unity=1e12, a2_pole=1e12, c_low=1e-18, cf=1e-18)
    cell = model.Cell(seal=1e15, rm=1e15, rs=1e15, electrode=1e-18)
    with pytest.raises(ModelError):
        model.bandwidth(channel, cell, 0, high=1e5)


# -----------------------------------------------------------------------------
# Gain and compensation
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rf, expected", [(5.05e6, 1.0), (4.95e6, -1.0)])
def test_gain_error_sign(rf, expected):
    assert model.gain_error_pct(quiet(rf=rf), 1) == pytest.approx(expected, rel=1e-6)


def test_gain_error_500k_range():
    # 5 MOhm || 555.6 kOhm is 500.0 kOhm
    assert model.gain_error_pct(quiet(), 0) == pytest.approx(0.0, abs=0.01)
    assert model.gain_error_pct(quiet(r_low=600e3), 0) == pytest.approx(100 * (535.7e3 / 500e3 - 1), abs=0.02)


def test_rf_temperature_correction():
    # tc1 = -1.47e-3 - 5e-7 * 2300 at 70 C, as the kit gives it
    channel = quiet(temperature_c=70.0, rf_sheet=2300.0)
    assert model.rf_true(channel) == pytest.approx(5e6 * 0.8875675, rel=1e-6)


def test_rcomp_at_code_24():
    assert model.rcomp(quiet(), 24) == pytest.approx(3.0e6, rel=1e-9)
    assert model.rcomp(quiet(a4_gain=0.5), 24) == pytest.approx(1.5e6, rel=1e-9)


def test_lag_line():
    assert model.lag(quiet(), 10) == pytest.approx(18e-6, rel=1e-9)


def test_leak_step_and_range():
    # w = 0.2 through 5 MOhm: 0.625 nS a code, ten times that on 500 kOhm
    assert model.leak_conductance(quiet(), 1) == pytest.approx(0.625e-9, rel=1e-9)
    assert model.leak_conductance(quiet(), 63) == pytest.approx(39.375e-9, rel=1e-9)
    assert model.leak_conductance(quiet(r_low=5e6 / 9), 16, 0) == pytest.approx(100e-9, rel=1e-9)


# -----------------------------------------------------------------------------
# Compensated step
# -----------------------------------------------------------------------------

def membrane_step(channel, code, lag_code, low=-0.08, high=0.02, second=700e-6):
    time = np.arange(0.0, second + 500e-6 + 0.05e-6, 0.1e-6)
    command = model.ramp_steps(time, low, high, 200e-6, second, 6.25e-6)
    states = model.simulate(channel, model.Cell(), code, lag_code, time, command)
    up = (time >= 150e-6) & (time < second)
    return time, states, measure.step_response(time[up], states[up, model.MEMBRANE], 200e-6, 6.25e-6, 20e-6)


def test_uncompensated_membrane_time_constant():
    # Cm (Rs || Rm) = 40 pF * 3.846 MOhm, behind a lag of 0.1 us
    fast_lag = quiet(lag_zero=0.1e-6, lag_step=1e-9)
    time, states, (tau, overshoot) = membrane_step(fast_lag, 0, 0, second=3000e-6)
    assert tau == pytest.approx(153.8e-6, rel=0.01)
    assert overshoot == pytest.approx(0.0, abs=0.05)
    settled = states[np.searchsorted(time, 2990e-6), model.MEMBRANE]
    assert settled == pytest.approx(0.02 * 100 / 104, abs=1e-3)


def test_step_follows_the_command_sign():
    time, states, _ = membrane_step(quiet(), 0, 10, low=0.02, high=-0.08, second=3000e-6)
    assert states[np.searchsorted(time, 2990e-6), model.MEMBRANE] < -0.07
    assert states[np.searchsorted(time, 2990e-6), model.PIP] == pytest.approx(-0.08, abs=1e-4)


def test_command_shares_the_lag():
    # the lag filters the command too, so it adds its 18 us at code 10
    _, _, (tau, _) = membrane_step(quiet(), 0, 10, second=3000e-6)
    assert tau == pytest.approx(153.8e-6 + 18e-6, rel=0.02)


def test_compensation_speeds_the_membrane():
    _, _, (tau, _) = membrane_step(quiet(), 24, 10)
    # 75% of Rs compensated leaves about a quarter of the time constant,
    # slowed by the lag
    assert 35e-6 < tau < 70e-6


def held_membrane(leak_code):
    """Membrane at a -80 mV hold with 75% compensation, settled."""
    time = np.arange(0.0, 3000e-6, 0.2e-6)
    command = np.full(time.size, -0.08)
    states = model.simulate(quiet(), model.Cell(), 24, 10, time, command, leak_code=leak_code)
    return states[-1, model.MEMBRANE]


def test_leak_takes_the_seal_out_of_the_compensation():
    # pip = u + Rcomp (Ip - G_leak pip), with Ip = pip (1 / 100 MOhm + 1 / 104 MOhm)
    # and the membrane at 100 / 104 of pip
    for leak_code, leak in ((0, 0.0), (16, 10e-9), (31, 19.375e-9)):
        pip = -0.08 / (1 - 3e6 * (1 / 100e6 + 1 / 104e6 - leak))
        assert held_membrane(leak_code) == pytest.approx(pip * 100 / 104, abs=20e-6)
    assert held_membrane(0) < -0.0815
    assert -0.0795 < held_membrane(16) < -0.079


def test_short_lag_is_unstable():
    channel = quiet(lag_zero=2e-6, lag_step=0.1e-6)
    assert not model.stable(channel, model.Cell(), 24, 0)
    assert model.stable(quiet(), model.Cell(), 24, 10)
    assert model.stable(channel, model.Cell(), 0, 0)


def test_neutralized_electrode_allows_the_short_lag():
    # finding 16: with the electrode neutralized the 80% loop needs no long
    # lag, while the same short lag without C-fast rings
    channel = quiet(cinj=7.5e-12, a6_pole=50e-6 ** -1 * 1e3)
    cfast = model.cfast_code_for(channel, 5e-12 + channel.c_pip)
    assert model.stable(channel, model.Cell(), 26, 1, cfast_code=cfast)
    assert not model.stable(dataclasses.replace(channel, lag_zero=0.45e-6, lag_step=1e-9), model.Cell(), 26, 0)


def test_over_neutralization_leaves_a1_stable_with_the_compensation_off():
    # finding 21: A1's loop sees Cinj as a capacitance to ground
    channel = quiet(cinj=7.5e-12)
    assert model.stable(channel, model.Cell(), 0, 0, cfast_code=127)


def test_simulate_refuses_an_uneven_grid():
    time = np.array([0.0, 1e-6, 3e-6])
    with pytest.raises(ModelError):
        model.simulate(quiet(), model.Cell(), 0, 0, time, np.zeros(3))


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [("rf", 0.0), ("cf", -1e-12), ("a1_white", float("nan")),
                                         ("a1_corner", -1.0), ("lag_step", float("inf"))])
def test_channel_refuses_bad_parameters(name, value):
    with pytest.raises(ModelError):
        quiet(**{name: value})


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def test_white_flicker_fit():
    frequency = np.logspace(1, 4, 61)
    density = 10e-9 * np.sqrt(1 + 1e3 / frequency)
    white, corner, worst = fit.white_flicker(frequency, density)
    assert white == pytest.approx(10e-9, rel=1e-6)
    assert corner == pytest.approx(1e3, rel=1e-6)
    assert worst < 1e-6


@pytest.mark.parametrize("density", [np.full(61, -1e-9), np.full(61, np.nan), np.full(60, 1e-9)])
def test_white_flicker_fit_refuses_garbled_records(density):
    with pytest.raises(ModelError):
        fit.white_flicker(np.logspace(1, 4, 61), density)


def test_split_of_a1_noise():
    frequency = np.logspace(1, 4, 61)
    s = 2j * np.pi * frequency
    feedback = 1 / 5e6 + s * 0.2e-12
    en = 15e-9 * np.sqrt(1 + 2e3 / frequency)

    def current(capacitance):
        return en * np.sqrt(np.abs(feedback + s * capacitance) ** 2 + np.abs(s * 2.2e-12) ** 2)

    found, hidden, spread = fit.split_a1_noise(frequency, feedback, 5.3e-12, 10e-12, current(5.3e-12),
                                               current(15.3e-12), (3e3, 10e3))
    assert np.allclose(found, en, rtol=1e-6)
    assert hidden == pytest.approx(2.2e-12, rel=1e-6)
    assert spread < 1e-15


def test_split_of_a1_noise_refuses_a_noise_that_does_not_grow():
    frequency = np.logspace(1, 4, 61)
    feedback = 1 / 5e6 + 2j * np.pi * frequency * 0.2e-12
    flat = np.full(61, 1e-14)
    with pytest.raises(ModelError):
        fit.split_a1_noise(frequency, feedback, 5.3e-12, 10e-12, flat, flat, (3e3, 10e3))
    with pytest.raises(ModelError):
        fit.split_a1_noise(frequency, feedback, 5.3e-12, 10e-12, flat, flat[:60], (3e3, 10e3))


def excitations(frequency, rf, cf, c_pip, unity):
    """pip and o1 of an integrator A1 with Zf at pip, for a test current
    into pip and then for vc."""
    s = 2j * np.pi * frequency
    feedback = 1 / rf + s * cf
    at_pip = s * c_pip
    gain = 2 * np.pi * unity / s
    # (pip - o1) Y + pip Yp = I and o1 = A (vc - pip)
    pip_current = 1 / (feedback * (1 + gain) + at_pip)
    o1_current = -gain * pip_current
    pip_vc = gain * feedback / (feedback * (1 + gain) + at_pip)
    o1_vc = gain * (1 - pip_vc)
    return pip_current, o1_current, pip_vc, o1_vc


def test_feedback_and_pip_separated():
    frequency = np.logspace(2, 7, 51)
    pip_i, o1_i, pip_v, o1_v = excitations(frequency, 5e6, 0.2e-12, 5.3e-12, 20e6)
    feedback, pip = fit.feedback_and_pip(pip_i, o1_i, pip_v, o1_v)
    assert np.allclose(1 / feedback.real, 5e6, rtol=1e-6)
    assert np.allclose(fit.capacitance(frequency, feedback), 0.2e-12, rtol=1e-6)
    assert np.allclose(fit.capacitance(frequency, pip), 5.3e-12, rtol=1e-6)
    gain = o1_v / (1 - pip_v)
    assert fit.unity_frequency(frequency[30:], gain[30:]) == pytest.approx(20e6, rel=1e-6)


def test_unity_frequency_refuses_a_gain_that_leads():
    frequency = np.logspace(5, 6, 5)
    with pytest.raises(ModelError):
        fit.unity_frequency(frequency, 1j * 1e7 / frequency)


def test_single_pole():
    response = 0.9 / (1 + 1j * 300e3 / 2e6)
    assert fit.single_pole(300e3, 0.9, response) == pytest.approx(2e6, rel=1e-9)
    with pytest.raises(ModelError):
        fit.single_pole(300e3, 0.9, np.conj(response))


def test_line_and_proportional():
    codes = np.array([0, 21, 42, 63])
    intercept, slope, worst = fit.line(codes, 12e-6 + 0.6e-6 * codes)
    assert (intercept, slope) == pytest.approx((12e-6, 0.6e-6), rel=1e-9)
    assert worst < 1e-9
    gain, worst = fit.proportional(np.array([8, 24, 40, 63]), 0.98 * np.array([8, 24, 40, 63]) / 64)
    assert gain == pytest.approx(0.98, rel=1e-9)
    with pytest.raises(ModelError):
        fit.line(np.array([5, 5]), np.array([1.0, 2.0]))
    with pytest.raises(ModelError):
        fit.proportional(np.array([0, 0]), np.array([1.0, 2.0]))


def test_simulated_rf_copy():
    channel = quiet(temperature_c=70.0, rf_sheet=2300.0)
    simulated = dataclasses.replace(channel, rf=channel.rf / model.rf_factor(channel))
    assert model.rf_true(simulated) == pytest.approx(channel.rf, rel=1e-12)


def test_exponential_of_a_rotation():
    angle = 3.0
    rotation = model.exponential(np.array([[0.0, -angle], [angle, 0.0]]))
    assert np.allclose(rotation, [[np.cos(angle), -np.sin(angle)], [np.sin(angle), np.cos(angle)]], atol=1e-12)
    assert model.exponential(np.array([[-50.0]]))[0, 0] == pytest.approx(np.exp(-50.0), rel=1e-9)
