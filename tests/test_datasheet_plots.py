"""Run lookup, known answers and bad input for the datasheet plots."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from tools import datasheet_plots, results_table
from tools.plot_step import WaveformError
from tools.results_table import ResultsError

from tests.test_plot_step import exponential_steps

CASES = Path(__file__).resolve().parent / "cases"
PNG = b"\x89PNG\r\n\x1a\n"


def rows():
    return {row["name"]: row for row in results_table.load_rows(["tests/cases/plot_rows.toml"], root=CASES.parent.parent)}


def values():
    return results_table.load_values(CASES / "plot_values.csv")


def write_columns(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_step(path, tau, window):
    waves = exponential_steps(tau, window, points=2001)
    write_columns(path, list(waves), list(waves.values()))


def runs(folder):
    """A spec folder with the curves that every plot reads, and the values of plot_values.csv."""
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plot_values.csv", folder / "values.csv")
    write_step(folder / "settle" / "slow_hot_low_power_0" / "step.txt", 30e-9, 1e-6)
    write_step(folder / "settle" / "slow_hot_low_power_1" / "step.txt", 150e-9, 5e-6)
    frequency = np.logspace(3, 9, 61)
    write_columns(folder / "loop" / "fast_cold_cload_4p_low_power_0_vin__vdd-0.4_" / "loop.txt",
                  ["frequency", "loop_db", "loop_deg"],
                  [frequency, 80 - 20 * np.log10(frequency / 1e3), -90 - 30 * frequency / 1e9])
    sweep = np.arange(0.18, 3.105, 0.01)
    write_columns(folder / "gain" / "typical_low_power_0" / "gain.txt", ["v-sweep", "v(inp)", "gain_all_db"],
                  [sweep, sweep, 110 - sweep])
    level = sweep[2:]
    write_columns(folder / "follow" / "typical_low_power_0" / "follow.txt", ["v-sweep", "v(inp)", "v(out)"],
                  [level, level, level + 1e-4])
    for name in ("typical_low_power_0_vin_0.4", "slow_hot_low_power_0_vin_0.4"):
        write_columns(folder / "noise" / name / "noise.txt", ["frequency", "inoise_spectrum"],
                      [frequency, 30e-9 * (1 + 1e4 / frequency)])
    for name in ("typical_low_power_0", "typical_low_power_1", "slow_hot_low_power_0", "slow_hot_low_power_1"):
        write_columns(folder / "psrr" / name / "psrr.txt", ["frequency", "rejection"],
                      [frequency, 80 - 20 * np.log10(1 + frequency / 1e4)])
    write_step(folder / "fullstep" / "fast_cold_low_power_0" / "step.txt", 60e-9, 3e-6)
    write_step(folder / "fullstep" / "fast_cold_low_power_1" / "step.txt", 300e-9, 15e-6)
    for mode in (0, 1):
        for side in (-1, 1):
            write_step(folder / "overdrive" / f"fast_cold_low_power_{mode}_side_{side}" / "overdrive.txt",
                       60e-9 * (1 + 4 * mode), 2e-6)
    return folder


def test_run_folder_follows_signoff_naming(tmp_path):
    folder = tmp_path / "loop" / "fast_cold_cload_4p_low_power_0_vin__vdd-0.4_"
    folder.mkdir(parents=True)
    (tmp_path / "cmrr" / "slow_hot_low_power_0_vin__vdd_2__sample_7").mkdir(parents=True)
    assert datasheet_plots.run_folder(tmp_path, "loop", "fast_cold cload=4p low_power=0 vin={vdd-0.4}") == folder
    assert datasheet_plots.run_folder(tmp_path, "cmrr", "slow_hot low_power=0 vin={vdd/2} sample 7").is_dir()
    with pytest.raises(ResultsError):
        datasheet_plots.run_folder(tmp_path, "loop", "typical cload=4p low_power=0 vin=0.4")


def test_corner_nearest_its_limit_in_both_orders():
    measured = values()
    names = datasheet_plots.SETTLE_ROWS
    assert datasheet_plots.closest_to_limit(rows(), measured, names) == ("fall_fast", "slow_hot low_power=0")
    assert datasheet_plots.closest_to_limit(rows(), measured, names[::-1]) == ("fall_fast", "slow_hot low_power=0")
    margins = {"phase_margin": measured["phase_margin"], "open_loop_gain": measured["open_loop_gain"]}
    print(datasheet_plots.closest_to_limit(rows(), margins, ["open_loop_gain", "phase_margin"]))
    assert datasheet_plots.closest_to_limit(rows(), margins, ["open_loop_gain", "phase_margin"])[0] == "phase_margin"


def test_crossing_of_a_known_slope():
    frequency = np.logspace(3, 9, 61)
    crossover = datasheet_plots.crossing(frequency, 80 - 20 * np.log10(frequency / 1e3))
    print(f"crossover at {crossover:.4g} Hz")
    assert crossover == pytest.approx(1e7, rel=1e-6)
    with pytest.raises(WaveformError):
        datasheet_plots.crossing(frequency, np.full_like(frequency, 10.0))


def test_sample_number():
    assert datasheet_plots.sample_number("typical low_power=0 vin=0.4 sample 12") == 12
    with pytest.raises(ResultsError):
        datasheet_plots.sample_number("typical low_power=0 vin=0.4")


def command(folder, output, *plots):
    return [*plots, "--runs", str(folder), "--config", str(CASES / "plot_rows.toml"),
            "--model", str(CASES / "model"), "--output", str(output)]


def test_every_plot_is_written(tmp_path):
    folder = runs(tmp_path / "spec")
    output = tmp_path / "doc"
    output.mkdir()
    assert datasheet_plots.main(command(folder, output)) == 0
    for _, name in datasheet_plots.PLOTS.values():
        picture = (output / name).read_bytes()
        print(name, len(picture))
        assert picture[:8] == PNG and len(picture) < 100_000


@pytest.mark.parametrize("plot,removed", [
    ("settling", "settle/slow_hot_low_power_1/step.txt"),
    ("loop", "loop/fast_cold_cload_4p_low_power_0_vin__vdd-0.4_/loop.txt"),
    ("gain_offset", "gain/typical_low_power_0/gain.txt"),
    ("gain_offset", "follow/typical_low_power_0/follow.txt"),
    ("noise", "noise/slow_hot_low_power_0_vin_0.4/noise.txt"),
    ("cmrr", "values.csv"),
    ("supply_rejection", "psrr/slow_hot_low_power_1/psrr.txt"),
    ("full_step", "fullstep/fast_cold_low_power_1/step.txt"),
    ("overdrive", "overdrive/fast_cold_low_power_0_side_-1/overdrive.txt"),
])
def test_missing_run_fails(tmp_path, plot, removed):
    folder = runs(tmp_path / "spec")
    (folder / removed).unlink()
    assert datasheet_plots.main(command(folder, tmp_path, plot)) == 1
    assert not list(tmp_path.glob("*.png"))


def test_missing_model_curves_fail(tmp_path):
    folder = runs(tmp_path / "spec")
    arguments = command(folder, tmp_path, "gain_offset")
    arguments[arguments.index("--model") + 1] = str(tmp_path / "absent")
    assert datasheet_plots.main(arguments) == 1


def test_garbled_curve_fails(tmp_path):
    folder = runs(tmp_path / "spec")
    path = folder / "noise" / "typical_low_power_0_vin_0.4" / "noise.txt"
    path.write_text(path.read_text().replace("e+03", "e+O3", 1))
    assert datasheet_plots.main(command(folder, tmp_path, "noise")) == 1


def test_unknown_plot_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_plots.main(command(tmp_path, tmp_path, "bode"))
