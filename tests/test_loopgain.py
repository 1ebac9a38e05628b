# ----------------------------------------------------------------------------
# test_loopgain.py
# Known answers of the Tian-probe phase margin
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from rssi.loopgain import worst_margin, loop_gain, phase_margin
from rssi.spicedata import BenchDataError

FREQUENCY = np.logspace(3, 10, 7 * 40 + 1)


def two_pole(frequency, dc_gain=2000.0, first=20e3, second=80e6):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probe_runs(y11, y12, y21, y22):
    """vx and iv of the voltage and current runs for a loop given by its y parameters."""
    total = y11 + y12 + y21 + y22
    vx_voltage = -(y11 + y21) / total
    iv_voltage = y11 * (vx_voltage + 1) + y12 * vx_voltage
    vx_current = 1 / total
    iv_current = (y11 + y12) * vx_current
    return (vx_voltage, iv_voltage), (vx_current, iv_current)


def test_probe_recovers_a_unilateral_loop():
    s = 2j * np.pi * FREQUENCY
    y11, y22 = s * 2.4e-12, 1e-6 + s * 5e-12
    y21 = 3.5e-3 / (1 + s / (2 * np.pi * 300e6))
    gain = loop_gain(*probe_runs(y11, 0 * s, y21, y22))
    assert np.allclose(gain, y21 / (y11 + y22), rtol=1e-9)


def test_two_pole_margin():
    gain = two_pole(FREQUENCY)
    unity = brentq(lambda f: abs(two_pole(f)) - 1, 1e5, 1e10)
    expected = 180 + np.degrees(np.angle(two_pole(unity)))
    margin, found = phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(unity, rel=0.01)


def test_margin_falls_as_the_second_pole_comes_in():
    wide, _ = phase_margin(FREQUENCY, two_pole(FREQUENCY, second=400e6))
    narrow, _ = phase_margin(FREQUENCY, two_pole(FREQUENCY, second=20e6))
    assert wide > 75 and narrow < 45


def test_positive_feedback_is_refused():
    with pytest.raises(BenchDataError):
        phase_margin(FREQUENCY, -two_pole(FREQUENCY))


def test_gain_that_never_crosses_is_refused():
    with pytest.raises(BenchDataError):
        phase_margin(FREQUENCY[:40], two_pole(FREQUENCY[:40]))


def test_worst_margin_in_either_order():
    assert worst_margin({"reset_end": 80.0, "reset_short": 50.0}) == ("reset_short", 50.0)
    assert worst_margin({"reset_short": 50.0, "reset_end": 80.0}) == ("reset_short", 50.0)


def test_no_margin_is_refused():
    with pytest.raises(BenchDataError):
        worst_margin({})
