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
from model.channel import ModelError  # noqa: E402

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


# -----------------------------------------------------------------------------
# C-fast
# -----------------------------------------------------------------------------

def cfast_channel(**changes):
    # 1.4 * 10 pF / 128 = 0.109375 pF a code
    return quiet(cinj=10e-12, cfast_k=1.4, **changes)


@pytest.mark.parametrize("electrode, code", [(5e-12, 48), (10e-12, 94), (13.45e-12, 126), (1e-12, 12)])
def test_cfast_code_nearest_electrode_and_pip(electrode, code):
    # (electrode + 0.3 pF) / 0.109375 pF: 48.5, 94.2, 125.7 and 11.9
    assert comp_region.cfast_code(cfast_channel(), electrode) == code


@pytest.mark.parametrize("c_pip, electrode", [(0.3e-12, 13.6e-12), (0.3e-12, 20e-12), (0.03e-12, 0.0)])
def test_cfast_code_refused_at_an_end_of_the_array(c_pip, electrode):
    # 127.1 and 185.6 lie at or beyond the top, and 0.03 pF alone asks for 0
    assert comp_region.cfast_code(cfast_channel(c_pip=c_pip), electrode) is None


@pytest.mark.parametrize("electrode", [float("nan"), -1e-12])
def test_cfast_code_refuses_a_garbled_electrode(electrode):
    with pytest.raises(ModelError):
        comp_region.cfast_code(cfast_channel(), electrode)


def test_left_over_after_neutralizing():
    # 5.3 pF less 48 * 0.109375 pF
    channel = cfast_channel()
    assert comp_region.left_over(channel, 5e-12, 48) == pytest.approx(0.05e-12, rel=1e-6)
    assert comp_region.left_over(channel, 5e-12, 0) == pytest.approx(5.3e-12, rel=1e-6)


@pytest.mark.parametrize("driver, expected", [(None, True), ((-1.2, 1.7), True), ((-1.3, 1.7), False),
                                              ((-1.2, 1.8), False)])
def test_meets_with_the_driver_inside_the_window(driver, expected):
    step = {"tau": 40e-6, "overshoot": 2.0, "reversals": 1, "drift": 0.001, "o1_low": -0.5, "o1_high": 0.5}
    if driver is not None:
        step.update(vn_low=driver[0], vn_high=driver[1])
    assert comp_region.meets(step, WINDOW) is expected


def test_model_step_follows_the_driver_with_cfast():
    # compensation off and r3f = r3a, so vc goes from -80 to +20 mV and A6
    # drives 2.4 times that: -192 and +48 mV
    channel = cfast_channel()
    cell = model.Cell()
    record = comp_region.record_for(cell)
    step = comp_region.model_step(channel, cell, 0, 10, record, cfast=48)
    assert step["vn_low"] == pytest.approx(-0.192, abs=1e-3)
    assert step["vn_high"] == pytest.approx(0.048, abs=1e-3)
    assert "vn_low" not in comp_region.model_step(channel, cell, 0, 10, record)


def test_code_rows_take_the_short_lag_with_cfast():
    # 0.15 + 0.3 * 10 us against 12 + 0.6 * 10 us
    channel = cfast_channel()
    cell = model.Cell(rs=2e6)
    record = comp_region.record_for(cell)
    short = comp_region.code_rows(channel, cell, 10, record, WINDOW, cfast=48)
    assert short[10]["lag_us"] == "3.15"
    assert short[10]["vn_low_v"] < short[10]["vn_high_v"]
    assert comp_region.code_rows(channel, cell, 10, record, WINDOW)[10]["lag_us"] == "18.00"


def test_electrode_beyond_the_array_is_not_simulated():
    channel = cfast_channel()
    held, found, rows, code = comp_region.electrode_held(channel, WINDOW, 14e-12, 24, with_cfast=True)
    assert (held, found, rows, code) == (False, {"beyond_array": 1}, [], None)


def test_candidates_with_the_cfast_specification_point():
    points = {key: {"held": True} for key in [(2, 80), (4, 80), (9, 80)]}
    found = comp_region.candidates(points, comp_region.SPECIFICATION_POINT_CFAST)
    assert found["specification"] == [(4, 80)]
    assert found["small"][0] == (2, 80) and found["edge"][0] == (9, 80)


# -----------------------------------------------------------------------------
# C-fast records read by the writer
# -----------------------------------------------------------------------------

CONDITION = "# tt (tt, 3.3 V, 27 C), C-fast code 47 (5.139 pF neutralized)\n"


def write_case(folder, name, fields, rows):
    path = folder / name
    path.write_text(CONDITION + ",".join(fields) + "\n" + "".join(",".join(row) + "\n" for row in rows))
    return str(path)


def cfast_map_row(cfast_code="47", meeting="0-12", best=("0", "32.77", "2.42")):
    values = {"rs_mohm": "4", "comp_pct": "80", "comp_code": "26", "rcomp_mohm": "3.224", "comp_set_pct": "80.6",
              "beyond_top": "0", "gap_us": "1231", "grid_us": "0.985", "stable_codes": "64", "railed_codes": "0",
              "meeting_codes": meeting, "best_code": best[0], "best_tau_us": best[1], "best_overshoot_pct": best[2],
              "settled_tau_us": best[1], "failures": "0", "cfast_code": cfast_code, "left_ff": "-10.0"}
    return [values[field] for field in comp_region.CFAST_MAP_FIELDS]


def test_writer_reads_a_cfast_map(tmp_path):
    path = write_case(tmp_path, "map_cfast.csv", comp_region.CFAST_MAP_FIELDS, [cfast_map_row()])
    condition, rows = write_comp_region.read_map(path, cfast=True)
    assert condition.endswith("(5.139 pF neutralized)")
    assert rows[0]["held"] and rows[0]["cfast_code"] == 47 and rows[0]["left_ff"] == -10.0
    assert rows[0]["best_tau_us"] == pytest.approx(32.77)


@pytest.mark.parametrize("row, fields", [
    (cfast_map_row(cfast_code="0"), comp_region.CFAST_MAP_FIELDS),
    (cfast_map_row(cfast_code="x"), comp_region.CFAST_MAP_FIELDS),
    (cfast_map_row(cfast_code=""), comp_region.CFAST_MAP_FIELDS),
    (cfast_map_row()[:-2], comp_region.MAP_FIELDS)])
def test_writer_refuses_a_garbled_cfast_map(tmp_path, row, fields):
    path = write_case(tmp_path, "map_cfast.csv", fields, [row])
    with pytest.raises(write_comp_region.RecordError):
        write_comp_region.read_map(path, cfast=True)


def electrode_row(electrode, meeting, cfast_code, beyond):
    values = {"electrode_pf": electrode, "comp_code": "24", "stable_codes": "64", "railed_codes": "0",
              "meeting_codes": meeting, "best_code": "0" if meeting else "", "best_tau_us": "40.0" if meeting else "",
              "best_overshoot_pct": "1.0" if meeting else "", "settled_tau_us": "", "failures": "0",
              "cfast_code": cfast_code, "left_ff": "1.0" if cfast_code else "", "beyond_array": beyond}
    return [values[field] for field in comp_region.CFAST_ELECTRODE_FIELDS]


def test_writer_reads_the_cfast_electrode_range(tmp_path):
    rows = [electrode_row("13.750", "", "", "1"), electrode_row("5.000", "0-20", "47", "0"),
            electrode_row("13.500", "0-3", "125", "0")]
    path = write_case(tmp_path, "electrode_cfast.csv", comp_region.CFAST_ELECTRODE_FIELDS, rows)
    entries = write_comp_region.read_electrode(path, cfast=True)
    assert write_comp_region.held_electrodes(entries) == "5.00-13.50"
    lines, complete = write_comp_region.electrode_table({"tt": {"cfast_electrode": entries}}, "cfast_electrode")
    assert complete
    assert lines[1].split()[:4] == ["Corner", "Code", "C-fast", "Held"]
    assert lines[3].split() == ["tt", "24", "125", "5.00-13.50", "13.50", "0-3", "40.0", "1.0", "0-20"]


def test_writer_refuses_an_electrode_held_beyond_the_array(tmp_path):
    path = write_case(tmp_path, "electrode_cfast.csv", comp_region.CFAST_ELECTRODE_FIELDS,
                      [electrode_row("14.000", "0-3", "", "1")])
    with pytest.raises(write_comp_region.RecordError):
        write_comp_region.read_electrode(path, cfast=True)


def test_agreement_of_the_cfast_points():
    points = [compared_point("specification", 32.8, 32.3, 2.4, 3.2)]
    text = write_comp_region.agreement({"tt": {"points": [], "cfast_points": points}}, "cfast_points")
    assert "within 1.5% of the transistors' at every point compared (+1.5% at tt, specification)" in text
    assert "within 0.8 points (-0.8 at tt, specification)" in text
    assert write_comp_region.agreement({"tt": {"points": points, "cfast_points": []}},
                                       "cfast_points") == "No point was compared."
