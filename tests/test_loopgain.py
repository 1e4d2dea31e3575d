"""Phase margin bench tests on synthetic loops"""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^pm_deg = (\S+)$", re.MULTILINE)
RUN = re.compile(r"^(.+): phase margin (\S+) deg at (\S+) kHz, worst of (\d+) unity crossings", re.MULTILINE)


def simulate(deck, tmp_path):
    print(f"ngspice -b {deck}")
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=60,
    )
    return result.stdout


def figure(output):
    values = FIGURE.findall(output)
    assert len(values) <= 1, "more than one pm_deg"
    return float(values[0]) if values else None


def runs(output):
    return [(place, float(margin), float(khz), int(count)) for place, margin, khz, count in RUN.findall(output)]


def two_pole_margin(gain, first_hz, second_hz):
    # solve |T| = 1 for the square of the crossing frequency, then add the two lags
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz**2 + 1 / second_hz**2
    c = 1 - gain**2
    crossing_hz = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    lag = np.degrees(np.arctan(crossing_hz / first_hz) + np.arctan(crossing_hz / second_hz))
    return 180 - lag, crossing_hz


def resonant_margins(gain, pole_hz, center_hz, q_zeros, q_poles, last_hz):
    # crossings of the same loop on a fine grid
    freq = np.logspace(-3, 9, 400001)
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * center_hz
    shape = (1 + s / (q_zeros * w0) + (s / w0) ** 2) / (1 + s / (q_poles * w0) + (s / w0) ** 2)
    loop = gain / (1 + s / (2 * np.pi * pole_hz)) * shape / (1 + s / (2 * np.pi * last_hz))
    above = np.abs(loop) >= 1
    phase = np.degrees(np.unwrap(np.angle(loop)))
    index = np.nonzero(above[1:] != above[:-1])[0]
    return list(180 + phase[index])


def test_two_pole_margin(tmp_path):
    output = simulate("margin_two_pole.sp", tmp_path)
    expected, crossing_hz = two_pole_margin(1000, 10e3, 10e6)
    assert expected == pytest.approx(51.90, abs=0.01)
    assert figure(output) == pytest.approx(expected, abs=0.5)
    [(_, _, khz, count)] = runs(output)
    assert khz * 1e3 == pytest.approx(crossing_hz, rel=0.01)
    assert count == 1


def test_reversed_loop_is_void(tmp_path):
    output = simulate("margin_reversed.sp", tmp_path)
    assert figure(output) is None
    assert "sign of positive feedback" in output
    assert "no pm_deg: 1 of 1" in output


def test_low_gain_is_void(tmp_path):
    output = simulate("margin_low_gain.sp", tmp_path)
    assert figure(output) is None
    assert "is 0.5, not above 1" in output


def test_no_crossing_is_void(tmp_path):
    output = simulate("margin_no_crossing.sp", tmp_path)
    assert figure(output) is None
    assert "no unity crossing" in output
    assert "still 10 at" in output


def test_missing_loop_is_void(tmp_path):
    output = simulate("margin_missing.sp", tmp_path)
    assert figure(output) is None
    assert "could not be read" in output


@pytest.mark.parametrize(
    "deck, gain, q_zeros, q_poles, worst",
    [
        # first crossing 117 degrees, then 138 rising and 40 falling
        ("margin_peak.sp", 1000, 0.5, 4, 2),
        # first crossing 35 degrees, then 130 rising and 108 falling
        ("margin_notch.sp", 10000, 8, 1, 0),
    ],
)
def test_smallest_of_three_crossings(tmp_path, deck, gain, q_zeros, q_poles, worst):
    output = simulate(deck, tmp_path)
    margins = resonant_margins(gain, 1e3, 4e6, q_zeros, q_poles, 50e6)
    assert len(margins) == 3
    assert int(np.argmin(margins)) == worst
    [(_, _, _, count)] = runs(output)
    assert count == 3

    # 20 points per decade leave up to 2 degrees of error on the sharp shapes
    assert figure(output) == pytest.approx(min(margins), abs=2.5)


@pytest.mark.parametrize("deck", ["margin_runs_worst_first.sp", "margin_runs_worst_last.sp"])
def test_worst_over_runs(tmp_path, deck):
    output = simulate(deck, tmp_path)
    low, _ = two_pole_margin(1000, 10e3, 10e6)
    high, _ = two_pole_margin(1000, 10e3, 100e6)
    found = {place: margin for place, margin, _, _ in runs(output)}
    assert found["low second pole"] == pytest.approx(low, abs=0.5)
    assert found["high second pole"] == pytest.approx(high, abs=0.5)
    assert figure(output) == pytest.approx(low, abs=0.5)
    assert "worst phase margin at low second pole" in output


def test_one_void_run_voids_the_figure(tmp_path):
    output = simulate("margin_runs_void.sp", tmp_path)
    assert len(runs(output)) == 2
    assert figure(output) is None
    assert "no pm_deg: 1 of 3" in output


def test_tian_probe_negative_feedback(tmp_path):
    output = simulate("tian_rc_loop.sp", tmp_path)
    error = float(re.search(r"^tian_error = (\S+)$", output, re.MULTILINE).group(1))
    assert error < 1e-3
    expected, _ = two_pole_margin(1000, 10e3, 10e6)
    assert figure(output) == pytest.approx(expected, abs=0.5)


def test_tian_probe_reversed(tmp_path):
    # the reversed stage must read as the negative of the loop gain by hand
    output = simulate("tian_rc_loop_reversed.sp", tmp_path)
    error = float(re.search(r"^tian_error = (\S+)$", output, re.MULTILINE).group(1))
    assert error < 1e-3
    assert figure(output) is None
    assert "sign of positive feedback" in output
