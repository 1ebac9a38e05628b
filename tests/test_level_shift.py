# ----------------------------------------------------------------------------
# test_level_shift.py
# Known answers of the level-shifter delays
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rssi.level_shift import LINES, edges, figures, flip_delays
from rssi.spicedata import BenchDataError, read_table

VDDD = 1.2
VDDA = 3.6
TIME = np.linspace(0, 100e-9, 10001)


def wave(steps, high, start=0.0, edge=0.2e-9):
    """Linear edges of the given width, centred on each (time, level) step."""
    values = np.full(TIME.shape, start * high)
    level = start
    for moment, after in steps:
        ramp = np.clip((TIME - moment) / edge + 0.5, 0, 1)
        values = values + (after - level) * high * ramp
        level = after
    return values


DRIVER = wave([(10e-9, 1), (50e-9, 0)], VDDD)
SHIFTED = wave([(13e-9, 1), (55e-9, 0)], VDDA)
COMPLEMENT = wave([(14e-9, 0), (52e-9, 1)], VDDA, start=1)


def test_edges_in_both_directions():
    times, directions = edges(TIME, DRIVER, VDDD / 2, 0.2 * VDDD)
    assert times == pytest.approx([10e-9, 50e-9], abs=1e-12)
    assert list(directions) == [1, -1]


def test_known_delays():
    directions, delays, stray = flip_delays(TIME, DRIVER, SHIFTED, VDDD / 2, VDDA / 2)
    assert list(directions) == [1, -1]
    assert delays == pytest.approx([3e-9, 5e-9], abs=1e-12)
    assert stray == 0


def test_complement_is_inverted():
    _, delays, _ = flip_delays(TIME, DRIVER, COMPLEMENT, VDDD / 2, VDDA / 2, inverted=True)
    assert delays == pytest.approx([4e-9, 2e-9], abs=1e-12)


def test_complement_taken_as_true_misses_every_flip():
    _, delays, stray = flip_delays(TIME, DRIVER, COMPLEMENT, VDDD / 2, VDDA / 2)
    assert np.all(np.isnan(delays))
    assert stray == 2


def test_output_that_stays_high_misses_the_falling_edge():
    stuck = wave([(13e-9, 1)], VDDA)
    _, delays, _ = flip_delays(TIME, DRIVER, stuck, VDDD / 2, VDDA / 2)
    assert delays[0] == pytest.approx(3e-9, abs=1e-12)
    assert math.isnan(delays[1])


def test_ringing_about_the_threshold_counts_once():
    # Up to 0.1 V past half of vdda at 12 ns, back to 0, then the full flip at 15 ns.
    ringing = wave([(12e-9, 0.5 + 0.1 / VDDA), (12.5e-9, 0), (15e-9, 1), (55e-9, 0)], VDDA)
    times, _ = edges(TIME, ringing, VDDA / 2, 0.2 * VDDA)
    assert len(times) == 2
    _, delays, _ = flip_delays(TIME, DRIVER, ringing, VDDD / 2, VDDA / 2)
    assert delays[0] == pytest.approx(5e-9, abs=1e-12)


def table(**columns):
    names = ["time"] + list(columns)
    return names, np.column_stack([TIME] + list(columns.values()))


def test_figures_of_two_lines():
    slow = wave([(60e-9, 1), (80e-9, 0)], VDDD)
    names, data = table(
        vdda=np.full(TIME.shape, VDDA), vddd=np.full(TIME.shape, VDDD),
        driver_az=DRIVER, shifted_az=SHIFTED, complement_az=COMPLEMENT,
        driver_en_d=slow, shifted_en_d=wave([(61e-9, 1), (81e-9, 0)], VDDA),
        complement_en_d=wave([(67e-9, 0), (81e-9, 1)], VDDA, start=1))
    result = figures(names, data, lines=("az", "en_d"))
    assert result["delay_az_ns"] == pytest.approx(5.0, abs=1e-3)
    assert result["delay_en_d_ns"] == pytest.approx(7.0, abs=1e-3)
    assert result["delay_rise_max_ns"] == pytest.approx(7.0, abs=1e-3)
    assert result["delay_fall_max_ns"] == pytest.approx(5.0, abs=1e-3)
    assert result["driver_edges"] == 4
    assert result["missed_flips"] == 0
    assert result["stray_flips"] == 0


def test_channel_lines_include_the_reset_phases():
    assert len(LINES) == 13
    assert {"dsw", "short", "pre"} <= set(LINES)


def test_line_absent_from_the_table_is_refused():
    names, data = table(vdda=np.full(TIME.shape, VDDA), vddd=np.full(TIME.shape, VDDD),
                        driver_az=DRIVER, shifted_az=SHIFTED, complement_az=COMPLEMENT)
    with pytest.raises(BenchDataError, match="dsw"):
        figures(names, data, lines=("az", "dsw"))
    with pytest.raises(BenchDataError):
        figures(names, data)


def test_unknown_line_in_the_table_is_refused():
    names, data = table(vdda=np.full(TIME.shape, VDDA), vddd=np.full(TIME.shape, VDDD),
                        driver_az=DRIVER, shifted_az=SHIFTED, complement_az=COMPLEMENT,
                        driver_az_n=DRIVER)
    with pytest.raises(BenchDataError, match="az_n"):
        figures(names, data, lines=("az",))


def test_missing_complement_is_refused():
    names, data = table(vdda=np.full(TIME.shape, VDDA), vddd=np.full(TIME.shape, VDDD),
                        driver_az=DRIVER, shifted_az=SHIFTED)
    with pytest.raises(BenchDataError):
        figures(names, data, lines=("az",))


def test_driver_that_never_switches_is_refused():
    names, data = table(vdda=np.full(TIME.shape, VDDA), vddd=np.full(TIME.shape, VDDD),
                        driver_az=np.zeros(TIME.shape), shifted_az=SHIFTED, complement_az=COMPLEMENT)
    with pytest.raises(BenchDataError):
        figures(names, data, lines=("az",))


def test_absent_supply_is_refused():
    names, data = table(vdda=np.full(TIME.shape, VDDA), vddd=np.zeros(TIME.shape),
                        driver_az=DRIVER, shifted_az=SHIFTED, complement_az=COMPLEMENT)
    with pytest.raises(BenchDataError):
        figures(names, data, lines=("az",))


def test_garbled_table_is_refused(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text(" time vdda vddd driver_az\n 0 3.6 1.2 0\n 1e-9 3.6 x 1.2\n")
    with pytest.raises(BenchDataError):
        read_table(path)
