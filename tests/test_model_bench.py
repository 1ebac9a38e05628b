# ----------------------------------------------------------------------------
# test_model_bench.py
# Known answers of the model's fit and read-out
# ----------------------------------------------------------------------------

import math

import pytest

from rssi.model_bench import (FULL_SCALE, WINDOW, change_at_o, compose_deck, error_mv,
                              fit_parameters, read_figures)
from rssi.spicedata import BenchDataError

UNIT = 0.5e-12


def caps(units=(2, 2, 4, 8), test_units=1.0):
    ranges = [sum(units[:index + 1]) * UNIT for index in range(4)]
    figures = {f"cap_range{index}_f": value for index, value in enumerate(ranges)}
    figures.update(unit_cap_f=UNIT, vref_tp_held_f=(test_units + 0.1) * UNIT,
                   vref_tp_floating_f=0.1 * UNIT)
    return figures


def channel(path_gain=0.987, dark=0.7, gain_db=80.0):
    change = change_at_o(FULL_SCALE / 2 * WINDOW, 2 * UNIT, 10 ** (gain_db / 20))
    return {"window_dark_ns": 2000.0, "window_full_ns": 2001.0, "out_dark": dark,
            "out_half": dark + path_gain * change, "out_full": dark + 2 * path_gain * change}


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------

def test_ideal_integrator():
    assert change_at_o(1.5e-12, 1e-12, 1e30) == pytest.approx(1.5, rel=1e-12)


def test_finite_gain_error():
    # 1 + (1 + 1.5 pF / 1 pF) / 1000 = 1.0025
    assert change_at_o(1.5e-12, 1e-12, 1000.0) == pytest.approx(1.5 / 1.0025, rel=1e-12)


def test_larger_feedback_gives_smaller_change():
    assert change_at_o(1.5e-12, 2e-12, 1e30) == pytest.approx(0.75, rel=1e-12)


def test_nonpositive_feedback_is_refused():
    with pytest.raises(BenchDataError):
        change_at_o(1.5e-12, -1e-12, 1000.0)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_known_answer():
    fitted = fit_parameters(80.0, caps(), channel(), 663.0)
    assert fitted["amp_gain"] == pytest.approx(1e4, rel=1e-9)
    assert [fitted[f"units_{name}"] for name in "abcd"] == pytest.approx([2, 2, 4, 8], rel=1e-9)
    assert fitted["units_test"] == pytest.approx(1.0, rel=1e-9)
    assert fitted["unit_cap"] == pytest.approx(UNIT)
    assert fitted["dark_level"] == pytest.approx(0.7)
    assert fitted["path_gain"] == pytest.approx(0.987, rel=1e-9)
    assert fitted["noise_electrons"] == 663.0


def test_three_unit_group_c_shows():
    fitted = fit_parameters(80.0, caps(units=(2, 2, 3, 8)), channel(), 663.0)
    assert fitted["units_c"] == pytest.approx(3.0, rel=1e-9)
    assert fitted["units_d"] == pytest.approx(8.0, rel=1e-9)


def test_path_gain_is_not_taken_from_full_scale():
    # A fit that read the full-scale frame as the half-scale one would give twice the gain.
    readings = channel()
    readings["out_half"] = readings["out_full"]
    with pytest.raises(BenchDataError):
        fit_parameters(80.0, caps(), readings, 663.0)


def test_reading_below_dark_is_refused():
    readings = channel()
    readings["out_half"], readings["out_dark"] = readings["out_dark"], readings["out_half"]
    with pytest.raises(BenchDataError):
        fit_parameters(80.0, caps(), readings, 663.0)


def test_ranges_out_of_order_are_refused():
    figures = caps()
    figures["cap_range1_f"], figures["cap_range2_f"] = figures["cap_range2_f"], figures["cap_range1_f"]
    with pytest.raises(BenchDataError):
        fit_parameters(80.0, figures, channel(), 663.0)


def test_swapped_test_currents_are_refused():
    figures = caps()
    figures["vref_tp_held_f"], figures["vref_tp_floating_f"] = (figures["vref_tp_floating_f"],
                                                                figures["vref_tp_held_f"])
    with pytest.raises(BenchDataError):
        fit_parameters(80.0, figures, channel(), 663.0)


def test_misread_window_is_refused():
    readings = channel()
    readings["window_full_ns"] = 2125.0
    with pytest.raises(BenchDataError):
        fit_parameters(80.0, caps(), readings, 663.0)


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

def test_error_known_answer_in_both_orders():
    assert error_mv(2.1909, 2.1939) == pytest.approx(3.0, abs=1e-9)
    assert error_mv(2.1939, 2.1909) == pytest.approx(3.0, abs=1e-9)


def test_error_of_a_missing_reading_fails():
    with pytest.raises(BenchDataError):
        error_mv(math.nan, 2.19)


# ----------------------------------------------------------------------------
# Logs and decks
# ----------------------------------------------------------------------------

def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\nout_dark            =  7.126667e-01\ngain_db = 7.2972560000e+01\n")
    assert read_figures(log, ["out_dark", "gain_db"]) == {"out_dark": pytest.approx(0.7126667),
                                                         "gain_db": pytest.approx(72.97256)}


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_dark = 0.71\n")
    with pytest.raises(BenchDataError):
        read_figures(log, ["out_dark", "out_half"])


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_dark = 0.7.1\n")
    with pytest.raises(BenchDataError):
        read_figures(log, ["out_dark"])


def test_failed_measure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("meas tran out_half failed!\nout_dark = 0.71\n")
    with pytest.raises(BenchDataError):
        read_figures(log, ["out_dark"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchDataError):
        read_figures(tmp_path / "none.log", ["out_dark"])


def test_compose_deck(tmp_path):
    deck = tmp_path / "benches" / "bench.sp"
    deck.parent.mkdir()
    deck.write_text("bench: title\n.param vddd = 1.2\n.include bench_env.inc\nV1 a 0 1\n.control\nop\n.endc\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.0\n.param vddd=1.08\n")
    lines = compose_deck(deck, header, tmp_path / "cells.spice").splitlines()
    assert lines[0] == "bench: title"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert f".include {tmp_path / 'benches' / 'bench_env.inc'}" in lines
    # the corner's parameters come after the deck's own, ahead of the control block
    assert lines.index(".param vddd=1.08") > lines.index(".param vddd = 1.2")
    assert lines.index(".param vddd=1.08") < lines.index(".control")
