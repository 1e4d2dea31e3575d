"""Range change bench post-processing"""

import os
import sys
from pathlib import Path

import numpy as np

from .bench import BenchError, main_guard, number, progress
from .spiceout import read_wrdata
from .worst import worst

CM_BAND_V = 10e-3
SETTLE_BAND_V = 10e-3
WINDOW_S = 0.5e-3
CM_LIMIT_US = 20.0
SETTLE_LIMIT_US = 300.0

# direction, step run, run that stays in the new range, new range (0 or 1)
DIRECTIONS = (("up", "range_up.txt", "range_up_ref.txt", 1),
              ("down", "range_down.txt", "range_down_ref.txt", 0))


def step_time(time, level, new_range):
    """Time at which the range pin crosses half its swing towards the new range."""
    low, high = float(np.min(level)), float(np.max(level))
    if high - low < 1.0:
        raise BenchError("the range pin does not change in the step run")
    half = (low + high) / 2
    start_high = level[0] > half
    if start_high == bool(new_range):
        raise BenchError("the range pin starts in the new range")
    moved = level < half if start_high else level > half
    index = int(np.argmax(moved))
    if not moved[index] or not np.all(moved[index:]):
        raise BenchError("the range pin does not stay in the new range")
    if index == 0:
        raise BenchError("the range pin is in the new range from the start")

    # interpolate the crossing
    t0, t1 = time[index - 1], time[index]
    v0, v1 = level[index - 1], level[index]
    return float(t0 + (half - v0) * (t1 - t0) / (v1 - v0))


def check_reference(level, new_range):
    """The reference run must hold the range pin in the new range throughout."""
    low, high = float(np.min(level)), float(np.max(level))
    if high - low > 0.1:
        raise BenchError("the range pin moves in the reference run")
    if (low > 1.0) != bool(new_range):
        raise BenchError("the reference run is not in the new range")


def last_exit(time, error, band, start):
    """Time after start at which error last leaves its band, 0 if it never leaves.

    The error must be inside its band at the end of the window.
    """
    if abs(error[-1]) > band:
        raise BenchError(f"out of its {band * 1e3:g} mV band at the end of the window")
    outside = np.abs(error) > band
    if not outside.any():
        return 0.0
    index = int(np.nonzero(outside)[0][-1])

    # interpolate where it comes back inside
    t0, t1 = time[index], time[index + 1]
    e0, e1 = abs(error[index]), abs(error[index + 1])
    crossing = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return max(0.0, float(crossing - start))


def settling(step_path, reference_path, new_range):
    """Common-mode and differential settling times in us after a range step."""
    time, (out, cm, level) = read_wrdata(step_path, 3)
    ref_time, (ref_out, ref_cm, ref_level) = read_wrdata(reference_path, 3)
    check_reference(ref_level, new_range)
    start = step_time(time, level, new_range)

    # the window after the step must be whole in both runs
    end = start + WINDOW_S
    if time[-1] < end * 0.999 or ref_time[-1] < time[-1] * 0.999:
        raise BenchError(f"the runs end before {end * 1e6:.0f} us, the end of the window")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(ref_time) <= 0):
        raise BenchError("time does not rise in a run")

    # errors against the reference, from the step on
    after = time >= start
    when = time[after]
    cm_error = cm[after] - np.interp(when, ref_time, ref_cm)
    out_error = out[after] - np.interp(when, ref_time, ref_out)
    t_cm = last_exit(when, cm_error, CM_BAND_V, start) * 1e6
    t_settle = last_exit(when, out_error, SETTLE_BAND_V, start) * 1e6
    return t_cm, t_settle, float(np.max(np.abs(cm_error))), float(np.max(np.abs(out_error)))


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    cm_times = []
    settle_times = []

    # settling of each direction against its own reference
    for label, step_name, reference_name, new_range in DIRECTIONS:
        t_cm, t_settle, cm_peak, out_peak = settling(folder / step_name, folder / reference_name, new_range)
        progress(f"range {label}: common mode {t_cm:.1f} us (peak error {cm_peak * 1e3:.2f} mV), "
                 f"output {t_settle:.1f} us (peak error {out_peak * 1e3:.1f} mV)")
        print(f"t_cm_{label}_us = {number(t_cm)}")
        print(f"t_settle_{label}_us = {number(t_settle)}")
        cm_times.append((t_cm, label))
        settle_times.append((t_settle, label))

    # report the worse direction of each
    t_cm, label = worst(cm_times, maximum=CM_LIMIT_US)
    progress(f"common mode worst: {label}")
    print(f"t_cm_us = {number(t_cm)}")
    t_settle, label = worst(settle_times, maximum=SETTLE_LIMIT_US)
    progress(f"output worst: {label}")
    print(f"t_settle_us = {number(t_settle)}")
    return 0


def main():
    return main_guard(run)


if __name__ == "__main__":
    sys.exit(main())
