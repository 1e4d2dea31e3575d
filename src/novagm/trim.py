"""Production trim procedure"""

import math
from dataclasses import dataclass, field

REFERENCE_HZ = 1000.0
TARGET_HZ = 10000.0
DROP_DB = 3.01
SLOPE_DB_PER_PCT = 0.13
START_CODE = 16
STEPS = (8, 4, 2, 1, 0)
LAST_CODE = 31


class TrimError(Exception):
    """The measured levels do not allow a code to be picked."""


@dataclass
class Measurement:
    code: int
    freq_hz: float
    level_db: float


@dataclass
class TrimResult:
    code: int
    reference_db: float
    measurements: list = field(default_factory=list)
    step_db_per_code: float = 0.0
    error_pct: float = 0.0


def _measure(level, code, freq_hz, record):
    value = float(level(code, freq_hz))
    if not math.isfinite(value):
        raise TrimError(f"level at code {code}, {freq_hz:g} Hz is not finite")
    record.append(Measurement(code, freq_hz, value))
    return value


def trim(level, fscale=1.0):
    """Pick the trim code from six calls of level(code, freq_hz) -> dB.

    Both tones are multiplied by fscale, which is 1 + range: 1 kHz and
    10 kHz in the 10 kHz range, 2 kHz and 20 kHz in the 20 kHz range.
    """
    if not (math.isfinite(fscale) and fscale > 0):
        raise TrimError(f"frequency scale must be positive, got {fscale!r}")
    reference_hz = REFERENCE_HZ * fscale
    target_hz = TARGET_HZ * fscale
    record = []

    # take the passband reference at mid code
    reference = _measure(level, START_CODE, reference_hz, record)
    target = reference - DROP_DB

    # bisect on the level at the target, moving up while fc is too low
    code = START_CODE
    for step in STEPS:
        level_db = _measure(level, code, target_hz, record)
        code += step if level_db < target else -step

    # estimate the level per code from the last two codes
    last, before = record[-1], record[-2]
    step_db = (last.level_db - before.level_db) / (last.code - before.code)
    if not step_db > 0:
        raise TrimError(
            f"{target_hz:g} Hz level does not rise from code {before.code} to {last.code} "
            f"({before.level_db:.3f} to {last.level_db:.3f} dB)")

    # The bisection leaves the crossing within one code of the last code, so
    # only its neighbours are candidates. Codes 0 and 31 are reached this way.
    candidates = [c for c in (last.code - 1, last.code, last.code + 1) if 0 <= c <= LAST_CODE]
    errors = {}
    for candidate in candidates:
        estimate = last.level_db + (candidate - last.code) * step_db
        errors[candidate] = (estimate - target) / SLOPE_DB_PER_PCT
    best = min(candidates, key=lambda candidate: abs(errors[candidate]))

    return TrimResult(best, reference, record, step_db, errors[best])
