"""Known records and bad input for the crossings record."""

from pathlib import Path

import pytest

from tools import crossings, results_table
from tools.results_table import ResultsError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CONFIG = "tests/cases/crossings/crossings.toml"


@pytest.fixture(scope="module")
def corners():
    return crossings.own_corners(ROOT / CONFIG)


@pytest.fixture(scope="module")
def rows():
    return results_table.load_rows([CONFIG], ROOT)


def test_own_corners_only(corners):
    assert [corner["name"] for corner in corners] == ["hot", "cold"]
    assert crossings.passives(corners[0]) == "wcs"
    assert crossings.passives(corners[1]) == "typical"


def test_known_record(rows, corners):
    values, missing = crossings.read_runs(corners, CASES / "runs")
    assert missing == []
    text, failed = crossings.document(rows, corners, values, missing, "Run: a known run.")
    print(text)
    lines = text.splitlines()
    assert failed == []
    assert "Every figure below is from the schematic netlists" in text
    assert "Run: a known run." in lines
    assert "| hot | ff | 2.7 | 85 | wcs |" in lines
    assert "| cold | sf | 2.7 | -40 | typical |" in lines
    assert "| Row | Limit | Netlist | hot | cold |" in lines
    assert "| settle_fast | ≤ 400 ns | schematic | 450 miss | 300 |" in lines
    assert "| cmrr | ≥ 55 dB | schematic | 60 | 52 miss |" in lines
    assert not any(line.startswith(("| noise", "| model_agreement")) for line in lines)
    assert "| settle_fast | ≤ 400 ns | 450 | hot low_power=1 |" in lines
    assert "| cmrr | ≥ 55 dB | 52 | cold low_power=1 vin={vdd-0.4} |" in lines


def test_record_without_misses(rows, corners):
    values = {"hot": {"cmrr": [("hot low_power=0", 70.0, "schematic")]},
              "cold": {"cmrr": [("cold low_power=0", 80.0, "schematic")]}}
    text, failed = crossings.document(rows, corners, values, [], "Run: a known run.")
    assert failed == []
    assert "| cmrr | ≥ 55 dB | schematic | 70 | 80 |" in text.splitlines()
    assert "No row missed its limit at any crossing that ran." in text


def test_extracted_figures_are_not_called_schematic(rows, corners):
    values = {"hot": {"cmrr": [("hot low_power=0", 70.0, "configured")]},
              "cold": {"cmrr": [("cold low_power=0", 80.0, "configured")]}}
    drawn = {"cmrr": ["bias", "buffer", "core", "output_stage"]}
    text, _ = crossings.document(rows, corners, values, [], "Run: a known run.", drawn)
    assert "schematic" not in text and "whole macro extracted" in text
    assert "| cmrr | ≥ 55 dB | whole macro extracted | 70 | 80 |" in text.splitlines()


def test_row_missing_at_one_crossing_fails(rows, corners):
    values = {"hot": {"cmrr": [("hot low_power=0", 70.0, "schematic")]},
              "cold": {"settle_fast": [("cold low_power=0", 300.0, "schematic")]}}
    text, failed = crossings.document(rows, corners, values, [], "Run: a known run.")
    print(failed)
    assert failed == ["settle_fast at hot", "cmrr at cold"]
    assert "| cmrr | ≥ 55 dB | schematic | 70 | no figure |" in text.splitlines()
    assert "## Runs that failed" in text


def test_crossing_without_values_fails(rows, corners):
    more = corners + [{"name": "warm", "process": "tt", "vdd": 3.3, "temp": 27}]
    values, missing = crossings.read_runs(more, CASES / "runs")
    assert missing == ["warm"]
    text, failed = crossings.document(rows, more, values, missing, "Run: a known run.")
    assert failed == ["every row at warm"]
    assert "| settle_fast | ≤ 400 ns | schematic | 450 miss | 300 | not run |" in text.splitlines()


def test_garbled_values_count_as_not_run(corners):
    values, missing = crossings.read_runs(corners, CASES / "garbled")
    assert missing == ["hot", "cold"]
    assert values == {}


def test_configuration_without_own_corners_fails():
    with pytest.raises(ResultsError):
        crossings.own_corners(ROOT / "tests" / "cases" / "rows.toml")
    with pytest.raises(ResultsError):
        crossings.own_corners(CASES / "absent.toml")


def test_command_writes_the_record_and_fails_on_a_gap(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "commit_text", lambda root: "commit 0000000")
    output = tmp_path / "crossings.md"
    status = crossings.main(["--root", str(ROOT), "--config", CONFIG, "--corners", CONFIG,
                             "--runs", "tests/cases/crossings/runs", "--output", str(output)])
    assert status == 0
    assert "at commit 0000000" in output.read_text()
    status = crossings.main(["--root", str(ROOT), "--config", CONFIG, "--corners", CONFIG,
                             "--runs", "tests/cases/crossings/garbled", "--output", str(output)])
    assert status == 1
    assert "every row at hot" in output.read_text()


def test_runs_of_two_configurations_join_per_crossing(corners, tmp_path):
    for folder, row in (("buffer", "settle_fast"), ("devices", "cmrr")):
        for corner in ("hot", "cold"):
            spec = tmp_path / folder / corner / "spec"
            spec.mkdir(parents=True)
            source = (CASES / "runs" / corner / "spec" / "values.csv").read_text().splitlines()
            spec.joinpath("values.csv").write_text("\n".join([source[0]] + [line for line in source[1:]
                                                                             if line.split(",")[0] == row]) + "\n")
    values, missing = crossings.read_runs(corners, [tmp_path / "buffer", tmp_path / "devices"])
    assert missing == []
    assert sorted(values["hot"]) == ["cmrr", "settle_fast"]
    values, missing = crossings.read_runs(corners, [tmp_path / "buffer", tmp_path / "absent"])
    assert missing == ["hot", "cold"]
