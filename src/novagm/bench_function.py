"""Function bench post-processing"""

import math
import os
import sys
from pathlib import Path

from . import tone
from .bench import main_guard, number, progress
from .spiceout import read_wrdata

PASS_HZ = 1e3
STOP_HZ = 50e3
WINDOW_START_S = 0.5e-3
WINDOW_S = 1e-3
PASSBAND_LOSS_DB = 3.0


def level_db(time, output, source, freq):
    periods = round(WINDOW_S * freq)
    out = abs(tone.amplitude(time, output, freq, WINDOW_START_S, periods))
    given = abs(tone.amplitude(time, source, freq, WINDOW_START_S, periods))
    if given == 0:
        raise ValueError(f"no input tone at {freq:g} Hz")

    # a dead output reads far down rather than as no value
    return 20 * math.log10(max(out, 1e-12) / given)


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, (output, source, enable) = read_wrdata(folder / "function.txt", 3)

    # the run must start in power-down and end enabled
    if enable[0] > 0.5 or enable[-1] < 1.0 or time[-1] < WINDOW_START_S + WINDOW_S:
        raise ValueError("the transient does not run from power-down to the end of the window")

    # tone levels relative to the input
    passed = level_db(time, output, source, PASS_HZ)
    stopped = level_db(time, output, source, STOP_HZ)
    progress(f"function: 1 kHz {passed:.2f} dB, 50 kHz {stopped:.2f} dB")
    print(f"level_1k_db = {number(passed)}")
    print(f"level_50k_db = {number(stopped)}")

    # charge any loss of the 1 kHz tone beyond 3 dB against the rejection,
    # because a dead output would otherwise keep the ratio of its two residues
    lost = max(0.0, -PASSBAND_LOSS_DB - passed)
    print(f"reject_db = {number(passed - stopped - lost)}")
    return 0


def main():
    return main_guard(run)


if __name__ == "__main__":
    sys.exit(main())
