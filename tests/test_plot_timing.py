# ----------------------------------------------------------------------------
# test_plot_timing.py
# Reading of the sequencer's phase dump
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "plot_timing", Path(__file__).parents[1] / "scripts" / "plot_timing.py")
plot_timing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_timing)


def dump(rows):
    return "\n".join(["half az valid"] + rows + ["scripts/timing_dump.sv:35: $finish called"])


def frame(first_az=1):
    return [f"{half} {first_az if half < 7 else 0} {int(half >= 27)}" for half in range(32)]


def test_levels_in_order():
    levels = plot_timing.parse_dump(dump(frame()))
    assert levels["az"][:8] == [1] * 7 + [0]
    assert levels["valid"][26:28] == [0, 1]
    assert len(levels["az"]) == 32


def test_missing_half_fails():
    with pytest.raises(ValueError):
        plot_timing.parse_dump(dump(frame()[:-1]))


def test_swapped_halves_fail():
    rows = frame()
    rows[3], rows[4] = rows[4], rows[3]
    with pytest.raises(ValueError):
        plot_timing.parse_dump(dump(rows))


def test_unknown_level_fails():
    rows = frame()
    rows[5] = "5 x 0"
    with pytest.raises(ValueError):
        plot_timing.parse_dump(dump(rows))


def test_no_header_fails():
    with pytest.raises(ValueError):
        plot_timing.parse_dump("\n".join(frame()))
