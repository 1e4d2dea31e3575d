"""README results table"""

from pathlib import Path

import pytest

from novagm import results

CASES = Path(__file__).parent / "cases"
HD3 = {"name": "hd3", "max": -40.0, "unit": "dBc"}
GAIN = {"name": "gain", "min": -0.5, "max": 0.5, "unit": "dB"}


def test_worst_follows_the_limit():
    values = results.read_values(CASES / "values_run.csv")
    typical, (value, where, met) = results.summary(HD3, values)
    assert typical == -46.6
    assert (value, where, met) == (-42.5, "ff_cold", True)
    typical, (value, where, met) = results.summary(GAIN, values)
    assert typical == 0.1
    assert (value, where, met) == (0.6, "tt sample 1", False)


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_the_worst_at_tt(order):
    rows = [("gain", "tt", 0.1, "dB", "schematic"), ("gain", "tt", -0.3, "dB", "schematic"),
            ("gain", "ff_hot", 0.2, "dB", "schematic")][::order]
    typical, (value, where, met) = results.summary(GAIN, rows)
    assert typical == -0.3
    assert (value, where) == (-0.3, "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    rows = [("gain", "a", 0.45, "dB", "schematic"), ("gain", "b", -0.2, "dB", "schematic")][::order]
    _, (value, where, met) = results.summary(GAIN, rows)
    assert (value, where, met) == (0.45, "a", True)


def test_table_marks_a_miss_and_an_absent_run():
    values = results.read_values(CASES / "values_run.csv")
    text = results.table([GAIN, {"name": "noise", "max": 120.0, "unit": "uV"}], [("Schematic", values)])
    assert "| gain | -0.5 to 0.5 dB | 0.1 | 0.6 at tt sample 1, missed |" in text
    assert "| noise | 120 uV or less |  | no value |" in text


@pytest.mark.parametrize("case", ["values_run_garbled.csv", "empty.dat", "missing.csv"])
def test_bad_values_fail(case):
    with pytest.raises(results.ResultsError):
        results.read_values(CASES / case)


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    status = results.main(["--config", str(Path(__file__).parents[1] / "signoff" / "novagm.limits.toml"),
                           "--run", "Schematic", str(CASES / "values_run.csv"), "a run", "--readme", str(readme)])
    assert status == 1
    assert readme.read_text() == "# title\n"
