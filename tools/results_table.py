"""Results table of the README, from the values that signoff runs leave."""

import argparse
import csv
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

BEGIN = "<!-- results begin: written by tools/results_table.py -->"
END = "<!-- results end -->"
DEFAULT_RUNS = [("signoff/buffer.toml", "build/signoff/buffer/spec/values.csv"),
                ("signoff/devices.toml", "build/signoff/devices/spec/values.csv")]


class ResultsError(ValueError):
    pass


def read_config(path, root=None):
    """Return a configuration with its included files' corners, rows and drawn cells.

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
    corners, rows, drawn = [], [], []
    for name in included:
        inner = read_config(name, root)
        corners += inner["corner"]
        rows += inner["spec"]
        drawn += inner["drawn"]
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    library = config.get("library", {})
    if library.get("layout"):
        drawn += library.get("cells", [])
    drawn += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return {"corner": corners, "spec": rows, "drawn": sorted(set(drawn))}


def drawn_label(netlist, drawn):
    """Return the Netlist column's text: signoff calls a run with some cells drawn schematic."""
    if netlist == "schematic" and drawn:
        return f"{', '.join(drawn)} extracted, rest schematic"
    return netlist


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
    if set(netlists) == {"schematic"} and drawn:
        return (f"simulated with {', '.join(drawn)} extracted from the layout (capacitance) "
                "and the other cells as schematics with estimated wire loads")
    if set(netlists) == {"schematic"}:
        return "simulated on the schematic netlists with estimated wire loads"
    return "simulated on the netlists that the Netlist column names for each row"


def status_of(row, value, pending):
    if meets(row, value):
        return "met"
    if row.get("stretch"):
        return "stretch, unmet"
    if row["name"] in pending:
        return "pending"
    return "unmet"


def table(rows, values, pending, runs=None):
    """Return the Markdown table of the rows. runs maps a row name to the run that made it."""
    runs = runs or {}
    lines = ["| Row | Limit | Typical | Worst corner | Status | Netlist | Run |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], [])
        if not measured:
            lines.append(f"| {row['name']} | {limit_text(row)} | | | not built | | |")
            continue
        at_typical = [item for item in measured if item[0].split()[0] == "typical"]
        typical = f"{worst(row, at_typical)[1]:.4g}" if at_typical else ""
        where, value = worst(row, measured)
        netlists = sorted({item[2] for item in measured})
        lines.append(f"| {row['name']} | {limit_text(row)} | {typical} | {value:.4g} at {where} "
                     f"| {status_of(row, value, pending)} | {', '.join(netlists)} "
                     f"| {runs.get(row['name'], '')} |")
    return "\n".join(lines)


def run_name(config, values_path):
    """Return the configuration and date of the run that left values_path."""
    made = datetime.fromtimestamp(Path(values_path).stat().st_mtime, timezone.utc)
    return f"{Path(config).stem}, {made:%Y-%m-%d}"


def collect(runs, root=None):
    """Read each (configuration, values.csv) pair, and return rows, values, and each row's run."""
    rows, values, made_by, heads = [], {}, {}, []
    for config, values_path in runs:
        own_rows = load_rows([config], root)
        drawn = read_config(config, root)["drawn"]
        own_values = {row: [(where, value, drawn_label(netlist, drawn)) for where, value, netlist in measured]
                      for row, measured in load_values(values_path).items()}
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
        made = name.split(", ")[1]
        heads.append(f"`signoff run {config}` on {made}, {netlist_wording(netlists, drawn)}")
    return rows, values, made_by, heads


def update(readme, text):
    """Replace the part of the README between the result markers."""
    content = Path(readme).read_text()
    if BEGIN not in content or END not in content:
        raise ResultsError(f"{readme} has no result markers")
    head, _, rest = content.partition(BEGIN)
    _, _, tail = rest.partition(END)
    Path(readme).write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "VALUES"),
                        help="a configuration and the values.csv of its run, once for each run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    runs = args.run or DEFAULT_RUNS
    try:
        print("reading " + ", ".join(values for _, values in runs))
        rows, values, made_by, heads = collect(runs)
        text = ("Figures from " + ", and from ".join(heads) + ".\n\n"
                + table(rows, values, pending_rows(args.pending), made_by))
        update(args.readme, text)
    except ResultsError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote the results table of {len(rows)} rows into {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
