# =============================================================================
# test_fullscale_bench.py: usable full scale from synthetic transfer records
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fullscale  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "fullscale.py")
STEP = 0.05
RF = 5e6
BATH = 1.4
NAMES = ["v-sweep", "i(vpipette)", "v(iout)", "v(pip)", "v(xdut.o1)", "v(xdut.vc)",
         "v(vref)", "v(vclamp)", "v(vdd)"]


def transfer(clip_high=None, clip_low=None, command=0.0, span=(1.5, 1.7), shift=0.3,
             bow_edge=None, pipette_edge=None):
    """Columns of a sweep in steps of STEP at iout, as the bench writes them.

    The sweep misses zero current by shift steps. clip_high and clip_low
    clip iout hard at that distance from vref, bow_edge adds a deviation of
    (x / bow_edge)^4 times 1.2 mV to iout and pipette_edge one of
    (x / pipette_edge)^4 times 1 mV to the pipette, where x is the ideal
    output.
    """
    output = (np.arange(-round(span[0] / STEP), round(span[1] / STEP) + 1) + shift) * STEP
    current = output / RF
    iout = BATH + output
    if bow_edge is not None:
        iout -= np.sign(output) * 1.2e-3 * (output / bow_edge) ** 4
    if clip_high is not None:
        iout = np.minimum(iout, BATH + clip_high)
    if clip_low is not None:
        iout = np.maximum(iout, BATH - clip_low)
    vc = BATH + command
    pipette = np.full_like(output, vc)
    if pipette_edge is not None:
        pipette += np.sign(output) * 1e-3 * (output / pipette_edge) ** 4
    o1 = iout - BATH + vc
    ones = np.ones_like(output)
    return np.column_stack([output, current, iout, pipette, o1, ones * vc, ones * BATH,
                            ones * (BATH - command), ones * 3.0])


def write(path, columns, names=NAMES):
    np.savetxt(path, columns, header=" ".join(names), comments="")


def measured(columns, names=NAMES):
    index = {name: k for k, name in enumerate(names)}
    return fullscale.full_scale(columns[:, index["i(vpipette)"]], columns[:, index["v(iout)"]],
                                columns[:, index["v(pip)"]], columns[:, index["v(xdut.o1)"]], BATH)


def run(folder, *arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("clip", [0.87, 0.912, 1.03])
def test_clip_point_found_within_one_step(clip):
    positive, negative = measured(transfer(clip_high=clip))
    assert positive.edge == pytest.approx(clip, abs=STEP)
    assert positive.full_scale == pytest.approx(clip, abs=STEP)
    assert positive.bound == "transfer"
    assert negative.full_scale == 1.2 and negative.edge is None


@pytest.mark.parametrize("shift", [0.0, 0.3, 0.9])
def test_swapped_polarity_reports_each_side(shift):
    high_clipped, _ = measured(transfer(clip_high=0.9, clip_low=1.3, shift=shift))
    _, low_clipped = measured(transfer(clip_high=1.3, clip_low=0.9, shift=shift))
    assert high_clipped.edge == pytest.approx(0.9, abs=STEP)
    assert low_clipped.edge == pytest.approx(0.9, abs=STEP)
    _, wide = measured(transfer(clip_high=0.9, clip_low=1.3, shift=shift))
    assert wide.edge == pytest.approx(1.3, abs=STEP) and wide.full_scale == 1.2


def test_falling_transfer_is_refused():
    columns = transfer(clip_high=0.9)
    columns[:, 2] = 2 * BATH - columns[:, 2]
    with pytest.raises(fullscale.MeasureError):
        measured(columns)


def test_tolerance_is_1_2_mv():
    # twice the tolerance would move the edge by 19%, several steps
    positive, negative = measured(transfer(bow_edge=0.8))
    assert positive.edge == pytest.approx(0.8, abs=STEP)
    assert negative.edge == pytest.approx(0.8, abs=STEP)


def test_pipette_bound_names_a1():
    positive, negative = measured(transfer(pipette_edge=0.7, command=0.1))
    assert positive.bound == "pipette" and negative.bound == "pipette"
    assert positive.edge == pytest.approx(0.7, abs=STEP)
    assert negative.edge == pytest.approx(0.7, abs=STEP)
    assert positive.o1 == pytest.approx(BATH + 0.1 + positive.edge, abs=2e-3)


def test_sweep_short_of_full_scale_is_refused():
    with pytest.raises(fullscale.MeasureError):
        measured(transfer(span=(1.5, 1.1)))


# -----------------------------------------------------------------------------
# Records and command line
# -----------------------------------------------------------------------------

def test_record_read_by_column_name(tmp_path):
    columns = transfer(clip_high=0.9, command=-0.15)
    order = [0, 8, 7, 6, 5, 4, 3, 2, 1]
    write(tmp_path / "fs_5m_-150mv.dat", columns[:, order], [NAMES[k] for k in order])
    record = fullscale.measure_record(tmp_path / "fs_5m_-150mv.dat")
    assert record.command == pytest.approx(-0.15)
    assert record.supply == pytest.approx(3.0)
    assert record.positive.edge == pytest.approx(0.9, abs=STEP)


@pytest.mark.parametrize("names", [("fs_5m_0mv.dat", "fs_5m_50mv.dat"),
                                   ("fs_5m_50mv.dat", "fs_5m_0mv.dat")])
def test_smallest_of_several_records_in_either_order(tmp_path, names):
    write(tmp_path / names[0], transfer(clip_high=0.9, clip_low=1.3))
    write(tmp_path / names[1], transfer(clip_high=1.3, clip_low=1.0))
    result = run(tmp_path, "fs_5m=fs_5m_*.dat")
    assert result.returncode == 0, result.stderr
    values = printed(result)
    assert values["fs_5m_pos_v"] == pytest.approx(0.9, abs=STEP)
    assert values["fs_5m_neg_v"] == pytest.approx(1.0, abs=STEP)


def test_missing_record_fails(tmp_path):
    result = run(tmp_path, "fs_5m=fs_5m_*.dat")
    assert result.returncode != 0 and "fs_5m" not in result.stdout


@pytest.mark.parametrize("garble", ["number", "column", "short"])
def test_garbled_record_fails(tmp_path, garble):
    path = tmp_path / "fs_5m_0mv.dat"
    write(path, transfer(clip_high=0.9))
    lines = path.read_text().splitlines()
    if garble == "number":
        lines[12] = lines[12].replace(lines[12].split()[2], "nan", 1)
    elif garble == "column":
        lines[0] = lines[0].replace("v(pip)", "v(pipe)")
    else:
        lines = lines[:4]
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path, "fs_5m=fs_5m_*.dat")
    assert result.returncode != 0 and "fs_5m" not in result.stdout
