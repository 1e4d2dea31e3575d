"""ngspice output reader tests"""

from pathlib import Path

import numpy as np
import pytest

from novagm.response import corner_hz
from novagm.spiceout import SpiceOutputError, log_values, read_log_values, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_ac_complex():
    freq, (output, inputs) = read_wrdata(CASES / "rc_ac.dat", 2, complex_values=True)
    assert freq.size == 31
    assert freq[0] == pytest.approx(100) and freq[-1] == pytest.approx(100e3)
    assert np.allclose(inputs, 1.0)
    assert output[10] == pytest.approx(1 / (1 + 0.1j), rel=1e-4)
    expected = 10e3 * np.sqrt(10 ** 0.301 * (1 + 0.1 ** 2) - 1)
    assert corner_hz(freq, output / inputs) == pytest.approx(expected, rel=0.005)


def test_tran_real():
    time, (output, inputs) = read_wrdata(CASES / "rc_tran.dat", 2)
    assert time[0] == 0 and time[-1] == pytest.approx(1e-3)
    assert np.all(np.diff(time) > 0)
    assert np.max(np.abs(inputs)) == pytest.approx(0.5, rel=0.01)
    assert not np.iscomplexobj(output)


def test_log_values():
    values = read_log_values(CASES / "rc_run_output.txt", ["v(temper_probe)", "f3db"])
    assert values["v(temper_probe)"] == 85.0
    assert values["f3db"] == pytest.approx(10e3, rel=1e-3)


def test_missing_file(tmp_path):
    with pytest.raises(SpiceOutputError, match="not found"):
        read_wrdata(tmp_path / "absent.dat", 2)


def test_empty_file():
    with pytest.raises(SpiceOutputError, match="empty"):
        read_wrdata(CASES / "empty.dat", 2)


def test_truncated_file():
    with pytest.raises(SpiceOutputError, match="columns"):
        read_wrdata(CASES / "rc_ac_truncated.dat", 2, complex_values=True)


def test_garbled_file():
    with pytest.raises(SpiceOutputError, match="non-numeric"):
        read_wrdata(CASES / "rc_ac_garbled.dat", 2, complex_values=True)


def test_nan_value():
    with pytest.raises(SpiceOutputError, match="NaN"):
        read_wrdata(CASES / "rc_ac_nan.dat", 2, complex_values=True)


def test_wrong_vector_count():
    with pytest.raises(SpiceOutputError, match="columns"):
        read_wrdata(CASES / "rc_ac.dat", 2)


def test_scale_mismatch(tmp_path):
    path = tmp_path / "shifted.dat"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 2.5 2.1 3.5\n")
    with pytest.raises(SpiceOutputError, match="scale"):
        read_wrdata(path, 2)


def test_log_missing_value():
    # the failed measure in the log leaves no value behind
    with pytest.raises(SpiceOutputError, match="fnone"):
        read_log_values(CASES / "rc_run_output.txt", ["fnone"])


def test_log_garbled_value():
    with pytest.raises(SpiceOutputError, match="not a number"):
        log_values("f3db = 1.0e+0x\n", ["f3db"])
    with pytest.raises(SpiceOutputError, match="not a number|not finite"):
        log_values("f3db = nan\n", ["f3db"])


def test_log_missing_file(tmp_path):
    with pytest.raises(SpiceOutputError, match="not found"):
        read_log_values(tmp_path / "absent.log", ["f3db"])
