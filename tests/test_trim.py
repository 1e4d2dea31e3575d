"""Trim procedure tests"""

import math

import numpy as np
import pytest

from novagm.trim import TrimError, trim

CODES = np.arange(32)
RATIO = (17.3 / 5.7) ** (1 / 31)
TARGET_HZ = 10e3


class Family:
    """Butterworth responses with fc = fscale * shift * 5.7 kHz * RATIO ** code."""

    def __init__(self, shift, offset_db=0.0, fscale=1):
        self.shift = shift
        self.offset_db = offset_db
        self.fscale = fscale
        self.calls = []

    def fc_hz(self, code):
        return self.fscale * self.shift * 5.7e3 * RATIO ** code

    def level(self, code, freq_hz):
        assert 0 <= code <= 31 and int(code) == code
        self.calls.append((code, freq_hz))
        return self.offset_db - 10 * math.log10(1 + (freq_hz / self.fc_hz(code)) ** 6)

    def errors(self):
        return np.abs(np.log(self.fc_hz(CODES) / (TARGET_HZ * self.fscale)))

    def nearest(self):
        return int(np.argmin(self.errors()))


def shift_for(code, offset_codes):
    """Family shift that puts 10 kHz offset_codes away from a code's fc."""
    return TARGET_HZ / (5.7e3 * RATIO ** (code - offset_codes))


CASES = [
    (0, -0.3), (0, 0.2), (0, 3.0),
    (5, 0.3), (16, -0.35), (16, 0.1), (17, 0.4), (26, -0.2),
    (31, -0.4), (31, 0.3), (31, -4.0),
]


@pytest.mark.parametrize("code, offset_codes", CASES, ids=[f"code{c}_{o:+g}" for c, o in CASES])
@pytest.mark.parametrize("offset_db", [0.0, 0.4], ids=["gain0", "gain0.4dB"])
@pytest.mark.parametrize("fscale", [1, 2], ids=["10k", "20k"])
def test_picks_nearest(code, offset_codes, offset_db, fscale):
    family = Family(shift_for(code, offset_codes), offset_db, fscale)
    result = trim(family.level, fscale)
    assert family.nearest() == code
    assert result.code == code
    assert len(family.calls) == 6
    assert len(result.measurements) == 6
    assert family.calls[0] == (16, 1000.0 * fscale)
    assert all(freq == 10e3 * fscale for _, freq in family.calls[1:])
    assert 0 < result.step_db_per_code < 1


def test_range_left_at_10k_ends_at_the_bottom():
    # A 20 kHz filter with 20 kHz at code 16 reads about -0.07 dB at 10 kHz on
    # every code, so a search left at 10 kHz walks down to code 0 or 1.
    family = Family(shift_for(16, 0.0), fscale=2)
    assert trim(family.level).code <= 1
    assert trim(Family(shift_for(16, 0.0), fscale=2).level, 2).code == 16


@pytest.mark.parametrize("fscale", [0, -1, math.nan, math.inf])
def test_bad_scale_is_rejected(fscale):
    family = Family(1.0)
    with pytest.raises(TrimError, match="frequency scale"):
        trim(family.level, fscale)
    assert family.calls == []


@pytest.mark.parametrize("fscale", [1, 2])
def test_bisection_codes(fscale):
    family = Family(shift_for(21, 0.0), fscale=fscale)
    trim(family.level, fscale)
    assert [code for code, _ in family.calls] == [16, 16, 24, 20, 22, 21]


@pytest.mark.parametrize("fscale", [1, 2])
def test_sweep_near_ties(fscale):
    # Near a tie the curvature of the dB scale can pick the other neighbour,
    # so the sweep allows 0.3 % of fc on top of the nearest code's error.
    for shift in np.geomspace(0.5, 2.0, 301):
        family = Family(shift, fscale=fscale)
        result = trim(family.level, fscale)
        errors = family.errors()
        assert errors[result.code] <= errors.min() + 0.003, f"shift {shift:.4f}"
        assert len(family.calls) == 6


def test_falling_level_is_rejected():
    def level(code, freq_hz):
        return 0.0 if freq_hz < 5e3 else -3.0 - 0.1 * code

    with pytest.raises(TrimError, match="does not rise"):
        trim(level)


def test_nan_level_is_rejected():
    with pytest.raises(TrimError, match="not finite"):
        trim(lambda code, freq_hz: math.nan)
