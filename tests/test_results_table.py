"""Worst-case picking and bad input for the results table."""

from pathlib import Path

import pytest

from tools import results_table

CASES = Path(__file__).resolve().parent / "cases"
MAX_ROW = {"name": "settle_fast", "max": 400}
MIN_ROW = {"name": "cmrr", "min": 55}


def test_worst_of_a_max_row_in_both_orders():
    high = ("slow_hot", 260.0, "schematic")
    low = ("typical", 190.0, "schematic")
    assert results_table.worst(MAX_ROW, [high, low]) == ("slow_hot", 260.0)
    assert results_table.worst(MAX_ROW, [low, high]) == ("slow_hot", 260.0)


def test_worst_of_a_min_row_in_both_orders():
    high = ("fast_cold", 80.0, "schematic")
    low = ("slow_hot", 54.0, "schematic")
    assert results_table.worst(MIN_ROW, [high, low]) == ("slow_hot", 54.0)
    assert results_table.worst(MIN_ROW, [low, high]) == ("slow_hot", 54.0)


def test_known_table():
    rows = results_table.load_rows([CASES / "rows.toml"])
    values = results_table.load_values(CASES / "values.csv")
    text = results_table.table(rows, values, pending={"cmrr"})
    lines = text.splitlines()
    print(text)
    assert lines[2] == ("| settle_fast | ≤ 400 ns | 190 | 260 at slow_hot low_power=0 "
                        "| met | schematic |")
    assert lines[3] == ("| cmrr | ≥ 55 dB | 70 | 54 at slow_hot low_power=1 vin=0.4 "
                        "| pending | schematic |")
    assert "| stretch, unmet |" in lines[4]
    assert lines[5] == "| model_agreement | ≤ 20 | | | not built | |"


def test_unlisted_miss_is_unmet():
    rows = results_table.load_rows([CASES / "rows.toml"])
    values = results_table.load_values(CASES / "values.csv")
    assert "| unmet |" in results_table.table(rows, values, pending=set()).splitlines()[3]


def test_garbled_value_fails():
    with pytest.raises(results_table.ResultsError):
        results_table.load_values(CASES / "values_garbled.csv")


def test_missing_values_fail():
    with pytest.raises(results_table.ResultsError):
        results_table.load_values(CASES / "absent.csv")


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n")
    with pytest.raises(results_table.ResultsError):
        results_table.update(readme, "table")


def test_update_replaces_only_the_table(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n")
    results_table.update(readme, "new")
    assert readme.read_text() == f"head\n{results_table.BEGIN}\nnew\n{results_table.END}\ntail\n"
