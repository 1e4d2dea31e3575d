"""HD3 bench post-processing"""

import os
import sys
from pathlib import Path

from . import tone
from .bench import main_guard, number, progress
from .spiceout import read_wrdata
from .worst import worst

TONE_HZ = 2e3
WINDOW_START_S = 0.25e-3
WINDOW_PERIODS = 2
LIMIT_DBC = -40.0
RUNS = (("trimmed", "hd3_trimmed.txt"), ("code0", "hd3_code0.txt"))


def run():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = []

    # third harmonic of each run over whole periods after settling
    for label, name in RUNS:
        time, (output, _) = read_wrdata(folder / name, 2)
        value = tone.hd3_dbc(time, output, TONE_HZ, WINDOW_START_S, WINDOW_PERIODS)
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
