# ----------------------------------------------------------------------------
# test_model.py
# Known answers of the channel model in Icarus
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

from rssi.model_bench import MODEL_FILES, read_figures

# ideal amplifier, unit output-path gain and no noise, so that each answer
# is the charge over Cf plus the dark level
IDEAL = {"amp_gain": 1e12, "path_gain": 1.0, "dark_level": 0.7, "noise_electrons": 0.0,
         "unit_cap": 0.5e-12, "out_low": 0.58, "out_high": 2.48}


def held_run(tmp_path, **overrides):
    parameters = {**IDEAL, **overrides}
    program = tmp_path / "model.vvp"
    compile_command = (["iverilog", "-g2012", "-Wall", "-s", "rssi_model_top", "-o", str(program)]
                       + [f"-Prssi_model_top.{name}={value!r}" for name, value in parameters.items()]
                       + [str(path) for path in MODEL_FILES])
    subprocess.run(compile_command, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    log = tmp_path / "model.log"
    log.write_text(result.stdout)
    return read_figures(log, ["window_ns", "out_full", "overrange"])


def held_out(tmp_path, **overrides):
    return held_run(tmp_path, **overrides)["out_full"]


def test_full_scale_on_range_0(tmp_path):
    # 0.75 uA over 2 us on 1 pF
    assert held_out(tmp_path) == pytest.approx(0.7 + 1.5, abs=1e-6)


def test_range_1_halves_the_change(tmp_path):
    assert held_out(tmp_path, range_index=1) == pytest.approx(0.7 + 0.75, abs=1e-6)


def test_range_3_and_group_sizes(tmp_path):
    # 2 + 2 + 3 + 8 units, as with a group C of three units
    assert held_out(tmp_path, range_index=3, units_c=3.0) == pytest.approx(0.7 + 1.5 / 7.5, abs=1e-6)


def test_path_gain_and_finite_gain(tmp_path):
    expected = 0.7 + 0.98 * 1.5 / (1 + (1 + 1.5) / 1000)
    assert held_out(tmp_path, path_gain=0.98, amp_gain=1000.0) == pytest.approx(expected, abs=1e-6)


def test_output_clips_at_its_swing(tmp_path):
    assert held_out(tmp_path, full_scale=1.5e-6) == pytest.approx(2.48, abs=1e-9)


def test_test_frame_steps_by_the_test_unit(tmp_path):
    assert held_out(tmp_path, test_mode=1, full_scale=0.0) == pytest.approx(0.7 + 0.5, abs=1e-6)


def test_noise_is_seeded_and_small(tmp_path):
    # 663 e- on 1 pF is 0.106 mV rms
    first = held_out(tmp_path, noise_electrons=663.0, seed=7)
    again = held_out(tmp_path, noise_electrons=663.0, seed=7)
    other = held_out(tmp_path, noise_electrons=663.0, seed=8)
    assert first == again
    assert first != other
    assert abs(first - 2.2) < 6 * 0.106e-3


# Guard trips, with room above the trip so that the output does not clip:
# 1.6 V of o is 1.6 pC on 1 pF, 0.8 uA over the 2 us window.
GUARDED = {"out_high": 3.0, "trip_change": 1.6}


def test_overload_holds_at_the_trip_and_flags(tmp_path):
    run = held_run(tmp_path, full_scale=1.5e-6, **GUARDED)
    assert run["out_full"] == pytest.approx(0.7 + 1.6, abs=1e-6)
    assert run["overrange"] == 1


def test_below_the_trip_reads_on_and_does_not_flag(tmp_path):
    run = held_run(tmp_path, full_scale=0.78e-6, **GUARDED)
    assert run["out_full"] == pytest.approx(0.7 + 1.56, abs=1e-6)
    assert run["overrange"] == 0


def test_late_trip_is_flagged(tmp_path):
    # 0.82 uA reaches 1.6 pC 1.95 us into the window
    run = held_run(tmp_path, full_scale=0.82e-6, **GUARDED)
    assert run["out_full"] == pytest.approx(0.7 + 1.6, abs=1e-6)
    assert run["overrange"] == 1
