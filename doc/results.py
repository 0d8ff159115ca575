#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  results.py    results tables from the sign-off figures
# ------------------------------------------------------------------------------
"""Writes the results table of README.md and the electrical characteristics
of doc/datasheet.md from the values.csv files of a sign-off run, with the
per-period spread of each averaged reading from the run's bench logs beside it.

    python3 doc/results.py build/signoff/piazza_therm/spec/values.csv \\
        build/signoff/bjt_core/spec/values.csv build/signoff/resistors/spec/values.csv

Each row of values.csv is placed by its name in the configurations of
signoff/. Both tables are built before either file is written, and any file,
line or row that cannot be read or placed stops the run with a message.
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"

HEADER = ["row", "where", "value", "unit", "netlist"]

# ------------------------------------------------------------------------------
#  Rows with several figures per corner
# ------------------------------------------------------------------------------
# The benches print these in the order given here.

SEVERAL = {
    "accuracy":         ("at -40 C", "at 27 C", "at 125 C"),
    "cycle_time":       ("at -40 C", "at 27 C", "at 125 C"),
    "untrimmed_spread": ("mean - 3 sigma", "mean + 3 sigma"),
}

# ------------------------------------------------------------------------------
#  Per-period spread of averaged readings
# ------------------------------------------------------------------------------
# row: (bench, figure in the bench's log). Each run folder of the bench at a
# corner (the corner's name, alone or followed by "_") is read, its post.log or
# command.log. A row with several figures takes one spread for each, in the
# bench's order; any other takes the largest spread that its runs print.

SPREADS = {
    "function_typical":      ("function",    "spread_c"),
    "function_corners":      ("function",    "spread_c"),
    "accuracy":              ("reading",     "spread_c"),
    "untrimmed_spread":      ("mismatch",    "spread_c"),
    "supply_sensitivity":    ("supply",      "spread_c"),
    "model_agreement":       ("model",       "transistor_spread_c"),
    "startup_first_reading": ("startup",     "spread_c"),
    "core_absent_reading":   ("core_absent", "spread_c"),
    "ripple_1100k":          ("function",    "ripple_1100k_spread_c"),
    "ripple_97k":            ("function",    "ripple_97k_spread_c"),
    "ct_doubling":           ("function",    "ct_doubled_spread_c"),
}
RUN_LOGS = ("post.log", "command.log")

# ------------------------------------------------------------------------------
#  Units
# ------------------------------------------------------------------------------
# unit in the limits: (unit as printed, decimals)

UNITS = {
    "degC":   ("C",   2),
    "C":      ("C",   3),
    "K":      ("K",   3),
    "degC/V": ("C/V", 3),
    "uA":     ("uA",  1),
    "dB":     ("dB",  1),
    "deg":    ("deg", 1),
    "us":     ("us",  1),
    "ns":     ("ns",  3),
    "V":      ("V",   2),
    "mK":     ("mK",  1),
    "uV":     ("uV",  2),
    "%":      ("%",   4),
    "":       ("",    0),
}

# ------------------------------------------------------------------------------
#  Sources of the figures
# ------------------------------------------------------------------------------

MODEL_FIGURES   = {"reading_c", "trim_code", "trimmed_error_c", "nominal_trimmed_error_c", "resolution_mk"}
BLOCK_WORDS     = {"bjt_core": "core", "resistors": "resistors"}
OTHER_SOURCES   = {"logic": "RTL", "flow": "routed sequencer"}

MARKERS = {
    "results":         "README.md",
    "characteristics": "doc/datasheet.md",
}


class ResultsError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Configurations
# ------------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from error


def load_configs(folder):
    """Returns {row name: row} over every configuration in folder."""
    rows = {}
    configs = sorted(path for path in folder.glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not configs:
        raise ResultsError(f"{folder}: no sign-off configuration")
    for path in configs:
        own = load_toml(path)
        included = load_toml(ROOT / own["include"]) if "include" in own else {}
        corners = [corner["name"] for corner in included.get("corner", []) + own.get("corner", [])]
        extracted = [cell["name"] for cell in own.get("cell", []) if "layout" in cell]
        specs = [(spec, False) for spec in included.get("spec", [])] + \
                [(spec, True) for spec in own.get("spec", [])]
        for spec, is_own in specs:
            name = spec["name"]
            if name in rows:
                raise ResultsError(f"{path}: row {name} is also in {rows[name]['config']}")
            rows[name] = {
                "name":      name,
                "config":    path.stem,
                "order":     len(rows),
                "figure":    spec["figure"],
                "bench":     spec["figure"].split(".")[0],
                "min":       spec.get("min"),
                "max":       spec.get("max"),
                "unit":      spec.get("unit", ""),
                "about":     spec.get("about", name),
                "corners":   spec.get("corners", corners),
                "stretch":   spec.get("stretch", False),
                "own":       is_own,
                "extracted": extracted,
                "figures":   {},
                "spreads":   {},
                "extra":     {},
                "netlist":   set(),
            }
    check_shown(rows)
    return rows


# A row's name opens its line of the results table in backticks, and its
# description is the datasheet's parameter, so each must fit a table cell and
# no two rows may share a parameter.
def check_shown(rows):
    parameters = {}
    for row in rows.values():
        if not re.fullmatch(r"[\w.-]+", row["name"]):
            raise ResultsError(f"row {row['name']!r} ({row['config']}): a table cannot show this name")
        if not isinstance(row["about"], str) or re.search(r"[\r\n]", row["about"]) or not row["about"].strip():
            raise ResultsError(f"row {row['name']} ({row['config']}): a table cannot show its about {row['about']!r}")
        shown = parameter(row)
        if shown in parameters:
            raise ResultsError(f"rows {parameters[shown]} and {row['name']} have the same parameter in the "
                               f"datasheet: {shown!r}")
        parameters[shown] = row["name"]


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def read_values(path, rows):
    """Places every line of one values.csv in its row. Returns the configuration."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise ResultsError(f"{path}: the first line is not {','.join(HEADER)}")
    if len(lines) == 1:
        raise ResultsError(f"{path}: no figures")

    configs = set()
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise ResultsError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, place, value, unit, netlist = (field.strip() for field in fields)

        row = rows.get(name)
        if row is None:
            raise ResultsError(f"{where}: row {name!r} is in no configuration of signoff/")
        configs.add(row["config"])

        try:
            figure = float(value)
        except ValueError:
            raise ResultsError(f"{where}: value {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise ResultsError(f"{where}: value {value!r} is not finite")
        if unit != row["unit"]:
            raise ResultsError(f"{where}: unit {unit!r}, but row {name} is in {row['unit']!r}")

        match = re.fullmatch(r"(\w+)(?:,?\s+(.*))?", place)
        if not match or match[1] not in row["corners"]:
            raise ResultsError(f"{where}: {place!r} names no corner of row {name}")
        corner, extra = match[1], match[2] or ""
        if row["extra"].setdefault(corner, extra) != extra:
            raise ResultsError(f"{where}: {place!r} differs from the row's earlier line at {corner}")

        row["figures"].setdefault(corner, []).append(figure)
        row["netlist"].add(netlist)

    if len(configs) != 1:
        raise ResultsError(f"{path}: rows of several configurations ({', '.join(sorted(configs))})")
    return configs.pop()


def read_spreads(spec_folder, row):
    """Per-period spreads of the row's runs at each corner with figures."""
    bench, figure = SPREADS[row["name"]]
    pattern = re.compile(rf"(?m)^{figure} = (\S+)")
    for corner in row["figures"]:
        values = []
        folders = sorted(folder for folder in (spec_folder / bench).glob(f"{corner}*")
                         if folder.name == corner or folder.name.startswith(corner + "_"))
        for folder in folders:
            for log in RUN_LOGS:
                path = folder / log
                if path.is_file():
                    for text in pattern.findall(path.read_text(errors="replace")):
                        try:
                            values.append(float(text))
                        except ValueError:
                            raise ResultsError(f"{path}: {figure} {text!r} is not a number") from None
        if not values or not all(math.isfinite(value) and value >= 0 for value in values):
            raise ResultsError(f"row {row['name']}: no per-period spread {figure} in the logs of "
                               f"{spec_folder / bench} at {corner}")
        count = len(row["figures"][corner])
        if row["name"] in SEVERAL and row["name"] != "untrimmed_spread":
            if len(values) != count:
                raise ResultsError(f"row {row['name']}: {len(values)} spreads at {corner}, not {count}")
            row["spreads"][corner] = values
        else:
            row["spreads"][corner] = [max(values)] * count


def check_counts(row):
    counts = {len(figures) for figures in row["figures"].values()}
    labels = SEVERAL.get(row["name"])
    if labels is None:
        if counts != {1}:
            raise ResultsError(f"row {row['name']}: {max(counts)} figures at one corner, "
                               f"but doc/results.py knows no labels for them")
    elif counts != {len(labels)}:
        raise ResultsError(f"row {row['name']}: {sorted(counts)} figures at a corner, not {len(labels)}")


# ------------------------------------------------------------------------------
#  Formatting
# ------------------------------------------------------------------------------

def unit_of(row):
    if row["unit"] not in UNITS:
        raise ResultsError(f"row {row['name']}: unit {row['unit']!r} has no format in doc/results.py")
    return UNITS[row["unit"]]


def number(row, value):
    decimals = unit_of(row)[1]
    signed = row["min"] is not None and row["max"] is not None
    return f"{value:{'+' if signed else ''}.{decimals}f}"


def spread(value):
    return f"{value:.3f}"


def limit(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        text = f"+-{high:g}" if low == -high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f">= {low:g}"
    else:
        text = f"<= {high:g}"
    if row["stretch"]:
        text += " (stretch)"
    elif row["own"]:
        text += " (own row)"
    return text


def parameter(row):
    about = row["about"]
    if about[:1].islower():
        about = about[0].upper() + about[1:]
    return about.replace("|", "/")


def describe(row):
    shown = unit_of(row)[0]
    text = f"`{row['name']}`, {row['about']}"
    return (f"{text} ({shown})" if shown else text).replace("|", "/")


def source(row):
    if row["bench"] == "model":
        field = row["figure"].split(".", 1)[1]
        if field in MODEL_FIGURES:
            return "model"
        return "model against " + schematic_source(row)
    if row["bench"] in OTHER_SOURCES:
        return OTHER_SOURCES[row["bench"]]
    return schematic_source(row)


def schematic_source(row):
    if row["netlist"] == {"layout"}:
        return "extracted layout"
    if row["netlist"] - {"schematic"}:
        raise ResultsError(f"row {row['name']}: netlist {sorted(row['netlist'])} is neither schematic nor layout")
    if not row["extracted"]:
        return "schematic"
    return "schematic, extracted " + " and ".join(BLOCK_WORDS.get(cell, cell) for cell in row["extracted"])


def conditions(row, corners, label=""):
    extras = {re.sub(r"(\d)sigma", r"\1 sigma", re.sub(r"temp=(\S+)", r"\1 C", row["extra"][corner]))
              for corner in corners}
    parts = [label] if label else []
    parts += sorted(extra for extra in extras if extra)
    parts.append(", ".join(corners))
    return ", ".join(parts)


# ------------------------------------------------------------------------------
#  Tables
# ------------------------------------------------------------------------------

def results_table(rows, corners):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Bench |",
             "|---" * (len(corners) + 3) + "|"]
    for row in rows:
        cells = []
        for corner in corners:
            figures = row["figures"].get(corner, [])
            spreads = row["spreads"].get(corner)
            if spreads and row["name"] == "untrimmed_spread":
                texts = [number(row, value) for value in figures]
                texts[-1] += f" ({spread(spreads[0])})"
            elif spreads:
                texts = [f"{number(row, value)} ({spread(width)})" for value, width in zip(figures, spreads)]
            else:
                texts = [number(row, value) for value in figures]
            cells.append(" / ".join(texts))
        lines.append(f"| {describe(row)} | {limit(row)} | " + " | ".join(cells) + f" | {row['bench']} |")
    return lines


def characteristics_table(rows):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Per-period spread (C) | Source |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        corners = [corner for corner in row["corners"] if corner in row["figures"]]
        shown = unit_of(row)[0]
        about = parameter(row)
        labels = SEVERAL.get(row["name"], ("",))
        statistic = any("sigma" in row["extra"][corner] for corner in corners)

        if statistic:
            if len(corners) != 1 or len(labels) != 2:
                raise ResultsError(f"row {row['name']}: a statistic must give a low and a high figure at one corner")
            low, high = row["figures"][corners[0]]
            width = spread(row["spreads"][corners[0]][0]) if row["spreads"] else ""
            lines.append(f"| {about} | {conditions(row, corners)} | {number(row, low)} | "
                         f"| {number(row, high)} | {shown} | {width} | {source(row)} |")
            continue

        for index, label in enumerate(labels):
            values = [row["figures"][corner][index] for corner in corners]
            typical = row["figures"].get("typical", [None] * len(labels))[index]
            typ = number(row, typical) if typical is not None else ""
            ranged = len(values) > 1 or corners != ["typical"]
            low = number(row, min(values)) if ranged else ""
            high = number(row, max(values)) if ranged else ""
            width = spread(max(row["spreads"][corner][index] for corner in corners)) if row["spreads"] else ""
            lines.append(f"| {about} | {conditions(row, corners, label)} | {low} | {typ} | {high} "
                         f"| {shown} | {width} | {source(row)} |")
    return lines


def generated_note(table, paths):
    sources = ", ".join(f"`{shown_path(path)}`" for path in paths)
    return (f"This {table} is generated by `doc/results.py` from {sources}, and the per-period "
            f"spread of each averaged reading, in parentheses, from the logs of the same run.")


def missing_note(missing):
    if not missing:
        return []
    names = ", ".join(f"`{row['name']}`" for row in missing)
    return ["", f"The following rows have no figure in these files: {names}."]


def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def build(paths, folder=SIGNOFF):
    rows = load_configs(folder)
    configs = []
    for path in paths:
        config = read_values(path, rows)
        if config in configs:
            raise ResultsError(f"{path}: a second values.csv of configuration {config}")
        configs.append(config)

    chosen = sorted((row for row in rows.values() if row["config"] in configs),
                    key=lambda row: (configs.index(row["config"]), row["order"]))
    placed = [row for row in chosen if row["figures"]]
    missing = [row for row in chosen if not row["figures"]]
    for row in placed:
        check_counts(row)
        if row["name"] in SPREADS:
            read_spreads(Path(paths[configs.index(row["config"])]).parent, row)

    corners = []
    for row in placed:
        for corner in row["corners"]:
            if corner not in corners:
                corners.append(corner)

    results = [generated_note("table", paths), ""] + results_table(placed, corners) + missing_note(missing)
    characteristics = [generated_note("table", paths), ""] + characteristics_table(placed) + missing_note(missing)
    return {"results": results, "characteristics": characteristics}


# ------------------------------------------------------------------------------
#  Documents
# ------------------------------------------------------------------------------

def start_marker(name):
    return f"<!-- {name}: generated by doc/results.py from spec/values.csv; do not edit -->"


def end_marker(name):
    return f"<!-- end of {name} -->"


def replaced(path, name, lines):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"{path}: {error}") from error
    start, end = start_marker(name), end_marker(name)
    if text.count(start) != 1 or text.count(end) != 1:
        raise ResultsError(f"{path}: needs exactly one line {start} and one line {end}")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return head + start + "\n" + "\n".join(lines) + "\n" + end + tail


def write(path, text):
    part = Path(f"{path}.part")
    part.write_text(text)
    os.replace(part, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("values", nargs="+", help="values.csv of a sign-off run, one per configuration")
    parser.add_argument("--readme", default=ROOT / MARKERS["results"], help="document with the results markers")
    parser.add_argument("--datasheet", default=ROOT / MARKERS["characteristics"],
                        help="document with the characteristics markers")
    args = parser.parse_args(argv)

    try:
        tables = build(args.values)
        texts = {args.readme: replaced(args.readme, "results", tables["results"]),
                 args.datasheet: replaced(args.datasheet, "characteristics", tables["characteristics"])}
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1

    for path, text in texts.items():
        write(path, text)
        print(f"results: wrote {shown_path(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
