# =============================================================================
# channel.py: behavioural model of the hauclamp channel
# =============================================================================

from dataclasses import dataclass, fields

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Rf's kit temperature coefficient, which the simulator drops
RF_TNOM = 25.0
RF_TC2 = 2.7e-6

# noise band of the specification
NOISE_LOW = 10.0
NOISE_HIGH = 10e3

# compensation
CODES = 64
RCOMP_GAIN = 1.6

# C-fast, seven bits
CFAST_CODES = 128


class ModelError(Exception):
    pass


MAY_BE_ZERO = {"a1_corner", "a2_corner", "opamp_corner", "a6_corner", "a1_c_noise"}


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

@dataclass
class Channel:
    """One corner's parameters, each from a block simulation at that corner."""

    temperature_c: float

    # feedback network, A1 extracted
    rf: float               # 5 MOhm range as simulated, Ohm
    rf_sheet: float         # res_xhigh_po sheet resistance, Ohm/sq
    cf: float               # F
    r_low: float            # 500 kOhm branch with its switch, Ohm
    c_pip: float            # pip besides the electrode, A1's input included, F
    c_low: float            # feedback capacitance on the 500 kOhm range, F

    # A1
    a1_white: float         # input noise, V/rtHz
    a1_corner: float        # flicker corner, Hz
    a1_unity: float         # unity-gain frequency, Hz
    a1_c_noise: float       # capacitance of A1's uncorrelated input noise, F

    # A2, gain from o1 - vc to iout
    a2_gain: float
    a2_pole: float          # Hz
    a2_white: float         # output noise, V/rtHz
    a2_corner: float        # Hz

    # A3 and the lag
    r3a: float              # command input, Ohm
    r3f: float              # feedback, Ohm
    r3b: float              # fraction input, switch included, Ohm
    lag_zero: float         # lag at code 0, s
    lag_step: float         # lag per code, s
    lag_zero_short: float   # the same with C-fast on, s
    lag_step_short: float   # s
    opamp_white: float      # A3's op-amp input noise, V/rtHz
    opamp_corner: float     # Hz

    # A4, frac = -a4_gain * code / 64 * iout
    a4_gain: float
    a4_pole: float          # Hz

    # A5 through A2's Rw, iout gains -leak_w * code / 64 * vc
    leak_w: float
    a5_pole: float          # Hz

    # C-fast: A6 drives vn = (1 + cfast_k) vc, and code / 128 of Cinj hangs
    # from vn while the rest hangs from vc
    cinj: float             # F
    cfast_k: float
    a6_pole: float          # Hz
    a6_white: float         # output noise at vn, V/rtHz
    a6_corner: float        # Hz

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not np.isfinite(value):
                raise ModelError(f"{field.name} is {value}")
            if field.name in MAY_BE_ZERO and value < 0.0:
                raise ModelError(f"{field.name} must not be negative, not {value:g}")
            if field.name not in MAY_BE_ZERO and field.name != "temperature_c" and value <= 0.0:
                raise ModelError(f"{field.name} must be positive, not {value:g}")

    @property
    def kt(self):
        return BOLTZMANN * (self.temperature_c + KELVIN)


@dataclass
class Cell:
    """Whole-cell load at pip, from the bath."""

    rs: float = 4e6
    cm: float = 40e-12
    rm: float = 100e6
    seal: float = 100e6
    electrode: float = 5e-12


# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

def rf_factor(channel):
    """Rf at the corner's temperature against its simulated value."""
    dt = channel.temperature_c - RF_TNOM
    tc1 = -1.47e-3 - 5e-7 * channel.rf_sheet
    return 1.0 + tc1 * dt + RF_TC2 * dt * dt


def rf_true(channel):
    return channel.rf * rf_factor(channel)


def transimpedance(channel, range_bit):
    """iout per pipette current at DC, Ohm."""
    feedback = rf_true(channel)
    if not range_bit:
        feedback = 1.0 / (1.0 / feedback + 1.0 / channel.r_low)
    return channel.a2_gain * feedback


def gain_error_pct(channel, range_bit):
    nominal = 5e6 if range_bit else 500e3
    return 100.0 * (transimpedance(channel, range_bit) / nominal - 1.0)


def fraction(channel, code):
    return channel.a4_gain * code / CODES


def rcomp(channel, code):
    """Series-resistance compensation on the 5 MOhm range, Ohm.

    vc gains (r3f / r3b) * a * iout, and iout is a2_gain * Rf * Ip.
    """
    return channel.r3f / channel.r3b * fraction(channel, code) * transimpedance(channel, 1)


def lag(channel, code, cfast_code=0):
    """A3's lag. With C-fast on, the fixed part of the bank is switched out
    and the code steps a finer line."""
    if cfast_code:
        return channel.lag_zero_short + code * channel.lag_step_short
    return channel.lag_zero + code * channel.lag_step


def selected(cfast_code):
    """Share of Cinj whose far plate the code puts on vn."""
    return cfast_code / CFAST_CODES


def alpha(channel, cfast_code):
    return 1.0 + channel.cfast_k * selected(cfast_code)


def neutralized(channel, cfast_code):
    """Capacitance that C-fast takes off the command path, F."""
    return (alpha(channel, cfast_code) - 1.0) * channel.cinj


def cfast_code_for(channel, capacitance):
    """Code whose neutralized capacitance is nearest the one given."""
    return int(round(capacitance / channel.cinj / channel.cfast_k * CFAST_CODES))


def leak_conductance(channel, code, range_bit=1):
    """Conductance that the leak code subtracts, referred to the input, S.

    iout = a2_gain * Rf * Ip - leak_w * b * vc, so the leak takes away the
    current of a conductance leak_w * b / (a2_gain * Rf).
    """
    return channel.leak_w * code / CODES / transimpedance(channel, range_bit)


# -----------------------------------------------------------------------------
# Noise, referred to the pipette current
# -----------------------------------------------------------------------------

def white_flicker(white, corner, frequency):
    return white * np.sqrt(1.0 + corner / frequency)


def feedback_admittance(channel, frequency, range_bit=1):
    s = 2j * np.pi * frequency
    if range_bit:
        return 1.0 / rf_true(channel) + s * channel.cf
    return 1.0 / rf_true(channel) + 1.0 / channel.r_low + s * channel.c_low


def a1_load(channel, electrode):
    """Capacitance at pip that A1's loop drives. Cinj counts whatever the
    C-fast code, because its far plate follows vc."""
    return electrode + channel.c_pip + channel.cinj


def command_load(channel, electrode, cfast_code):
    """Capacitance at pip that the command charges through Rf: the electrode
    and pip's own, less what C-fast injects."""
    return electrode + channel.c_pip - neutralized(channel, cfast_code)


def vc_noise(channel, frequency):
    """A3's output noise with the compensation off, V/rtHz.

    The op-amp sees a noise gain of 1 + Z3 / R3a. The resistors' noise is
    4kT (R3f + R3f^2 / R3a) through the lag pole at code 0.
    """
    lag_pole = 1.0 + 2j * np.pi * frequency * channel.lag_zero
    z3 = channel.r3f / lag_pole
    opamp = white_flicker(channel.opamp_white, channel.opamp_corner, frequency) * np.abs(1.0 + z3 / channel.r3a)
    resistors_sq = 4 * channel.kt * (channel.r3f + channel.r3f ** 2 / channel.r3a) / np.abs(lag_pole) ** 2
    return np.sqrt(opamp ** 2 + resistors_sq)


def noise_densities(channel, frequency, electrode=5e-12, cfast_code=0):
    """Input current noise of each source, A/rtHz.

    A1's own noise reaches the pipette current through Rf || Cf and every
    capacitance that its loop drives, and an uncorrelated part of it through
    A1's own input capacitance, which does not grow with pip's. vc's noise
    moves o1 and vc alike across Rf, which A2 subtracts, so it reaches the
    current through the command path's capacitance alone. A6's output noise
    reaches it through the part of Cinj on vn, none at code 0. A2's output
    noise is referred back through its gain and Rf.
    """
    s = 2j * np.pi * frequency
    a1_admittance = np.sqrt(np.abs(feedback_admittance(channel, frequency) + s * a1_load(channel, electrode)) ** 2
                            + np.abs(s * channel.a1_c_noise) ** 2)
    a6 = white_flicker(channel.a6_white, channel.a6_corner, frequency) * selected(cfast_code)
    return {
        "rf": np.sqrt(4 * channel.kt / rf_true(channel)) * np.ones_like(frequency),
        "a1": white_flicker(channel.a1_white, channel.a1_corner, frequency) * a1_admittance,
        "vc": vc_noise(channel, frequency) * np.abs(s * command_load(channel, electrode, cfast_code)),
        "a6": a6 * np.abs(s * channel.cinj),
        "a2": white_flicker(channel.a2_white, channel.a2_corner, frequency) / transimpedance(channel, 1),
    }


def band(low=NOISE_LOW, high=NOISE_HIGH, per_decade=400):
    return np.logspace(np.log10(low), np.log10(high), int(per_decade * np.log10(high / low)) + 1)


def integrate(frequency, density):
    """rms of a density over the frequencies given."""
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def input_noise(channel, electrode=5e-12, cfast_code=0):
    """rms input current noise, 10 Hz to 10 kHz, each source and the total, A."""
    frequency = band()
    shares = {name: integrate(frequency, density)
              for name, density in noise_densities(channel, frequency, electrode, cfast_code).items()}
    shares["total"] = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return shares


# -----------------------------------------------------------------------------
# Current output bandwidth
# -----------------------------------------------------------------------------

def cell_admittance(cell, frequency):
    s = 2j * np.pi * frequency
    membrane = 1.0 / cell.rm + s * cell.cm
    return s * cell.electrode + 1.0 / cell.seal + membrane / (1.0 + cell.rs * membrane)


def current_response(channel, cell, range_bit, frequency):
    """iout per test current into pip, compensation off, vc and vn held.

    A1 is an integrator, o1 = -(wt / s) pip, so the pip node gives
    pip (Yf (1 + wt / s) + Y_pip) = I, with Cinj to ground in Y_pip.
    """
    s = 2j * np.pi * frequency
    gain = 2 * np.pi * channel.a1_unity / s
    feedback = feedback_admittance(channel, frequency, range_bit)
    at_pip = cell_admittance(cell, frequency) + s * (channel.c_pip + channel.cinj)
    pip = 1.0 / (feedback * (1.0 + gain) + at_pip)
    return channel.a2_gain * gain * pip / (1.0 + s / (2 * np.pi * channel.a2_pole))


def bandwidth(channel, cell, range_bit, low=100.0, high=10e6, per_decade=200):
    """-3 dB frequency of the current output against its value at low, Hz."""
    frequency = np.logspace(np.log10(low), np.log10(high), int(per_decade * np.log10(high / low)) + 1)
    magnitude = np.abs(current_response(channel, cell, range_bit, frequency))
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2.0))[0]
    if below.size == 0:
        raise ModelError("the response stays within 3 dB up to the last frequency")
    k = below[0]
    level = np.log(magnitude[0] / np.sqrt(2.0))
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


# -----------------------------------------------------------------------------
# Compensated step
# -----------------------------------------------------------------------------

# state vector, LEAK being A5's output times w, as A2 adds it to iout, and
# VN A6's output
PIP, MEMBRANE, O1, IOUT, FRAC, VC, LEAK, VN = range(8)
STATES = 8


def state_space(channel, cell, code, lag_code, leak_code=0, cfast_code=0):
    """x' = A x + B u on the 5 MOhm range, every voltage from vref.

    u is the pipette command, which A3 inverts twice (vclamp = vref - u).
    A1 is an integrator at its unity-gain frequency, so Cf's current holds
    o1' and pip' together, and Cinj's holds pip' with vn' on its selected
    share and vc' on the rest. A2, A4, A5 and A6 each keep one pole. The
    leak closes a loop from vc through A5, A2, A4 and A3 of gain -1.6 a w b,
    inside the lag.
    """
    rf = rf_true(channel)
    wt = 2 * np.pi * channel.a1_unity
    w2 = 2 * np.pi * channel.a2_pole
    w4 = 2 * np.pi * channel.a4_pole
    w5 = 2 * np.pi * channel.a5_pole
    w6 = 2 * np.pi * channel.a6_pole
    c_pip = cell.electrode + channel.c_pip
    tau = lag(channel, lag_code, cfast_code)
    a = np.zeros((STATES, STATES))
    b = np.zeros(STATES)

    # o1' = wt (vc - pip)
    a[O1, VC] = wt
    a[O1, PIP] = -wt

    # vn' = w6 ((1 + k) vc - vn)
    a[VN, VC] = w6 * (1.0 + channel.cfast_k)
    a[VN, VN] = -w6

    # lag vc' = (R3f / R3a) u - (R3f / R3b) frac - vc
    a[VC, FRAC] = -channel.r3f / channel.r3b / tau
    a[VC, VC] = -1 / tau
    b[VC] = channel.r3f / channel.r3a / tau

    # (C_pip + Cf + Cinj) pip' = (o1 - pip) / Rf + Cf o1' + Cinj (f vn' + (1 - f) vc')
    #                            - pip / seal - (pip - vm) / Rs
    share = selected(cfast_code)
    row = np.zeros(STATES)
    row[O1] += 1 / rf
    row[PIP] += -1 / rf - 1 / cell.seal - 1 / cell.rs
    row[MEMBRANE] += 1 / cell.rs
    row += channel.cf * a[O1] + channel.cinj * (share * a[VN] + (1.0 - share) * a[VC])
    a[PIP] = row / (c_pip + channel.cf + channel.cinj)
    b[PIP] = channel.cinj * (1.0 - share) * b[VC] / (c_pip + channel.cf + channel.cinj)

    # Cm vm' = (pip - vm) / Rs - vm / Rm
    a[MEMBRANE, PIP] = 1 / (cell.rs * cell.cm)
    a[MEMBRANE, MEMBRANE] = -(1 / cell.rs + 1 / cell.rm) / cell.cm

    # iout' = w2 (a2_gain (o1 - vc) + leak - iout)
    a[IOUT, O1] = w2 * channel.a2_gain
    a[IOUT, VC] = -w2 * channel.a2_gain
    a[IOUT, LEAK] = w2
    a[IOUT, IOUT] = -w2

    # leak' = w5 (-leak_w b vc - leak)
    a[LEAK, VC] = -w5 * channel.leak_w * leak_code / CODES
    a[LEAK, LEAK] = -w5

    # frac' = w4 (-a iout - frac)
    a[FRAC, IOUT] = -w4 * fraction(channel, code)
    a[FRAC, FRAC] = -w4
    return a, b


def stable(channel, cell, code, lag_code, leak_code=0, cfast_code=0):
    a, _ = state_space(channel, cell, code, lag_code, leak_code, cfast_code)
    return bool(np.all(np.linalg.eigvals(a).real < 0.0))


def exponential(matrix, terms=16):
    """Matrix exponential by scaling, a Taylor series and squaring."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, terms + 1):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def discrete(a, b, step):
    """Exact zero-order-hold update over one step: exp of [[A, B], [0, 0]]."""
    size = len(b)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = a * step
    augmented[:size, size] = b * step
    update = exponential(augmented)
    if not np.all(np.isfinite(update)):
        raise ModelError("the state update is not finite")
    return update[:size, :size], update[:size, size]


def simulate(channel, cell, code, lag_code, time, command, leak_code=0, cfast_code=0):
    """States over time for a command sampled on an even time grid."""
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step):
        raise ModelError("the time grid must be even")
    a, b = state_space(channel, cell, code, lag_code, leak_code, cfast_code)
    phi, gamma = discrete(a, b, step)

    # start settled at the first command
    state = np.linalg.solve(a, -b * command[0])
    states = np.empty((len(time), STATES))
    for index, value in enumerate(command):
        states[index] = state
        state = phi @ state + gamma * value
    return states


def ramp_steps(time, low, high, first, second, edge):
    """Command from low to high at first and back at second, linear edges."""
    rise = np.clip((time - first) / edge, 0.0, 1.0)
    fall = np.clip((time - second) / edge, 0.0, 1.0)
    return low + (high - low) * (rise - fall)
