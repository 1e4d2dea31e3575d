"""Readers of the curve runs"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_fc_codes_from_the_log():
    fc = plots.read_fc_codes(CASES / "plots_codes_run_output.txt")
    assert len(fc) == 32
    assert fc[0] == pytest.approx(5.0)
    assert fc[16] == pytest.approx(5.0 * 1.04 ** 16, rel=1e-5)
    assert fc[31] == pytest.approx(5.0 * 1.04 ** 31, rel=1e-5)


@pytest.mark.parametrize("case", ["plots_codes_run_garbled_output.txt", "plots_codes_run_short_output.txt",
                                  "empty.dat", "missing.log"])
def test_bad_codes_log_fails(case):
    with pytest.raises(plots.PlotError):
        plots.read_fc_codes(CASES / case)


def test_code_twice_fails(tmp_path):
    text = (CASES / "plots_codes_run_output.txt").read_text() + "fc_code3 = 5.6\n"
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_fc_codes(tmp_path / "run.log")


def test_response_corner_at_ten_kilohertz():
    freq, gain_db = plots.read_response(CASES / "plots_response.dat")
    assert gain_db[0] == pytest.approx(-10 * math.log10(1 + 0.01 ** 2), abs=1e-3)
    assert np.interp(10e3, freq, gain_db) == pytest.approx(-3.01, abs=0.02)
    assert gain_db[-1] == pytest.approx(-20.04, abs=0.02)


def test_noise_density_of_one_kilohm():
    freq, density = plots.read_noise(CASES / "plots_noise.dat")
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    assert freq[0] == pytest.approx(10.0)
    assert density == pytest.approx(expected, rel=1e-3)
    assert plots.band_rms(freq, density, 100, 10e3) == pytest.approx(expected * math.sqrt(9900), rel=1e-3)


def test_wakeup_columns_in_order():
    time_s, output_cm, reference, supply, enable = plots.read_wakeup(CASES / "plots_wakeup.dat")
    tau = 1e3 * 15.9155e-9
    assert np.interp(5e-6 + tau, time_s, output_cm) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert reference[-1] == pytest.approx(1.0)
    assert np.interp(5.2e-6, time_s, supply) == pytest.approx(1e-3, rel=0.05)
    assert np.array_equal(enable, reference)


@pytest.mark.parametrize("reader", ["read_response", "read_noise", "read_wakeup"])
def test_garbled_curves_fail(tmp_path, reader):
    (tmp_path / "curve.dat").write_text("1.0 2.0 3.0\n1.5 2.l 3.0\n")
    with pytest.raises(plots.PlotError):
        getattr(plots, reader)(tmp_path / "curve.dat")
    with pytest.raises(plots.PlotError):
        getattr(plots, reader)(tmp_path / "missing.dat")


def test_model_codes():
    table = plots.read_model_codes(CASES / "plots_model_codes.csv")
    assert table["fc_model_khz"][0] == pytest.approx(5.1)
    assert table["fc_model_khz"][31] == pytest.approx(5.1 * 1.04 ** 31, rel=1e-5)
    assert table["gm_us"][16] == pytest.approx(0.5 * 1.04 ** 16, rel=1e-5)


@pytest.mark.parametrize("case", ["plots_model_codes_garbled.csv", "plots_model_check.csv", "missing.csv"])
def test_bad_model_codes_fail(case):
    with pytest.raises(plots.PlotError):
        plots.read_model_codes(CASES / case)


def test_model_codes_out_of_order_fail(tmp_path):
    lines = (CASES / "plots_model_codes.csv").read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    (tmp_path / "model_codes.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="in order"):
        plots.read_model_codes(tmp_path / "model_codes.csv")


def test_model_check_picked_code_last():
    table = plots.read_model_check(CASES / "plots_model_check.csv")
    assert list(table["code"]) == [0, 16, 31, 17]
    assert table["fc_transistor_khz"][-1] == pytest.approx(9.74)


def test_model_check_picked_check_code_repeated_last():
    table = plots.read_model_check(CASES / "plots_model_check_picked_16.csv")
    assert list(table["code"]) == [0, 16, 31, 16]
    assert int(table["code"][-1]) == 16


def test_model_check_without_code_sixteen_fails(tmp_path):
    text = (CASES / "plots_model_check.csv").read_text().replace("\n16,", "\n15,")
    (tmp_path / "model_check.csv").write_text(text)
    with pytest.raises(plots.PlotError, match="16"):
        plots.read_model_check(tmp_path / "model_check.csv")


def test_model_noise_in_volts_and_band():
    freq, density = plots.read_model_noise(CASES / "plots_model_noise.csv")
    assert density[0] == pytest.approx(1e-6 * math.sqrt(101), rel=1e-5)
    expected = 1e-6 * math.sqrt(9900 + 1000 * math.log(100))
    assert plots.band_rms(freq, density, 100, 10e3) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("case", ["plots_model_noise_nan.csv", "plots_model_codes.csv", "empty.dat"])
def test_bad_model_noise_fails(case):
    with pytest.raises(plots.PlotError):
        plots.read_model_noise(CASES / case)


def test_model_noise_short_band_fails(tmp_path):
    lines = (CASES / "plots_model_noise.csv").read_text().splitlines()
    (tmp_path / "model_noise.csv").write_text("\n".join(lines[:70]) + "\n")
    with pytest.raises(plots.PlotError, match="not 10 Hz to 100 kHz"):
        plots.read_model_noise(tmp_path / "model_noise.csv")


def test_trim_code(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\ntrim_code = 16\n")
    assert plots.read_trim_code(tmp_path / "run.log") == 16
    (tmp_path / "run.log").write_text("Circuit: * run at tt\ntrim_code = 16.5\n")
    with pytest.raises(plots.PlotError):
        plots.read_trim_code(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("Circuit: * run at tt\n")
    with pytest.raises(plots.PlotError):
        plots.read_trim_code(tmp_path / "run.log")


def test_missing_stamp_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="run the simulations first"):
        plots.read_stamp(tmp_path, "curve_response")


def test_caption_names_view_command_and_commit():
    stamp = {"command": "signoff sim signoff/novagm.toml codes --corner tt", "corners": ["tt"],
             "view": "extracted", "commit": "abc1234"}
    text = plots.caption(stamp)
    assert "extracted" in text and "codes --corner tt" in text and "abc1234" in text


def test_run_at_a_setting_names_its_bench_and_folder(tmp_path):
    command = plots.sim_command("curve_response_range20", schematic=False)
    assert command[command.index("--at") + 1] == "range=1"
    assert "curve_response" in command and "curve_response_range20" not in command
    assert plots.run_folder(tmp_path, "curve_response_range20", "tt") == (
        tmp_path / "curve_response_range20" / "spec" / "curve_response" / "tt_range_1.0")
    assert "--at" not in plots.sim_command("curve_response", schematic=True)
