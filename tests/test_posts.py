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


def butterworth_db(freq_hz, fc_hz):
    return -10 * math.log10(1 + (freq_hz / fc_hz) ** 6)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    return tmp_path


def set_range(monkeypatch, level):
    if level is not None:
        monkeypatch.setenv("SIGNOFF_RANGE", str(level))


def tone_run(path, third_ratio, fscale=1):
    # the deck's 2 kHz tone and its 1.25 ms, both scaled with the range
    freq = 2e3 * fscale
    time = np.linspace(0, 1.25e-3 / fscale, 5001)
    fundamental = 0.5 * np.sin(2 * np.pi * freq * time)
    output = fundamental + 0.5 * third_ratio * np.sin(2 * np.pi * 3 * freq * time)
    write_wrdata(path, time, output, fundamental)


@pytest.mark.parametrize("level, fscale", [(None, 1), (0, 1), (1, 2)])
@pytest.mark.parametrize("trimmed, code0", [(0.01, 0.001), (0.001, 0.01)])
def test_hd3_reports_the_worse_run(run_folder, monkeypatch, capsys, trimmed, code0, level, fscale):
    tone_run(run_folder / "hd3_trimmed.txt", trimmed, fscale)
    tone_run(run_folder / "hd3_code0.txt", code0, fscale)
    set_range(monkeypatch, level)
    assert bench_hd3.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["hd3_trimmed_dbc"] == pytest.approx(20 * math.log10(trimmed), abs=0.05)
    assert values["hd3_code0_dbc"] == pytest.approx(20 * math.log10(code0), abs=0.05)
    assert values["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("level, fscale", [(0, 2), (1, 1)], ids=["4k_read_at_range0", "2k_read_at_range1"])
def test_hd3_fails_on_a_tone_of_the_other_range(run_folder, monkeypatch, capsys, level, fscale):
    tone_run(run_folder / "hd3_trimmed.txt", 0.01, fscale)
    tone_run(run_folder / "hd3_code0.txt", 0.01, fscale)
    set_range(monkeypatch, level)
    assert bench_hd3.main() == 1
    assert "hd3_dbc" not in capsys.readouterr().out


def test_hd3_fails_on_a_garbled_range(run_folder, monkeypatch, capsys):
    tone_run(run_folder / "hd3_trimmed.txt", 0.01)
    tone_run(run_folder / "hd3_code0.txt", 0.01)
    monkeypatch.setenv("SIGNOFF_RANGE", "l")
    assert bench_hd3.main() == 1
    assert "hd3_dbc" not in capsys.readouterr().out


def test_hd3_fails_on_a_missing_run(run_folder, capsys):
    tone_run(run_folder / "hd3_trimmed.txt", 0.01)
    assert bench_hd3.main() == 1
    assert "hd3_dbc" not in capsys.readouterr().out


def test_hd3_fails_on_a_garbled_run(run_folder, capsys):
    tone_run(run_folder / "hd3_trimmed.txt", 0.01)
    (run_folder / "hd3_code0.txt").write_text("0.0 1.0 0.0\n1e-6 nan 1e-6\n")
    assert bench_hd3.main() == 1
    assert "hd3_dbc" not in capsys.readouterr().out


def function_run(path, stop_gain, enable_at=20e-6, pass_gain=1.0, level=0, mid_gain=0.0, mid_level=None):
    # tones at 1, 15 and 50 kHz times fscale over 1.5 ms / fscale, sharing
    # 0.4 V of differential peak; the mid tone is there in the 20 kHz range
    fscale = 1 + level
    mid_level = level if mid_level is None else mid_level
    each = 0.4 / (2 + level)
    time = np.linspace(0, 1.5e-3 / fscale, 30001)
    low = each * np.sin(2 * np.pi * 1e3 * fscale * time)
    high = each * np.sin(2 * np.pi * 50e3 * fscale * time)
    mid = each * mid_level * np.sin(2 * np.pi * 15e3 * fscale * time)
    enable = np.where(time < enable_at, 0.0, 3.3)
    write_wrdata(path, time, pass_gain * low + stop_gain * high + mid_gain * mid, low + high + mid, enable)


@pytest.mark.parametrize("level", [None, 0, 1])
@pytest.mark.parametrize("stop_gain, reject_db", [(0.01, 40.0), (0.02, 33.98)])
def test_function_rejection(run_folder, monkeypatch, capsys, stop_gain, reject_db, level):
    function_run(run_folder / "function.txt", stop_gain, level=level or 0, mid_gain=0.3)
    set_range(monkeypatch, level)
    assert bench_function.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["level_pass_db"] == pytest.approx(0.0, abs=0.01)
    assert values["level_stop_db"] == pytest.approx(20 * math.log10(stop_gain), abs=0.01)
    assert values["reject_db"] == pytest.approx(reject_db, abs=0.05)
    assert ("level_mid_db" in values) == (level == 1)


@pytest.mark.parametrize("fc_hz, mid_db", [(20e3, -10.9), (10e3, -28.6)], ids=["switched", "never_switched"])
def test_function_mid_tone(run_folder, monkeypatch, capsys, fc_hz, mid_db):
    # 30 kHz through a 20 kHz and through a 10 kHz Butterworth
    mid_gain = 10 ** (butterworth_db(30e3, fc_hz) / 20)
    function_run(run_folder / "function.txt", 0.001, level=1, mid_gain=mid_gain)
    set_range(monkeypatch, 1)
    assert bench_function.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["level_mid_db"] == pytest.approx(mid_db, abs=0.05)
    assert values["reject_db"] == pytest.approx(60.0, abs=0.05)


def test_function_fails_without_the_mid_tone(run_folder, monkeypatch, capsys):
    function_run(run_folder / "function.txt", 0.01, level=1, mid_level=0)
    set_range(monkeypatch, 1)
    assert bench_function.main() == 1
    assert "reject_db" not in capsys.readouterr().out


@pytest.mark.parametrize("deck_level, post_level", [(0, 1), (1, 0)])
def test_function_fails_on_the_other_range(run_folder, monkeypatch, capsys, deck_level, post_level):
    function_run(run_folder / "function.txt", 0.01, level=deck_level)
    set_range(monkeypatch, post_level)
    assert bench_function.main() == 1
    assert "reject_db" not in capsys.readouterr().out


def test_function_fails_on_a_garbled_range(run_folder, monkeypatch, capsys):
    function_run(run_folder / "function.txt", 0.01)
    monkeypatch.setenv("SIGNOFF_RANGE", "1O")
    assert bench_function.main() == 1
    assert "reject_db" not in capsys.readouterr().out


@pytest.mark.parametrize("pass_gain, reject_db", [(0.5, 33.98 - 6.02 + 3.0), (0.9, 39.08)])
def test_function_charges_a_lost_passband(run_folder, capsys, pass_gain, reject_db):
    # the passband tone at -6.02 dB loses 3.02 dB past the allowance, at -0.92 dB nothing
    function_run(run_folder / "function.txt", 0.01, pass_gain=pass_gain)
    assert bench_function.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["reject_db"] == pytest.approx(reject_db, abs=0.05)


def test_function_fails_a_dead_output(run_folder, capsys):
    # both tones 150 dB down keep a 40 dB ratio, which must not pass 30 dB
    function_run(run_folder / "function.txt", 0.01 * 10 ** (-150 / 20), pass_gain=10 ** (-150 / 20))
    assert bench_function.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["reject_db"] < -100


def test_function_needs_a_start_in_power_down(run_folder, capsys):
    function_run(run_folder / "function.txt", 0.01, enable_at=-1.0)
    assert bench_function.main() == 1
    assert "reject_db" not in capsys.readouterr().out


def test_function_fails_on_a_missing_run(run_folder, capsys):
    assert bench_function.main() == 1
    assert "reject_db" not in capsys.readouterr().out
