# =============================================================================
# test_leak.py: leak sweep records against known staircases
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import leak  # noqa: E402

CODES = 64
STEP = 0.3125e-3


def staircase(tau, codes=CODES, grid=0.05e-6):
    """Code k from FIRST + k * SLOT, each settling with time constant tau."""
    time = np.arange(0.0, leak.FIRST + codes * leak.SLOT + grid / 2, grid)
    value = np.zeros_like(time)
    for code in range(1, codes):
        start = leak.FIRST + code * leak.SLOT
        value += STEP * (time >= start) * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return time, value


def test_levels_of_a_settled_staircase():
    time, value = staircase(0.3e-6)
    levels, drift = leak.code_levels(time, value, CODES)
    assert np.allclose(levels, STEP * np.arange(CODES), atol=STEP * 1e-6)
    assert np.max(np.abs(drift)) < STEP * 1e-6


def test_levels_tell_a_staircase_still_moving():
    time, value = staircase(4e-6)
    _, drift = leak.code_levels(time, value, CODES)
    assert np.max(drift) > 0.05 * STEP


def test_levels_refuse_a_short_record():
    time, value = staircase(0.3e-6)
    keep = time < leak.FIRST + 40 * leak.SLOT
    with pytest.raises(leak.BenchError):
        leak.code_levels(time[keep], value[keep], CODES)


@pytest.mark.parametrize("bit", range(6))
def test_bits_count_the_codes(bit):
    points = np.array(leak.bit_levels(bit)).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) >= 0)
    for code in (0, 1, 21, 42, 63):
        middle = leak.FIRST + (code + 0.5) * leak.SLOT
        level = np.interp(middle, points[:, 0], points[:, 1])
        assert level == pytest.approx(3.3 * (code >> bit & 1))
