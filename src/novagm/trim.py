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


def trim(level):
    """Pick the trim code from six calls of level(code, freq_hz) -> dB."""
    record = []

    # take the passband reference at mid code
    reference = _measure(level, START_CODE, REFERENCE_HZ, record)
    target = reference - DROP_DB

    # bisect on the 10 kHz level, moving up while fc is too low
    code = START_CODE
    for step in STEPS:
        level_db = _measure(level, code, TARGET_HZ, record)
        code += step if level_db < target else -step

    # estimate the level per code from the last two codes
    last, before = record[-1], record[-2]
    step_db = (last.level_db - before.level_db) / (last.code - before.code)
    if not step_db > 0:
        raise TrimError(
            f"10 kHz level does not rise from code {before.code} to {last.code} "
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
