# =============================================================================
# test_comp_region.py: region map measurement, hand values
# =============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import comp_region  # noqa: E402
import measure  # noqa: E402
from channels import quiet  # noqa: E402
import write_comp_region  # noqa: E402
from model import channel as model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
WINDOW = (-1.25, 1.75)


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rs, gap", [(4e6, 8 * 40e-12 * 4e6 * 100e6 / 104e6), (20e6, 8 * 40e-12 * 20e6 * 100e6 / 120e6),
                                     (0.5e6, 500e-6)])
def test_record_follows_rs_cm(rs, gap):
    record = comp_region.record_for(model.Cell(rs=rs))
    assert record.second - record.first == pytest.approx(gap, abs=0.5e-6)
    assert record.stop - record.second == pytest.approx(record.second - record.first, rel=1e-9)
    assert comp_region.FINE_GRID <= record.grid <= comp_region.COARSE_GRID


def test_uncompensated_tau_at_20_mohm():
    # Cm (Rs || Rm) = 40 pF * 16.67 MOhm, which a 500 us gap would cut short
    channel = quiet(lag_zero=0.1e-6, lag_step=1e-9)
    cell = model.Cell(rs=20e6)
    step = comp_region.model_step(channel, cell, 0, 0, comp_region.record_for(cell))
    assert step["tau"] == pytest.approx(666.7e-6, rel=0.01)
    assert step["overshoot"] == pytest.approx(0.0, abs=0.05)
    assert step["drift"] < comp_region.DRIFT_LIMIT

    # comp_step's 500 us reads a tau far too short, and the drift shows it
    short = comp_region.model_step(channel, cell, 0, 0, comp_region.Record(200e-6, 700e-6, 1200e-6, 1e-6))
    assert short["tau"] < 0.5 * 666.7e-6
    assert short["drift"] > comp_region.DRIFT_LIMIT
    assert not comp_region.settles(short, WINDOW)


def test_coarse_grid_adds_no_delay():
    cell = model.Cell()
    fine = comp_region.model_step(quiet(), cell, 24, 10, comp_region.record_for(cell, grid=0.1e-6))
    coarse = comp_region.model_step(quiet(), cell, 24, 10, comp_region.record_for(cell, grid=2e-6))
    assert coarse["tau"] == pytest.approx(fine["tau"], abs=0.1e-6)
    assert coarse["overshoot"] == pytest.approx(fine["overshoot"], abs=0.05)


def test_a1_output_carries_the_seal_current():
    # pip alone on a 100 MOhm seal: o1 = pip (1 + Rf / seal), so -80 and
    # +20 mV give -84 and +21 mV
    channel = quiet(cf=1e-18, c_pip=1e-18, lag_zero=0.1e-6, lag_step=1e-9)
    cell = model.Cell(rs=1e12, cm=1e-18, rm=1e12, electrode=1e-18)
    step = comp_region.model_step(channel, cell, 0, 0, comp_region.record_for(cell, grid=0.1e-6))
    assert step["o1_low"] == pytest.approx(-0.084, abs=0.5e-3)
    assert step["o1_high"] == pytest.approx(0.021, abs=0.5e-3)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tail_drift_of_an_exponential(sign):
    # 1 - exp(-t / 100 us) over a 400 us segment, with 20 us means from 330
    # and from 380 us, each exp(-a / tau) times (1 - exp(-0.2)) / 0.2 from one
    time = np.arange(-50e-6, 400e-6, 0.1e-6)
    value = sign * np.where(time > 0, 1 - np.exp(-time / 100e-6), 0.0)
    drift = comp_region.tail_drift(time, value, 0.0, 400e-6)
    mean = (1 - np.exp(-0.2)) / 0.2
    expected = (np.exp(-3.3) - np.exp(-3.8)) * mean / (1 - np.exp(-3.8) * mean)
    assert drift == pytest.approx(expected, rel=0.01)


def test_tail_drift_refuses_a_flat_or_short_record():
    time = np.arange(-50e-6, 400e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        comp_region.tail_drift(time, np.zeros_like(time), 0.0, 400e-6)
    with pytest.raises(measure.MeasureError):
        comp_region.tail_drift(time[:5], np.ones(5), 0.0, 400e-6)


# -----------------------------------------------------------------------------
# Rows and codes
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("tau, overshoot, reversals, drift, output, expected", [
    (69.9e-6, 9.9, 2, 0.001, (-1.2, 1.7), True),
    (70.1e-6, 9.9, 2, 0.001, (-1.2, 1.7), False),
    (69.9e-6, 10.1, 2, 0.001, (-1.2, 1.7), False),
    (69.9e-6, 9.9, 3, 0.001, (-1.2, 1.7), False),
    (69.9e-6, 9.9, 2, 0.01, (-1.2, 1.7), False),
    (69.9e-6, 9.9, 2, 0.001, (-1.3, 1.7), False),
    (69.9e-6, 9.9, 2, 0.001, (-1.2, 1.8), False)])
def test_meets_both_rows_and_settles(tau, overshoot, reversals, drift, output, expected):
    step = {"tau": tau, "overshoot": overshoot, "reversals": reversals, "drift": drift,
            "o1_low": output[0], "o1_high": output[1]}
    assert comp_region.meets(step, WINDOW) is expected


def test_headroom_from_the_corner(monkeypatch):
    # 0.15 V inside each rail at 3.0 V, from vref at 1.4 V
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    monkeypatch.setenv("SIGNOFF_VREF", "1.4")
    assert comp_region.headroom() == pytest.approx((-1.25, 1.45), abs=1e-12)
    monkeypatch.delenv("SIGNOFF_VREF")
    with pytest.raises(KeyError):
        comp_region.headroom()


def test_nearest_code_and_top():
    # Rcomp is 1.6 * code / 64 * 5 MOhm, 125 kOhm a code
    channel = quiet()
    assert comp_region.nearest_code(channel, 3.0e6) == 24
    assert comp_region.nearest_code(channel, 3.07e6) == 25
    assert comp_region.nearest_code(channel, 0.0) == 0
    assert comp_region.nearest_code(channel, 18e6) == 63
    assert not comp_region.beyond_top(channel, 7.9e6)
    assert comp_region.beyond_top(channel, 18e6)


def test_code_ranges():
    assert comp_region.code_ranges([3, 4, 5, 7, 9, 10]) == "3-5, 7, 9-10"
    assert comp_region.code_ranges([12]) == "12"
    assert comp_region.code_ranges([]) == ""


def synthetic_rows(taus, overshoots):
    rows = []
    for code, (tau, overshoot) in enumerate(zip(taus, overshoots)):
        row = {"lag_code": code, "stable": 1, "settled": 0, "meets": 0, "failure": ""}
        if tau is not None:
            row["step"] = {"tau": tau, "overshoot": overshoot, "reversals": 1, "drift": 0.0, "o1_low": -0.5,
                           "o1_high": 0.5}
            row["settled"] = int(comp_region.settles(row["step"], WINDOW))
            row["meets"] = int(comp_region.meets(row["step"], WINDOW))
        rows.append(row)
    return rows


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_fastest_meeting_code(order):
    taus = [50e-6, 40e-6, 45e-6, 80e-6][::order]
    overshoots = [1.0, 12.0, 3.0, 0.0][::order]
    found, meeting = comp_region.summary(synthetic_rows(taus, overshoots))
    fastest = 2 if order == 1 else 1
    assert found["best_code"] == fastest
    assert found["best_tau_us"] == "45.00"
    assert found["settled_tau_us"] == "45.00"
    assert len(meeting) == 2


def test_summary_without_a_meeting_code():
    found, meeting = comp_region.summary(synthetic_rows([90e-6, 75e-6], [0.0, 5.0]))
    assert not meeting
    assert "best_code" not in found
    assert found["settled_tau_us"] == "75.00"


# -----------------------------------------------------------------------------
# Region edge
# -----------------------------------------------------------------------------

def synthetic_map(held):
    return {(rs, comp): {"held": (rs, comp) in held} for rs in (2, 4, 8) for comp in (50, 70, 90)}


def test_region_edge_on_a_synthetic_map():
    held = {(2, 70), (2, 90), (4, 50), (4, 70)}
    assert comp_region.region_edge(synthetic_map(held)) == (4, 70)
    assert comp_region.region_edge(synthetic_map(set())) is None


def test_held_ranges_on_a_synthetic_map():
    rows = [{"rs_mohm": 2.0, "comp_pct": comp, "held": comp in (70, 75, 80)} for comp in (60, 65, 70, 75, 80, 85)]
    rows += [{"rs_mohm": 4.0, "comp_pct": comp, "held": comp in (60, 70)} for comp in (60, 65, 70, 75)]
    rows += [{"rs_mohm": 8.0, "comp_pct": comp, "held": False} for comp in (60, 70)]
    assert write_comp_region.held_ranges(rows) == {2.0: "70-80%", 4.0: "60%, 70%", 8.0: "none"}


# -----------------------------------------------------------------------------
# Records read by the writer
# -----------------------------------------------------------------------------

def test_writer_reads_a_known_map():
    condition, rows = write_comp_region.read_map(os.path.join(CASES, "comp_region_map.csv"))
    assert condition.startswith("tt (tt, 3.3 V, 27 C)")
    held = [(row["rs_mohm"], row["comp_pct"]) for row in rows if row["held"]]
    assert held == [(4.0, 70.0), (4.0, 75.0)]
    assert rows[2]["best_tau_us"] == pytest.approx(43.23)
    assert rows[0]["best_tau_us"] is None


@pytest.mark.parametrize("name", ["comp_region_map_garbled.csv", "comp_region_map_no_column.csv",
                                  "comp_region_map_missing.csv"])
def test_writer_refuses_a_garbled_map(name):
    with pytest.raises(write_comp_region.RecordError):
        write_comp_region.read_map(os.path.join(CASES, name))


@pytest.mark.parametrize("order", [1, -1])
def test_transistor_candidates_from_both_ends(order):
    held = [(2, 60), (2, 70), (7, 75), (7, 80), (10, 75)]
    keys = (held + [(4, 75), (12, 50), (2, 90)])[::order]
    points = {key: {"held": key in held} for key in keys}
    found = comp_region.candidates(points)
    assert found["small"][:2] == [(2, 70), (2, 60)]
    assert found["edge"][:3] == [(10, 75), (7, 80), (7, 75)]
    assert found["specification"] == [(4, 75)]


def compared_point(name, model_tau, transistor_tau, model_overshoot, transistor_overshoot, reversals=1):
    return {"point": name, "model_tau_us": model_tau, "transistor_tau_us": transistor_tau,
            "model_overshoot_pct": model_overshoot, "transistor_overshoot_pct": transistor_overshoot,
            "transistor_reversals": reversals, "a1_rail_us": 0.0}


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_names_the_worst_point_and_its_sign(order):
    points = [compared_point("small", 40.0, 50.0, 2.0, 1.0), compared_point("edge", 66.0, 60.0, 0.0, 3.0, 3)]
    text = write_comp_region.agreement({"tt": {"points": points[::order]}})
    assert "within 20.0%" in text and "(-20.0% at tt, small)" in text
    assert "within 3.0 points (-3.0 at tt, edge)" in text
    assert "at tt, edge (3 reversals)" in text


def test_held_electrodes_with_a_refined_top():
    entries = [{"electrode_pf": value, "meeting_codes": codes} for value, codes in
               [(4.5, "0-2"), (3.5, ""), (6.0, ""), (4.0, "0-1"), (5.0, "2-4"), (5.5, "4-6"), (5.75, "6")]]
    assert write_comp_region.held_electrodes(entries) == "4.00-5.75"
    assert write_comp_region.held_electrodes(entries[1:3]) == "none"
