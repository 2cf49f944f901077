"""Worst-case picking and bad input for the results table."""

import os
from datetime import datetime, timezone
from pathlib import Path

import pytest

from tools import model_figures, results_table

CASES = Path(__file__).resolve().parent / "cases"
MAX_ROW = {"name": "settle_fast", "max": 400}
MIN_ROW = {"name": "cmrr", "min": 55}
RANGE_ROW = {"name": "line_ratio", "min": 4.85, "max": 5.15}
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]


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


def test_worst_of_a_range_row_in_both_orders():
    near = ("typical", 5.1, "schematic")
    far = ("slow_cold", 4.8, "schematic")
    assert results_table.worst(RANGE_ROW, [near, far]) == ("slow_cold", 4.8)
    assert results_table.worst(RANGE_ROW, [far, near]) == ("slow_cold", 4.8)
    high = ("fast_cold", 5.3, "schematic")
    low = ("slow_hot", 4.9, "schematic")
    assert results_table.worst(RANGE_ROW, [high, low]) == ("fast_cold", 5.3)
    assert results_table.worst(RANGE_ROW, [low, high]) == ("fast_cold", 5.3)
    assert results_table.meets(RANGE_ROW, 5.0) and not results_table.meets(RANGE_ROW, 4.8)


def test_known_table():
    rows = results_table.load_rows([CASES / "rows.toml"])
    values = results_table.load_values(CASES / "values.csv")
    text = results_table.table(rows, values, pending={"cmrr"},
                               runs={"settle_fast": "buffer, 2026-12-25", "cmrr": "buffer, 2026-12-25"})
    lines = text.splitlines()
    print(text)
    assert lines[0] == "| Row | Limit | Typical | Worst corner | Model | Status | Netlist | Run |"
    assert lines[2] == ("| settle_fast | ≤ 400 ns | 190 | 260 at slow_hot low_power=0 "
                        "| | met | schematic | buffer, 2026-12-25 |")
    assert lines[3] == ("| cmrr | ≥ 55 dB | 70 | 54 at slow_hot low_power=1 vin=0.4 "
                        "| | pending | schematic | buffer, 2026-12-25 |")
    assert "| stretch, unmet |" in lines[4]
    assert lines[5] == "| model_agreement | ≤ 20 | | | | not built | | |"


def test_included_rows_come_first():
    rows = results_table.load_rows(["own_rows.toml"], root=CASES)
    names = [row["name"] for row in rows]
    print(names)
    assert names == ["settle_fast", "cmrr", "noise", "model_agreement", "line_ratio"]


def test_wording_follows_the_netlist_column():
    assert results_table.netlist_wording(["schematic"]) == "simulated on the schematic netlists"
    mixed = results_table.netlist_wording(["layout", "schematic"], ["core"])
    print(mixed)
    assert "schematic" not in mixed and "Netlist column" in mixed
    whole = results_table.netlist_wording(["configured"], ["bias", "buffer", "core", "output_stage"])
    assert whole == "simulated on the flat extraction of the whole macro (capacitance), every wire drawn"
    with pytest.raises(results_table.ResultsError):
        results_table.netlist_wording([])


def test_label_of_each_netlist_word():
    print("checking the Netlist column's text for each word that signoff writes")
    every = ["bias", "buffer", "core", "output_stage"]
    assert results_table.drawn_label("configured", every) == "whole macro extracted"
    assert results_table.drawn_label("layout", ["buffer"]) == "whole macro extracted"
    assert results_table.drawn_label("layout", ["core"]) == "extracted core"
    assert results_table.drawn_label("schematic", ["core"]) == "extracted core, rest schematic"
    assert results_table.drawn_label("schematic", []) == "schematic"


@pytest.mark.parametrize("netlist,drawn", [("extracted", ["core"]), ("layout", []), ("schematic", ["buffer"])])
def test_netlist_word_that_cannot_be_named_fails(netlist, drawn):
    with pytest.raises(results_table.ResultsError):
        results_table.drawn_label(netlist, drawn)


def test_project_configurations_name_their_netlists():
    root = Path(__file__).resolve().parent.parent
    buffer = results_table.read_config("signoff/buffer.toml", root)["drawn"]
    devices = results_table.read_config("signoff/devices.toml", root)["drawn"]
    print(buffer, devices)
    assert results_table.drawn_label("configured", buffer) == "whole macro extracted"
    assert results_table.drawn_label("schematic", devices) == "schematic"


def dated_copy(source, folder, day):
    copy = folder / source.name
    copy.write_bytes(source.read_bytes())
    stamp = datetime(2026, 1, day, 12, tzinfo=timezone.utc).timestamp()
    os.utime(copy, (stamp, stamp))
    return copy


def test_each_row_names_its_run_and_netlist(tmp_path):
    extracted = dated_copy(CASES / "values_extracted.csv", tmp_path, 2)
    devices = dated_copy(CASES / "own_values.csv", tmp_path, 3)
    rows, values, made_by, heads = results_table.collect(
        [("drawn_rows.toml", extracted), ("devices_rows.toml", devices)], root=CASES)
    print(heads, made_by)
    assert made_by == {"settle_fast": "drawn_rows, 2026-01-02", "cmrr": "drawn_rows, 2026-01-02",
                       "line_ratio": "devices_rows, 2026-01-03"}
    assert "2026-01-02" in heads[0] and "Netlist column" in heads[0]
    assert heads[1] == ("`signoff run devices_rows.toml` on 2026-01-03, simulated on the schematic netlists")
    lines = results_table.table(rows, values, pending=set(), runs=made_by).splitlines()
    assert lines[2] == ("| settle_fast | ≤ 400 ns | 205 | 270 at slow_hot low_power=0 "
                        "| | met | extracted core | drawn_rows, 2026-01-02 |")
    assert lines[3].endswith("| extracted core, rest schematic | drawn_rows, 2026-01-02 |")
    assert lines[6] == ("| line_ratio | 4.85 to 5.15 | 5.01 | 4.8 at slow_cold low_power=0 "
                        "| | unmet | schematic | devices_rows, 2026-01-03 |")


def test_drawn_cell_named_where_signoff_says_schematic(tmp_path):
    values = dated_copy(CASES / "values.csv", tmp_path, 4)
    rows, measured, made_by, heads = results_table.collect([("drawn_rows.toml", values)], root=CASES)
    print(heads)
    assert heads[0] == ("`signoff run drawn_rows.toml` on 2026-01-04, simulated with core extracted from the "
                        "layout (capacitance) and the other cells as schematics")
    netlists = {item[2] for row in measured.values() for item in row}
    assert netlists == {"extracted core, rest schematic"}
    plain = results_table.collect([("rows.toml", values)], root=CASES)[1]
    assert {item[2] for row in plain.values() for item in row} == {"schematic"}


def test_run_with_the_macro_drawn(tmp_path):
    values = dated_copy(CASES / "macro_values.csv", tmp_path, 5)
    rows, measured, made_by, heads = results_table.collect([("macro_rows.toml", values)], root=CASES)
    print(heads)
    assert heads[0] == ("`signoff run macro_rows.toml` on 2026-01-05, simulated on the flat extraction of the "
                        "whole macro (capacitance), every wire drawn")
    lines = results_table.table(rows, measured, pending=set(), runs=made_by).splitlines()
    assert lines[2] == ("| settle_fast | ≤ 400 ns | 180 | 250 at slow_hot low_power=0 "
                        "| | met | whole macro extracted | macro_rows, 2026-01-05 |")
    assert lines[3] == ("| cmrr | ≥ 55 dB | 71 | 56 at slow_hot low_power=1 vin=0.4 "
                        "| | met | whole macro extracted | macro_rows, 2026-01-05 |")


def test_unknown_netlist_word_fails():
    with pytest.raises(results_table.ResultsError, match="'extracted'"):
        results_table.collect([("rows.toml", CASES / "values_unknown_netlist.csv")], root=CASES)


def test_row_in_two_runs_fails():
    with pytest.raises(results_table.ResultsError):
        results_table.collect([(CASES / "rows.toml", CASES / "values.csv"),
                               (CASES / "own_rows.toml", CASES / "own_values.csv")], root=CASES)


def test_value_that_is_not_a_number_fails():
    with pytest.raises(results_table.ResultsError):
        results_table.load_values(CASES / "values_nan.csv")


def test_value_without_netlist_fails():
    with pytest.raises(results_table.ResultsError):
        results_table.load_values(CASES / "values_no_netlist.csv")


def test_missing_run_fails_the_command(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{results_table.BEGIN}\n{results_table.END}\n")
    status = results_table.main(["--run", str(CASES / "rows.toml"), str(CASES / "absent.csv"),
                                 "--readme", str(readme)])
    assert status == 1
    assert readme.read_text() == f"{results_table.BEGIN}\n{results_table.END}\n"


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


def model_figures_of(corners):
    return model_figures.read_figures(CASES / "model", corners)


def test_model_column_takes_the_worst_corner_for_each_row():
    rows = results_table.load_rows(["buffer_rows.toml"], root=CASES)
    column = results_table.model_column(rows, model_figures_of(CORNERS))
    print(column)
    assert set(column) == set(model_figures.ROW_FIGURES)
    assert column["settle_fast"] == ("slow_hot", 252.0)
    assert column["phase_margin"] == ("fast_cold", 63.0)
    assert column["open_loop_gain"] == ("fast_cold", 88.2)
    assert column["follower_error_yield"] == ("slow_hot", 0.9975)
    assert column["noise"] == ("slow_hot", 37.2)


def test_model_column_in_both_orders():
    rows = results_table.load_rows(["buffer_rows.toml"], root=CASES)
    figures = model_figures_of(CORNERS)
    backwards = dict(reversed(list(figures.items())))
    assert results_table.model_column(rows, figures) == results_table.model_column(rows, backwards)


def test_model_figure_without_its_row_fails():
    rows = results_table.load_rows([CASES / "rows.toml"])
    with pytest.raises(results_table.ResultsError):
        results_table.model_column(rows, model_figures_of(CORNERS))


def test_table_shows_the_model_beside_its_row():
    rows = results_table.load_rows(["buffer_rows.toml"], root=CASES)
    values = results_table.load_values(CASES / "buffer_values.csv")
    model = results_table.model_column(rows, model_figures_of(CORNERS))
    lines = results_table.table(rows, values, pending=set(), model=model).splitlines()
    print("\n".join(lines))
    assert lines[2] == ("| settle_fast | ≤ 400 ns | 230 | 230 at typical low_power=0 "
                        "| 252 at slow_hot | met | schematic | |")
    assert "| 63 at fast_cold | met |" in lines[4]
    cmrr_mismatch = next(line for line in lines if line.startswith("| cmrr_mismatch "))
    assert "| | met |" in cmrr_mismatch


def write_readme(folder):
    readme = folder / "README.md"
    readme.write_text(f"{results_table.BEGIN}\n{results_table.END}\n")
    return readme


def test_command_writes_the_model_column(tmp_path):
    readme = write_readme(tmp_path)
    status = results_table.main(["--run", str(CASES / "buffer_rows.toml"), str(CASES / "buffer_values.csv"),
                                 "--readme", str(readme), "--model", str(CASES / "model"),
                                 "--pending", str(CASES / "absent")])
    text = readme.read_text()
    print(text)
    assert status == 0
    assert "| Model |" in text and "| 1320 at slow_hot |" in text


def test_command_without_the_model_fails(tmp_path):
    readme = write_readme(tmp_path)
    status = results_table.main(["--run", str(CASES / "buffer_rows.toml"), str(CASES / "buffer_values.csv"),
                                 "--readme", str(readme), "--model", str(tmp_path / "absent")])
    assert status == 1
    assert readme.read_text() == f"{results_table.BEGIN}\n{results_table.END}\n"
