#!/usr/bin/env python3
"""Generates the tables of results in README.md between its BEGIN and END markers, from the last sign-off runs."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

import datasheet_tables

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
RUNS = ROOT / "build" / "signoff"

# table name, configurations whose rows it lists
TABLES = {
    "results": ("signoff/gelroot.toml",),
    "blocks": ("signoff/gelroot_drawn.toml", "signoff/gelroot_ldo_drawn.toml", "signoff/gelroot_ldo_la_drawn.toml",
               "signoff/gelroot_dual_drawn.toml"),
}


class TableError(Exception):
    pass


# INPUTS

def spec_rows(config, root=ROOT):
    """Every [[spec]] row of a configuration and of the limits file it includes, in file order."""
    path = root / config
    if not path.is_file():
        raise TableError(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += spec_rows(data["include"], root)
    return rows + list(data.get("spec", []))


def run_values(folder):
    """(where, value) of each row from a run's values.csv."""
    path = folder / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing; run signoff run on its configuration first")
    values = {}
    with path.open(newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), 2):
            try:
                row, where, value = record["row"], record["where"], float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path} line {number} is not understood: {record}") from None
            values.setdefault(row, []).append((where, value))
    return values


# FIGURES

def margin(row, value):
    """Distance from a value to the nearer bound of its row, negative when the row is missed."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    if not distances:
        raise TableError(f"row {row['name']} has no bound")
    return min(distances)


def worst(row, entries):
    """The entry with the least margin."""
    if not entries:
        raise TableError(f"row {row['name']} has no values")
    return min(entries, key=lambda entry: margin(row, entry[1]))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"{row['min']:g}{unit} or more"
    return f"{row['max']:g}{unit} or less"


def source(row):
    if row["figure"] == "model.dc_error_delta_mv":
        return "model and extracted"
    if row["figure"].startswith("model."):
        return "model"
    if row["figure"].startswith("mim."):
        return "drawn layout"
    if "cell" not in row:
        return "extracted blocks"
    return "extracted"


def number(value):
    return f"{value:.4g}"


def typical_text(entries):
    typical = [value for where, value in entries if where.split()[0] == "tt"]
    if not typical:
        return "not run at tt"
    low, high = min(typical), max(typical)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def table(configs, runs=RUNS, root=ROOT):
    lines = ["| row | cell | limit | tt | worst, where | margin | status | from |",
             "|---|---|---|---|---|---|---|---|"]
    for config in configs:
        values = run_values(runs / Path(config).stem / "spec")
        for row in spec_rows(config, root):
            entries = values.get(row["name"])
            if not entries:
                lines.append(f"| {row['name']} | {row.get('cell', '')} | {limit_text(row)} | no value | no value | "
                             f"| open | {source(row)} |")
                continue
            where, value = worst(row, entries)
            left = margin(row, value)
            status = "met" if left >= 0 else ("missed, stretch" if row.get("stretch") else "missed")
            name = f"{row['name']} (stretch)" if row.get("stretch") else row["name"]
            lines.append(f"| {name} | {row.get('cell', '')} | {limit_text(row)} | {typical_text(entries)} | "
                         f"{number(value)} ({where}) | {number(left)} | {status} | {source(row)} |")
    return "\n".join(lines)


def fill(text, tables):
    for name, body in tables.items():
        begin, end = f"<!-- BEGIN {name} -->\n", f"<!-- END {name} -->"
        if text.count(begin) != 1 or text.count(end) != 1:
            raise TableError(f"README.md must hold exactly one pair of markers for {name}")
        head, rest = text.split(begin)
        tail = rest.split(end)[1]
        text = f"{head}{begin}{body}\n{end}{tail}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the signoff runs (build/signoff)")
    parser.add_argument("--readme", type=Path, default=README)
    arguments = parser.parse_args(argv)
    try:
        tables = {name: table(configs, arguments.runs) for name, configs in TABLES.items()}
        tables["model"] = datasheet_tables.model_table(arguments.runs / "gelroot" / "spec")
        arguments.readme.write_text(fill(arguments.readme.read_text(), tables))
    except (TableError, datasheet_tables.TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"readme_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
