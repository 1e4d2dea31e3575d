"""Corner frequency extraction tests"""

import numpy as np
import pytest
from scipy import signal

from novagm.response import corner_hz, gain_db

FREQ = np.logspace(2, 5, 121)
TOLERANCE = 0.03


def butterworth(fc_hz, freq=FREQ):
    numerator, denominator = signal.butter(3, 2 * np.pi * fc_hz, analog=True)
    _, gain = signal.freqs(numerator, denominator, worN=2 * np.pi * freq)
    return gain


def rc(fc_hz, freq=FREQ):
    return 1 / (1 + 1j * freq / fc_hz)


def within(value, target, tolerance=TOLERANCE):
    return abs(value / target - 1) <= tolerance


def test_rc_corner():
    # The 1 kHz reference is already 0.043 dB down, so the point 3.01 dB
    # below it lies about 1 % above the pole.
    expected = 10e3 * np.sqrt(10 ** 0.301 * (1 + 0.1 ** 2) - 1)
    assert corner_hz(FREQ, rc(10e3)) == pytest.approx(expected, rel=0.002)


def test_butterworth_corner():
    assert corner_hz(FREQ, butterworth(10e3)) == pytest.approx(10e3, rel=0.002)


def test_magnitude_only():
    assert corner_hz(FREQ, np.abs(butterworth(10e3))) == pytest.approx(10e3, rel=0.002)


def test_reference_level_cancels():
    gain = 0.5 * butterworth(10e3)
    assert corner_hz(FREQ, gain) == pytest.approx(10e3, rel=0.002)
    assert gain_db(FREQ, gain, 1e3) == pytest.approx(20 * np.log10(0.5), abs=1e-3)


def test_check_rejects_wrong_corner():
    assert within(corner_hz(FREQ, butterworth(10e3)), 10e3)
    assert not within(corner_hz(FREQ, butterworth(20e3)), 10e3)
    assert not within(corner_hz(FREQ, butterworth(5e3)), 10e3)


def test_gain_at_corner():
    assert gain_db(FREQ, butterworth(10e3), 10e3) == pytest.approx(-3.0103, abs=0.01)


def test_never_falls():
    with pytest.raises(ValueError, match="never falls"):
        corner_hz(FREQ, butterworth(200e3))


def test_reference_outside_data():
    freq = np.logspace(3.5, 5, 61)
    with pytest.raises(ValueError, match="outside"):
        corner_hz(freq, butterworth(10e3, freq))


def test_decreasing_frequency():
    with pytest.raises(ValueError, match="increasing"):
        corner_hz(FREQ[::-1], butterworth(10e3)[::-1])


def test_nan_response():
    gain = butterworth(10e3)
    gain[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        corner_hz(FREQ, gain)


def test_corner_in_the_20k_range():
    # the sweep and the reference both doubled, as the trim bench uses them
    freq = 2 * FREQ
    gain = butterworth(20e3, freq)
    assert corner_hz(freq, gain, reference_hz=2e3) == pytest.approx(20e3, rel=0.002)
    assert gain_db(freq, gain, 2e3) == pytest.approx(0.0, abs=1e-3)
    assert not within(corner_hz(freq, gain, reference_hz=2e3), 10e3)

