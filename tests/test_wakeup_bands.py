"""Wake-up band logic on PWL nets"""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
DECK = "wakeup_bands_cases.sp"
MARK = "wake-up case: "


@pytest.fixture(scope="module")
def cases():
    """Run the case deck once and split its output at each case's mark."""
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    print(f"running ngspice -b {DECK}")
    done = subprocess.run([ngspice, "-b", DECK], cwd=CASES, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr

    # collect each case's lines under its band list
    blocks = {}
    name = None
    for line in done.stdout.splitlines():
        if line.startswith(MARK):
            name = line[len(MARK):].strip()
            blocks[name] = []
        elif name is not None and line.strip():
            blocks[name].append(line.strip())
    assert len(blocks) == 5, f"expected five cases, got {sorted(blocks)}"
    return blocks


def wake_figures(lines):
    values = []
    for line in lines:
        name, _, value = line.partition(" = ")
        if name.strip() == "t_wake_us":
            values.append(float(value))
    return values


@pytest.mark.parametrize("order", ["early late", "late early"])
def test_settled_time(cases, order):
    # late is back in its band for good at 18 us, 13 us after enable
    lines = cases[order]
    assert wake_figures(lines) == [pytest.approx(13.0, abs=0.01)]
    assert "last band to settle: late" in lines
    assert "last band to settle: early" not in lines
    assert not any(line.startswith(("out of its band", "no crossing")) for line in lines)


def test_band_left_for_good(cases):
    # leave crosses out at 25.5 us and stays out, which must not read as 20.5 us
    lines = cases["early leave"]
    assert wake_figures(lines) == []
    assert "out of its band at the end of the window: leave" in lines
    assert "out of its band at the end of the window: early" not in lines
    assert "wake-up not settled in the window" in lines


def test_band_never_reached(cases):
    lines = cases["early never"]
    assert wake_figures(lines) == []
    assert "no crossing of its band: never" in lines
    assert "out of its band at the end of the window: never" in lines


def test_band_without_vector(cases):
    lines = cases["early absent"]
    assert wake_figures(lines) == []
    assert "no crossing of its band: absent" in lines
    assert "wake-up not settled in the window" in lines
