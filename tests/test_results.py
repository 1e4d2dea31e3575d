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


DATASHEET_CONFIG = CASES / "datasheet_config.toml"
DATASHEET_LIMITS = CASES / "datasheet_limits.toml"
EXTRACTED = CASES / "datasheet_extracted" / "spec" / "values.csv"
SCHEMATIC = CASES / "datasheet_schematic" / "spec" / "values.csv"


def readme_with_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{results.BEGIN}\nold\n{results.END}\n\n"
                      f"{results.RANGE_BEGIN}\nold\n{results.RANGE_END}\n\ntail\n")
    return readme


def test_model_column_from_the_model_rows():
    configs = [DATASHEET_LIMITS, DATASHEET_CONFIG]
    rows = results.read_rows(configs)
    model = (results.read_values(EXTRACTED), results.model_sources(results.read_specs(configs)))
    text = results.table(rows, [("extracted", results.read_values(EXTRACTED))], model)
    assert text.splitlines()[0] == "| Row | Limit | extracted, tt | extracted, worst | model, tt | model, worst |"
    assert "| fc_trimmed | 9.7 to 10.3 kHz | 9.9 | 10.12 at ss_cold | 10.02 | 10.1 at ss_cold |" in text
    assert "| noise | 120 uV or less | 100 | 103 at ff_hot | 90 | 95 at ff_hot |" in text
    assert "| noise_stretch | 80 uV or less | 100 | 103 at ff_hot, missed | 90 | 95 at ff_hot |" in text
    assert "| trim_reach_high | 12.5 kHz or more | 18.1 | 17 at ff_hot | 17.5 | 12.2 at ff_hot, missed |" in text
    assert "| supply_current | 100 uA or less | 90 | 90 at tt |  | no model figure |" in text
    assert "| model_reach_high |" not in text


def test_readme_with_model_column(tmp_path):
    readme = readme_with_markers(tmp_path)
    status = results.main(["--config", str(DATASHEET_LIMITS), "--config", str(DATASHEET_CONFIG),
                           "--run", "schematic", str(SCHEMATIC), "schematic run",
                           "--run", "extracted", str(EXTRACTED), "extracted run",
                           "--model", "extracted", "--readme", str(readme)])
    assert status == 0
    text = readme.read_text()
    assert "| model, tt | model, worst |" in text
    assert "- model: the model rows of the extracted run" in text
    assert "are in the datasheet, doc/datasheet.rst." in text
    assert text.endswith(f"{results.RANGE_END}\n\ntail\n")


def test_readme_without_model_option_keeps_its_columns(tmp_path):
    readme = readme_with_markers(tmp_path)
    status = results.main(["--config", str(DATASHEET_LIMITS), "--config", str(DATASHEET_CONFIG),
                           "--run", "schematic", str(SCHEMATIC), "a run", "--readme", str(readme)])
    assert status == 0
    text = readme.read_text()
    assert "| Row | Limit | schematic, tt | schematic, worst |\n" in text
    assert "model, tt" not in text


@pytest.mark.parametrize("arguments", [
    ["--config", str(DATASHEET_LIMITS), "--config", str(DATASHEET_CONFIG), "--model", "layout"],
    ["--config", str(DATASHEET_LIMITS), "--model", "extracted"],
])
def test_model_column_needs_its_run_and_rows(tmp_path, arguments):
    readme = readme_with_markers(tmp_path)
    before = readme.read_text()
    status = results.main(arguments + ["--run", "extracted", str(EXTRACTED), "a run", "--readme", str(readme)])
    assert status == 1
    assert readme.read_text() == before


def test_range_rows_get_their_own_table(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{results.BEGIN}\nold\n{results.END}\n\n"
                      f"{results.RANGE_BEGIN}\nold\n{results.RANGE_END}\n\ntail\n")
    status = results.main(["--config", str(DATASHEET_LIMITS), "--config", str(DATASHEET_CONFIG),
                           "--run", "extracted", str(EXTRACTED), "extracted run", "--readme", str(readme)])
    assert status == 0
    main_table, range_table = readme.read_text().split(results.RANGE_BEGIN)
    assert "range20_fc_trimmed" not in main_table and "| fc_trimmed |" in main_table
    assert "| range20_fc_trimmed | 19.4 to 20.6 kHz | 20.1 | 20.3 at ff_hot range=1 |" in range_table
    assert "| range_pd_current | 200 nA or less | 2.5 | 6.1 at ff_hot range=0.5 |" in range_table


def test_readme_without_range_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{results.BEGIN}\nold\n{results.END}\n\ntail\n")
    before = readme.read_text()
    status = results.main(["--config", str(DATASHEET_LIMITS), "--config", str(DATASHEET_CONFIG),
                           "--run", "extracted", str(EXTRACTED), "extracted run", "--readme", str(readme)])
    assert status == 1
    assert readme.read_text() == before


@pytest.mark.parametrize("where, typical", [("tt", True), ("tt range=1", True), ("tt sample 3", False),
                                            ("ss_cold range=1", False), ("", False)])
def test_typical_places(where, typical):
    assert results.is_typical(where) == typical
