# ----------------------------------------------------------------------------
# loopgain.py
# Phase margin from Tian-probe AC runs
# ----------------------------------------------------------------------------

import numpy as np

from .spicedata import BenchDataError, complex_columns, report, run_folder


def loop_gain(voltage_run, current_run):
    """Return ratio T from the probe's voltage run (vx, iv) and current run (vx, iv).

    Middlebrook's general feedback theorem, T = (Tv Ti - 1) / (Tv + Ti + 2), with
    Tv = -vx / (vx + 1) and Ti = (1 - iv) / iv.
    """
    vx_voltage, _ = voltage_run
    _, iv_current = current_run
    tv = -vx_voltage / (vx_voltage + 1)
    ti = (1 - iv_current) / iv_current
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """(margin in degrees, unity-gain frequency) at the first fall of |T| through 1."""
    magnitude = np.abs(gain)
    if gain[0].real <= 0:
        raise BenchDataError("the loop gain is not negative feedback at the lowest frequency")
    if magnitude[0] <= 1:
        raise BenchDataError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if not below.size:
        raise BenchDataError("the loop gain never falls to 1")
    high = below[0]
    low = high - 1
    fraction = np.log(magnitude[low]) / np.log(magnitude[low] / magnitude[high])
    unity = np.exp(np.log(frequency[low]) + fraction * np.log(frequency[high] / frequency[low]))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    crossing = phase[low] + fraction * (phase[high] - phase[low])
    return 180 + np.degrees(crossing), unity


def margin_from_files(folder, mode):
    frequency, voltage = complex_columns(folder / f"{mode}_voltage.txt", ["vx", "iv"])
    other, current = complex_columns(folder / f"{mode}_current.txt", ["vx", "iv"])
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise BenchDataError(f"the two {mode} runs have different frequencies")
    gain = loop_gain((voltage["vx"], voltage["iv"]), (current["vx"], current["iv"]))
    return phase_margin(frequency, gain), abs(gain[0])


INTEGRATE_STATES = ("integrate", "integrate_clamped")
RESET_STATES = ("reset_end", "reset_short", "reset_recharge", "reset_clamped")


def worst_margin(margins):
    """(name, margin) of the smallest phase margin of {name: degrees}."""
    if not margins:
        raise BenchDataError("no loop state was measured")
    name = min(margins, key=margins.get)
    return name, margins[name]


def main():
    folder = run_folder()
    integrate_margins = {}
    reset_margins = {}
    for mode in INTEGRATE_STATES + RESET_STATES:
        (margin, unity), low_gain = margin_from_files(folder, mode)
        print(f"unity_{mode}_mhz = {unity / 1e6:.3f}")
        print(f"low_gain_{mode}_db = {20 * np.log10(low_gain):.2f}")
        if mode in RESET_STATES:
            print(f"pm_{mode}_deg = {margin:.3f}")
            reset_margins[mode] = margin
        else:
            integrate_margins[mode] = margin
    name, margin = worst_margin(integrate_margins)
    print(f"pm_integrate_deg = {margin:.3f}")
    print(f"worst_integrate_state = {INTEGRATE_STATES.index(name)}")
    name, margin = worst_margin(reset_margins)
    print(f"pm_reset_deg = {margin:.3f}")
    print(f"worst_reset_state = {RESET_STATES.index(name)}")


if __name__ == "__main__":
    report(main)
