# =============================================================================
# test_combine.py: parallel fingers folded into one device
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout", "extract"))
import combine  # noqa: E402

FINGERS = "X0 d g s b sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=4 M=40"


def values(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


def test_fingers_become_one_wide_device():
    folded = values(combine.combine_line(FINGERS))
    assert float(folded["w"]) == pytest.approx(1000.0)
    assert float(folded["ad"]) == pytest.approx(145.0)
    assert float(folded["pd"]) == pytest.approx(1011.6)
    assert float(folded["l"]) == pytest.approx(4.0)
    assert "M" not in folded and "m" not in folded


def test_suffixed_perimeter():
    line = "X3 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=1.12056k as=2 ps=0.5k w=25 l=2 M=2"
    folded = values(combine.combine_line(line))
    assert float(folded["pd"]) == pytest.approx(2241.12)
    assert float(folded["ps"]) == pytest.approx(1000.0)


def test_single_device_and_other_kinds_are_kept():
    single = "X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=1"
    resistor = "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=39.995 M=2"
    assert combine.combine_line(single) == single
    assert combine.combine_line(resistor) == resistor


def test_garbled_multiplier_fails():
    with pytest.raises(combine.CombineError):
        combine.combine_line(FINGERS.replace("M=40", "M=4x"))


def test_subcircuit_is_renamed():
    text = f".subckt opamp_flat vdd vss\n{FINGERS}\n.ends\n"
    out = combine.combine(text, "opamp").splitlines()
    assert out[0] == ".subckt opamp vdd vss"
    assert out[-1] == ".ends opamp"


def test_missing_subcircuit_fails():
    with pytest.raises(combine.CombineError):
        combine.combine(f".subckt driver_flat a b\n{FINGERS}\n.ends\n", "opamp")
