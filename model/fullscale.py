# =============================================================================
# fullscale.py: headroom model of the usable full scale
# =============================================================================
"""Usable full scale of the current output from the swing of A1 and A2.

A2 gives iout - vref = o1 - vc, and A1 holds the pipette at
vc = vref + command, so

    positive = min(1.2 V, o1_high - vc, iout_high - vref)
    negative = min(1.2 V, vc - o1_low, vref - iout_low)

Each swing limit is a straight line in the supply, fitted at one corner and
range from the edges that the transistor sweep measured there. Without the
1.2 V cap the same expressions give the linear range.
"""

import math
from dataclasses import dataclass

import numpy as np

from .channel import ModelError  # noqa: F401

FULL_SCALE_V = 1.2
VREF_V = 1.4
HIGH_LIMITS = ("o1_high", "iout_high")
LOW_LIMITS = ("o1_low", "iout_low")


# -----------------------------------------------------------------------------
# Headroom equations
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Swing:
    """Output limits of A1 (o1) and A2 (iout) in volts; an infinite limit never binds."""
    o1_high: float
    o1_low: float
    iout_high: float
    iout_low: float


def full_scale(command, swing, vref=VREF_V, cap=FULL_SCALE_V):
    vc = vref + command
    positive = min(cap, swing.o1_high - vc, swing.iout_high - vref)
    negative = min(cap, vc - swing.o1_low, vref - swing.iout_low)
    return positive, negative


def linear_range(command, swing, vref=VREF_V):
    return full_scale(command, swing, vref, cap=math.inf)


# -----------------------------------------------------------------------------
# Swing limits against the supply
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class SupplyLine:
    intercept: float
    slope: float

    def __call__(self, supply):
        return self.intercept + self.slope * supply


def fit_supply(supplies, values):
    """Least-squares line through (supply, value) pairs from two supplies or more."""
    supplies = np.asarray(supplies, dtype=float)
    values = np.asarray(values, dtype=float)
    if supplies.shape != values.shape or not np.all(np.isfinite(values)):
        raise ModelError("supplies and values must be finite and paired")
    if np.unique(supplies).size < 2:
        raise ModelError("a swing limit needs points at two supplies or more")
    slope, intercept = np.polyfit(supplies, values, 1)
    return SupplyLine(float(intercept), float(slope))


class HeadroomModel:
    """Swing limits of one corner and range, fitted from measured edges.

    observations holds (limit, supply, value) with limit one of o1_high,
    o1_low, iout_high and iout_low. A limit with no observation never bound
    in the fitted sweep and is left out of the minimum, but each side needs
    one limit at least.
    """

    def __init__(self, observations):
        grouped = {name: ([], []) for name in HIGH_LIMITS + LOW_LIMITS}
        for name, supply, value in observations:
            if name not in grouped:
                raise ModelError(f"unknown swing limit {name!r}")
            grouped[name][0].append(supply)
            grouped[name][1].append(value)
        self.lines = {name: fit_supply(*points) for name, points in grouped.items() if points[0]}
        for side in (HIGH_LIMITS, LOW_LIMITS):
            if not any(name in self.lines for name in side):
                raise ModelError(f"no edge gives {' or '.join(side)}")

    def limit(self, name, supply):
        if name in self.lines:
            return self.lines[name](supply)
        return math.inf if name in HIGH_LIMITS else -math.inf

    def swing(self, supply):
        return Swing(*(self.limit(name, supply) for name in ("o1_high", "o1_low", "iout_high", "iout_low")))

    def full_scale(self, command, supply, vref=VREF_V):
        return full_scale(command, self.swing(supply), vref)

    def linear_range(self, command, supply, vref=VREF_V):
        return linear_range(command, self.swing(supply), vref)

    def grid(self, commands, supplies, vref=VREF_V):
        """Positive and negative full scale, indexed [supply, command]."""
        values = np.array([[self.full_scale(command, supply, vref) for command in commands]
                           for supply in supplies])
        return values[:, :, 0], values[:, :, 1]
