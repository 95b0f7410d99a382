# =============================================================================
# test_loop_probe.py: loop probe against an ideal two-pole follower
# =============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DECK = os.path.join(ROOT, "tests", "cases", "loop_two_pole.sp")


def expected(rout, cload):
    """Margin and crossover of 1e4 / ((1 + s/w1)(1 + s/w2)(1 + s Rout Cload))."""
    f = np.logspace(5, 9, 400001)
    s = 2j * np.pi * f
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 30e6)) * (1 + s * rout * cload))
    k = np.nonzero(np.abs(gain) <= 1.0)[0][0]
    return 180.0 + np.degrees(np.angle(gain[k])), f[k]


def probe(folder, probe_side, rout, cload):
    """Margin and crossover that the probe and measure.py give for the deck."""
    deck = folder / "loop_two_pole.sp"
    text = open(DECK).read().replace(".param probe_side = 1  rout = 2k  cload = 20p",
                                     f".param probe_side = {probe_side}  rout = {rout}  cload = {cload}")
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "ROOT": ROOT})
    assert result.returncode == 0, result.stdout + result.stderr
    frequency, gain = measure.read_response(str(folder / "loop_two_pole.dat"))
    return measure.phase_margin(frequency, gain)


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# Injected at the load, the current divides between Rout and Cload, which
# are equal near 4 MHz, so the current ratio weighs as much as the voltage
# ratio. Injected at the amplifier's output, Rout is on the feedback side.
@pytest.mark.parametrize("probe_side", [1, 0])
@pytest.mark.parametrize("rout, cload", [(2e3, 20e-12), (1e3, 20e-12), (4e3, 20e-12)])
def test_probe_margin_of_two_pole_follower(tmp_path, probe_side, rout, cload):
    margin, crossing = probe(tmp_path, probe_side, rout, cload)
    true_margin, true_crossing = expected(rout, cload)
    assert margin == pytest.approx(true_margin, abs=0.5)
    assert crossing == pytest.approx(true_crossing, rel=0.02)


def test_probe_tells_the_load_doubled(tmp_path):
    light, _ = probe(tmp_path, 1, 2e3, 20e-12)
    heavy, _ = probe(tmp_path, 1, 2e3, 40e-12)
    assert light - heavy > 5.0
