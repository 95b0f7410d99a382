# =============================================================================
# test_datasheet.py: datasheet tables, hand values
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import write_datasheet as datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def entries(where_values):
    return [{"where": where, "value": str(value)} for where, value in where_values]


# -----------------------------------------------------------------------------
# Worst of the samples
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0.002, 0.009), (0.009, 0.002)])
def test_worst_sample_of_a_max_row(order):
    rows = entries([("tt sample 1", order[0]), ("tt sample 2", order[1]), ("slow", 0.004)])
    cells = datasheet.corner_cells(rows, {"max": 0.1})
    assert cells[0] == "0.0090 (worst of 2)"
    assert cells[1] == "0.0040"
    assert cells[2:] == ["-", "-"]


@pytest.mark.parametrize("order", [(61.5, 70.2), (70.2, 61.5)])
def test_worst_sample_of_a_min_row(order):
    rows = entries([("fast sample 1", order[0]), ("fast sample 2", order[1])])
    assert datasheet.corner_cells(rows, {"min": 45})[3] == "61.5 (worst of 2)"


def test_sigma_row_is_read_as_one_value():
    rows = entries([("tt, sigma of 30 samples", 1.3679)])
    assert datasheet.corner_cells(rows, {"max": 3})[0] == "1.37"


def test_numbers_keep_three_figures():
    assert [datasheet.number(v) for v in (6.42457, 172.3, 0.0011, -2.66, 0, 37.0)] == ["6.42", "172", "0.0011",
                                                                                         "-2.66", "0", "37"]


# -----------------------------------------------------------------------------
# Device area
# -----------------------------------------------------------------------------

def test_device_area():
    # 2 x 10 x 2 gate, 1 x 100 resistor body, 3 x 10 x 10 plate
    assert datasheet.device_area(os.path.join(CASES, "area_block.spice")) == pytest.approx(440.0)


def test_device_area_refuses_a_device_without_size(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text("XR1 a b vss sky130_fd_pr__res_high_po W=1 mult=1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.device_area(str(path))


def test_copies_follow_the_hierarchy():
    definitions = datasheet.subcircuits([os.path.join(CASES, "placed_levels.spice")])
    assert datasheet.copies("top", definitions) == {"level": 2, "leaf": 3}


def test_leaf_area_needs_its_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SIGNOFF", str(tmp_path))
    assert datasheet.leaf_area("opamp") is None
    (tmp_path / "opamp").mkdir()
    (tmp_path / "opamp" / "report.json").write_text('{"figures": {"bias.area_um2": 10}}')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.leaf_area("opamp")
    (tmp_path / "opamp" / "report.json").write_text('{"figures": {"opamp.area_um2": 4800.5}}')
    assert datasheet.leaf_area("opamp") == pytest.approx(4800.5)


# -----------------------------------------------------------------------------
# Run records
# -----------------------------------------------------------------------------

def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vos_mv = -1.25\nnoise line\nvos_comp_mv = 2.5e+00\n")
    assert datasheet.printed(str(log), ["vos_mv", "vos_comp_mv"]) == {"vos_mv": -1.25, "vos_comp_mv": 2.5}


@pytest.mark.parametrize("text", ["vos_mv = -1.25\n", "vos_mv = -1.25\nvos_comp_mv = n/a\n"])
def test_printed_refuses_a_missing_figure(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(str(log), ["vos_mv", "vos_comp_mv"])


def test_offset_needs_thirty_samples(tmp_path, monkeypatch):
    folder = tmp_path / "hauclamp" / "spec" / "offset"
    for sample in range(1, 30):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("vos_mv = 1\nvos_comp_mv = 2\nvos_modes_mv = 2\n")
    monkeypatch.setattr(datasheet, "SIGNOFF", str(tmp_path))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.offset_table()


def test_offset_sigma(tmp_path, monkeypatch):
    folder = tmp_path / "hauclamp" / "spec" / "offset"
    for sample in range(1, 31):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        sign = 1 if sample % 2 else -1
        (run / "run.log").write_text(f"vos_mv = {sign * 1.0}\nvos_comp_mv = {sign * 3.0}\n"
                                     f"vos_modes_mv = {sign * 2.0}\n")
    monkeypatch.setattr(datasheet, "SIGNOFF", str(tmp_path))
    table = datasheet.offset_table()
    # +-1, +-3 and +-2 in equal numbers: sample sigma sqrt(30 / 29) times the value
    assert "1.02" in table and "3.05" in table and "2.03" in table
