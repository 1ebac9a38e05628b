# ----------------------------------------------------------------------------
# noise.py
# Input-referred noise estimate of the channel
# ----------------------------------------------------------------------------

import math
import os

import numpy as np

from .spicedata import BenchDataError, complex_columns, logged_values, read_table, report, run_folder

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
WINDOW = 2e-6
TEST_CHARGE = 1e-15

# frequency of the bench's gain run
GAIN_FREQUENCY = 10e3

# The output follower's noise is sampled once, and a reading is referred to a
# dark level taken at most this long before, which removes what is slower.
DARK_INTERVAL = 1e-3


def _spectrum_arrays(frequency, density):
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise BenchDataError("the noise spectrum is not a rising frequency scale with densities")
    return frequency, density


def double_sampling_rms(frequency, density, window=WINDOW):
    """rms of the difference of two samples a window apart, from a one-sided density in V/sqrt(Hz)."""
    frequency, density = _spectrum_arrays(frequency, density)
    weight = 4 * np.sin(np.pi * frequency * window) ** 2
    return math.sqrt(np.trapezoid(density ** 2 * weight, frequency))


def two_band_sampling_rms(frequency, density, end_transfer, start_transfer, window=WINDOW):
    """rms of an end sample less a start sample a window earlier, each through its own transfer.

    density is a one-sided density in V/sqrt(Hz) at the node that both samples
    read, and the transfers are complex at the same frequencies.
    """
    frequency, density = _spectrum_arrays(frequency, density)
    end_transfer = np.asarray(end_transfer, complex)
    start_transfer = np.asarray(start_transfer, complex)
    if end_transfer.shape != frequency.shape or start_transfer.shape != frequency.shape:
        raise BenchDataError("a sampling transfer does not match the noise frequencies")
    delay = np.exp(-2j * np.pi * frequency * window)
    weight = np.abs(end_transfer * delay - start_transfer) ** 2
    return math.sqrt(np.trapezoid(density ** 2 * weight, frequency))


def single_sample_rms(frequency, density, lowest=0.0):
    """rms of one sample, from a one-sided density in V/sqrt(Hz), above lowest (Hz)."""
    frequency, density = _spectrum_arrays(frequency, density)
    if lowest > 0:
        if frequency[0] > lowest:
            raise BenchDataError(f"the spectrum starts at {frequency[0]:g} Hz, above {lowest:g} Hz")
        density = np.interp(np.concatenate(([lowest], frequency[frequency > lowest])), frequency, density)
        frequency = np.concatenate(([lowest], frequency[frequency > lowest]))
    return math.sqrt(np.trapezoid(density ** 2, frequency))


def ktc_volts(capacitance, temp_c):
    if capacitance <= 0:
        raise BenchDataError("a sampled node needs a positive capacitance")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def ktc_coulombs(capacitance, temp_c):
    if capacitance <= 0:
        raise BenchDataError("a sampled node needs a positive capacitance")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) * capacitance)


def total_electrons(terms):
    """Root sum of squares of uncorrelated terms in electrons."""
    values = list(terms.values())
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise BenchDataError("every noise term must be a finite electron count")
    return math.sqrt(sum(value ** 2 for value in values))


def spectrum(path):
    names, data = read_table(path)
    if "onoise_spectrum" not in names:
        raise BenchDataError(f"{path.name} has no onoise_spectrum")
    return data[:, 0], data[:, names.index("onoise_spectrum")]


def transfer(path, name, frequency):
    scale, found = complex_columns(path, [name])
    if len(scale) != len(frequency) or not np.allclose(scale, frequency):
        raise BenchDataError(f"{path.name} has other frequencies than the noise runs")
    return found[name]


def terms_from_run(folder, temp_c):
    """Every term in input electrons rms, from the noise bench's files and log.

    The noise at x is sampled first by the release of the x clamp, through
    that clamp's own band, and last through the hold when the sample opens.
    The rest of the noise ahead of z is double sampled by the z clamp and the
    sample, and holds the hold capacitor's kT/C, since the resistors that
    charge it are in the spectrum. The output follower's own noise is sampled
    once by the ADC.
    """
    frequency, at_z = spectrum(folder / "z_noise.txt")
    for name in ("output_noise.txt", "x_noise.txt"):
        other, _ = spectrum(folder / name)
        if len(other) != len(frequency) or not np.allclose(other, frequency):
            raise BenchDataError("the noise runs have different frequencies")
    _, at_out = spectrum(folder / "output_noise.txt")
    _, at_x = spectrum(folder / "x_noise.txt")
    hold = transfer(folder / "hold_transfer.txt", "hold", frequency)
    clamped = transfer(folder / "clamp_transfer.txt", "clamped", frequency)

    values = logged_values(folder / "run.log", r"[a-z_]+_(?:ratio|farad|per_coulomb)|out_(?:base|gate|det)")
    needed = ["x_ratio", "h_ratio", "z_ratio", "out_ratio", "gate_ratio", "unit_farad",
              "out_per_coulomb", "out_base", "out_gate", "out_det"]
    if missing := [name for name in needed if name not in values]:
        raise BenchDataError(f"run.log has no {', '.join(missing)}")

    gain = values["out_per_coulomb"]
    if gain <= 0:
        raise BenchDataError("the channel's charge gain is not positive")
    unit = values["unit_farad"]
    cls, c_couple, c_c, c_test = 6 * unit, 8 * unit, 8 * unit, unit

    def electrons(out_volts):
        return out_volts / gain / ELECTRON

    def charge_electrons(capacitance, residue):
        return electrons(ktc_coulombs(capacitance, temp_c) * residue)

    out, x, z = values["out_ratio"], values["x_ratio"], values["z_ratio"]
    follower = out / z
    ahead = follower * at_z
    behind = np.sqrt(np.clip(at_out ** 2 - ahead ** 2, 0, None))

    # The clamped x is o high-passed by the clamp, so the first sample of o
    # is o low-passed by it, and reaches z through the hold's gain. Below the
    # frequency of the gains the hold's transfer is that of the bench's DC
    # paths rather than of a 2 us window, so its gain stands there.
    hold_gain = z / x
    end = np.where(frequency < GAIN_FREQUENCY, hold_gain, hold)
    start = (1 - clamped / x) * hold_gain
    own = np.sqrt(np.clip(at_z ** 2 - at_x ** 2 * np.abs(end) ** 2, 0, None))
    sampled = math.hypot(two_band_sampling_rms(frequency, at_x, end, start),
                         double_sampling_rms(frequency, own))
    c_x = cls / x
    c_z = c_couple / (z / values["h_ratio"])
    gate_residue = abs(values["out_gate"] - values["out_base"]) / TEST_CHARGE
    det_residue = abs(values["out_det"] - values["out_base"]) / TEST_CHARGE
    c_gate = c_c / values["gate_ratio"]
    c_det = 1e-12 + 2 * unit + c_c + c_test
    return {
        "double_sampled": electrons(follower * sampled),
        "output_follower": electrons(single_sample_rms(frequency, behind, 1 / (2 * math.pi * DARK_INTERVAL))),
        "x_clamp": electrons(ktc_volts(c_x, temp_c) * out / x),
        "z_clamp": electrons(ktc_volts(c_z, temp_c) * follower),
        "auto_zero": charge_electrons(c_gate, gate_residue),
        "reference": charge_electrons(c_det, det_residue),
        "test_plate": charge_electrons(c_test, det_residue),
    }


def main():
    folder = run_folder()
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchDataError("SIGNOFF_TEMP is not set")
    terms = terms_from_run(folder, float(temp))
    for name, value in terms.items():
        print(f"term_{name}_electrons = {value:.1f}")
    print(f"input_electrons = {total_electrons(terms):.1f}")


if __name__ == "__main__":
    report(main)
