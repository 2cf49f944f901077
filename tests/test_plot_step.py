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
    waves = exponential_steps(20e-9)
    output = tmp_path / "step.png"
    plot_step.plot(waves, waves, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_fails_on_missing_input(tmp_path):
    assert plot_step.main([str(CASES / "absent.txt"), str(CASES / "step_wave.txt"),
                           str(tmp_path / "step.png")]) == 1


def exponential_steps(tau, window=1e-6, points=4001):
    """Input steps at 100 ns and 100 ns + window, output settling as exp(-t/tau)."""
    time = np.linspace(0, 100e-9 + 2 * window, points)
    rise, fall = 100e-9, 100e-9 + window
    inp = np.where((time >= rise) & (time < fall), 1.8, 0.6)
    out = np.full_like(time, 0.6)
    up = (time >= rise) & (time < fall)
    out[up] = 1.8 - 1.2 * np.exp(-(time[up] - rise) / tau)
    down = time >= fall
    out[down] = 0.6 + 1.2 * np.exp(-(time[down] - fall) / (2 * tau))
    return {"time": time, "v(inp)": inp, "v(out)": out}


def test_settling_error_known_time_constant():
    tau = 20e-9
    waves = exponential_steps(tau)
    rise, fall = plot_step.edges(waves)
    print(f"edges at {rise * 1e9:.1f} ns and {fall * 1e9:.1f} ns")
    assert rise == pytest.approx(100e-9, abs=1e-9)
    assert fall == pytest.approx(1100e-9, abs=1e-9)
    (since_up, error_up), (since_down, error_down) = plot_step.settling_error(waves)
    expected_up = tau * np.log(1.2 / 1e-3)
    inside_up = since_up[np.flatnonzero(error_up > 1e-3)[-1]]
    inside_down = since_down[np.flatnonzero(error_down > 1e-3)[-1]]
    print(f"rise within 1 mV after {inside_up * 1e9:.1f} ns, fall after {inside_down * 1e9:.1f} ns")
    assert inside_up == pytest.approx(expected_up, rel=0.02)
    assert inside_down == pytest.approx(2 * expected_up, rel=0.02)


def test_input_without_both_edges_fails():
    waves = exponential_steps(20e-9)
    waves["v(inp)"] = np.full_like(waves["time"], 0.6)
    with pytest.raises(plot_step.WaveformError):
        plot_step.settling_error(waves)


def test_band_exit_of_a_known_time_constant():
    tau = 20e-9
    (since_up, error_up), (since_down, error_down) = plot_step.settling_error(exponential_steps(tau))
    expected = tau * np.log(1.2 / 1e-3)
    print(f"in band after {plot_step.band_exit(since_up, error_up) * 1e9:.1f} ns, expected {expected * 1e9:.1f} ns")
    assert plot_step.band_exit(since_up, error_up) == pytest.approx(expected, rel=0.02)
    assert plot_step.band_exit(since_down, error_down) == pytest.approx(2 * expected, rel=0.02)
    assert plot_step.band_exit(since_up, error_up, band=10.0) == 0.0


def test_band_never_reached_fails():
    since = np.linspace(0, 1e-6, 11)
    with pytest.raises(plot_step.WaveformError):
        plot_step.band_exit(since, np.full_like(since, 0.1))


def test_reads_a_sweep_by_its_own_scale(tmp_path):
    path = tmp_path / "follow.txt"
    path.write_text(" v-sweep v(inp) v(out)\n 0.2 0.2 0.2001\n 0.21 0.21 0.2101\n 0.22 0.22 0.2201\n")
    waves = plot_step.read_waveform(path, columns=("v(inp)", "v(out)"), scale="v-sweep")
    assert waves["v(out)"][1] == pytest.approx(0.2101)
    path.write_text(" v-sweep v(inp) v(out)\n 0.2 0.2 0.2001\n 0.21 0.21 0.2101\n 0.2 0.22 0.2201\n")
    with pytest.raises(plot_step.WaveformError):
        plot_step.read_waveform(path, columns=("v(inp)", "v(out)"), scale="v-sweep")
