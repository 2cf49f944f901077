"""Results table of the README, from the values that a signoff run leaves."""

import argparse
import csv
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

BEGIN = "<!-- results begin: written by tools/results_table.py -->"
END = "<!-- results end -->"


class ResultsError(ValueError):
    pass


def load_rows(paths):
    """Return every [[spec]] row of the given configuration files, in order."""
    rows = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ResultsError(f"no configuration at {path}")
        rows += tomllib.loads(path.read_text()).get("spec", [])
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ResultsError(f"row {row.get('name')} has no limit")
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
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: {record['row']} has value {record['value']!r}") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    if not values:
        raise ResultsError(f"{path} holds no values")
    return values


def worst(row, measured):
    """Return the (where, value) that lies furthest on the failing side of the row's limit."""
    if not measured:
        raise ResultsError(f"row {row['name']} has no values")
    pick = min if "min" in row else max
    where, value, _ = pick(measured, key=lambda item: item[1])
    return where, value


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def pending_rows(path):
    """Return the names of the rows that signoff/pending lists for this configuration."""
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


def table(rows, values, pending):
    lines = ["| Row | Limit | Typical | Worst corner | Status | Netlist |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], [])
        if not measured:
            lines.append(f"| {row['name']} | {limit_text(row)} | | | not built | |")
            continue
        at_typical = [item for item in measured if item[0].split()[0] == "typical"]
        typical = f"{worst(row, at_typical)[1]:.4g}" if at_typical else ""
        where, value = worst(row, measured)
        if meets(row, value):
            status = "met"
        elif row.get("stretch"):
            status = "stretch, unmet"
        elif row["name"] in pending:
            status = "pending"
        else:
            status = "unmet"
        netlists = sorted({item[2] for item in measured})
        lines.append(f"| {row['name']} | {limit_text(row)} | {typical} | {value:.4g} at {where} "
                     f"| {status} | {', '.join(netlists)} |")
    return "\n".join(lines)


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
    parser.add_argument("--values", default="build/signoff/buffer/spec/values.csv")
    parser.add_argument("--config", nargs="+",
                        default=["signoff/buffer.limits.toml", "signoff/buffer.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        rows = load_rows(args.config)
        values = load_values(args.values)
        made = datetime.fromtimestamp(Path(args.values).stat().st_mtime, timezone.utc)
        text = (f"Figures from `signoff run signoff/buffer.toml` on {made:%Y-%m-%d}, "
                "simulated on the schematic netlists with estimated wire loads.\n\n"
                + table(rows, values, pending_rows(args.pending)))
        update(args.readme, text)
    except ResultsError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote the results table into {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
