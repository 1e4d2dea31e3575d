"""Trim and drift bench tests on a fake ngspice"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from novagm import bench_drift, bench_trim
from novagm.bench import Bench, BenchError

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"
RATIO = (17.3 / 5.7) ** (1 / 31)


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """Project copy, sign-off environment and a fake ngspice on PATH."""
    root = tmp_path / "root"

    # copy the fixture and place empty macro files beside it
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    shutil.copy(PROJECT / "benches" / "fixture.spice", root / "benches")
    for name in ("ladder.spice", "novagm.spice"):
        (root / "spice" / name).write_text("* empty for the fake simulator\n")

    # write the header and leaf cells
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* leaf cells\n")

    # put the fake simulator first on PATH
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / "fake_ngspice.py"}" "$@"\n')
    fake.chmod(0o755)

    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.delenv("FAKE_NGSPICE_MODE", raising=False)
    monkeypatch.chdir(root)
    return root


def figures(text):
    result = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def test_trim_dry_run_decks(signoff, tmp_path):
    environ = dict(os.environ, PYTHONPATH=str(PROJECT / "src"))
    done = subprocess.run([sys.executable, "-m", "novagm.bench_trim", "--dry-run"],
                          cwd=signoff, env=environ, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = tmp_path / "run"
    assert sorted(path.name for path in run.iterdir()) == ["trim_ac.sp", "trim_tone1.sp", "trim_tone2.sp"]

    low = (run / "trim_tone1.sp").read_text()
    assert low.startswith("* novagm trim tone, code 16, 1000 Hz\n")
    for path in (tmp_path / "header.spice", tmp_path / "cells.spice", signoff / "spice" / "ladder.spice",
                 signoff / "spice" / "novagm.spice", signoff / "benches" / "fixture.spice"):
        assert f'.include "{path}"' in low
    for line in (".param code=16", "ven en_src 0 {vdd}", "iref0 0 iref dc 2u",
                 "vsp inp_src vcm sin(0 0.025 1000)", "vsn inn_src vcm sin(0 -0.025 1000)",
                 "tran 1e-05 0.0013 0 1e-05",
                 "wrdata trim_tone1.dat v(outp)-v(outn) v(inp)-v(inn)"):
        assert line in low.splitlines()

    high = (run / "trim_tone2.sp").read_text().splitlines()
    assert "tran 1e-06 0.0006 0 1e-06" in high

    ac = (run / "trim_ac.sp").read_text().splitlines()
    for line in ("vsp inp_src vcm dc 0 ac 0.5", "vsn inn_src vcm dc 0 ac -0.5", "ac dec 40 100 100000"):
        assert line in ac


def test_drift_dry_run_decks(signoff, tmp_path, capsys):
    assert bench_drift.main(["--dry-run"]) == 0
    hot = (tmp_path / "run" / "drift_ac_code16_85c.sp").read_text().splitlines()
    assert ".temp 85" in hot and "print v(temper_probe)" in hot
    assert hot.index(".temp 85") > hot.index(f'.include "{tmp_path / "header.spice"}"')


def test_trim_on_fake(signoff, capsys):
    assert bench_trim.main([]) == 0
    values = figures(capsys.readouterr().out)
    assert values["code"] == 16
    assert values["fc_khz"] == pytest.approx(5.7 * RATIO ** 16, rel=0.002)
    assert [values[f"code_step{index}"] for index in range(1, 6)] == [16, 8, 12, 14, 15]
    assert values["level_ref_db"] == pytest.approx(0.0, abs=1e-3)
    assert values["level_step5_db"] == pytest.approx(
        -10 * math.log10(1 + (10 / (5.7 * RATIO ** 15)) ** 6), abs=1e-3)


def test_trim_dry_run_decks_in_the_20k_range(signoff, monkeypatch, tmp_path):
    # tones at 2 and 20 kHz, settling halved, the AC sweep doubled
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    assert bench_trim.main(["--dry-run"]) == 0
    run = tmp_path / "run"
    low = (run / "trim_tone1.sp").read_text().splitlines()
    for line in (".param range=1", "vsp inp_src vcm sin(0 0.025 2000)", "tran 5e-06 0.00065 0 5e-06"):
        assert line in low
    high = (run / "trim_tone2.sp").read_text().splitlines()
    assert "vsp inp_src vcm sin(0 0.025 20000)" in high
    assert "tran 5e-07 0.0003 0 5e-07" in high
    assert "ac dec 40 200 200000" in (run / "trim_ac.sp").read_text().splitlines()


@pytest.mark.parametrize("level", ["0", "1"])
def test_trim_on_fake_in_both_ranges(signoff, monkeypatch, capsys, level):
    # The fake's fc doubles with range = 1, so both ranges pick code 16 by the
    # same steps, and fc doubles with them.
    fscale = 1 + int(level)
    monkeypatch.setenv("SIGNOFF_RANGE", level)
    assert bench_trim.main([]) == 0
    values = figures(capsys.readouterr().out)
    assert values["code"] == 16
    assert values["fc_nominal_khz"] == pytest.approx(fscale * 5.7 * RATIO ** 16, rel=0.002)
    assert [values[f"code_step{index}"] for index in range(1, 6)] == [16, 8, 12, 14, 15]
    assert values["level_step5_db"] == pytest.approx(
        -10 * math.log10(1 + (10 * fscale / (fscale * 5.7 * RATIO ** 15)) ** 6), abs=1e-3)


def test_trim_fails_on_a_sweep_of_the_other_range(signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE", "1")
    monkeypatch.setenv("FAKE_NGSPICE_MODE", "sweep_10k")
    assert bench_trim.main([]) == 1
    captured = capsys.readouterr()
    assert "fc_khz" not in captured.out
    assert "expected 121 from 200 to 200000 Hz" in captured.err


def test_trim_fails_on_a_garbled_range(signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_RANGE", "1l")
    assert bench_trim.main([]) == 1
    captured = capsys.readouterr()
    assert "fc_khz" not in captured.out
    assert "SIGNOFF_RANGE" in captured.err


def test_drift_on_fake(signoff, capsys):
    assert bench_drift.main([]) == 0
    values = figures(capsys.readouterr().out)
    assert values["code"] == 16
    assert values["fc_hot_khz"] / values["fc27_khz"] == pytest.approx(1 + 5e-4 * 58, rel=1e-3)
    assert values["fc_cold_khz"] / values["fc27_khz"] == pytest.approx(1 - 5e-4 * 47, rel=1e-3)
    assert values["drift_pct"] == pytest.approx(2.9, abs=0.05)


@pytest.mark.parametrize("mode", ["exit", "error_line", "garbled", "short"])
def test_trim_fails_on_bad_run(signoff, monkeypatch, capsys, mode):
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    assert bench_trim.main([]) == 1
    captured = capsys.readouterr()
    assert "fc_khz" not in captured.out
    assert "error:" in captured.err


@pytest.mark.parametrize("mode", ["short", "wrong_temp"])
def test_drift_fails_on_bad_run(signoff, monkeypatch, capsys, mode):
    monkeypatch.setenv("FAKE_NGSPICE_MODE", mode)
    assert bench_drift.main([]) == 1
    assert "drift_pct" not in capsys.readouterr().out


def test_missing_macro(signoff, capsys):
    (signoff / "spice" / "novagm.spice").unlink()
    assert bench_trim.main([]) == 1
    assert "novagm.spice not found" in capsys.readouterr().err


def test_missing_environment(signoff, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert bench_trim.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("text, level", [(None, 0.0), ("0", 0.0), ("1", 1.0), ("0.5", 0.5)])
def test_range_level(signoff, monkeypatch, tmp_path, text, level):
    if text is None:
        monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RANGE", text)
    bench = Bench("trim")
    assert bench.range_level == level
    assert bench.fscale == 1.0 + level
    assert f".param range={level:g}\n" in bench.deck("probe", 16, [], [])


@pytest.mark.parametrize("text", ["one", "", "2", "-1"])
def test_range_level_garbled(signoff, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RANGE", text)
    with pytest.raises(BenchError):
        Bench("trim")
