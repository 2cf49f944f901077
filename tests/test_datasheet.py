"""Known answers and bad input for the datasheet tables."""

import json
import os
import shutil
from datetime import datetime, timezone
from pathlib import Path

import pytest

from tools import datasheet, model_figures
from tools.results_table import ResultsError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
AREA = CASES / "area"
DISTORTION = CASES / "distortion"
RECORDS = (DISTORTION / "records.toml", DISTORTION / "sweep.md", DISTORTION / "mismatch.md")
STEPS = CASES / "offset_step"
FOLLOW = (STEPS / "rows.toml", STEPS / "spec")
AREA_RUNS = [(AREA / f"{name}.toml", AREA / f"{name}_report.json")
             for name in ("macro", "core", "bias", "output_stage")]
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]
MAX_ROW = {"name": "settle_fast", "max": 400, "unit": "ns", "at": {"low_power": 0},
           "about": "Fast-mode settling, 0.6 V to 1.8 V step, 4 pF, 1 mV"}
MIN_ROW = {"name": "cmrr_mismatch", "min": 55, "unit": "dB", "samples": 40,
           "at": {"low_power": [0, 1], "vin": ["0.4", "{vdd-0.4}"]}, "corners": ["typical", "slow_hot"],
           "about": "CMRR at 10 Hz in every one of 40 mismatch samples, inputs 0.4 V and VDD - 0.4 V"}


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_spread_over_corners_in_both_orders():
    measured = [("typical low_power=0", 230.0, "schematic"), ("slow_hot low_power=0", 314.0, "schematic"),
                ("fast_cold low_power=0", 182.0, "schematic"), ("slow_cold low_power=0", 240.0, "schematic")]
    print(datasheet.spread(MAX_ROW, measured))
    assert datasheet.spread(MAX_ROW, measured) == (182.0, 230.0, 314.0)
    assert datasheet.spread(MAX_ROW, measured[::-1]) == (182.0, 230.0, 314.0)


def test_typical_of_several_samples_is_the_one_nearest_the_limit():
    measured = [("typical low_power=0 vin=0.4 sample 1", 95.0, "schematic"),
                ("typical low_power=0 vin=0.4 sample 2", 73.0, "schematic"),
                ("typical low_power=0 vin={vdd-0.4} sample 1", 120.0, "schematic"),
                ("slow_hot low_power=0 vin=0.4 sample 1", 66.0, "schematic")]
    assert datasheet.spread(MIN_ROW, measured) == (66.0, 73.0, 120.0)
    assert datasheet.spread(MIN_ROW, measured[::-1]) == (66.0, 73.0, 120.0)
    maximum = dict(MIN_ROW, max=200)
    del maximum["min"]
    assert datasheet.spread(maximum, measured) == (66.0, 120.0, 120.0)


def test_row_without_typical_has_no_typ():
    row = {"name": "follower_error_yield", "min": 0.975, "corners": ["slow_cold"]}
    assert datasheet.spread(row, [("slow_cold low_power=0, mean of 40 samples", 1.0, "schematic")]) == (1.0, None, 1.0)


def test_description_states_the_mode_and_corners():
    assert datasheet.describe(MAX_ROW, "0") == ("Fast-mode settling (`settle_fast`)",
                                                  "fast mode, 0.6 V to 1.8 V step, 4 pF, 1 mV")
    parameter, conditions = datasheet.describe(MIN_ROW, "1")
    print(parameter, "/", conditions)
    assert parameter == "CMRR at 10 Hz in every one of 40 mismatch samples (`cmrr_mismatch`)"
    assert conditions == "low-power mode, inputs 0.4 V and VDD − 0.4 V, at typical and slow_hot"
    both = {"name": "phase_margin", "about": "Phase margin, both modes, 0.5 pF and 4 pF"}
    assert datasheet.describe(both, "0")[1] == "fast mode, 0.5 pF and 4 pF"
    typical = {"name": "function_typical", "about": "Follower error, 0.2 V to VDD - 0.2 V, typical corner alone",
               "corners": ["typical"]}
    assert datasheet.describe(typical, "1")[1] == "low-power mode, 0.2 V to VDD − 0.2 V, at typical"


def test_row_splits_by_mode():
    measured = [(f"{corner} vin=0.4 low_power={mode} sample {sample}", 60.0 + 10 * mode + sample, "schematic")
                for corner in ("typical", "slow_hot") for mode in (0, 1) for sample in (1, 2)]
    lines = datasheet.row_lines(MIN_ROW, measured, CORNERS, "run")
    print("\n".join(lines))
    assert len(lines) == 2
    assert cells(lines[0])[1].startswith("fast mode")
    assert cells(lines[0])[2:5] == ["61", "61", "62"]
    assert cells(lines[1])[1].startswith("low-power mode")
    assert cells(lines[1])[2:5] == ["71", "71", "72"]


def test_missing_corner_or_mode_fails():
    measured = [(f"{corner} low_power=0", 200.0, "schematic") for corner in CORNERS[:3]]
    with pytest.raises(ResultsError, match="fast_cold"):
        datasheet.row_lines(MAX_ROW, measured, CORNERS, "run")
    only_fast = [(f"{corner} vin=0.4 low_power=0 sample 1", 70.0, "schematic") for corner in ("typical", "slow_hot")]
    with pytest.raises(ResultsError, match="low-power mode"):
        datasheet.row_lines(MIN_ROW, only_fast, CORNERS, "run")


def test_characteristics_of_known_runs():
    figures = model_figures.read_figures(CASES / "model", CORNERS)
    text, left_out = datasheet.characteristics([(CASES / "buffer_rows.toml", CASES / "buffer_values.csv")],
                                               figures, "model run")
    print(text)
    lines = text.splitlines()
    assert left_out == ["model_agreement"]
    assert cells(lines[0]) == ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source", "Run"]
    settle = cells(lines[2])
    assert settle[0] == "Fast-mode settling (`settle_fast`)"
    assert settle[2:7] == ["182", "230", "230", "ns", "extracted core, rest schematic"]
    assert settle[7].startswith(f"`signoff run {CASES / 'buffer_rows.toml'}`, ")
    margin = [cells(line) for line in lines if "(`phase_margin`)" in line]
    assert [line[2:5] for line in margin] == [["65.8", "72", "96"], ["71", "71", "86"]]
    model = next(cells(line) for line in lines if "(`model_phase_margin_deg`)" in line)
    assert model[2:8] == ["63", "70", "84", "deg", "model", "model run"]
    assert "not listed: model_agreement" in text


def test_characteristics_with_the_macro_drawn():
    figures = model_figures.read_figures(CASES / "model", CORNERS)
    text, _ = datasheet.characteristics([("macro_rows.toml", CASES / "macro_values.csv")], figures, "model run",
                                        root=CASES)
    print(text)
    settle = next(cells(line) for line in text.splitlines() if "(`settle_fast`)" in line)
    assert settle[2:7] == ["180", "180", "250", "ns", "whole macro extracted"]


def dated_copies(folder):
    """Copy the area cases' reports, each dated a day later than the one before."""
    runs = []
    for day, (config, report) in enumerate(AREA_RUNS, start=1):
        copy = folder / report.name
        copy.write_bytes(report.read_bytes())
        stamp = datetime(2026, 2, day, 12, tzinfo=timezone.utc).timestamp()
        os.utime(copy, (stamp, stamp))
        runs.append((config, copy))
    return runs


def test_area_of_the_macro_and_its_leaves(tmp_path):
    text = datasheet.area_block(dated_copies(tmp_path))
    print(text)
    lines = [cells(line) for line in text.splitlines()]
    assert lines[0] == ["Block", "Area (um²)", "Figure", "Run"]
    assert lines[2] == ["buffer, the whole macro", "28000", "buffer.area_um2",
                        f"`signoff run {AREA / 'macro.toml'}`, 2026-02-01"]
    assert lines[3] == ["core", "5000", "core.area_um2", f"`signoff run {AREA / 'core.toml'}`, 2026-02-02"]
    assert lines[4][:2] == ["bias", "13000"] and lines[4][3].endswith(", 2026-02-03")
    assert lines[5][:2] == ["output_stage", "6000"] and lines[5][3].endswith(", 2026-02-04")
    assert len(lines) == 6 and "ESTIMATE" not in text


def test_drawn_area_from_a_report():
    assert datasheet.drawn_area(AREA / "core_report.json", "core") == pytest.approx(5000)
    with pytest.raises(ResultsError):
        datasheet.drawn_area(AREA / "bias_report_garbled.json", "bias")
    with pytest.raises(ResultsError):
        datasheet.drawn_area(AREA / "absent.json", "core")
    with pytest.raises(ResultsError):
        datasheet.drawn_area(AREA / "core_report.json", "bias")


@pytest.mark.parametrize("runs,reason", [
    (AREA_RUNS[1:], "no run gives the area of buffer"),
    (AREA_RUNS + [AREA_RUNS[1]], "core is in two runs"),
    ([AREA_RUNS[0], (CASES / "rows.toml", AREA / "core_report.json")], "draws no cell"),
    ([AREA_RUNS[0], (AREA / "core.toml", AREA / "absent.json")], "no report"),
    ([AREA_RUNS[0], (AREA / "bias.toml", AREA / "bias_report_garbled.json")], "'about 13000'"),
    ([AREA_RUNS[0], (AREA / "bias.toml", AREA / "core_report.json")], "no figure bias.area_um2"),
])
def test_area_without_a_measured_figure_fails(runs, reason):
    print(f"expecting the area table to fail with {reason}")
    with pytest.raises(ResultsError, match=reason):
        datasheet.area_block(runs)


def test_conditions_from_the_configuration_and_benches():
    text = datasheet.conditions_text(CASES / "buffer_rows.toml", follow=ROOT / "benches" / "follow.sp",
                                     settle=ROOT / "benches" / "settle.sp")
    print(text)
    lines = [cells(line) for line in text.splitlines()]
    assert lines[2][:5] == ["Supply, vdd to vss", "2.7", "3.3", "3.6", "V"]
    assert lines[3][:5] == ["Temperature", "−40", "27", "85", "°C"]
    assert lines[4][:5] == ["Input level, inp", "0.2", "", "VDD − 0.2", "V"]
    assert lines[5][:5] == ["Load on out", "0.5", "4", "4", "pF"]
    assert lines[6][:5] == ["Reference current into ibias", "", "5", "", "uA"]
    assert ["fast_cold", "ff", "3.6", "−40", "bcs", "bcs"] in lines


def test_bench_without_the_setting_fails(tmp_path):
    deck = tmp_path / "follow.sp"
    deck.write_text("* Follower DC sweep\ndc vin 0 3 0.01\n")
    with pytest.raises(ResultsError):
        datasheet.deck_setting(deck, r"^\s*dc\s+vin\s+(\S+)\s+\$&vstop")


def skeleton(folder):
    path = folder / "datasheet.md"
    blocks = [f"{begin}\nstale text\n{end}" for begin, end in map(datasheet.markers, datasheet.BLOCKS)]
    path.write_text("# Datasheet\n\n" + "\n\n".join(blocks) + "\n")
    return path


def command(path, model=CASES / "model", values=CASES / "buffer_values.csv", area=AREA_RUNS, records=RECORDS,
            follow=FOLLOW):
    arguments = ["--run", str(CASES / "buffer_rows.toml"), str(values), "--model", str(model),
                 "--datasheet", str(path), "--records", *map(str, records), "--follow", *map(str, follow)]
    for config, report in area:
        arguments += ["--area", str(config), str(report)]
    return arguments


def test_command_writes_every_block(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = skeleton(tmp_path)
    assert datasheet.main(command(path)) == 0
    text = path.read_text()
    assert "stale text" not in text and text.startswith("# Datasheet\n")
    assert "| buffer, the whole macro | 28000 |" in text and "| Supply, vdd to vss |" in text
    assert "(`model_yield_follow`)" in text
    assert "| 200 | −60 | −25 |" in text and "| slow_cold | fast mode | 3 | −2.167 |" in text


def test_check_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = skeleton(tmp_path)
    before = path.read_text()
    assert datasheet.main(command(path) + ["--check"]) == 0
    assert path.read_text() == before


def garbled_model(folder, change):
    model = folder / "model"
    shutil.copytree(CASES / "model", model)
    change(model / "slow_hot" / "figures.json")
    return model


def drop_figure(path):
    content = json.loads(path.read_text())
    del content["figures"]["model_noise_nv"]
    path.write_text(json.dumps(content))


def wrong_corner(path):
    content = json.loads(path.read_text())
    content["corner"] = "typical"
    path.write_text(json.dumps(content))


def text_for_number(path):
    content = json.loads(path.read_text())
    content["figures"]["model_settle_ns"] = "252 ns"
    path.write_text(json.dumps(content))


def share_above_one(path):
    content = json.loads(path.read_text())
    content["figures"]["model_yield_follow"] = 40
    path.write_text(json.dumps(content))


@pytest.mark.parametrize("change", [
    lambda path: path.unlink(),
    lambda path: path.write_text('{"corner": "slow_hot", "figures": {'),
    drop_figure, wrong_corner, text_for_number, share_above_one,
])
def test_bad_model_figures_fail_the_command(tmp_path, monkeypatch, change):
    monkeypatch.chdir(ROOT)
    path = skeleton(tmp_path)
    before = path.read_text()
    assert datasheet.main(command(path, model=garbled_model(tmp_path, change))) == 1
    assert path.read_text() == before


@pytest.mark.parametrize("values,area", [
    (CASES / "absent.csv", AREA_RUNS),
    (CASES / "values_garbled.csv", AREA_RUNS),
    (CASES / "buffer_values.csv", AREA_RUNS[:1] + [(AREA / "core.toml", AREA / "absent.json")]),
    (CASES / "buffer_values.csv", AREA_RUNS[:1] + [(AREA / "bias.toml", AREA / "bias_report_garbled.json")]),
])
def test_bad_values_or_report_fail_the_command(tmp_path, monkeypatch, values, area):
    monkeypatch.chdir(ROOT)
    path = skeleton(tmp_path)
    before = path.read_text()
    assert datasheet.main(command(path, values=values, area=area)) == 1
    assert path.read_text() == before


def test_datasheet_without_markers_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "datasheet.md"
    path.write_text("# Datasheet\n")
    assert datasheet.main(command(path)) == 1
    assert datasheet.main(command(path) + ["--check"]) == 1


def test_project_datasheet_holds_every_marker():
    text = (ROOT / datasheet.DATASHEET).read_text()
    for begin, end in map(datasheet.markers, datasheet.BLOCKS):
        assert text.count(begin) == 1 and text.count(end) == 1


def test_named_block_needs_only_its_own_inputs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = skeleton(tmp_path)
    arguments = command(path, model=tmp_path / "absent") + ["--block", "conditions", "--block", "area"]
    assert datasheet.main(arguments) == 0
    text = path.read_text()
    assert text.count("stale text") == len(datasheet.BLOCKS) - 2 and "| buffer, the whole macro |" in text
    assert datasheet.main(command(path, model=tmp_path / "absent") + ["--block", "characteristics"]) == 1
    records_alone = command(path, model=tmp_path / "absent", values=CASES / "absent.csv") + ["--block", "distortion"]
    assert datasheet.main(records_alone) == 0
    assert path.read_text().count("stale text") == len(datasheet.BLOCKS) - 3


def test_agreement_pairs_each_model_figure_with_its_transistor_run():
    print("checking the agreement table on two corners with known values")
    figures = {corner: {"model_settle_ns": 180.0, "tran_settle_ns": 175.0, "settle_error_pct": 2.857,
                        "model_fall_ns": 200.0, "tran_fall_ns": 210.0, "fall_error_pct": 4.762,
                        "model_phase_margin_deg": 70.0, "model_noise_nv": 30.0, "model_gain_db": 110.0,
                        "model_yield_follow": 1.0, "model_yield_follow_lp": 0.999,
                        "model_yield_cmrr_low": 1.0, "model_cmrr_low_db": 80.0,
                        "model_yield_cmrr_high": 1.0, "model_cmrr_high_db": 85.0,
                        "model_yield_cmrr_low_lp": 1.0, "model_cmrr_low_lp_db": 81.0,
                        "model_yield_cmrr_high_lp": 1.0, "model_cmrr_high_lp_db": 86.0}
               for corner in ("typical", "slow_cold")}
    values = {
        "phase_margin": [("typical cload=4p low_power=0 vin=0.4", 72.0, "s"),
                         ("typical cload=4p low_power=0 vin={vdd-0.4}", 68.0, "s"),
                         ("typical cload=0.5p low_power=0 vin=0.4", 60.0, "s"),
                         ("slow_cold cload=4p low_power=0 vin=0.4", 80.0, "s")],
        "noise": [("typical low_power=0 vin=0.4", 31.0, "s"), ("typical low_power=0 vin={vdd/2}", 33.0, "s"),
                  ("slow_cold low_power=0 vin=0.4", 25.0, "s")],
        "open_loop_gain": [("typical low_power=0", 100.0, "s"), ("slow_cold low_power=0", 105.0, "s")],
        "follower_error_yield": [("slow_cold low_power=0, mean of 40 samples", 1.0, "s"),
                                 ("slow_cold low_power=1, mean of 40 samples", 1.0, "s")],
        "cmrr_mismatch": [(f"typical low_power={mode} vin={vin} sample {sample}", value, "s")
                          for mode in ("0", "1") for vin in ("0.4", "{vdd-0.4}")
                          for sample, value in ((1, 50.0), (2, 90.0), (3, 75.0), (4, 99.0))],
    }
    text = datasheet.agreement_text(values, figures, ["typical", "slow_cold"])
    lines = text.splitlines()
    assert lines[2] == ("| typical | 180 against 175, 2.857 % | 200 against 210, 4.762 % | 70 against 68 "
                        "| 30 against 33 | 110 against 100 |")
    assert "| slow_cold | fast mode | follower error yield, within 10 mV | 1 | 1 |" in lines
    cmrr = [line for line in lines if line.startswith("| typical | fast mode | CMRR at 0.4 V")]
    assert cmrr and cmrr[0].endswith("| 1, 80 dB | 0.75, 50 dB |")


def test_agreement_needs_every_transistor_figure():
    figures = {"typical": {name: 1.0 for name in ("model_settle_ns", "tran_settle_ns", "settle_error_pct",
                                                   "model_fall_ns", "tran_fall_ns", "fall_error_pct",
                                                   "model_phase_margin_deg", "model_noise_nv", "model_gain_db")}}
    with pytest.raises(ResultsError, match="phase_margin"):
        datasheet.agreement_text({"noise": [], "open_loop_gain": []}, figures, ["typical"])


def test_distortion_from_the_records():
    text = datasheet.distortion_block(*RECORDS)
    print(text)
    lines = [cells(line) for line in text.splitlines() if line.startswith("|")]
    assert lines[0] == ["Frequency (kHz)", "Fast mode (dB)", "Low-power mode (dB)"]
    assert lines[2:5] == [["1", "−96", "−86"], ["10", "−86", "−70"], ["200", "−60", "−25"]]
    assert lines[5][:5] == ["Corner", "Samples", "Median (dB)", "Worst (dB)", "Worst sample"]
    assert lines[7] == ["typical", "3", "−75", "−66", "2", "whole extracted macro",
                        "`make distortion-mismatch`, 2026-03-04"]
    assert lines[8][:5] == ["slow_hot", "3", "−80", "−71", "3"]
    assert "at typical, simulated on the whole extracted macro by `make distortion-sweep` on 2026-03-03" in text
    assert "(−75 dB) lies above the nominal figure up to 10 kHz in fast mode and up to 1 kHz in low-power mode" in text


def test_dominance_in_both_orders():
    fast, low_power = datasheet.distortion_records.MODES
    table = {1.0: {fast: -96.0, low_power: -70.0}, 10.0: {fast: -86.0, low_power: -60.0},
             200.0: {fast: -80.0, low_power: -25.0}}
    corners = {"typical": (40, -78.0, -70.0, "typical fin=10k low_power=0 sample 1")}
    text = datasheet.dominance_text(table, corners)
    print(text)
    assert text.endswith("figure at every frequency of the sweep in fast mode and at no frequency of the sweep "
                         "in low-power mode.")
    swapped = {frequency: {fast: found[low_power], low_power: found[fast]} for frequency, found in table.items()}
    assert datasheet.dominance_text(swapped, corners).endswith(
        "figure at no frequency of the sweep in fast mode and at every frequency of the sweep in low-power mode.")


def edited_record(folder, index, old, new):
    paths = list(RECORDS)
    path = folder / paths[index].name
    text = paths[index].read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    paths[index] = path
    return paths


@pytest.mark.parametrize("index,old,new,reason", [
    (1, "| 10 | -86.0 | -70.0 |\n", "", "no Fast mode .* at 10 kHz"),
    (1, "| -70.0 |", "| |", "no Low-power mode .* at 10 kHz"),
    (1, "| -70.0 |", "| -7O.0 |", "not a figure"),
    (1, "from its run of 2026-03-03 ", "", "does not name the run"),
    (2, "| slow_hot | 3 |", "| slow_cold | 3 |", "no line for slow_hot"),
    (2, "| typical | 3 |", "| typical | 2 |", "2 samples at typical, not 3"),
    (2, "Worst (dB)", "Worst", "lacks the columns"),
])
def test_garbled_record_fails(tmp_path, index, old, new, reason):
    print(f"expecting the distortion block to fail with {reason}")
    with pytest.raises(ResultsError, match=reason):
        datasheet.distortion_block(*edited_record(tmp_path, index, old, new))


def test_missing_record_fails(tmp_path):
    for index in (1, 2):
        paths = list(RECORDS)
        paths[index] = tmp_path / "absent.md"
        with pytest.raises(ResultsError, match="no distortion record"):
            datasheet.distortion_block(*paths)
    with pytest.raises(ResultsError, match="has no row distortion_sweep"):
        datasheet.distortion_block(CASES / "buffer_rows.toml", *RECORDS[1:])


def test_offset_step_spread_of_the_samples():
    text = datasheet.offset_step_text(*FOLLOW)
    print(text)
    lines = [cells(line) for line in text.splitlines()]
    assert lines[0][:8] == ["Corner", "Mode", "Samples", "Mean (mV)", "Sigma (mV)", "Least (mV)", "Largest (mV)",
                            "`offset_step_yield`"]
    assert lines[2][:9] == ["typical", "fast mode", "3", "0", "1.323", "−1.5", "1", "1", "whole macro extracted"]
    assert lines[3][:8] == ["typical", "low-power mode", "3", "1.5", "1", "0.5", "2.5", "0.6667"]
    assert lines[4][:8] == ["slow_cold", "fast mode", "3", "−2.167", "1.041", "−3", "−1", "0.3333"]
    assert lines[5][:8] == ["slow_cold", "low-power mode", "3", "0.5", "0.3606", "0.2", "0.9", "1"]
    assert lines[2][9].startswith(f"`signoff run {FOLLOW[0]}`, ")
    assert len(lines) == 6


def copied_run(folder):
    spec = folder / "spec"
    shutil.copytree(FOLLOW[1], spec)
    return spec


@pytest.mark.parametrize("change,reason", [
    (lambda spec: (spec / "follow" / "slow_cold_low_power_1_sample_3" / "run.log").unlink(), "no run log"),
    (lambda spec: shutil.rmtree(spec / "follow" / "typical_low_power_0_sample_1"), "no run log"),
    (lambda spec: (spec / "follow" / "typical_low_power_1_sample_2" / "run.log").write_text("step_mv = nan\n"),
     "step_mv is 'nan'"),
    (lambda spec: (spec / "follow" / "typical_low_power_1_sample_2" / "run.log").write_text("error_mv = 1\n"),
     "prints no step_mv"),
    (lambda spec: (spec / "values.csv").write_text((FOLLOW[1] / "values.csv").read_text().replace(
        "slow_cold low_power=1", "slow_hot low_power=1")), "0 values at slow_cold in low-power mode"),
    (lambda spec: (spec / "values.csv").unlink(), "no values"),
])
def test_offset_step_without_every_sample_fails(tmp_path, change, reason):
    spec = copied_run(tmp_path)
    change(spec)
    print(f"expecting the offset step to fail with {reason}")
    with pytest.raises(ResultsError, match=reason):
        datasheet.offset_step_text(FOLLOW[0], spec)


def test_offset_step_needs_its_row(tmp_path):
    with pytest.raises(ResultsError, match="has no row offset_step_yield"):
        datasheet.offset_step_text(CASES / "buffer_rows.toml", FOLLOW[1])
    lone = tmp_path / "rows.toml"
    lone.write_text(FOLLOW[0].read_text().replace("samples = 3", "samples = 1"))
    with pytest.raises(ResultsError, match="at least two samples"):
        datasheet.offset_step_text(lone, FOLLOW[1])


def test_command_fails_without_a_record(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = skeleton(tmp_path)
    before = path.read_text()
    records = (RECORDS[0], tmp_path / "absent.md", RECORDS[2])
    assert datasheet.main(command(path, records=records)) == 1
    assert datasheet.main(command(path, follow=(FOLLOW[0], tmp_path / "absent"))) == 1
    assert path.read_text() == before
