#!/usr/bin/env python3
# =============================================================================
# fullscale.py: usable full scale from DC transfer records
# =============================================================================
"""Usable full scale and linear range from the records of benches/fullscale.sp.

    python3 benches/fullscale.py FIGURE=GLOB ...

Records are read from $SIGNOFF_DIR, and the smallest figure over the records
of a glob is printed.
"""

import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FULL_SCALE_V = 1.2
TRANSFER_TOLERANCE_V = 0.001 * FULL_SCALE_V
PIPETTE_TOLERANCE_V = 1e-3

CURRENT = "i(vpipette)"
IOUT = "v(iout)"
PIPETTE = "v(pip)"
O1 = "v(xdut.o1)"
BATH = "v(vref)"
CLAMP = "v(vclamp)"
SUPPLY = "v(vdd)"
COLUMNS = (CURRENT, IOUT, PIPETTE, O1, BATH, CLAMP, SUPPLY)
MINIMUM_POINTS = 5


@dataclass
class Reach:
    """One polarity of one record.

    edge is the linear range in volts at iout, or None where the sweep ended
    inside it. bound names what ended it: "pipette" when the pipette left its
    1 mV (A1 out of swing) and "transfer" when only the transfer left its line
    (A2 out of swing). o1 and iout are the absolute voltages at the edge.
    """
    full_scale: float
    edge: float | None
    bound: str | None
    o1: float | None
    iout: float | None


@dataclass
class Record:
    command: float
    supply: float
    bath: float
    positive: Reach
    negative: Reach


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def read_record(path):
    """Columns of a wrdata record, by vector name."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(names) != rows.shape[1] or len(set(names)) != len(names):
        raise MeasureError(f"{path}: {len(names)} names for {rows.shape[1]} columns")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if rows.shape[0] < MINIMUM_POINTS:
        raise MeasureError(f"{path}: {rows.shape[0]} points, expected {MINIMUM_POINTS} or more")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: rows[:, names.index(name)] for name in COLUMNS}


# -----------------------------------------------------------------------------
# Usable full scale
# -----------------------------------------------------------------------------

def zero_current_line(current, iout, pipette):
    """iout and pipette at zero current, and the transimpedance there.

    The two points either side of zero current give all three, because the
    channel is linear to a few uV over one step of the sweep.
    """
    above = np.nonzero(current > 0.0)[0]
    below = np.nonzero(current < 0.0)[0]
    if above.size < 2 or below.size < 2:
        raise MeasureError("the sweep does not run two points past zero current both ways")
    high, low = above[0], below[-1]
    slope = (iout[high] - iout[low]) / (current[high] - current[low])
    if not slope > 0.0:
        raise MeasureError("iout falls as the pipette current rises")
    share = -current[low] / (current[high] - current[low])
    iout_zero = iout[low] + share * (iout[high] - iout[low])
    pipette_zero = pipette[low] + share * (pipette[high] - pipette[low])
    return iout_zero, pipette_zero, slope


def reach(points, outward, bath):
    """Edge of one polarity; outward lists the points from zero current out.

    points holds current, line, error, o1 and iout, with the zero-current
    point last. Between the last point within both tolerances and the first
    point outside, the edge is placed where the larger share of its
    tolerance reaches one, by linear interpolation.
    """
    current, line, error, o1, iout = points
    inner = -1
    for k in outward:
        if error[k] <= 1.0:
            inner = k
            continue
        fraction = (1.0 - error[inner]) / (error[k] - error[inner])

        def at(values):
            return values[inner] + fraction * (values[k] - values[inner])

        return abs(at(line) - bath), k, at(o1), at(iout)
    return None, None, None, None


def full_scale(current, iout, pipette, o1, bath):
    """Positive and negative Reach of one DC transfer record."""
    order = np.argsort(current)
    current, iout, pipette, o1 = current[order], iout[order], pipette[order], o1[order]
    if np.any(np.diff(current) <= 0.0):
        raise MeasureError("two points of the sweep have the same pipette current")
    iout_zero, pipette_zero, slope = zero_current_line(current, iout, pipette)
    line = iout_zero + slope * current
    transfer = np.abs(iout - line) / TRANSFER_TOLERANCE_V
    held = np.abs(pipette - pipette_zero) / PIPETTE_TOLERANCE_V
    error = np.maximum(transfer, held)

    # zero-current point appended last, where the outward walk starts
    points = [np.append(current, 0.0), np.append(line, iout_zero), np.append(error, 0.0),
              np.append(o1, np.interp(0.0, current, o1)), np.append(iout, iout_zero)]

    polarities = {}
    for name, outward in (("positive", np.nonzero(current > 0.0)[0]),
                          ("negative", np.nonzero(current < 0.0)[0][::-1])):
        edge, k, o1_edge, iout_edge = reach(points, outward, bath)
        if edge is None:
            swing = abs(line[outward[-1]] - bath)
            if swing < FULL_SCALE_V:
                raise MeasureError(f"the {name} sweep ends at {swing:.3f} V, "
                                   "inside the linear range and short of full scale")
            polarities[name] = Reach(FULL_SCALE_V, None, None, None, None)
            continue
        bound = "pipette" if held[k] > 1.0 else "transfer"
        polarities[name] = Reach(min(FULL_SCALE_V, edge), edge, bound, o1_edge, iout_edge)
    return polarities["positive"], polarities["negative"]


def measure_record(path):
    columns = read_record(path)
    bath = float(np.mean(columns[BATH]))
    positive, negative = full_scale(columns[CURRENT], columns[IOUT], columns[PIPETTE], columns[O1], bath)
    return Record(command=float(np.mean(columns[BATH] - columns[CLAMP])),
                  supply=float(np.mean(columns[SUPPLY])), bath=bath,
                  positive=positive, negative=negative)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def figures(paths):
    records = [measure_record(path) for path in paths]
    values = {"pos_v": min(record.positive.full_scale for record in records),
              "neg_v": min(record.negative.full_scale for record in records)}
    for polarity in ("positive", "negative"):
        edges = [getattr(record, polarity).edge for record in records]
        if all(edge is not None for edge in edges):
            values[f"linear_{polarity[:3]}_v"] = min(edges)
    return values


def main(arguments):
    if not arguments:
        print("usage: fullscale.py FIGURE=GLOB ...", file=sys.stderr)
        return 2
    return measure.run("fullscale", figures, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
