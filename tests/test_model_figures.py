"""Reading the model's figures and curves."""

import json
from pathlib import Path

import pytest

from tools import model_figures

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["typical", "slow_cold", "slow_hot", "fast_cold"]


def test_reads_every_corner():
    figures = model_figures.read_figures(CASES / "model", CORNERS)
    assert list(figures) == CORNERS
    assert figures["slow_hot"]["model_settle_ns"] == pytest.approx(252)
    assert figures["fast_cold"]["model_phase_margin_deg"] == pytest.approx(63)
    assert set(figures["typical"]) == set(model_figures.FIGURES)


def test_every_row_figure_is_a_model_figure():
    assert set(model_figures.ROW_FIGURES.values()) <= set(model_figures.FIGURES)


def test_missing_corner_fails():
    with pytest.raises(model_figures.ModelError, match="slow_cold_high"):
        model_figures.read_figures(CASES / "model", CORNERS + ["slow_cold_high"])
    with pytest.raises(model_figures.ModelError):
        model_figures.read_figures(CASES / "model", [])


def test_unknown_figure_fails(tmp_path):
    content = json.loads((CASES / "model" / "typical" / "figures.json").read_text())
    content["figures"]["model_guess"] = 1.0
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(content))
    with pytest.raises(model_figures.ModelError, match="model_guess"):
        model_figures.read_corner(path, "typical")


def test_reads_known_curves():
    curves = model_figures.read_curves(CASES / "model" / "typical" / "curves.csv")
    print({name: values.tolist() for name, values in curves.items()})
    assert curves["vin_v"].tolist() == pytest.approx([0.2, 0.9, 1.6, 2.3, 3.0])
    assert curves["gain_model_db"][1] == pytest.approx(99)
    assert curves["offset_sigma_mv"][4] == pytest.approx(1.4)


@pytest.mark.parametrize("name", ["curves_garbled.csv", "curves_no_sigma.csv", "absent.csv"])
def test_bad_curves_fail(name):
    with pytest.raises(model_figures.ModelError):
        model_figures.read_curves(CASES / name)


def test_curves_whose_level_falls_fail(tmp_path):
    lines = (CASES / "model" / "typical" / "curves.csv").read_text().splitlines()
    path = tmp_path / "curves.csv"
    path.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(model_figures.ModelError, match="rise"):
        model_figures.read_curves(path)
