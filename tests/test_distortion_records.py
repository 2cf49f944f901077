"""Distortion records and their plot from synthetic values."""

import csv

import pytest

from tools import distortion_records, plot_distortion


def write_values(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row, where, value in rows:
            writer.writerow([row, where, value, "dB", "configured"])


def test_mismatch_record_gives_median_and_worst(tmp_path):
    values = tmp_path / "values.csv"
    rows = [("distortion_mismatch", f"typical fin=10k low_power=0 sample {n}", -70 - n) for n in range(1, 6)]
    rows += [("distortion_mismatch", f"slow_hot fin=10k low_power=0 sample {n}", -60 - n) for n in range(1, 4)]
    write_values(values, rows)
    output = tmp_path / "record.md"
    cpu = tmp_path / "cpu"
    cpu.write_text("600.0 6.0\n")
    assert distortion_records.main(["mismatch", str(values), "--output", str(output),
                                    "--command", "make distortion-mismatch", "--cpu", str(cpu)]) == 0
    text = output.read_text()
    print(text)
    assert "`make distortion-mismatch`" in text and "whole extracted macro" in text
    assert "| typical | 5 | -73.0 | -71.0 | typical fin=10k low_power=0 sample 1 | no |" in text
    assert "| slow_hot | 3 | -62.0 | -61.0 |" in text
    assert "10.1 min" in text


def test_missing_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("distortion_fast", "typical fin=10k low_power=0", -86)])
    assert distortion_records.main(["mismatch", str(values), "--output", str(tmp_path / "r.md"),
                                    "--command", "make distortion-mismatch"]) == 1


def test_sweep_record_feeds_the_plot(tmp_path):
    values = tmp_path / "values.csv"
    rows = []
    for fin, fast, low_power in (("1k", -100, -95), ("10k", -86, -75), ("200k", -60, -45)):
        rows.append(("distortion_sweep", f"typical fin={fin} low_power=0", fast))
        rows.append(("distortion_sweep", f"typical fin={fin} low_power=1", low_power))
    write_values(values, rows)
    record = tmp_path / "sweep.md"
    assert distortion_records.main(["sweep", str(values), "--output", str(record),
                                    "--command", "make distortion-sweep"]) == 0
    table = plot_distortion.read_table(record)
    assert table[200.0] == {"Fast mode (dB)": -60.0, "Low-power mode (dB)": -45.0}
    output = tmp_path / "distortion.png"
    assert plot_distortion.main([str(record), str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_frequency_text():
    assert distortion_records.frequency_hz("20k") == pytest.approx(20e3)
    with pytest.raises(distortion_records.ResultsError):
        distortion_records.frequency_hz("fast")
