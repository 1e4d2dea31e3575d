"""Noise breakdown post-processing"""

import shutil
from pathlib import Path

import pytest

from novagm import bench_noise_breakdown

CASES = Path(__file__).parent / "cases"


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def run_on(tmp_path, monkeypatch, case):
    shutil.copy(CASES / case, tmp_path / "noise_breakdown.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return bench_noise_breakdown.main()


def test_shares_combine_by_squares(tmp_path, monkeypatch, capsys):
    assert run_on(tmp_path, monkeypatch, "noise_summary.txt") == 0
    values = figures(capsys.readouterr().out)
    assert values["vn_uv"] == pytest.approx(100.0)
    assert values["share_m4_pct"] == pytest.approx(36.0)
    assert values["share_m2_pct"] == pytest.approx(64.0)
    assert values["flicker_m4_pct"] == pytest.approx(100 * 25 / 36)
    assert values["flicker_m2_pct"] == pytest.approx(0.0)
    assert values["flicker_uv"] == pytest.approx(50.0)
    assert values["thermal_uv"] == pytest.approx(86.6025, rel=1e-4)


@pytest.mark.parametrize("case", ["noise_summary_garbled.txt", "noise_summary_short.txt", "empty.dat"])
def test_bad_summary_fails(tmp_path, monkeypatch, capsys, case):
    assert run_on(tmp_path, monkeypatch, case) == 1
    assert "vn_uv" not in capsys.readouterr().out


def test_missing_summary_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_noise_breakdown.main() == 1
    assert "share_" not in capsys.readouterr().out
