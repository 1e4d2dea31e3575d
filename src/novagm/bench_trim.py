"""Trim bench"""

import argparse
import sys

from .bench import Bench, main_guard, number, progress
from .trim import REFERENCE_HZ, START_CODE, TARGET_HZ, trim

# output load per side in use, 2 pF within 10 %, the same as on the tester
LOADS_F = (1.8e-12, 2.2e-12)


def run(dry_run):
    bench = Bench("trim")
    target_hz = TARGET_HZ * bench.fscale
    progress(f"trim bench, corner {bench.corner or 'unnamed'}, range {bench.range_level:g}, "
             f"target {target_hz / 1e3:g} kHz, decks in {bench.workdir}")

    # write the first decks only, since later codes depend on the levels
    if dry_run:
        decks = [
            bench.write("trim_tone1", bench.tone_deck("trim_tone1", START_CODE, REFERENCE_HZ * bench.fscale)),
            bench.write("trim_tone2", bench.tone_deck("trim_tone2", START_CODE, target_hz)),
            bench.write("trim_ac", bench.ac_deck("trim_ac", START_CODE)),
        ]
        for deck in decks:
            print(f"deck = {deck}")
        return 0

    bench.check_sources()
    count = 0

    # measure one tone per call of the procedure
    def level(code, freq_hz):
        nonlocal count
        count += 1
        name = f"trim_tone{count}"
        value = bench.tone_level(name, code, freq_hz)
        progress(f"{name}: code {code}, {freq_hz:g} Hz, {value:.4f} dB")
        return value

    result = trim(level, bench.fscale)
    progress(f"trim: code {result.code}, estimated fc error {result.error_pct:+.2f} %")

    # check fc at the picked code by AC, at the trim load and at both ends of its tolerance
    fc_hz = bench.ac_corner_hz("trim_ac", result.code)
    progress(f"trim_ac: code {result.code}, fc {fc_hz / 1e3:.4f} kHz, "
             f"{(fc_hz / target_hz - 1) * 100:+.2f} % from the target")
    print(f"fc_nominal_khz = {number(fc_hz / 1e3)}")
    for load_f in LOADS_F:
        name = f"trim_ac_{load_f * 1e12:g}p".replace(".", "p")
        fc_hz = bench.ac_corner_hz(name, result.code, load_f=load_f)
        progress(f"{name}: code {result.code}, fc {fc_hz / 1e3:.4f} kHz")
        print(f"fc_khz = {number(fc_hz / 1e3)}")
    print(f"code = {result.code}")
    print(f"level_ref_db = {number(result.reference_db)}")
    for index, measurement in enumerate(result.measurements[1:], start=1):
        print(f"level_step{index}_db = {number(measurement.level_db)}")
        print(f"code_step{index} = {measurement.code}")
    print(f"step_db_per_code = {number(result.step_db_per_code)}")
    print(f"error_est_pct = {number(result.error_pct)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m novagm.bench_trim",
                                     description="Six-tone trim of novagm, then fc by AC at the picked code.")
    parser.add_argument("--dry-run", action="store_true",
                        help="write the decks at code 16 (both tones and the AC) and run nothing")
    arguments = parser.parse_args(argv)
    return main_guard(lambda: run(arguments.dry_run))


if __name__ == "__main__":
    sys.exit(main())
