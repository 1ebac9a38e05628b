# ----------------------------------------------------------------------------
# test_noise.py
# Known answers of the noise estimate
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from rssi.noise import (double_sampling_rms, ktc_coulombs, ktc_volts, single_sample_rms, total_electrons,
                        two_band_sampling_rms)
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


def write_run(folder, density_z, density_out, out_gate=0.70010, clamp_time=0.0, slow_hold=1.0, slow_density=None):
    frequency = np.logspace(0, 9, 361)
    slow = frequency < 1e3
    for name, density in (("z_noise.txt", density_z), ("output_noise.txt", density_out),
                          ("x_noise.txt", density_z)):
        density = np.where(slow, slow_density or density, density)
        rows = "\n".join(f" {f:.10e} {d:.10e}" for f, d in zip(frequency, density))
        (folder / name).write_text(" frequency onoise_spectrum\n" + rows + "\n")
    # a hold that passes x to z unchanged, and a clamp of the given time constant
    clamped = 2j * np.pi * frequency * clamp_time / (1 + 2j * np.pi * frequency * clamp_time)
    hold = np.where(slow, slow_hold, 1.0).astype(complex)
    for name, name_of_vector, values in (("hold_transfer.txt", "hold", hold),
                                         ("clamp_transfer.txt", "clamped", clamped)):
        rows = "\n".join(f" {f:.10e} {v.real:.10e} {v.imag:.10e}" for f, v in zip(frequency, values))
        (folder / name).write_text(f" frequency {name_of_vector} {name_of_vector}\n" + rows + "\n")
    (folder / "run.log").write_text(
        "x_ratio = 1.0\nh_ratio = 1.0\nz_ratio = 1.0\nout_ratio = 1.0\ngate_ratio = 0.8\n"
        "out_per_coulomb = 1.0e12\nunit_farad = 5.0e-13\n"
        f"out_base            =  7.000000e-01\nout_gate = {out_gate}\nout_det = 0.70000\n")


def test_terms_of_a_known_run(tmp_path):
    from rssi.noise import ELECTRON, terms_from_run

    write_run(tmp_path, 10e-9, 10e-9)
    terms = terms_from_run(tmp_path, 27.0)
    # Unit gains and 3 pF on x: kT/C of 3 pF is 37.2 uV, 232 e- at 1 V/pC.
    assert terms["x_clamp"] == pytest.approx(ktc_volts(3e-12, 27.0) / 1e12 / ELECTRON, rel=1e-6)
    assert terms["x_clamp"] == pytest.approx(232, rel=0.01)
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


def test_matched_bands_are_double_sampling():
    frequency = np.linspace(1.0, 200e6, 400001)
    density = np.full_like(frequency, 10e-9)
    band = 1 / (1 + 2j * np.pi * frequency * 16e-9)
    expected = double_sampling_rms(frequency, density * np.abs(band))
    assert two_band_sampling_rms(frequency, density, band, band) == pytest.approx(expected, rel=1e-6)


def test_start_sample_alone_is_its_band():
    # white 10 nV/sqrt(Hz) to 50 MHz, the end sample blocked: 10 nV times sqrt(50 MHz)
    frequency = np.linspace(1.0, 50e6, 400001)
    density = np.full_like(frequency, 10e-9)
    result = two_band_sampling_rms(frequency, density, np.zeros_like(frequency), np.ones_like(frequency))
    assert result == pytest.approx(10e-9 * math.sqrt(50e6), rel=1e-4)


def test_two_band_sampling_cancels_slow_drift():
    frequency = np.linspace(1.0, 1e3, 2001)
    density = np.full_like(frequency, 1e-6)
    unity = np.ones_like(frequency)
    assert two_band_sampling_rms(frequency, density, unity, unity) < 1e-6 * math.sqrt(1e3) * 0.05


def test_mismatched_transfer_is_refused():
    frequency = np.linspace(1.0, 1e3, 11)
    with pytest.raises(BenchDataError):
        two_band_sampling_rms(frequency, np.full_like(frequency, 1e-9), np.ones(10), np.ones(11))


def test_clamp_band_limits_the_first_sample(tmp_path):
    from rssi.noise import terms_from_run

    # x and z equal and white, so the first sample through an ideal clamp and
    # the last through an ideal hold give sqrt(2) times the spectrum to 1 GHz
    write_run(tmp_path, 10e-9, 10e-9)
    ideal = terms_from_run(tmp_path, 27.0)["double_sampled"]
    assert ideal == pytest.approx(10e-9 * math.sqrt(2 * 1e9) / 1e12 / 1.602176634e-19, rel=0.02)
    # a 16 ns clamp passes only about 1/(4 x 16 ns) of it to the first sample
    write_run(tmp_path, 10e-9, 10e-9, clamp_time=16e-9)
    banded = terms_from_run(tmp_path, 27.0)["double_sampled"]
    expected = 10e-9 * math.sqrt(1e9 + 1 / (4 * 16e-9)) / 1e12 / 1.602176634e-19
    assert banded == pytest.approx(expected, rel=0.02)


def test_hold_below_the_gain_frequency_is_ignored(tmp_path):
    from rssi.noise import terms_from_run

    # a bench DC path that bends the hold's transfer at 1 kHz and below must
    # not leak the large low-frequency noise past the double sampling
    write_run(tmp_path, 10e-9, 10e-9, clamp_time=16e-9, slow_density=100e-6)
    clean = terms_from_run(tmp_path, 27.0)["double_sampled"]
    write_run(tmp_path, 10e-9, 10e-9, clamp_time=16e-9, slow_density=100e-6, slow_hold=0.5 + 0.3j)
    assert terms_from_run(tmp_path, 27.0)["double_sampled"] == pytest.approx(clean, rel=1e-3)


def test_missing_transfer_fails(tmp_path):
    from rssi.noise import terms_from_run

    write_run(tmp_path, 10e-9, 10e-9)
    (tmp_path / "clamp_transfer.txt").unlink()
    with pytest.raises(BenchDataError):
        terms_from_run(tmp_path, 27.0)


def test_missing_value_fails(tmp_path):
    from rssi.noise import terms_from_run

    write_run(tmp_path, 10e-9, 10e-9)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("gate_ratio = 0.8\n", ""))
    with pytest.raises(BenchDataError):
        terms_from_run(tmp_path, 27.0)
