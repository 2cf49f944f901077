"""Datasheet plot of distortion against frequency."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

MODES = ("Fast mode (dB)", "Low-power mode (dB)")
LIMIT_DB = -80


def read_table(path):
    """Return frequency in kHz -> {column: dB} from the record's Markdown table."""
    table = {}
    header = None
    for line in Path(path).read_text().splitlines():
        if not line.startswith("|"):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if set(cells[0]) <= set("-"):
            continue
        table[float(cells[0])] = {name: float(cell) for name, cell in zip(header[1:], cells[1:]) if cell}
    if header is None or not table:
        raise ValueError(f"{path} holds no table")
    missing = [mode for mode in MODES if mode not in header]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    return table


def plot(table, output):
    figure, axes = plt.subplots(figsize=(6, 4))
    for mode, marker in zip(MODES, ("o", "s")):
        points = sorted((frequency, found[mode]) for frequency, found in table.items() if mode in found)
        axes.semilogx([p[0] for p in points], [p[1] for p in points], marker=marker,
                      label=mode.replace(" (dB)", ""))
    axes.axhline(LIMIT_DB, color="grey", linestyle="--", linewidth=1, label="limit at 10 kHz and 2 kHz")
    axes.set_xlabel("Input frequency (kHz)")
    axes.set_ylabel("Harmonics 2 to 5 (dBc)")
    axes.set_title("Distortion, 0.2 V to VDD - 0.2 V, 4 pF, typical")
    axes.grid(True, which="both", linewidth=0.5, alpha=0.5)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="Markdown record with the sweep's table")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.record)
    except (OSError, ValueError) as error:
        print(f"plot_distortion: {error}", file=sys.stderr)
        return 1
    plot(table, args.output)
    print(f"plot_distortion: wrote {args.output} from {len(table)} frequencies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
