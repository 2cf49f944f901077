"""Waveform reading for the step-response plot."""

from pathlib import Path

import numpy as np
import pytest

from tools import plot_step

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_known_columns():
    waves = plot_step.read_waveform(CASES / "step_wave.txt")
    assert waves["time"][2] == pytest.approx(105e-9)
    assert waves["v(inp)"][2] == pytest.approx(1.8)
    assert waves["v(out)"][3] == pytest.approx(1.5)
    assert np.all(np.diff(waves["time"]) > 0)


def test_garbled_row_fails():
    with pytest.raises(plot_step.WaveformError):
        plot_step.read_waveform(CASES / "step_wave_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(plot_step.WaveformError):
        plot_step.read_waveform(CASES / "absent.txt")


def test_missing_column_fails():
    with pytest.raises(plot_step.WaveformError):
        plot_step.read_waveform(CASES / "step_wave.txt", columns=("time", "v(stage1)"))


def test_writes_png(tmp_path):
    waves = plot_step.read_waveform(CASES / "step_wave.txt")
    output = tmp_path / "step.png"
    plot_step.plot(waves, waves, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_fails_on_missing_input(tmp_path):
    assert plot_step.main([str(CASES / "absent.txt"), str(CASES / "step_wave.txt"),
                           str(tmp_path / "step.png")]) == 1
