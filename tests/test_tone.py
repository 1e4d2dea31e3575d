"""Tone projection tests"""

import numpy as np
import pytest

from novagm.tone import amplitude, amplitudes, hd3_dbc

FREQ = 10e3


def uneven_time(stop, count, seed=1):
    generator = np.random.default_rng(seed)
    inner = np.sort(generator.uniform(0, stop, count - 2))
    return np.concatenate(([0.0], inner, [stop]))


def test_amplitude_and_phase():
    time = uneven_time(0.6e-3, 3000)
    value = 0.05 * np.cos(2 * np.pi * FREQ * time + 0.7) + 0.2
    result = amplitude(time, value, FREQ, 0.3e-3, 3)
    assert abs(result) == pytest.approx(0.05, rel=1e-3)
    assert np.angle(result) == pytest.approx(0.7, abs=2e-3)


def test_sine_source_phase():
    # sin(0 25m F) reads as -j * 25 mV
    time = np.linspace(0, 1.3e-3, 1301)
    value = 0.025 * np.sin(2 * np.pi * 1e3 * time)
    result = amplitude(time, value, 1e3, 0.3e-3, 1)
    assert result == pytest.approx(-0.025j, abs=1e-6)


def test_third_harmonic():
    time = uneven_time(0.6e-3, 6000)
    phase = 2 * np.pi * FREQ * time
    value = np.sin(phase) + 0.01 * np.sin(3 * phase + 0.3)
    first, third = amplitudes(time, value, FREQ, 0.3e-3, 3, (1, 3))
    assert abs(first) == pytest.approx(1.0, rel=1e-3)
    assert abs(third) == pytest.approx(0.01, rel=0.02)
    assert hd3_dbc(time, value, FREQ, 0.3e-3, 3) == pytest.approx(-40.0, abs=0.2)


def test_window_before_data():
    time = np.linspace(0.1e-3, 0.6e-3, 501)
    value = np.sin(2 * np.pi * FREQ * time)
    with pytest.raises(ValueError, match="not inside"):
        amplitude(time, value, FREQ, 0.05e-3, 3)


def test_window_after_data():
    time = np.linspace(0, 0.55e-3, 551)
    value = np.sin(2 * np.pi * FREQ * time)
    with pytest.raises(ValueError, match="not inside"):
        amplitude(time, value, FREQ, 0.3e-3, 3)


def test_fractional_periods():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(ValueError, match="whole"):
        amplitude(time, np.zeros_like(time), FREQ, 0.3e-3, 2.5)


def test_nan_sample():
    time = np.linspace(0, 1e-3, 1001)
    value = np.sin(2 * np.pi * FREQ * time)
    value[400] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        amplitude(time, value, FREQ, 0.3e-3, 3)
