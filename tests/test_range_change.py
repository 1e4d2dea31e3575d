"""Post-processing of the range change bench"""

import math

import numpy as np
import pytest

from novagm import bench_range_change

STEP_S = 250e-6
STOP_S = 750e-6
VDD = 3.3


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def write_run(path, time, out, cm, level):
    # wrdata repeats the scale before every vector
    np.savetxt(path, np.column_stack([time, out, time, cm, time, level]), fmt="%.12e")


def range_level(time, before, after):
    edge = np.clip((time - STEP_S) / 10e-9, 0.0, 1.0)
    return VDD * (before + (after - before) * edge)


def write_direction(folder, label, new_range, out_error, cm_error, time=None):
    """A step run equal to its reference plus the given errors after the step."""
    if time is None:
        time = np.linspace(0.0, STOP_S, 7501)
    tone = 0.5 * np.sin(2 * np.pi * 2e3 * time)
    cm = np.full_like(time, 1.7)
    after = time >= STEP_S
    since = np.where(after, time - STEP_S, 0.0)
    step_out = tone + np.where(after, out_error(since), 0.3)
    step_cm = cm + np.where(after, cm_error(since), 0.0)
    write_run(folder / f"range_{label}.txt", time, step_out, step_cm, range_level(time, 1 - new_range, new_range))
    write_run(folder / f"range_{label}_ref.txt", time, tone, cm, np.full_like(time, VDD * new_range))


def decay(amplitude, tau):
    return lambda since: amplitude * np.exp(-since / tau)


def quiet(since):
    return np.zeros_like(since)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = bench_range_change.main()
    return status, capsys.readouterr()


@pytest.mark.parametrize("up_tau, down_tau", [(50e-6, 100e-6), (100e-6, 50e-6)])
def test_settling_times_and_the_worse_direction(tmp_path, monkeypatch, capsys, up_tau, down_tau):
    # 0.1 V decaying with tau leaves the 10 mV band at tau * ln(10); the pin
    # crosses half its swing between two samples, 0.05 us after the errors start
    write_direction(tmp_path, "up", 1, decay(0.1, up_tau), decay(-0.03, 4e-6))
    write_direction(tmp_path, "down", 0, decay(-0.1, down_tau), decay(0.02, 2e-6))
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, output.err
    values = figures(output.out)
    assert values["t_settle_up_us"] == pytest.approx(up_tau * math.log(10) * 1e6, rel=0.01)
    assert values["t_settle_down_us"] == pytest.approx(down_tau * math.log(10) * 1e6, rel=0.01)
    assert values["t_settle_us"] == pytest.approx(100e-6 * math.log(10) * 1e6, rel=0.01)
    assert values["t_cm_up_us"] == pytest.approx(4 * math.log(3), abs=0.1)
    assert values["t_cm_down_us"] == pytest.approx(2 * math.log(2), abs=0.1)
    assert values["t_cm_us"] == pytest.approx(4 * math.log(3), abs=0.1)


def test_error_inside_the_band_settles_at_once(tmp_path, monkeypatch, capsys):
    write_direction(tmp_path, "up", 1, decay(0.005, 50e-6), quiet)
    write_direction(tmp_path, "down", 0, quiet, decay(0.001, 5e-6))
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0, output.err
    values = figures(output.out)
    assert values["t_settle_us"] == 0.0
    assert values["t_cm_us"] == 0.0


@pytest.mark.parametrize("error", [lambda since: 0.02 + 0.0 * since,
                                   lambda since: 0.1 * np.exp(-since / 50e-6) + 0.02 * (since > 400e-6)])
def test_band_left_at_the_end_fails(tmp_path, monkeypatch, capsys, error):
    write_direction(tmp_path, "up", 1, decay(0.1, 50e-6), quiet)
    write_direction(tmp_path, "down", 0, error, quiet)
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "t_settle_us" not in output.out


def test_common_mode_left_at_the_end_fails(tmp_path, monkeypatch, capsys):
    write_direction(tmp_path, "up", 1, quiet, lambda since: -0.015 + 0.0 * since)
    write_direction(tmp_path, "down", 0, quiet, quiet)
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "t_cm_us" not in output.out


def test_range_that_never_changes_fails(tmp_path, monkeypatch, capsys):
    write_direction(tmp_path, "up", 1, decay(0.1, 50e-6), quiet)
    write_direction(tmp_path, "down", 0, decay(0.1, 50e-6), quiet)
    data = np.loadtxt(tmp_path / "range_down.txt")
    data[:, 5] = VDD
    np.savetxt(tmp_path / "range_down.txt", data, fmt="%.12e")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "does not change" in output.err


def test_reference_in_the_old_range_fails(tmp_path, monkeypatch, capsys):
    write_direction(tmp_path, "up", 1, decay(0.1, 50e-6), quiet)
    write_direction(tmp_path, "down", 0, decay(0.1, 50e-6), quiet)
    data = np.loadtxt(tmp_path / "range_up_ref.txt")
    data[:, 5] = 0.0
    np.savetxt(tmp_path / "range_up_ref.txt", data, fmt="%.12e")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not in the new range" in output.err


def test_short_window_fails(tmp_path, monkeypatch, capsys):
    short = np.linspace(0.0, 600e-6, 6001)
    write_direction(tmp_path, "up", 1, decay(0.1, 20e-6), quiet, time=short)
    write_direction(tmp_path, "down", 0, decay(0.1, 20e-6), quiet)
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "end of the window" in output.err


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    write_direction(tmp_path, "up", 1, decay(0.1, 50e-6), quiet)
    write_direction(tmp_path, "down", 0, decay(0.1, 50e-6), quiet)
    (tmp_path / "range_down_ref.txt").unlink()
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "t_settle_us" not in output.out


def test_garbled_run_fails(tmp_path, monkeypatch, capsys):
    write_direction(tmp_path, "up", 1, decay(0.1, 50e-6), quiet)
    write_direction(tmp_path, "down", 0, decay(0.1, 50e-6), quiet)
    lines = (tmp_path / "range_up.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "l", 1)
    (tmp_path / "range_up.txt").write_text("\n".join(lines) + "\n")
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "t_settle_us" not in output.out
