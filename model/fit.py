# =============================================================================
# fit.py: model parameters from block simulation records
# =============================================================================

import numpy as np

from .channel import ModelError


def _checked(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if len(array) != length or length == 0:
            raise ModelError("records of unequal or no length")
        if not np.all(np.isfinite(array)):
            raise ModelError("a record holds a value that is not finite")
    return arrays


def white_flicker(frequency, density):
    """white and corner of density^2 = white^2 (1 + corner / f).

    Least squares on the relative error, linear in white^2 and
    white^2 * corner. Returns white, corner and the worst relative error
    of the fitted density.
    """
    frequency, density = _checked(frequency, density)
    if np.any(frequency <= 0.0) or np.any(density <= 0.0):
        raise ModelError("noise densities and frequencies must be positive")
    power = density ** 2
    rows = np.column_stack([1.0 / power, 1.0 / (frequency * power)])
    (white_sq, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(power), rcond=None)
    if white_sq <= 0.0:
        raise ModelError("no white floor in the noise record")
    flicker = max(flicker, 0.0)
    fitted = np.sqrt(white_sq + flicker / frequency)
    worst = float(np.max(np.abs(fitted / density - 1.0)))
    return float(np.sqrt(white_sq)), float(flicker / white_sq), worst


def feedback_and_pip(pip_current, o1_current, pip_vc, o1_vc, test_current=1.0):
    """1 / Zf and the admittance at pip from two AC excitations.

    With a test current into pip, test = (pip - o1) / Zf + pip * Yp. With
    vc driven and no test current, 0 = (pip - o1) / Zf + pip * Yp. The two
    equations give both unknowns at each frequency.
    """
    pip_current, o1_current, pip_vc, o1_vc = _checked(pip_current, o1_current, pip_vc, o1_vc)
    determinant = (pip_current - o1_current) * pip_vc - (pip_vc - o1_vc) * pip_current
    if np.any(np.abs(determinant) == 0.0):
        raise ModelError("the two excitations do not separate Zf from pip")
    feedback = test_current * pip_vc / determinant
    pip = -test_current * (pip_vc - o1_vc) / determinant
    return feedback, pip


def capacitance(frequency, admittance):
    frequency, admittance = _checked(frequency, admittance)
    return admittance.imag / (2 * np.pi * frequency)


def unity_frequency(frequency, gain, phase_window=(-120.0, -60.0)):
    """Unity-gain frequency of an integrator, |A| f, from points where A
    has the integrator's phase."""
    frequency, gain = _checked(frequency, gain)
    phase = np.degrees(np.angle(gain))
    usable = (phase >= phase_window[0]) & (phase <= phase_window[1]) & (np.abs(gain) > 1.0)
    if not np.any(usable):
        raise ModelError("no point of the gain record looks like an integrator")
    return float(np.median(np.abs(gain[usable]) * frequency[usable]))


def single_pole(frequency, dc_gain, response):
    """Pole of response = dc_gain / (1 + j f / pole), from one frequency."""
    ratio = dc_gain / response
    if not ratio.imag > 0.0:
        raise ModelError("the response does not lag")
    return float(frequency / ratio.imag)


def line(codes, values):
    """Intercept and slope of values against codes, and the worst
    deviation from the line as a share of the largest value."""
    codes, values = _checked(codes, values)
    if len(set(codes.tolist())) < 2:
        raise ModelError("a line needs two codes")
    slope, intercept = np.polyfit(codes, values, 1)
    worst = float(np.max(np.abs(intercept + slope * codes - values)) / np.max(np.abs(values)))
    return float(intercept), float(slope), worst


def proportional(codes, values):
    """k of values = k * codes / 64, least squares, and the worst share off."""
    codes, values = _checked(codes, values)
    x = codes / 64.0
    if not np.any(x):
        raise ModelError("a gain needs a code above zero")
    gain = float(np.dot(x, values) / np.dot(x, x))
    worst = float(np.max(np.abs(gain * x - values)) / np.max(np.abs(values)))
    return gain, worst



def split_a1_noise(frequency, feedback, capacitance, step, density, density_more, band):
    """A1's voltage noise and the capacitance of its uncorrelated part, from
    the input current noise with capacitance and capacitance + step at pip.

    The current is en^2 |Yf + s C|^2 + (en w Cn)^2. The first term grows with
    C and the second does not, so the two densities give en at each
    frequency, and the rest gives Cn over band (low, high), where the
    capacitive terms lead. Returns en, the median Cn and its spread
    (largest less smallest) over band.
    """
    frequency, feedback, density, density_more = _checked(frequency, feedback, density, density_more)
    if np.any(density <= 0.0) or np.any(density_more <= 0.0):
        raise ModelError("noise densities must be positive")
    s = 2j * np.pi * frequency
    near = np.abs(feedback + s * capacitance) ** 2
    far = np.abs(feedback + s * (capacitance + step)) ** 2
    en_sq = (density_more ** 2 - density ** 2) / (far - near)
    if np.any(en_sq <= 0.0):
        raise ModelError("the noise does not grow with the capacitance at pip")
    rest = density ** 2 - en_sq * near
    inband = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if not np.any(inband) or np.any(rest[inband] < 0.0):
        raise ModelError("no uncorrelated part of A1's noise within the band")
    hidden = np.sqrt(rest[inband] / en_sq[inband]) / (2 * np.pi * frequency[inband])
    return np.sqrt(en_sq), float(np.median(hidden)), float(np.ptp(hidden))
