# =============================================================================
# test_fullscale.py: headroom model against known answers
# =============================================================================

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import fullscale  # noqa: E402

# A1's output target of 0.2 to 2.6 V at 3.0 V, and A2 at the rails
PLANNED = fullscale.Swing(o1_high=2.6, o1_low=0.2, iout_high=2.95, iout_low=0.05)


# -----------------------------------------------------------------------------
# Headroom equations
# -----------------------------------------------------------------------------

def test_zero_command_keeps_full_scale():
    assert fullscale.full_scale(0.0, PLANNED) == pytest.approx((1.2, 1.2))


@pytest.mark.parametrize("command, expected", [(0.15, (1.05, 1.2)), (-0.15, (1.2, 1.05))])
def test_command_takes_headroom_from_its_own_side(command, expected):
    assert fullscale.full_scale(command, PLANNED) == pytest.approx(expected)


def test_linear_range_has_no_cap():
    assert fullscale.linear_range(0.05, PLANNED) == pytest.approx((1.15, 1.25))


def test_a1_swing_of_the_design_review_just_holds_full_scale():
    # +-1.2 V at vc = vref +- 150 mV needs o1 at 2.75 and 0.05 V
    swing = fullscale.Swing(o1_high=2.75, o1_low=0.05, iout_high=math.inf, iout_low=-math.inf)
    assert fullscale.full_scale(0.15, swing)[0] == pytest.approx(1.2)
    assert fullscale.full_scale(-0.15, swing)[1] == pytest.approx(1.2)
    assert fullscale.full_scale(0.16, swing)[0] == pytest.approx(1.19)


def test_a2_limit_binds_at_every_command():
    swing = fullscale.Swing(o1_high=3.5, o1_low=-1.0, iout_high=2.5, iout_low=0.4)
    for command in (-0.15, 0.0, 0.15):
        assert fullscale.full_scale(command, swing) == pytest.approx((1.1, 1.0))


# -----------------------------------------------------------------------------
# Fit against the supply
# -----------------------------------------------------------------------------

def test_supply_line_through_two_supplies():
    line = fullscale.fit_supply([3.0, 3.0, 3.6], [2.95, 2.95, 3.55])
    assert line(3.3) == pytest.approx(3.25)
    assert line.slope == pytest.approx(1.0)


def test_supply_line_refuses_one_supply():
    with pytest.raises(fullscale.ModelError):
        fullscale.fit_supply([3.0, 3.0], [2.9, 2.95])


def test_model_fills_in_between_supplies():
    observations = [("o1_high", 3.0, 2.6), ("o1_high", 3.6, 3.2),
                    ("o1_low", 3.6, 0.2), ("o1_low", 3.0, 0.2)]
    model = fullscale.HeadroomModel(observations)
    assert model.full_scale(0.15, 3.0) == pytest.approx((1.05, 1.2))
    assert model.full_scale(0.15, 3.1) == pytest.approx((1.15, 1.2))
    assert model.linear_range(-0.15, 3.3) == pytest.approx((1.65, 1.05))


def test_unobserved_limit_never_binds():
    model = fullscale.HeadroomModel([("o1_high", 3.0, 2.6), ("o1_high", 3.6, 3.2),
                                     ("iout_low", 3.0, 0.3), ("iout_low", 3.6, 0.3)])
    assert model.linear_range(-0.15, 3.0) == pytest.approx((1.35, 1.1))
    assert model.limit("iout_high", 3.3) == math.inf and model.limit("o1_low", 3.3) == -math.inf


def test_side_without_any_limit_is_refused():
    with pytest.raises(fullscale.ModelError):
        fullscale.HeadroomModel([("o1_high", 3.0, 2.6), ("o1_high", 3.6, 3.2)])


def test_grid_is_indexed_by_supply_then_command():
    model = fullscale.HeadroomModel([("o1_high", 3.0, 2.6), ("o1_high", 3.6, 3.2),
                                     ("iout_low", 3.0, 0.3), ("iout_low", 3.6, 0.3)])
    positive, negative = model.grid([-0.15, 0.0, 0.15], [3.0, 3.3])
    assert positive.shape == (2, 3)
    assert positive[0] == pytest.approx([1.2, 1.2, 1.05])
    assert negative[1] == pytest.approx([1.1, 1.1, 1.1])


def test_unknown_limit_is_refused():
    with pytest.raises(fullscale.ModelError):
        fullscale.HeadroomModel([("o2_high", 3.0, 2.6)])
