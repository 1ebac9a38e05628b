# ----------------------------------------------------------------------------
# test_overload.py
# Known answers of the overload transfer
# ----------------------------------------------------------------------------

import pytest

from rssi.overload import read_run, transfer
from rssi.spicedata import BenchDataError

# dark 0.7 V, full scale 1.5 V of change, guarded frames held above it
VALUES = {"out_half_before": 1.45, "out_full": 2.2, "out_2x": 2.5, "out_4x": 2.45,
          "out_10x": 2.3, "det_low_half_before": 0.999, "det_low_full": 0.994,
          "det_low_2x": 0.94, "det_low_4x": 0.93, "det_low_10x": 0.91}


def write_log(tmp_path, values):
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return log


def test_known_transfer(tmp_path):
    points = transfer(read_run(write_log(tmp_path, VALUES)))
    assert [multiple for multiple, _, _ in points] == [0.5, 1.0, 2.0, 4.0, 10.0]
    held = [change for _, change, _ in points]
    assert held == pytest.approx([0.5, 1.0, 1.2, 1.1666667, 1.0666667], abs=1e-6)
    assert points[4][2] == pytest.approx(0.91)


def test_swapped_frames_change_the_answer(tmp_path):
    swapped = dict(VALUES, out_2x=VALUES["out_10x"], out_10x=VALUES["out_2x"])
    held = [change for _, change, _ in transfer(read_run(write_log(tmp_path, swapped)))]
    assert held[2] == pytest.approx(1.0666667, abs=1e-6)
    assert held[4] == pytest.approx(1.2, abs=1e-6)


def test_full_scale_below_half_scale_fails(tmp_path):
    backwards = dict(VALUES, out_half_before=2.2, out_full=1.45)
    with pytest.raises(BenchDataError):
        transfer(read_run(write_log(tmp_path, backwards)))


def test_missing_frame_fails(tmp_path):
    partial = {name: value for name, value in VALUES.items() if name != "det_low_4x"}
    with pytest.raises(BenchDataError):
        read_run(write_log(tmp_path, partial))


def test_garbled_value_fails(tmp_path):
    log = write_log(tmp_path, VALUES)
    log.write_text(log.read_text().replace("out_4x = 2.45", "out_4x = 2.4x5"))
    with pytest.raises(BenchDataError):
        read_run(log)
