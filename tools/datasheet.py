"""Datasheet tables from the signoff runs and the model."""

import argparse
import json
import math
import re
import statistics
import sys
from pathlib import Path

from tools import distortion_records, model_figures, netlist, results_table
from tools.results_table import ResultsError, table_line, worst

DATASHEET = "doc/datasheet.md"
AREA_RUNS = [("signoff/macro.toml", "build/signoff/macro/report.json"),
             ("signoff/core.toml", "build/signoff/core/report.json"),
             ("signoff/bias.toml", "build/signoff/bias/report.json"),
             ("signoff/output_stage.toml", "build/signoff/output_stage/report.json")]
FOLLOW_BENCH = "benches/follow.sp"
SETTLE_BENCH = "benches/settle.sp"
LOAD_ROW = "phase_margin"
DISTORTION_CONFIG = "records/distortion.toml"
SWEEP_RECORD = "doc/distortion_sweep.md"
MISMATCH_RECORD = "doc/distortion_mismatch.md"
STEP_ROW = "offset_step_yield"
STEP_FIGURE = "step_mv"
BLOCKS = ("conditions", "characteristics", "agreement", "distortion", "offset_step", "area")

MODES = {"0": "fast mode", "1": "low-power mode"}
MODE_PHRASES = {"both modes", "fast mode", "low-power mode"}
CORNER_PHRASES = {"every corner", "typical corner alone"}


def markers(block):
    return (f"<!-- {block} begin: written by tools/datasheet.py -->", f"<!-- {block} end -->")


def number(value):
    """Return a figure to four significant digits, or whole where it has more before the point."""
    if value is None:
        return ""
    text = f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
    return text.replace("-", "−")


def corner_of(where):
    return where.split()[0]


def mode_of(where):
    match = re.search(r"\blow_power=(\w+)", where)
    return match.group(1) if match else None


def row_modes(row):
    """Return the low_power settings that a row runs at, or [None] for a row that sets none."""
    setting = row.get("at", {}).get("low_power")
    if setting is None:
        return [None]
    return [str(value) for value in (setting if isinstance(setting, list) else [setting])]


def describe(row, mode):
    """Return (parameter, conditions) of one line, from the row's about text."""
    about = row.get("about", row["name"]).replace(" - ", " − ")
    head, *clauses = about.split(", ")
    clauses = [clause for clause in clauses if clause.lower() not in MODE_PHRASES | CORNER_PHRASES]
    if mode is not None:
        clauses.insert(0, MODES.get(mode, f"low_power={mode}"))
    if row.get("corners"):
        clauses.append("at " + " and ".join(row["corners"]))
    return f"{head} (`{row['name']}`)", ", ".join(clauses)


def spread(row, measured):
    """Return (least, typical, largest) of a line's values.

    Typical is the typical corner's value, the one nearest the limit where
    that corner has several (levels, loads or mismatch samples).
    """
    values = [value for _, value, _ in measured]
    at_typical = [item for item in measured if corner_of(item[0]) == "typical"]
    typical = worst(row, at_typical)[1] if at_typical else None
    return min(values), typical, max(values)


def row_lines(row, measured, corners, run):
    """Return the table lines of one row, one for each mode it runs in."""
    lines = []
    for mode in row_modes(row):
        own = [item for item in measured if mode is None or mode_of(item[0]) == mode]
        expected = row.get("corners") or corners
        missing = [corner for corner in expected if not any(corner_of(item[0]) == corner for item in own)]
        if missing:
            label = f" in {MODES.get(mode, mode)}" if mode is not None else ""
            raise ResultsError(f"row {row['name']}{label} has no value at {', '.join(missing)}")
        parameter, conditions = describe(row, mode)
        least, typical, largest = spread(row, own)
        source = ", ".join(sorted({item[2] for item in own}))
        lines.append(table_line([parameter, conditions, number(least), number(typical), number(largest),
                                 row.get("unit", ""), source, run]))
    return lines


def model_lines(figures, run):
    lines = []
    for name, (parameter, conditions, unit) in model_figures.FIGURES.items():
        values = [own[name] for own in figures.values()]
        typical = figures["typical"][name] if "typical" in figures else None
        lines.append(table_line([f"{parameter} (`{name}`)", conditions, number(min(values)), number(typical),
                                 number(max(values)), unit, "model", run]))
    return lines


def characteristics(runs, figures, model_run, root=None):
    """Return the electrical characteristics' text and the rows that have no values."""
    lines = [table_line(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source", "Run"]),
             table_line(["---"] * 8)]
    left_out = []
    for config, values_path in runs:
        rows, values = results_table.read_run(config, values_path, root)
        corners = [corner["name"] for corner in results_table.read_config(config, root)["corner"]]
        run = f"`signoff run {config}`, {results_table.run_date(values_path)}"
        for row in rows:
            if row["name"] not in values:
                left_out.append(row["name"])
                continue
            lines += row_lines(row, values[row["name"]], corners, run)
    lines += model_lines(figures, model_run)
    text = "\n".join(lines)
    if left_out:
        text += f"\n\nRows without values in these runs, so not listed: {', '.join(left_out)}."
    return text, left_out


def measured_at(values, row, corner, **settings):
    """The values of a row at one corner whose where-text holds every setting given."""
    found = []
    for where, value, _ in values.get(row, []):
        words = where.replace(",", " ").split()
        if words[0] == corner and all(f"{key}={setting}" in words for key, setting in settings.items()):
            found.append(value)
    if not found:
        raise ResultsError(f"row {row} has no value at {corner} with {settings}")
    return found


def agreement_text(values, figures, corners):
    """Model against transistors at each corner, then the model's yields against the mismatch runs."""
    lines = [table_line(["Corner", "Rising step (ns)", "Falling step (ns)", "Phase margin (deg)", "Noise (nV/rtHz)",
                         "Open-loop gain (dB)"]),
             table_line(["---"] * 6)]
    for corner in corners:
        own = figures[corner]
        margin = min(measured_at(values, "phase_margin", corner, cload="4p", low_power="0"))
        noise = max(measured_at(values, "noise", corner, low_power="0"))
        gain = min(measured_at(values, "open_loop_gain", corner, low_power="0"))
        lines.append(table_line([
            corner,
            f"{number(own['model_settle_ns'])} against {number(own['tran_settle_ns'])}, "
            f"{number(own['settle_error_pct'])} %",
            f"{number(own['model_fall_ns'])} against {number(own['tran_fall_ns'])}, {number(own['fall_error_pct'])} %",
            f"{number(own['model_phase_margin_deg'])} against {number(margin)}",
            f"{number(own['model_noise_nv'])} against {number(noise)}",
            f"{number(own['model_gain_db'])} against {number(gain)}"]))
    lines += ["", table_line(["Corner", "Mode", "Figure", "Model, 100000 samples", "Transistors, 40 samples"]),
              table_line(["---"] * 5)]
    for mode, suffix in (("0", ""), ("1", "_lp")):
        for where in sorted({item[0] for item in values.get("follower_error_yield", []) if mode_of(item[0]) == mode}):
            corner = corner_of(where)
            transistors = measured_at(values, "follower_error_yield", corner, low_power=mode)[0]
            lines.append(table_line([corner, MODES[mode], "follower error yield, within 10 mV",
                                     number(figures[corner][f"model_yield_follow{suffix}"]), number(transistors)]))
        for corner in sorted({corner_of(item[0]) for item in values.get("cmrr_mismatch", [])}, key=corners.index):
            for level, name, vin in (("0.4 V", "low", "0.4"), ("VDD − 0.4 V", "high", "{vdd-0.4}")):
                samples = measured_at(values, "cmrr_mismatch", corner, low_power=mode, vin=vin)
                lines.append(table_line([
                    corner, MODES[mode], f"CMRR at {level}: yield at 55 dB, and the least (transistors) "
                    "against the level that 97.5 % exceed (model)",
                    f"{number(figures[corner][f'model_yield_cmrr_{name}{suffix}'])}, "
                    f"{number(figures[corner][f'model_cmrr_{name}{suffix}_db'])} dB",
                    f"{number(sum(value >= 55 for value in samples) / len(samples))}, {number(min(samples))} dB"]))
    return "\n".join(lines)


def agreement_block(runs, model_folder, root=None):
    config, values_path = runs[0]
    corners = results_table.model_corners(config, root)
    figures = model_figures.read_figures(model_folder, corners)
    _, values = results_table.read_run(config, values_path, root)
    return agreement_text(values, figures, corners)


def record_row(config, name, root=None):
    row = next((row for row in results_table.read_config(config, root)["spec"] if row["name"] == name), None)
    if row is None:
        raise ResultsError(f"{config} has no row {name}")
    return row


def as_list(setting):
    return setting if isinstance(setting, list) else [setting]


def sweep_text(record, row):
    """Return the sweep's table, with every frequency and mode that the row asks for."""
    print(f"reading the distortion sweep in {record}")
    source, table = distortion_records.read_sweep(record)
    settings = row.get("at", {})
    frequencies = [distortion_records.frequency_hz(str(fin)) / 1e3 for fin in as_list(settings.get("fin", []))]
    modes = [distortion_records.MODES[int(mode)] for mode in as_list(settings.get("low_power", []))]
    if not frequencies or not modes:
        raise ResultsError(f"row {row['name']} sets no frequencies or modes")
    lines = [table_line(["Frequency (kHz)", "Fast mode (dB)", "Low-power mode (dB)"]), table_line(["---"] * 3)]
    for frequency in sorted(frequencies):
        found = table.get(frequency, {})
        missing = [mode for mode in modes if mode not in found]
        if missing:
            raise ResultsError(f"{record} has no {' or '.join(missing)} figure at {frequency:g} kHz")
        lines.append(table_line([number(frequency)] + [number(found.get(mode)) for mode in distortion_records.MODES]))
    lines += ["", f"Nominal netlist at {source['corner']}, simulated on the {source['netlist']} by "
                  f"`{source['command']}` on {source['date']}."]
    return "\n".join(lines), table


def mismatch_text(record, row):
    """Return the mismatch samples' median and worst at every corner that the row asks for."""
    print(f"reading the distortion over mismatch samples in {record}")
    source, corners = distortion_records.read_mismatch(record)
    lines = [table_line(["Corner", "Samples", "Median (dB)", "Worst (dB)", "Worst sample", "Source", "Run"]),
             table_line(["---"] * 7)]
    for corner in row.get("corners", []):
        if corner not in corners:
            raise ResultsError(f"{record} has no line for {corner}")
        samples, median, worst_value, where = corners[corner]
        if samples != row["samples"]:
            raise ResultsError(f"{record} holds {samples} samples at {corner}, not {row['samples']}")
        lines.append(table_line([corner, samples, number(median), number(worst_value), where.split()[-1],
                                 source["netlist"], f"`{source['command']}`, {source['date']}"]))
    if len(lines) == 2:
        raise ResultsError(f"row {row['name']} names no corner")
    return "\n".join(lines), corners


def dominance_text(table, corners):
    """Return where the typical mismatch median lies above the nominal figure, mode by mode."""
    if "typical" not in corners:
        raise ResultsError("the mismatch record has no typical line")
    median = corners["typical"][1]
    parts = []
    for mode, name in zip(distortion_records.MODES, ("fast mode", "low-power mode")):
        below = [frequency for frequency in sorted(table) if mode in table[frequency]
                 and table[frequency][mode] < median]
        if not below:
            parts.append(f"at no frequency of the sweep in {name}")
        elif len(below) == len(table):
            parts.append(f"at every frequency of the sweep in {name}")
        else:
            parts.append(f"up to {number(max(below))} kHz in {name}")
    return (f"At typical the median over the mismatch samples ({number(median)} dB) lies above the nominal "
            f"figure {parts[0]} and {parts[1]}.")


def distortion_block(config=DISTORTION_CONFIG, sweep=SWEEP_RECORD, mismatch=MISMATCH_RECORD, root=None):
    sweep_lines, table = sweep_text(sweep, record_row(config, distortion_records.SWEEP_ROW, root))
    mismatch_lines, corners = mismatch_text(mismatch, record_row(config, distortion_records.MISMATCH_ROW, root))
    return "\n\n".join([sweep_lines, mismatch_lines, dominance_text(table, corners)])


def sample_folder(spec, bench, where):
    """Return the folder of one run, named by signoff from its 'where' text."""
    return Path(spec) / bench / re.sub(r"[^A-Za-z0-9.\-]", "_", where)


def step_of(log):
    """Return the offset step that one follow run printed, in mV."""
    if not log.is_file():
        raise ResultsError(f"no run log at {log}")
    found = re.findall(rf"^{STEP_FIGURE}\s*=\s*(\S+)\s*$", log.read_text(), re.MULTILINE)
    if not found:
        raise ResultsError(f"{log} prints no {STEP_FIGURE}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ResultsError(f"{log}: {STEP_FIGURE} is {found[-1]!r}") from None
    if not math.isfinite(value):
        raise ResultsError(f"{log}: {STEP_FIGURE} is {found[-1]!r}")
    return value


def offset_step_text(config, spec, root=None):
    """Return the offset step's spread over the row's samples, at each of its corners and modes."""
    row = record_row(config, STEP_ROW, root)
    if row.get("samples", 0) < 2 or None in row_modes(row):
        raise ResultsError(f"row {STEP_ROW} needs at least two samples and its modes")
    values_path = Path(spec) / "values.csv"
    print(f"reading the offset step of {row['samples']} samples in {Path(spec) / 'follow'}")
    _, values = results_table.read_run(config, values_path, root)
    run = f"`signoff run {config}`, {results_table.run_date(values_path)}"
    lines = [table_line(["Corner", "Mode", "Samples", "Mean (mV)", "Sigma (mV)", "Least (mV)", "Largest (mV)",
                         f"`{STEP_ROW}`", "Source", "Run"]),
             table_line(["---"] * 10)]
    for corner in row.get("corners", []):
        for mode in row_modes(row):
            steps = [step_of(sample_folder(spec, "follow", f"{corner} low_power={mode} sample {sample}") / "run.log")
                     for sample in range(1, row["samples"] + 1)]
            found = [item for item in values.get(STEP_ROW, []) if corner_of(item[0]) == corner
                     and mode_of(item[0]) == mode]
            if len(found) != 1:
                raise ResultsError(f"row {STEP_ROW} has {len(found)} values at {corner} in {MODES[mode]}")
            _, share, source = found[0]
            lines.append(table_line([corner, MODES[mode], len(steps), number(statistics.mean(steps)),
                                     number(statistics.stdev(steps)), number(min(steps)), number(max(steps)),
                                     number(share), source, run]))
    if len(lines) == 2:
        raise ResultsError(f"row {STEP_ROW} names no corner")
    return "\n".join(lines)


def drawn_area(report, cell):
    """Return the drawn area of a cell in um2 from a signoff report."""
    report = Path(report)
    if not report.is_file():
        raise ResultsError(f"no report at {report}")
    try:
        figures = json.loads(report.read_text())["figures"]
        area = figures[f"{cell}.area_um2"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ResultsError(f"{report} has no figure {cell}.area_um2") from None
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise ResultsError(f"{report}: {cell}.area_um2 is {area!r}")
    return float(area)


def area_text(areas):
    """Return the area table from (cell, area, configuration, report) of each drawn cell."""
    lines = [table_line(["Block", "Area (um²)", "Figure", "Run"]), table_line(["---"] * 4)]
    for cell, area, config, report in areas:
        block = f"{cell}, the whole macro" if cell == results_table.MACRO else cell
        lines.append(table_line([block, number(area), f"{cell}.area_um2",
                                 f"`signoff run {config}`, {results_table.run_date(report)}"]))
    return "\n".join(lines)


def deck_setting(path, pattern):
    """Return the first group of pattern in a testbench deck."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"no testbench at {path}")
    match = re.search(pattern, path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ResultsError(f"{path} has no line that matches {pattern}")
    try:
        return netlist.value(match.group(1))
    except netlist.NetlistError as error:
        raise ResultsError(f"{path}: {error}") from None


def conditions_text(config, root=None, follow=FOLLOW_BENCH, settle=SETTLE_BENCH):
    """Return the operating conditions and the corners, from the configuration and the testbenches."""
    settings = results_table.read_config(config, root)
    corners = settings["corner"]
    if not corners:
        raise ResultsError(f"{config} has no corners")
    typical = next((corner for corner in corners if corner["name"] == "typical"), None)
    if typical is None:
        raise ResultsError(f"{config} has no typical corner")
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    loads = next((row.get("at", {}).get("cload") for row in settings["spec"] if row["name"] == LOAD_ROW), None)
    if not loads:
        raise ResultsError(f"{config} has no row {LOAD_ROW} with loads")
    loads = [netlist.value(load) * 1e12 for load in (loads if isinstance(loads, list) else [loads])]
    lowest = deck_setting(follow, r"^\s*dc\s+vin\s+(\S+)\s+\$&vstop")
    headroom = deck_setting(follow, r"vstop=\{vdd-([0-9.]+)\}")
    sampling = deck_setting(settle, r"^\.param\b.*\bcload=(\S+)") * 1e12
    reference = deck_setting(settle, r"^\s*ib\s+0\s+ibias\s+(\S+)") * 1e6
    lines = [table_line(["Parameter", "Min", "Typ", "Max", "Unit", "Set by"]), table_line(["---"] * 6),
             table_line(["Supply, vdd to vss", number(min(supplies)), number(typical["vdd"]),
                         number(max(supplies)), "V", "the locked corners"]),
             table_line(["Temperature", number(min(temperatures)), number(typical["temp"]),
                         number(max(temperatures)), "°C", "the locked corners"]),
             table_line(["Input level, inp", number(lowest), "", f"VDD − {number(headroom)}", "V",
                         "the follower sweep"]),
             table_line(["Load on out", number(min(loads)), number(sampling), number(max(loads)), "pF",
                         f"the loads of `{LOAD_ROW}`, the sampling capacitor of the settling testbench"]),
             table_line(["Reference current into ibias", "", number(reference), "", "uA",
                         "the testbenches' reference source"])]
    lines += ["", table_line(["Corner", "Process", "VDD (V)", "Temperature (°C)", "Resistors", "Capacitors"]),
              table_line(["---"] * 6)]
    for corner in corners:
        lines.append(table_line([corner["name"], corner["process"], number(corner["vdd"]), number(corner["temp"]),
                                 corner.get("res", "typical"), corner.get("cap", "typical")]))
    return "\n".join(lines)


def area_block(area_runs, root=None):
    """Return the area table, from the report of each (configuration, report.json) pair."""
    areas = []
    for config, report in area_runs:
        drawn = results_table.read_config(config, root)["drawn"]
        if not drawn:
            raise ResultsError(f"{config} draws no cell")
        print(f"reading the area of {', '.join(drawn)} in {report}")
        for cell in drawn:
            if any(cell == other[0] for other in areas):
                raise ResultsError(f"the area of {cell} is in two runs")
            areas.append((cell, drawn_area(report, cell), config, report))
    if not any(cell == results_table.MACRO for cell, *_ in areas):
        raise ResultsError(f"no run gives the area of {results_table.MACRO}, the whole macro")
    return area_text(areas)


def characteristics_block(runs, model_folder, root=None):
    config = runs[0][0]
    corners = results_table.model_corners(config, root)
    print(f"reading the model's figures in {model_folder} at {', '.join(corners)}")
    figures = model_figures.read_figures(model_folder, corners)
    model_run = f"`signoff run {config}`, {results_table.run_date(model_figures.newest(model_folder, corners))}"
    print("reading " + ", ".join(str(values) for _, values in runs))
    text, left_out = characteristics(runs, figures, model_run, root)
    if left_out:
        print(f"rows without values, left out: {', '.join(left_out)}")
    return text


def build(runs, model_folder, area_runs, blocks=BLOCKS, root=None, records=None, follow=None):
    """Return block name -> text for the named generated parts of the datasheet.

    records is (configuration, sweep record, mismatch record), and follow is the configuration and the
    spec folder of the run whose follow samples give the offset step, by default the first run's.
    """
    root_path = Path(root or ".")
    records = records or (DISTORTION_CONFIG, SWEEP_RECORD, MISMATCH_RECORD)
    follow = follow or (runs[0][0], Path(runs[0][1]).parent)
    makers = {"conditions": lambda: conditions_text(runs[0][0], root, root_path / FOLLOW_BENCH,
                                                    root_path / SETTLE_BENCH),
              "characteristics": lambda: characteristics_block(runs, model_folder, root),
              "agreement": lambda: agreement_block(runs, model_folder, root),
              "distortion": lambda: distortion_block(*records, root=root),
              "offset_step": lambda: offset_step_text(*follow, root=root),
              "area": lambda: area_block(area_runs, root)}
    return {block: makers[block]() for block in blocks}


def write(datasheet, texts, check=False):
    """Write each block between its markers, or with check only confirm that the markers are there."""
    content = Path(datasheet).read_text() if Path(datasheet).is_file() else None
    if content is None:
        raise ResultsError(f"no datasheet at {datasheet}")
    for block in BLOCKS:
        begin, end = markers(block)
        if content.count(begin) != 1 or content.count(end) != 1:
            raise ResultsError(f"{datasheet} does not hold the {block} markers once each")
    if check:
        return
    for block, text in texts.items():
        results_table.update(datasheet, text, *markers(block))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", nargs=2, action="append", metavar=("CONFIG", "VALUES"),
                        help="a configuration and the values.csv of its run, the buffer's first")
    parser.add_argument("--model", default=model_figures.DEFAULT_FOLDER)
    parser.add_argument("--area", nargs=2, action="append", metavar=("CONFIG", "REPORT"),
                        help="a configuration and the report.json of its run, once for each, one drawing the macro")
    parser.add_argument("--records", nargs=3, metavar=("CONFIG", "SWEEP", "MISMATCH"),
                        default=(DISTORTION_CONFIG, SWEEP_RECORD, MISMATCH_RECORD),
                        help="the distortion records' configuration and the two records that its make targets write")
    parser.add_argument("--follow", nargs=2, metavar=("CONFIG", "SPEC"),
                        help="a configuration and the spec folder of its run, for the offset step; "
                             "the first run's by default")
    parser.add_argument("--datasheet", default=DATASHEET)
    parser.add_argument("--block", action="append", choices=BLOCKS,
                        help="write only this part, once for each; every part when none is named")
    parser.add_argument("--check", action="store_true", help="read every input and write nothing")
    args = parser.parse_args(argv)
    runs = args.run or results_table.DEFAULT_RUNS
    try:
        texts = build(runs, args.model, args.area or AREA_RUNS, args.block or BLOCKS, records=args.records,
                      follow=args.follow)
        write(args.datasheet, texts, args.check)
    except (ResultsError, model_figures.ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{'checked' if args.check else 'wrote'} the {', '.join(texts)} of {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
