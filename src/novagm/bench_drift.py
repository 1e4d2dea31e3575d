"""Drift bench"""

import argparse
import sys

from .bench import Bench, corner, main_guard, number, progress
from .response import gain_db
from .trim import START_CODE, trim

TRIM_TEMP_C = 27.0
COLD_C = -20.0
HOT_C = 85.0


def run(dry_run):
    bench = Bench("drift")
    progress(f"drift bench, corner {bench.corner or 'unnamed'}, decks in {bench.workdir}")

    if dry_run:
        for temp_c in (TRIM_TEMP_C, COLD_C, HOT_C):
            name = f"drift_ac_code{START_CODE}_{temp_c:g}c"
            print(f"deck = {bench.write(name, bench.ac_deck(name, START_CODE, temp_c))}")
        return 0

    bench.check_sources()
    responses = {}

    # keep one AC run per code, so the reference and first step share a run
    def response_at(code):
        if code not in responses:
            name = f"drift_ac_code{code}_{TRIM_TEMP_C:g}c"
            responses[code] = bench.ac_response(name, code, TRIM_TEMP_C)
            progress(f"{name}: done")
        return responses[code]

    def level(code, freq_hz):
        freq, gain = response_at(code)
        value = gain_db(freq, gain, freq_hz)
        progress(f"level: code {code}, {freq_hz:g} Hz, {value:.4f} dB")
        return value

    result = trim(level)
    code = result.code
    progress(f"trim at {TRIM_TEMP_C:g} C: code {code}")

    # measure fc at the trim temperature, then cold and hot
    fc = {}
    for temp_c in (TRIM_TEMP_C, COLD_C, HOT_C):
        name = f"drift_ac_code{code}_{temp_c:g}c"
        if temp_c == TRIM_TEMP_C and code in responses:
            freq, gain = responses[code]
            fc[temp_c] = corner(name, freq, gain)
        else:
            fc[temp_c] = bench.ac_corner_hz(name, code, temp_c)
        progress(f"{name}: fc {fc[temp_c] / 1e3:.4f} kHz")

    # keep the sign of the larger drift
    drifts = [(fc[temp_c] - fc[TRIM_TEMP_C]) / fc[TRIM_TEMP_C] * 100 for temp_c in (COLD_C, HOT_C)]
    drift = max(drifts, key=abs)

    print(f"drift_pct = {number(drift)}")
    print(f"fc27_khz = {number(fc[TRIM_TEMP_C] / 1e3)}")
    print(f"fc_cold_khz = {number(fc[COLD_C] / 1e3)}")
    print(f"fc_hot_khz = {number(fc[HOT_C] / 1e3)}")
    print(f"code = {code}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novagm.bench_drift",
                                     description="Trim novagm at 27 C on AC levels, then fc drift to -20 C and 85 C.")
    parser.add_argument("--dry-run", action="store_true",
                        help="write the AC decks at code 16 for the three temperatures and run nothing")
    arguments = parser.parse_args(argv)
    return main_guard(lambda: run(arguments.dry_run))


if __name__ == "__main__":
    sys.exit(main())
