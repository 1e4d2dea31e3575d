"""Function bench post-processing"""

import math
import os
import sys
from pathlib import Path

from . import tone
from .bench import BenchError, main_guard, number, progress, range_level
from .spiceout import read_wrdata

PASS_HZ = 1e3
MID_HZ = 15e3
STOP_HZ = 50e3
WINDOW_START_S = 0.5e-3
WINDOW_S = 1e-3
PEAK_PER_SIDE_V = 0.2
INPUT_TOLERANCE = 0.1
PASSBAND_LOSS_DB = 3.0


def level_db(time, output, source, freq, start, window, expected):
    periods = round(window * freq)
    out = abs(tone.amplitude(time, output, freq, start, periods))
    given = abs(tone.amplitude(time, source, freq, start, periods))

    # A tone missing from the input, or at another frequency, means that the
    # deck and this post disagree on the range.
    if abs(given / expected - 1) > INPUT_TOLERANCE:
        raise BenchError(f"input reads {given:.4g} V at {freq:g} Hz, expected {expected:.4g} V")

    # a dead output reads far down rather than as no value
    return 20 * math.log10(max(out, 1e-12) / given)


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = range_level(os.environ)
    fscale = 1.0 + level
    start, window = WINDOW_START_S / fscale, WINDOW_S / fscale
    time, (output, source, enable) = read_wrdata(folder / "function.txt", 3)
    progress(f"function post: tones scaled by {fscale:g}, window {start * 1e3:g} to "
             f"{(start + window) * 1e3:g} ms")

    # the run must start in power-down and end enabled
    if enable[0] > 0.5 or enable[-1] < 1.0 or time[-1] < start + window:
        raise ValueError("the transient does not run from power-down to the end of the window")

    # The tones share 0.2 V peak per side, and the mid tone runs in the 20 kHz
    # range only. The differential input is twice the peak per side.
    each = 2 * PEAK_PER_SIDE_V / (2 + level)

    # tone levels relative to the input
    passed = level_db(time, output, source, PASS_HZ * fscale, start, window, each)
    stopped = level_db(time, output, source, STOP_HZ * fscale, start, window, each)
    progress(f"function: passband {PASS_HZ * fscale:g} Hz {passed:.2f} dB, "
             f"stopband {STOP_HZ * fscale:g} Hz {stopped:.2f} dB")
    print(f"level_pass_db = {number(passed)}")
    print(f"level_stop_db = {number(stopped)}")
    if level > 0:
        middle = level_db(time, output, source, MID_HZ * fscale, start, window, each * level)
        progress(f"function: mid tone {MID_HZ * fscale:g} Hz {middle:.2f} dB")
        print(f"level_mid_db = {number(middle)}")

    # charge any loss of the passband tone beyond 3 dB against the rejection,
    # because a dead output would otherwise keep the ratio of its two residues
    lost = max(0.0, -PASSBAND_LOSS_DB - passed)
    print(f"reject_db = {number(passed - stopped - lost)}")
    return 0


def main():
    return main_guard(run)


if __name__ == "__main__":
    sys.exit(main())
