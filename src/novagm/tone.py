"""Tone amplitude by Fourier projection"""

import numpy as np

POINTS_PER_PERIOD = 2000


def amplitudes(time, value, freq, start, periods, harmonics=(1,), points_per_period=POINTS_PER_PERIOD):
    """Complex amplitudes at k * freq over a window of whole periods.

    The window is [start, start + periods / freq]. A sample v(t) =
    a * cos(2 pi k f t + phi) reads a * exp(j phi), the phase taken
    from t = 0.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("transient holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    if freq <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError("frequency must be positive and periods a whole number")

    # check that the window lies inside the data
    period = 1.0 / freq
    stop = start + periods * period
    slack = 1e-9 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window {start:.6g} to {stop:.6g} s is not inside the data ({time[0]:.6g} to {time[-1]:.6g} s)")

    # resample onto a uniform grid without the closing point
    count = int(periods) * points_per_period
    grid = start + np.arange(count) * (periods * period / count)
    samples = np.interp(grid, time, value)

    # project onto each harmonic
    result = []
    for harmonic in harmonics:
        phasor = np.exp(-2j * np.pi * harmonic * freq * grid)
        result.append(2.0 * np.mean(samples * phasor))
    return np.array(result)


def amplitude(time, value, freq, start, periods, harmonic=1, points_per_period=POINTS_PER_PERIOD):
    return complex(amplitudes(time, value, freq, start, periods, (harmonic,), points_per_period)[0])


def hd3_dbc(time, value, freq, start, periods, points_per_period=POINTS_PER_PERIOD):
    """Third harmonic relative to the fundamental, in dBc."""
    first, third = amplitudes(time, value, freq, start, periods, (1, 3), points_per_period)
    if abs(first) == 0:
        raise ValueError("no fundamental in the window")
    if abs(third) == 0:
        raise ValueError("third harmonic is exactly zero, so HD3 has no finite value")
    return float(20 * np.log10(abs(third) / abs(first)))
