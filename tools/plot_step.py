"""Settling-error plot of the follower in both modes."""

import argparse
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_waveform(path, columns=("time", "v(inp)", "v(out)"), scale="time"):
    """Return the named columns of an ngspice wrdata file with a header line.

    The scale column (time, v-sweep or frequency) must rise from row to row.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    header = lines[0]
    missing = [name for name in (scale, *columns) if name not in header]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, header.index(scale)]) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")
    return {name: table[:, header.index(name)] for name in (scale, *columns)}


def edges(waves, level=1.2):
    """Return the times at which inp first rises and then falls through level."""
    time, inp = waves["time"], waves["v(inp)"]
    above = inp > level
    change = np.flatnonzero(above[1:] != above[:-1])
    rises = [i for i in change if above[i + 1]]
    falls = [i for i in change if not above[i + 1]]
    if not rises or not falls or falls[0] < rises[0]:
        raise WaveformError("the input has no rising edge followed by a falling one")
    return time[rises[0] + 1], time[falls[0] + 1]


def settling_error(waves):
    """Return (time since the edge, distance from the final value) for the rise and the fall.

    The final value of each step is the output's last sample before the next
    edge begins. Edges are found where inp crosses mid-scale, half of a 5 ns
    edge after they begin, so each step ends 5 ns before that crossing.
    """
    time, out = waves["time"], waves["v(out)"]
    rise, fall = edges(waves)
    steps = []
    for start, stop in ((rise, fall - 5e-9), (fall, time[-1] + 1.0)):
        inside = (time >= start) & (time < stop)
        if np.count_nonzero(inside) < 2:
            raise WaveformError("a step holds fewer than two samples")
        final = out[inside][-1]
        steps.append((time[inside] - start, np.abs(out[inside] - final)))
    return steps


def band_exit(since, error, band=1e-3):
    """Return the time after the edge at which the error last leaves the band, or 0 if it never is outside."""
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= since.size:
        raise WaveformError("the output is still outside the band at the end of the step")
    return since[last + 1]


def plot(fast, low_power, output, corner="typical", band=1e-3):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    for axis, (waves, title) in zip(axes, ((fast, "fast mode"), (low_power, "low-power mode"))):
        steps = settling_error(waves)
        for (since, error), name, colour in zip(steps, ("0.6 V to 1.8 V", "1.8 V to 0.6 V"), ("C0", "C1")):
            settled = band_exit(since, error, band)
            axis.semilogy(since * 1e9, np.maximum(error, 1e-6), color=colour,
                          label=f"{name}, in band after {settled * 1e9:.0f} ns")
            axis.axvline(settled * 1e9, color=colour, linestyle=":", linewidth=1)
        axis.axhline(band, color="0.3", linestyle="--", linewidth=1, label=f"{band * 1e3:g} mV band")
        longest = max(band_exit(since, error, band) for since, error in steps)
        axis.set_xlim(0, 1.5 * longest * 1e9 if longest > 0 else None)
        axis.set_ylim(1e-5, 2)
        axis.set_title(f"{title}, {corner}")
        axis.set_xlabel("time after the edge (ns)")
        axis.set_ylabel("|out − final value| (V)")
        axis.grid(alpha=0.3)
        axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fast", help="step.txt of the fast-mode settle run")
    parser.add_argument("low_power", help="step.txt of the low-power settle run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", default="typical", help="corner of both runs, for the titles")
    args = parser.parse_args(argv)
    print(f"reading {args.fast} and {args.low_power}")
    try:
        fast = read_waveform(args.fast)
        low_power = read_waveform(args.low_power)
        plot(fast, low_power, args.output, args.corner)
    except WaveformError as error:
        print(f"plot_step: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
