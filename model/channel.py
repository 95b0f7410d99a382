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


class ModelError(Exception):
    pass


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

    # A1
    a1_white: float         # input noise, V/rtHz
    a1_corner: float        # flicker corner, Hz
    a1_unity: float         # unity-gain frequency, Hz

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
    opamp_white: float      # A3's op-amp input noise, V/rtHz
    opamp_corner: float     # Hz

    # A4, frac = -a4_gain * code / 64 * iout
    a4_gain: float
    a4_pole: float          # Hz

    # A5 through A2's Rw, iout gains -leak_w * code / 64 * vc
    leak_w: float
    a5_pole: float          # Hz

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not np.isfinite(value):
                raise ModelError(f"{field.name} is {value}")
            if field.name.endswith("_corner") and value < 0.0:
                raise ModelError(f"{field.name} must not be negative, not {value:g}")
            if field.name != "temperature_c" and not field.name.endswith("_corner") and value <= 0.0:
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


def lag(channel, code):
    return channel.lag_zero + code * channel.lag_step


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


def feedback_admittance(channel, frequency):
    return 1.0 / rf_true(channel) + 2j * np.pi * frequency * channel.cf


def pip_admittance(channel, frequency, electrode):
    return 2j * np.pi * frequency * (electrode + channel.c_pip)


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


def noise_densities(channel, frequency, electrode=5e-12):
    """Input current noise of each source, A/rtHz.

    A1's own noise reaches the pipette current through everything at pip:
    Rf || Cf, the electrode and pip's own capacitance. vc's noise moves o1
    and vc alike across Rf, which A2 subtracts, so it reaches the current
    through the capacitance at pip alone. A2's output noise is referred
    back through its gain and Rf.
    """
    at_pip = pip_admittance(channel, frequency, electrode)
    return {
        "rf": np.sqrt(4 * channel.kt / rf_true(channel)) * np.ones_like(frequency),
        "a1": white_flicker(channel.a1_white, channel.a1_corner, frequency)
        * np.abs(feedback_admittance(channel, frequency) + at_pip),
        "vc": vc_noise(channel, frequency) * np.abs(at_pip),
        "a2": white_flicker(channel.a2_white, channel.a2_corner, frequency) / transimpedance(channel, 1),
    }


def band(low=NOISE_LOW, high=NOISE_HIGH, per_decade=400):
    return np.logspace(np.log10(low), np.log10(high), int(per_decade * np.log10(high / low)) + 1)


def integrate(frequency, density):
    """rms of a density over the frequencies given."""
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def input_noise(channel, electrode=5e-12):
    """rms input current noise, 10 Hz to 10 kHz, each source and the total, A."""
    frequency = band()
    shares = {name: integrate(frequency, density)
              for name, density in noise_densities(channel, frequency, electrode).items()}
    shares["total"] = float(np.sqrt(sum(value ** 2 for value in shares.values())))
    return shares


# -----------------------------------------------------------------------------
# Compensated step
# -----------------------------------------------------------------------------

# state vector, LEAK being A5's output times w, as A2 adds it to iout
PIP, MEMBRANE, O1, IOUT, FRAC, VC, LEAK = range(7)
STATES = 7


def state_space(channel, cell, code, lag_code, leak_code=0):
    """x' = A x + B u on the 5 MOhm range, every voltage from vref.

    u is the pipette command, which A3 inverts twice (vclamp = vref - u).
    A1 is an integrator at its unity-gain frequency, so Cf's current holds
    o1' and pip' together. A2, A4 and A5 each keep one pole. The leak closes
    a loop from vc through A5, A2, A4 and A3 of gain -1.6 a w b, inside the
    lag.
    """
    rf = rf_true(channel)
    wt = 2 * np.pi * channel.a1_unity
    w2 = 2 * np.pi * channel.a2_pole
    w4 = 2 * np.pi * channel.a4_pole
    w5 = 2 * np.pi * channel.a5_pole
    c_pip = cell.electrode + channel.c_pip
    tau = lag(channel, lag_code)
    a = np.zeros((STATES, STATES))
    b = np.zeros(STATES)

    # o1' = wt (vc - pip)
    a[O1, VC] = wt
    a[O1, PIP] = -wt

    # (C_pip + Cf) pip' = (o1 - pip) / Rf + Cf o1' - pip / seal - (pip - vm) / Rs
    row = np.zeros(STATES)
    row[O1] += 1 / rf
    row[PIP] += -1 / rf - 1 / cell.seal - 1 / cell.rs
    row[MEMBRANE] += 1 / cell.rs
    row += channel.cf * a[O1]
    a[PIP] = row / (c_pip + channel.cf)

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

    # lag vc' = (R3f / R3a) u - (R3f / R3b) frac - vc
    a[VC, FRAC] = -channel.r3f / channel.r3b / tau
    a[VC, VC] = -1 / tau
    b[VC] = channel.r3f / channel.r3a / tau
    return a, b


def stable(channel, cell, code, lag_code, leak_code=0):
    a, _ = state_space(channel, cell, code, lag_code, leak_code)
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


def simulate(channel, cell, code, lag_code, time, command, leak_code=0):
    """States over time for a command sampled on an even time grid."""
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step):
        raise ModelError("the time grid must be even")
    a, b = state_space(channel, cell, code, lag_code, leak_code)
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
