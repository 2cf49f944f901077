"""Datasheet plots from the runs of signoff/buffer.toml and the model."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from tools import model_figures, plot_step, results_table
from tools.datasheet import corner_of
from tools.plot_step import WaveformError, read_waveform
from tools.results_table import ResultsError, worst

RUNS = "build/signoff/buffer/spec"
CONFIG = "signoff/buffer.toml"
SETTLE_ROWS = ("settle_fast", "fall_fast", "settle_low_power", "fall_low_power")
# the noise bench measures its figure at this one frequency
SPOT_FREQUENCY = 100e3


def run_folder(runs, bench, where):
    """Return the folder of one run, named by signoff from its 'where' text."""
    folder = Path(runs) / bench / re.sub(r"[^A-Za-z0-9.\-]", "_", where)
    if not folder.is_dir():
        raise ResultsError(f"no run folder {folder}")
    return folder


def limit_of(row):
    return row["min"] if "min" in row else row["max"]


def closest_to_limit(rows, values, names):
    """Return the row and 'where' whose worst value lies nearest its limit, as a share of the limit."""
    best = None
    for name in names:
        row = rows[name]
        if name not in values:
            raise ResultsError(f"row {name} has no values")
        where, value = worst(row, values[name])
        share = value / row["max"] if "max" in row else row["min"] / value
        if best is None or share > best[0]:
            best = (share, name, where)
    return best[1], best[2]


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    pyplot().close(figure)
    print(f"wrote {output}")


def settling(rows, values, runs, output, model=None):
    name, where = closest_to_limit(rows, values, SETTLE_ROWS)
    corner = corner_of(where)
    print(f"settling at {corner}, where {name} lies nearest its limit")
    fast = read_waveform(run_folder(runs, "settle", f"{corner} low_power=0") / "step.txt")
    low_power = read_waveform(run_folder(runs, "settle", f"{corner} low_power=1") / "step.txt")
    plot_step.plot(fast, low_power, output, corner)
    print(f"wrote {output}")


def crossing(frequency, gain):
    """Return the frequency at which the gain in dB first falls through 0, interpolated in log frequency."""
    falling = np.flatnonzero((gain[:-1] > 0) & (gain[1:] <= 0))
    if falling.size == 0:
        raise WaveformError("the loop gain never falls through 0 dB")
    index = falling[0]
    return float(np.exp(np.interp(0, [gain[index + 1], gain[index]],
                                  [np.log(frequency[index + 1]), np.log(frequency[index])])))


def loop(rows, values, runs, output, model=None):
    row = rows["phase_margin"]
    where, margin = worst(row, values["phase_margin"])
    print(f"loop gain at {where}, the least phase margin")
    curve = read_waveform(run_folder(runs, "loop", where) / "loop.txt", columns=("loop_db", "loop_deg"),
                          scale="frequency")
    frequency, gain, phase = curve["frequency"], curve["loop_db"], curve["loop_deg"]
    crossover = crossing(frequency, gain)

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    top.semilogx(frequency, gain, color="C0")
    top.axhline(0, color="0.3", linewidth=1)
    top.set_ylabel("loop gain (dB)")
    top.set_title(f"Follower loop gain at {where}")
    bottom.semilogx(frequency, phase, color="C1")
    bottom.axhline(-180, color="0.3", linewidth=1)
    bottom.axhline(limit_of(row) - 180, color="C3", linestyle="--", linewidth=1,
                   label=f"phase at the {limit_of(row):g} deg limit")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.axvline(crossover, color="0.5", linestyle=":", linewidth=1)
        axis.grid(alpha=0.3)
    bottom.text(0.98, 0.95, f"crossover {crossover / 1e6:.3g} MHz\nphase margin {margin:.1f} deg",
                transform=bottom.transAxes, ha="right", va="top", fontsize=9)
    bottom.legend(loc="lower left", fontsize=8)
    save(figure, output)


def gain_offset(rows, values, runs, output, model, corner="typical"):
    print(f"gain and offset at {corner}, fast mode")
    curves = model_figures.read_curves(Path(model) / corner / "curves.csv")
    gain = read_waveform(run_folder(runs, "gain", f"{corner} low_power=0") / "gain.txt",
                         columns=("v(inp)", "gain_all_db"), scale="v-sweep")
    follow = read_waveform(run_folder(runs, "follow", f"{corner} low_power=0") / "follow.txt",
                           columns=("v(inp)", "v(out)"), scale="v-sweep")

    # The gain sweep starts below the range, where its first points may come from a transient fallback.
    inside = gain["v(inp)"] >= follow["v(inp)"][0] - 1e-9
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)
    left.plot(gain["v(inp)"][inside], gain["gain_all_db"][inside], color="C0", label="transistors")
    left.plot(curves["vin_v"], curves["gain_model_db"], color="C1", linestyle="--", label="model")
    left.axhline(rows["open_loop_gain"]["min"], color="C3", linewidth=1, linestyle=":", label="limit")
    left.set_xlabel("input level (V)")
    left.set_ylabel("open-loop DC gain (dB)")
    left.set_title(f"gain, {corner}, fast mode")
    offset = (follow["v(out)"] - follow["v(inp)"]) * 1e3
    sigma = curves["offset_sigma_mv"]
    right.fill_between(curves["vin_v"], curves["offset_sys_mv"] - 3 * sigma, curves["offset_sys_mv"] + 3 * sigma,
                       color="C1", alpha=0.2, label="model ±3 sigma")
    right.plot(follow["v(inp)"], offset, color="C0", label="transistors, nominal")
    right.plot(curves["vin_v"], curves["offset_sys_mv"], color="C1", linestyle="--", label="model, systematic")
    right.set_xlabel("input level (V)")
    right.set_ylabel("out − inp (mV)")
    right.set_title(f"offset, {corner}, fast mode")
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    save(figure, output)


def sample_number(where):
    match = re.search(r"\bsample (\d+)$", where)
    if not match:
        raise ResultsError(f"cmrr_mismatch value at {where!r} names no sample")
    return int(match.group(1))


def cmrr(rows, values, runs, output, model=None):
    row = rows["cmrr_mismatch"]
    if "cmrr_mismatch" not in values:
        raise ResultsError("row cmrr_mismatch has no values")
    series = {}
    for where, value, _ in values["cmrr_mismatch"]:
        level = re.search(r"\bvin=(\S+)", where)
        mode = re.search(r"\blow_power=(\d)", where)
        if not level or not mode:
            raise ResultsError(f"cmrr_mismatch value at {where!r} names no level or mode")
        key = (level.group(1), corner_of(where), mode.group(1))
        series.setdefault(key, []).append((sample_number(where), value))
    levels = sorted({key[0] for key in series})
    print(f"CMRR of {len(values['cmrr_mismatch'])} mismatch runs at {', '.join(levels)}")

    plt = pyplot()
    figure, axes = plt.subplots(1, len(levels), figsize=(8, 4), dpi=100, sharey=True, squeeze=False)
    markers = {"0": "o", "1": "s"}
    for axis, level in zip(axes[0], levels):
        for index, key in enumerate(sorted(key for key in series if key[0] == level)):
            samples = sorted(series[key])
            mode = "fast" if key[2] == "0" else "low power"
            axis.plot([sample for sample, _ in samples], [value for _, value in samples], linestyle="none",
                      marker=markers.get(key[2], "x"), markersize=4, color=f"C{index}", label=f"{key[1]}, {mode}")
        axis.axhline(row["min"], color="C3", linestyle="--", linewidth=1, label=f"{row['min']:g} dB limit")
        axis.set_title(f"inputs at {level.strip('{}').replace('vdd', 'VDD')} V".replace("VDD-", "VDD − "))
        axis.set_xlabel("mismatch sample")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("CMRR at 10 Hz (dB)")
    axes[0][-1].legend(fontsize=8, loc="lower right")
    save(figure, output)


def noise(rows, values, runs, output, model=None):
    row = rows["noise"]
    where, _ = worst(row, values["noise"])
    typical = " ".join(["typical"] + where.split()[1:])
    print(f"noise at {where} and {typical}")
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    for label, colour in [(typical, "C0")] + ([(where, "C1")] if where != typical else []):
        curve = read_waveform(run_folder(runs, "noise", label) / "noise.txt", columns=("inoise_spectrum",),
                              scale="frequency")
        axis.loglog(curve["frequency"], curve["inoise_spectrum"] * 1e9, color=colour, label=label)
    axis.plot([SPOT_FREQUENCY], [row["max"]], marker="v", color="C3", linestyle="none",
              label=f"stretch limit, {row['max']:g} nV/rtHz at {SPOT_FREQUENCY / 1e3:g} kHz")
    axis.axvline(SPOT_FREQUENCY, color="0.5", linestyle=":", linewidth=1)
    low, high = axis.get_ylim()
    axis.set_yticks([tick for tick in (10, 20, 30, 50, 100, 200, 300, 500, 1000) if low <= tick <= high],
                    minor=False)
    axis.yaxis.set_major_formatter("{x:g}")
    axis.yaxis.set_minor_formatter("")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Input-referred noise density of the follower, fast mode")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, output)


def nearest_corner(rows, values, names, what):
    """The corner at which one of the rows lies nearest its limit, said as the plot is drawn."""
    name, where = closest_to_limit(rows, values, names)
    corner = corner_of(where)
    print(f"{what} at {corner}, where {name} lies nearest its limit")
    return corner


def mode_name(mode):
    return "fast" if mode == "0" else "low power"


def supply_rejection(rows, values, runs, output, model=None):
    corner = nearest_corner(rows, values, ("psrr_100k", "psrr_1m"), "supply rejection, with typical,")
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    for index, label in enumerate(sorted({"typical", corner})):
        for mode, style in (("0", "-"), ("1", "--")):
            curve = read_waveform(run_folder(runs, "psrr", f"{label} low_power={mode}") / "psrr.txt",
                                  columns=("rejection",), scale="frequency")
            axis.semilogx(curve["frequency"], curve["rejection"], color=f"C{index}", linestyle=style,
                          label=f"{label}, {mode_name(mode)}")
    for row, frequency in (("psrr_100k", 100e3), ("psrr_1m", 1e6)):
        axis.plot([frequency], [rows[row]["min"]], marker="^", color="C3", linestyle="none")
    axis.plot([], [], marker="^", color="C3", linestyle="none", label="limits at 100 kHz and 1 MHz")
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("rejection, vdd to out (dB)")
    axis.set_title("Supply rejection of the follower, input at VDD/2, 4 pF")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, output)


def full_step(rows, values, runs, output, model=None):
    corner = nearest_corner(rows, values, ("fullstep_fast", "fullstep_low_power"), "full-range step")
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=100, sharey=True)
    for axis, mode in zip(axes, ("0", "1")):
        wave = read_waveform(run_folder(runs, "fullstep", f"{corner} low_power={mode}") / "step.txt")
        axis.plot(wave["time"] * 1e6, wave["v(inp)"], color="0.6", label="inp")
        axis.plot(wave["time"] * 1e6, wave["v(out)"], color="C0", label="out")
        axis.set_xlabel("time (us)")
        axis.set_title(f"{corner}, {mode_name(mode)} mode")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[0].legend(fontsize=8)
    save(figure, output)


def overdrive(rows, values, runs, output, model=None):
    corner = nearest_corner(rows, values, ("overdrive_fast", "overdrive_low_power"), "overdrive")
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=100, sharey=True)
    for axis, mode in zip(axes, ("0", "1")):
        for index, side in enumerate(("-1", "1")):
            wave = read_waveform(run_folder(runs, "overdrive", f"{corner} low_power={mode} side={side}")
                                 / "overdrive.txt")
            label = "below vss" if side == "-1" else "above vdd"
            axis.plot(wave["time"] * 1e6, wave["v(inp)"], color=f"C{index}", alpha=0.4, linewidth=1)
            axis.plot(wave["time"] * 1e6, wave["v(out)"], color=f"C{index}", label=f"out, input {label}")
        axis.set_xlabel("time (us)")
        axis.set_title(f"{corner}, {mode_name(mode)} mode")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("voltage (V), inp faint")
    axes[0].legend(fontsize=8)
    save(figure, output)


PLOTS = {"settling": (settling, "settling_error.png"), "loop": (loop, "loop_gain.png"),
         "gain_offset": (gain_offset, "gain_offset.png"), "cmrr": (cmrr, "cmrr_samples.png"),
         "noise": (noise, "noise.png"), "supply_rejection": (supply_rejection, "supply_rejection.png"),
         "full_step": (full_step, "full_step.png"), "overdrive": (overdrive, "overdrive.png")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"any of {', '.join(PLOTS)}; every one when none is named")
    parser.add_argument("--runs", default=RUNS, help="spec folder of the run, with values.csv")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--model", default=model_figures.DEFAULT_FOLDER)
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    try:
        rows = {row["name"]: row for row in results_table.load_rows([args.config])}
        print(f"reading {Path(args.runs) / 'values.csv'}")
        values = results_table.load_values(Path(args.runs) / "values.csv")
        for name in args.plots or PLOTS:
            draw, file_name = PLOTS[name]
            draw(rows, values, args.runs, Path(args.output) / file_name, args.model)
    except (ResultsError, WaveformError, model_figures.ModelError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
