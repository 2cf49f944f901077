"""Crossings record, doc/crossings.md, from the values of `make crossings`."""

import argparse
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from tools import results_table
from tools.results_table import ResultsError

BENCHES = ["follow", "loop", "settle", "gain", "cmrr", "devices", "cascode"]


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


def read_runs(corners, runs_dir):
    """Return corner name -> values, and the names of the corners whose run left none."""
    values, missing = {}, []
    for corner in corners:
        path = Path(runs_dir) / corner["name"] / "spec" / "values.csv"
        try:
            values[corner["name"]] = results_table.load_values(path)
        except ResultsError as error:
            print(f"crossings: {error}", file=sys.stderr)
            missing.append(corner["name"])
    return values, missing


def worst_at(row, values):
    """Return the worst (where, value) of the row in one corner's values, or None."""
    measured = values.get(row["name"], [])
    return results_table.worst(row, measured) if measured else None


def document(rows, corners, values, missing, run_text):
    """Return the Markdown record of the crossings, and what failed to run."""
    netlists = sorted({item[2] for corner_values in values.values()
                       for measured in corner_values.values() for item in measured})
    if netlists == ["schematic"]:
        source = "Every figure below is from the schematic netlists, without the drawn wiring between the blocks."
    elif netlists:
        source = f"The figures below are from these netlists: {', '.join(netlists)}."
    else:
        source = "No run left a figure."
    lines = [
        "# Crossings",
        "",
        "The buffer was simulated once at each crossing of the specification's ranges that "
        "the locked corners leave out, in both modes, with the "
        + ", ".join(BENCHES[:-1]) + f" and {BENCHES[-1]} benches. {source}",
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
              "| Row | Limit | " + " | ".join(c["name"] for c in corners) + " |",
              "|---|---|" + "---|" * len(corners)]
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
        lines.append(f"| {row['name']} | {results_table.limit_text(row)} | " + " | ".join(cells) + " |")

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


def run_text(config, runs_dir, commit):
    stamps = [path.stat().st_mtime for path in Path(runs_dir).glob("*/spec/values.csv")]
    made = (f"on {datetime.fromtimestamp(max(stamps), timezone.utc):%Y-%m-%d}" if stamps
            else "with no date, because no run left values")
    return (f"These figures come from `make crossings` {made} at {commit}. For each crossing it "
            f"runs `signoff sim {config} {' '.join(BENCHES)} --corner CROSSING --schematic "
            "--samples 0`, so no mismatch sample is taken. You can repeat the run with "
            "`make crossings`, which rewrites this file.")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--runs", default="build/crossings")
    parser.add_argument("--output", default="doc/crossings.md")
    parser.add_argument("--root", default=".", help="the project's root, where paths start")
    parser.add_argument("--list", action="store_true", help="print the crossings' names and stop")
    args = parser.parse_args(argv)
    root = Path(args.root)
    try:
        corners = own_corners(root / args.config)
        if args.list:
            print(" ".join(corner["name"] for corner in corners))
            return 0
        rows = results_table.load_rows([args.config], root)
        print(f"reading {len(corners)} crossings from {args.runs}")
        values, missing = read_runs(corners, root / args.runs)
        text, failed = document(rows, corners, values, missing,
                                run_text(args.config, root / args.runs, commit_text(root)))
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
