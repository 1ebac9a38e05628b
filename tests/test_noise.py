# ----------------------------------------------------------------------------
# test_noise.py
# Known answers of the noise estimate
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rssi.noise import double_sampling_rms, ktc_coulombs, ktc_volts, single_sample_rms, total_electrons
from rssi.spicedata import BenchDataError


def test_white_noise_doubles_in_power():
    frequency = np.linspace(1.0, 50e6, 400001)
    density = np.full_like(frequency, 10e-9)
    assert double_sampling_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(2 * 50e6), rel=0.01)


def test_slow_drift_is_cancelled():
    frequency = np.linspace(1.0, 1e3, 2001)
    density = np.full_like(frequency, 1e-6)
    assert double_sampling_rms(frequency, density) < 1e-6 * math.sqrt(1e3) * 0.05


def test_flicker_noise_above_the_lower_bound():
    frequency = np.logspace(0, 6, 6001)
    density = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(1e6 / 159.0))
    assert single_sample_rms(frequency, density, 159.0) == pytest.approx(expected, rel=0.01)
    assert single_sample_rms(frequency, density) > 1.2 * expected


def test_lower_bound_below_the_spectrum_is_refused():
    frequency = np.logspace(3, 6, 301)
    with pytest.raises(BenchDataError):
        single_sample_rms(frequency, np.full_like(frequency, 1e-9), 159.0)


def test_ktc_of_one_picofarad():
    assert ktc_volts(1e-12, 27.0) == pytest.approx(64.4e-6, rel=0.005)
    assert ktc_coulombs(1e-12, 27.0) / 1.602e-19 == pytest.approx(402, rel=0.005)


def test_ktc_grows_with_temperature():
    assert ktc_volts(1e-12, 95.0) / ktc_volts(1e-12, 27.0) == pytest.approx(math.sqrt(368.15 / 300.15))


def test_terms_add_as_powers():
    assert total_electrons({"a": 300.0, "b": 400.0}) == pytest.approx(500.0)


def test_bad_inputs_are_refused():
    with pytest.raises(BenchDataError):
        total_electrons({"a": float("nan")})
    with pytest.raises(BenchDataError):
        ktc_volts(0.0, 27.0)
    with pytest.raises(BenchDataError):
        double_sampling_rms([2.0, 1.0], [1e-9, 1e-9])


def write_run(folder, density_z, density_out, out_gate=0.70010):
    frequency = np.logspace(0, 9, 361)
    for name, density in (("z_noise.txt", density_z), ("output_noise.txt", density_out)):
        rows = "\n".join(f" {f:.10e} {density:.10e}" for f in frequency)
        (folder / name).write_text(" frequency onoise_spectrum\n" + rows + "\n")
    (folder / "run.log").write_text(
        "x_ratio = 1.0\nh_ratio = 1.0\nz_ratio = 1.0\nout_ratio = 1.0\ngate_ratio = 0.8\n"
        "out_per_coulomb = 1.0e12\nunit_farad = 5.0e-13\n"
        f"out_base            =  7.000000e-01\nout_gate = {out_gate}\nout_det = 0.70000\n")


def test_terms_of_a_known_run(tmp_path):
    from rssi.noise import ELECTRON, terms_from_run

    write_run(tmp_path, 10e-9, 10e-9)
    terms = terms_from_run(tmp_path, 27.0)
    # Unit gains and 4 pF on x: kT/C of 4 pF is 32.2 uV, 201 e- at 1 V/pC.
    assert terms["x_clamp"] == pytest.approx(ktc_volts(4e-12, 27.0) / 1e12 / ELECTRON, rel=1e-6)
    assert terms["x_clamp"] == pytest.approx(201, rel=0.01)
    # Everything at out is ahead of z, so the follower adds nothing.
    assert terms["output_follower"] == pytest.approx(0, abs=1e-9)
    # 0.1 mV per fC on the gate, whose 4 pF of Cc over a ratio of 0.8 is 5 pF:
    # sqrt(kT 5 pF) is 899 e- of charge.
    assert terms["auto_zero"] == pytest.approx(0.1 * 899, rel=0.01)


def test_follower_noise_is_what_z_does_not_explain(tmp_path):
    from rssi.noise import terms_from_run

    write_run(tmp_path, 10e-9, 10e-9 * math.sqrt(2))
    terms = terms_from_run(tmp_path, 27.0)
    assert terms["output_follower"] == pytest.approx(terms["double_sampled"] / math.sqrt(2), rel=0.05)


def test_missing_value_fails(tmp_path):
    from rssi.noise import terms_from_run

    write_run(tmp_path, 10e-9, 10e-9)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("gate_ratio = 0.8\n", ""))
    with pytest.raises(BenchDataError):
        terms_from_run(tmp_path, 27.0)
