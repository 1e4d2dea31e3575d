"""Corner frequency extraction"""

import numpy as np

REFERENCE_HZ = 1000.0
DROP_DB = 3.01


def _check(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise ValueError("frequency and response must be 1-D arrays of the same length")
    if freq.size < 2:
        raise ValueError("at least two points are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response holds NaN or infinity")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise ValueError("response magnitude must be positive to take dB")
    return freq, 20 * np.log10(magnitude)


def gain_db(freq, response, at_hz):
    """Gain in dB at one frequency, interpolated on log f."""
    freq, level = _check(freq, response)
    if not freq[0] <= at_hz <= freq[-1]:
        raise ValueError(f"{at_hz:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(np.log10(at_hz), np.log10(freq), level))


def corner_hz(freq, response, drop_db=DROP_DB, reference_hz=REFERENCE_HZ):
    """First frequency above the reference where the gain is drop_db below it."""
    freq, level = _check(freq, response)
    reference = gain_db(freq, response, reference_hz)
    target = reference - drop_db

    # find the first point above the reference that is below the target
    above = np.nonzero(freq > reference_hz)[0]
    below = above[level[above] <= target]
    if below.size == 0:
        raise ValueError(f"response never falls {drop_db} dB below its {reference_hz:g} Hz level")
    high = below[0]
    low = high - 1

    # interpolate between the bracketing points on log f
    if freq[low] < reference_hz:
        f_low, l_low = reference_hz, reference
    else:
        f_low, l_low = freq[low], level[low]
    fraction = (l_low - target) / (l_low - level[high])
    log_fc = np.log10(f_low) + fraction * (np.log10(freq[high]) - np.log10(f_low))
    return float(10 ** log_fc)
