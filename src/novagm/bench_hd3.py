"""HD3 bench post-processing"""

import os
import sys
from pathlib import Path

from . import tone
from .bench import BenchError, main_guard, number, progress, range_level
from .spiceout import read_wrdata
from .worst import worst

TONE_HZ = 2e3
WINDOW_START_S = 0.25e-3
WINDOW_PERIODS = 2
INPUT_AMPLITUDE_V = 0.5
INPUT_TOLERANCE = 0.1
LIMIT_DBC = -40.0
RUNS = (("trimmed", "hd3_trimmed.txt"), ("code0", "hd3_code0.txt"))


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fscale = 1.0 + range_level(os.environ)
    freq_hz = TONE_HZ * fscale
    start_s = WINDOW_START_S / fscale
    progress(f"hd3 post: tone {freq_hz:g} Hz, window from {start_s * 1e3:g} ms")
    found = []

    # third harmonic of each run over whole periods after settling
    for label, name in RUNS:
        time, (output, inputs) = read_wrdata(folder / name, 2)

        # The input must carry the tone that the post expects, or a deck left
        # at another range would be read at the wrong frequency.
        given = abs(tone.amplitude(time, inputs, freq_hz, start_s, WINDOW_PERIODS))
        if abs(given / INPUT_AMPLITUDE_V - 1) > INPUT_TOLERANCE:
            raise BenchError(
                f"{name}: input reads {given:.4g} V at {freq_hz:g} Hz, expected {INPUT_AMPLITUDE_V:g} V")

        value = tone.hd3_dbc(time, output, freq_hz, start_s, WINDOW_PERIODS)
        progress(f"hd3 {label}: {value:.2f} dBc")
        print(f"hd3_{label}_dbc = {number(value)}")
        found.append((value, label))

    # report the worse of the two
    value, label = worst(found, maximum=LIMIT_DBC)
    progress(f"hd3 worst: {label}")
    print(f"hd3_dbc = {number(value)}")
    return 0


def main():
    return main_guard(run)


if __name__ == "__main__":
    sys.exit(main())
