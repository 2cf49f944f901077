"""Step-response plot of the follower in both modes."""

import argparse
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_waveform(path, columns=("time", "v(inp)", "v(out)")):
    """Return the named columns of an ngspice wrdata file with a header line."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the header")
    if np.any(np.diff(table[:, header.index("time")]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in columns}


def plot(fast, low_power, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for axis, waves, title in ((axes[0], fast, "fast mode"), (axes[1], low_power, "low-power mode")):
        axis.plot(waves["time"] * 1e6, waves["v(inp)"], color="0.6", label="inp")
        axis.plot(waves["time"] * 1e6, waves["v(out)"], color="C0", label="out")
        axis.set_title(f"{title}, typical, 4 pF")
        axis.set_xlabel("time (us)")
        axis.set_ylabel("voltage (V)")
        axis.grid(alpha=0.3)
    axes[0].legend(loc="center right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fast", help="step.txt of the fast-mode settle run")
    parser.add_argument("low_power", help="step.txt of the low-power settle run")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)
    print(f"reading {args.fast} and {args.low_power}")
    try:
        fast = read_waveform(args.fast)
        low_power = read_waveform(args.low_power)
    except WaveformError as error:
        print(f"plot_step: {error}", file=sys.stderr)
        return 1
    plot(fast, low_power, args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
