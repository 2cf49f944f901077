"""Results table of the README, from the values that signoff runs leave."""

import argparse
import csv
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from tools import model_figures

BEGIN = "<!-- results begin: written by tools/results_table.py -->"
END = "<!-- results end -->"
DEFAULT_RUNS = [("signoff/buffer.toml", "build/signoff/buffer/spec/values.csv"),
                ("signoff/devices.toml", "build/signoff/devices/spec/values.csv")]
MACRO = "buffer"
WHOLE_MACRO = "whole macro extracted"
EXTRACTED = {"layout", "configured"}


class ResultsError(ValueError):
    pass


def read_config(path, root=None):
    """Return a configuration with its included files' corners, rows, cells and drawn cells.

    Paths, the included ones too, are taken from the project's root, as signoff takes them.
    """
    root = Path(root) if root is not None else Path.cwd()
    path = root / path
    if not path.is_file():
        raise ResultsError(f"no configuration at {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    corners, rows, drawn, cells = [], [], [], []
    for name in included:
        inner = read_config(name, root)
        corners += inner["corner"]
        rows += inner["spec"]
        drawn += inner["drawn"]
        cells += inner["cells"]
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    library = config.get("library", {})
    cells += library.get("cells", [])
    if library.get("layout"):
        drawn += library.get("cells", [])
    drawn += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return {"corner": corners, "spec": rows, "drawn": sorted(set(drawn)), "cells": cells}


def drawn_label(netlist, drawn):
    """Return the Netlist column's text for a netlist word of signoff's values.

    signoff says schematic when any cell of a bench has no layout, so a run
    with some cells drawn says schematic too. A run with every cell of its
    benches drawn says layout (kind analog) or configured (kind models).
    """
    if netlist == "schematic" and MACRO in drawn:
        raise ResultsError(f"a value says schematic, yet {MACRO} is drawn")
    if netlist == "schematic" and drawn:
        return f"extracted {', '.join(drawn)}, rest schematic"
    if netlist == "schematic":
        return netlist
    if netlist not in EXTRACTED:
        raise ResultsError(f"netlist {netlist!r} is none of schematic, {', '.join(sorted(EXTRACTED))}")
    if not drawn:
        raise ResultsError(f"a value says {netlist}, yet no cell is drawn")
    if MACRO in drawn:
        return WHOLE_MACRO
    return f"extracted {', '.join(drawn)}"


def load_rows(paths, root=None):
    """Return every [[spec]] row of the given configurations and what they include, in order."""
    rows, seen = [], set()
    for path in paths:
        for row in read_config(path, root)["spec"]:
            if "min" not in row and "max" not in row:
                raise ResultsError(f"row {row.get('name')} has no limit")
            if row["name"] not in seen:
                seen.add(row["name"])
                rows.append(row)
    return rows


def load_values(path):
    """Return row name -> list of (where, value, netlist) from values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no values at {path}")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} lacks the columns row, where, value, netlist")
        for record in reader:
            if not record["where"] or not record["netlist"]:
                raise ResultsError(f"{path}: {record['row']} has an empty field")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: {record['row']} has value {record['value']!r}") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}: {record['row']} has value {record['value']!r}")
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


def worst(row, measured):
    """Return the (where, value) that lies furthest on the failing side of the row's limit."""
    if not measured:
        raise ResultsError(f"row {row['name']} has no values")
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        where, value, _ = max(measured, key=lambda item: abs(item[1] - middle))
    elif "min" in row:
        where, value, _ = min(measured, key=lambda item: item[1])
    else:
        where, value, _ = max(measured, key=lambda item: item[1])
    return where, value


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def pending_rows(path):
    """Return the names of the rows that signoff/pending lists."""
    path = Path(path)
    if not path.is_file():
        return set()
    names = set()
    for line in path.read_text().splitlines():
        match = re.match(r"[\w*-]+:spec:(\w+)", line)
        if match:
            names.add(match.group(1))
    return names


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"≥ {row['min']:g}{unit}"
    return f"≤ {row['max']:g}{unit}"


def netlist_wording(netlists, drawn=()):
    """Return how the figures were simulated, from the netlist column of the values."""
    if not netlists:
        raise ResultsError("no netlist is named in the values")
    labels = {drawn_label(netlist, drawn) for netlist in netlists}
    if labels == {WHOLE_MACRO}:
        return "simulated on the flat extraction of the whole macro (capacitance), every wire drawn"
    if labels == {"schematic"}:
        return "simulated on the schematic netlists"
    if set(netlists) == {"schematic"}:
        return (f"simulated with {', '.join(drawn)} extracted from the layout (capacitance) "
                "and the other cells as schematics")
    return "simulated on the netlists that the Netlist column names for each row"


def status_of(row, value, pending):
    if meets(row, value):
        return "met"
    if row.get("stretch"):
        return "stretch, unmet"
    if row["name"] in pending:
        return "pending"
    return "unmet"


def model_column(rows, figures):
    """Return row name -> (corner, value), the model's worst over the corners, for the rows that have a model figure."""
    names = {row["name"]: row for row in rows}
    column = {}
    for row_name, figure in model_figures.ROW_FIGURES.items():
        if row_name not in names:
            raise ResultsError(f"model figure {figure} belongs to row {row_name}, which no configuration has")
        measured = [(corner, own[figure], "model") for corner, own in figures.items()]
        column[row_name] = worst(names[row_name], measured)
    return column


def table_line(cells):
    """Return one Markdown table line, with an empty cell as a single space."""
    return "|" + "|".join(f" {cell} " if cell != "" else " " for cell in cells) + "|"


def table(rows, values, pending, runs=None, model=None):
    """Return the Markdown table of the rows.

    runs maps a row name to the run that made it, and model a row name to the model's (corner, value).
    """
    runs = runs or {}
    model = model or {}
    lines = [table_line(["Row", "Limit", "Typical", "Worst corner", "Model", "Status", "Netlist", "Run"]),
             table_line(["---"] * 8)]
    for row in rows:
        measured = values.get(row["name"], [])
        modelled = f"{model[row['name']][1]:.4g} at {model[row['name']][0]}" if row["name"] in model else ""
        if not measured:
            lines.append(table_line([row["name"], limit_text(row), "", "", modelled, "not built", "", ""]))
            continue
        at_typical = [item for item in measured if item[0].split()[0] == "typical"]
        typical = f"{worst(row, at_typical)[1]:.4g}" if at_typical else ""
        where, value = worst(row, measured)
        netlists = sorted({item[2] for item in measured})
        lines.append(table_line([row["name"], limit_text(row), typical, f"{value:.4g} at {where}", modelled,
                                 status_of(row, value, pending), ", ".join(netlists), runs.get(row["name"], "")]))
    return "\n".join(lines)


def run_date(path):
    """Return the day, in UTC, on which a run left path."""
    return f"{datetime.fromtimestamp(Path(path).stat().st_mtime, timezone.utc):%Y-%m-%d}"


def run_name(config, values_path):
    """Return the configuration and date of the run that left values_path."""
    return f"{Path(config).stem}, {run_date(values_path)}"


def read_run(config, values_path, root=None):
    """Return one run's rows and its values, each named with its netlist as the table shows it."""
    own_rows = load_rows([config], root)
    drawn = read_config(config, root)["drawn"]
    own_values = {row: [(where, value, drawn_label(netlist, drawn)) for where, value, netlist in measured]
                  for row, measured in load_values(values_path).items()}
    return own_rows, own_values


def collect(runs, root=None):
    """Read each (configuration, values.csv) pair, and return rows, values, and each row's run."""
    rows, values, made_by, heads = [], {}, {}, []
    for config, values_path in runs:
        own_rows, own_values = read_run(config, values_path, root)
        drawn = read_config(config, root)["drawn"]
        name = run_name(config, values_path)
        for row in own_rows:
            if any(row["name"] == other["name"] for other in rows):
                raise ResultsError(f"row {row['name']} is in two runs")
            rows.append(row)
            if row["name"] in own_values:
                values[row["name"]] = own_values[row["name"]]
                made_by[row["name"]] = name
        netlists = sorted({netlist for measured in load_values(values_path).values()
                           for _, _, netlist in measured})
        heads.append(f"`signoff run {config}` on {run_date(values_path)}, {netlist_wording(netlists, drawn)}")
    return rows, values, made_by, heads


def update(document, text, begin=BEGIN, end=END):
    """Replace the part of a document between two markers."""
    content = Path(document).read_text()
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise ResultsError(f"{document} does not hold the markers {begin} and {end} once each, in order")
    head, _, rest = content.partition(begin)
    _, _, tail = rest.partition(end)
    Path(document).write_text(f"{head}{begin}\n{text}\n{end}{tail}")


def model_corners(config, root=None):
    """Return the corner names of the configuration whose model bench writes the figures."""
    corners = [corner["name"] for corner in read_config(config, root)["corner"]]
    if not corners:
        raise ResultsError(f"{config} has no corners")
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "VALUES"),
                        help="a configuration and the values.csv of its run, once for each run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--model", default=model_figures.DEFAULT_FOLDER,
                        help="folder of the model's runs, one folder for each corner of the first configuration")
    args = parser.parse_args(argv)
    runs = args.run or DEFAULT_RUNS
    try:
        print("reading " + ", ".join(values for _, values in runs))
        rows, values, made_by, heads = collect(runs)
        corners = model_corners(runs[0][0])
        print(f"reading the model's figures in {args.model} at {', '.join(corners)}")
        model = model_column(rows, model_figures.read_figures(args.model, corners))
        made = run_date(model_figures.newest(args.model, corners))
        text = ("Figures from " + ", and from ".join(heads) + ". The Model column holds the model's "
                f"worst over the corners, from its figures of {made} in the run of {runs[0][0]}.\n\n"
                + table(rows, values, pending_rows(args.pending), made_by, model))
        update(args.readme, text)
    except (ResultsError, model_figures.ModelError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote the results table of {len(rows)} rows into {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
