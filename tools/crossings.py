"""Crossings record, doc/crossings.md, from the values of `make crossings`."""

import argparse
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from tools import results_table
from tools.results_table import ResultsError

# Each configuration with the benches that it runs at every crossing, and
# whether those runs take the schematic. The buffer's benches run on the
# whole extracted macro, the device operating points on the schematic.
RUNS = {
    "crossings/crossings.toml": (["follow", "loop", "settle", "settle_fine", "fullstep", "psrr", "overdrive",
                                  "gain", "cmrr"], False),
    "crossings/devices.toml": (["devices", "cascode"], True),
}


def own_corners(config):
    """Return the corners that the configuration names itself, not those it includes."""
    config = Path(config)
    if not config.is_file():
        raise ResultsError(f"no configuration at {config}")
    corners = tomllib.loads(config.read_text()).get("corner", [])
    if not corners:
        raise ResultsError(f"{config} names no corner of its own")
    return corners


def passives(corner):
    sides = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
    return ", ".join(sorted(sides))


def read_runs(corners, runs_dirs):
    """Return corner name -> values from every runs folder, and the names of the corners
    for which any folder's run left none."""
    if isinstance(runs_dirs, (str, Path)):
        runs_dirs = [runs_dirs]
    values, missing = {}, []
    for corner in corners:
        found = {}
        for runs_dir in runs_dirs:
            path = Path(runs_dir) / corner["name"] / "spec" / "values.csv"
            try:
                found |= results_table.load_values(path)
            except ResultsError as error:
                print(f"crossings: {error}", file=sys.stderr)
                missing.append(corner["name"])
                break
        else:
            values[corner["name"]] = found
    return values, missing


def worst_at(row, values):
    """Return the worst (where, value) of the row in one corner's values, or None."""
    measured = values.get(row["name"], [])
    return results_table.worst(row, measured) if measured else None


def document(rows, corners, values, missing, run_text, drawn=None):
    """Return the Markdown record of the crossings, and what failed to run.

    drawn maps each row to the cells that its configuration draws, which set the words for its
    netlist; a row that it does not name is taken as simulated with nothing drawn."""
    drawn = drawn or {}

    def label(row_name, netlist):
        return results_table.drawn_label(netlist, drawn.get(row_name, ()))

    netlists = sorted({label(name, item[2]) for corner_values in values.values()
                       for name, measured in corner_values.items() for item in measured})
    if netlists == ["schematic"]:
        source = "Every figure below is from the schematic netlists, without the drawn wiring between the blocks."
    elif netlists:
        source = (f"The figures below are from these netlists: {', '.join(netlists)}. The Netlist column "
                  "says which one each row's figures come from.")
    else:
        source = "No run left a figure."
    benches = [bench for bench_list, _ in RUNS.values() for bench in bench_list]
    lines = [
        "# Crossings",
        "",
        "The buffer was simulated once at each crossing of the specification's ranges that "
        "the locked corners leave out, in both modes, with the "
        + ", ".join(benches[:-1]) + f" and {benches[-1]} benches. {source}",
        "",
        run_text,
        "",
        "| Crossing | Process | VDD (V) | Temperature (°C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} "
                     f"| {corner['temp']:g} | {passives(corner)} |")

    shown = [row for row in rows if any(row["name"] in v for v in values.values())]
    lines += ["", "## Figures", "",
              "Each cell holds the worst figure of the row at that crossing, over both modes and "
              "every input level and load that the row names. A figure marked miss is outside "
              "the row's limit.", "",
              "| Row | Limit | Netlist | " + " | ".join(c["name"] for c in corners) + " |",
              "|---|---|---|" + "---|" * len(corners)]
    misses, gaps = [], []
    for row in shown:
        cells = []
        for corner in corners:
            if corner["name"] in missing:
                cells.append("not run")
                continue
            found = worst_at(row, values[corner["name"]])
            if found is None:
                cells.append("no figure")
                gaps.append(f"{row['name']} at {corner['name']}")
                continue
            where, value = found
            if results_table.meets(row, value):
                cells.append(f"{value:.4g}")
            else:
                cells.append(f"{value:.4g} miss")
                misses.append((row, where, value))
        kinds = sorted({label(row["name"], item[2]) for corner_values in values.values()
                        for item in corner_values.get(row["name"], [])})
        lines.append(f"| {row['name']} | {results_table.limit_text(row)} | {', '.join(kinds)} | "
                     + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| Row | Limit | Figure | Where |", "|---|---|---|---|"]
        lines += [f"| {row['name']} | {results_table.limit_text(row)} | {value:.4g} | {where} |"
                  for row, where, value in misses]
    else:
        lines.append("No row missed its limit at any crossing that ran.")
    failed = [f"every row at {name}" for name in missing] + gaps
    if failed:
        lines += ["", "## Runs that failed", "",
                  "These runs left no figure, so they count as failed: " + ", ".join(failed)
                  + ". The logs are in build/crossings."]
    return "\n".join(lines) + "\n", failed


def commit_text(root):
    """Return the commit of the project, noting uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ResultsError(f"cannot read the commit: {error}") from None
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def run_text(configs, runs_dirs, commit):
    stamps = [path.stat().st_mtime for runs_dir in runs_dirs for path in Path(runs_dir).glob("*/spec/values.csv")]
    made = (f"on {datetime.fromtimestamp(max(stamps), timezone.utc):%Y-%m-%d}" if stamps
            else "with no date, because no run left values")
    commands = []
    for config in configs:
        benches, schematic = RUNS.get(config, (["BENCH"], False))
        commands.append(f"`signoff sim {config} {' '.join(benches)} --corner CROSSING"
                        + (" --schematic" if schematic else "") + " --samples 0`")
    return (f"These figures come from `make crossings` {made} at {commit}. For each crossing it "
            f"runs {' and '.join(commands)}, so no mismatch sample is taken. You can repeat the run with "
            "`make crossings`, which rewrites this file.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", help="a configuration; its runs are in the --runs "
                        "folder of the same place (default: the two of RUNS)")
    parser.add_argument("--runs", action="append", help="a folder of runs, one for each --config")
    parser.add_argument("--corners", default="crossings/corners.toml", help="the file that names the crossings")
    parser.add_argument("--output", default="doc/crossings.md")
    parser.add_argument("--root", default=".", help="the project's root, where paths start")
    parser.add_argument("--list", action="store_true", help="print the crossings' names and stop")
    parser.add_argument("--arguments", help="print the benches and options with which `make crossings` "
                        "simulates this configuration, and stop")
    args = parser.parse_args(argv)
    root = Path(args.root)
    configs = args.config or list(RUNS)
    runs = args.runs or [f"build/crossings/{Path(config).stem}" for config in configs]
    try:
        if args.arguments:
            if args.arguments not in RUNS:
                raise ResultsError(f"{args.arguments} is not a crossings configuration")
            benches, schematic = RUNS[args.arguments]
            print(" ".join(benches + (["--schematic"] if schematic else [])))
            return 0
        if len(runs) != len(configs):
            raise ResultsError(f"{len(configs)} configurations but {len(runs)} runs folders")
        corners = own_corners(root / args.corners)
        if args.list:
            print(" ".join(corner["name"] for corner in corners))
            return 0
        rows = results_table.load_rows(configs, root)
        drawn = {}
        for config in configs:
            found = results_table.read_config(config, root)
            for row in found["spec"]:
                drawn.setdefault(row["name"], found["drawn"])
        print(f"reading {len(corners)} crossings from {', '.join(runs)}")
        values, missing = read_runs(corners, [root / folder for folder in runs])
        text, failed = document(rows, corners, values, missing,
                                run_text(configs, [root / folder for folder in runs], commit_text(root)), drawn)
    except ResultsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    (root / args.output).write_text(text)
    print(f"wrote {args.output}")
    if failed:
        print(f"crossings: no figure from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
