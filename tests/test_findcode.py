"""Trim search of the decks on an ideal ladder"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
MARK = "findcode case: "
FIGURE = re.compile(r"^([a-z_0-9 ]+?) = (\S+)$")


def run_deck(name):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    print(f"running ngspice -b {name}")
    return subprocess.run([ngspice, "-b", name], cwd=CASES, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def cases():
    """Run the case deck once and keep each case's printed figures."""
    done = run_deck("findcode_cases.sp")
    assert done.returncode == 0, done.stderr

    blocks = {}
    name = None
    for line in done.stdout.splitlines():
        if line.startswith(MARK):
            name = line[len(MARK):].strip()
            blocks[name] = {}
        elif name is not None and (match := FIGURE.match(line)):
            blocks[name][match.group(1)] = float(match.group(2))
    assert sorted(blocks) == ["range0 code21", "range0 code3", "range0 doubled", "range1 code21"]
    return blocks


def test_picks_the_nearest_code(cases):
    assert cases["range0 code21"] == {"trim_code": 21}
    assert cases["range0 code3"] == {"fscale after reset": 1, "trim_code": 3}


def test_20k_range_scales_the_search(cases):
    # The filter and fscale both double after the reset, so the code holds,
    # and the deck's own name replaces trim_code.
    assert cases["range1 code21"] == {"fscale after reset": 2, "trim_code_range1": 21}


def test_search_left_at_10k_reaches_the_bottom(cases):
    # 20 kHz lies near code 16, so every code reads high at 10 kHz
    assert cases["range0 doubled"] == {"fscale after reset": 1, "trim_code": 0}


def test_deck_without_fscale_stops():
    done = run_deck("findcode_no_scale.sp")
    assert done.returncode != 0
    assert "error: findcode needs the vector fscale" in done.stdout
    assert "trim_code" not in done.stdout
