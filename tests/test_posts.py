"""Post-processing of the hd3 and function benches"""

import math

import numpy as np
import pytest

from novagm import bench_function, bench_hd3


def write_wrdata(path, time, *vectors):
    # wrdata repeats the scale before every vector
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def tone_run(path, third_ratio):
    time = np.linspace(0, 1.25e-3, 5001)
    fundamental = 0.5 * np.sin(2 * np.pi * 2e3 * time)
    output = fundamental + 0.5 * third_ratio * np.sin(2 * np.pi * 6e3 * time)
    write_wrdata(path, time, output, fundamental)


@pytest.mark.parametrize("trimmed, code0", [(0.01, 0.001), (0.001, 0.01)])
def test_hd3_reports_the_worse_run(tmp_path, monkeypatch, capsys, trimmed, code0):
    tone_run(tmp_path / "hd3_trimmed.txt", trimmed)
    tone_run(tmp_path / "hd3_code0.txt", code0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_hd3.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["hd3_trimmed_dbc"] == pytest.approx(20 * math.log10(trimmed), abs=0.05)
    assert values["hd3_code0_dbc"] == pytest.approx(20 * math.log10(code0), abs=0.05)
    assert values["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_hd3_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path / "hd3_trimmed.txt", 0.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_hd3.main() == 1
    assert "hd3_dbc" not in capsys.readouterr().out


def test_hd3_fails_on_a_garbled_run(tmp_path, monkeypatch, capsys):
    tone_run(tmp_path / "hd3_trimmed.txt", 0.01)
    (tmp_path / "hd3_code0.txt").write_text("0.0 1.0 0.0\n1e-6 nan 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_hd3.main() == 1
    assert "hd3_dbc" not in capsys.readouterr().out


def function_run(path, stop_gain, enable_at=20e-6, pass_gain=1.0):
    time = np.linspace(0, 1.5e-3, 150001)
    low = 0.1 * np.sin(2 * np.pi * 1e3 * time)
    high = 0.1 * np.sin(2 * np.pi * 50e3 * time)
    enable = np.where(time < enable_at, 0.0, 3.3)
    write_wrdata(path, time, pass_gain * low + stop_gain * high, low + high, enable)


@pytest.mark.parametrize("stop_gain, reject_db", [(0.01, 40.0), (0.02, 33.98)])
def test_function_rejection(tmp_path, monkeypatch, capsys, stop_gain, reject_db):
    function_run(tmp_path / "function.txt", stop_gain)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_function.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["level_1k_db"] == pytest.approx(0.0, abs=0.01)
    assert values["reject_db"] == pytest.approx(reject_db, abs=0.05)


@pytest.mark.parametrize("pass_gain, reject_db", [(0.5, 33.98 - 6.02 + 3.0), (0.9, 39.08)])
def test_function_charges_a_lost_passband(tmp_path, monkeypatch, capsys, pass_gain, reject_db):
    # 1 kHz at -6.02 dB loses 3.02 dB past the allowance, at -0.92 dB nothing
    function_run(tmp_path / "function.txt", 0.01, pass_gain=pass_gain)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_function.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["reject_db"] == pytest.approx(reject_db, abs=0.05)


def test_function_fails_a_dead_output(tmp_path, monkeypatch, capsys):
    # both tones 150 dB down keep a 40 dB ratio, which must not pass 30 dB
    function_run(tmp_path / "function.txt", 0.01 * 10 ** (-150 / 20), pass_gain=10 ** (-150 / 20))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_function.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["reject_db"] < -100


def test_function_needs_a_start_in_power_down(tmp_path, monkeypatch, capsys):
    function_run(tmp_path / "function.txt", 0.01, enable_at=-1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_function.main() == 1
    assert "reject_db" not in capsys.readouterr().out


def test_function_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench_function.main() == 1
    assert "reject_db" not in capsys.readouterr().out
