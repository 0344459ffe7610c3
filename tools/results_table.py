#!/usr/bin/env python3
"""Results table of the datasheet, in reStructuredText, from the figures of a signoff run."""

import argparse
import csv
import fnmatch
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
FIELDS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


# INPUT

def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in their order."""
    rows = []
    seen = set()

    def read(path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"no such configuration: {path}")
        try:
            data = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            if "name" not in row:
                raise TableError(f"{path}: a [[spec]] row has no name")
            if row["name"] in seen:
                raise TableError(f"{path}: row {row['name']} given twice")
            seen.add(row["name"])
            rows.append(row)
        for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
            read(included)

    read(config)
    if not rows:
        raise TableError(f"{config}: no [[spec]] rows")
    return rows


def read_values(path):
    """Figures of values.csv as {row: {corner: [(value, netlist)]}}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no such file: {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != FIELDS:
            raise TableError(f"{path}: header {header} is not {FIELDS}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(FIELDS):
                raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(FIELDS)}")
            name, where, text, _unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value '{text}' is not finite")
            corner = where.split()[0] if where.split() else ""
            if corner not in CORNERS:
                raise TableError(f"{path}:{number}: unknown corner in '{where}'")
            values.setdefault(name, {}).setdefault(corner, []).append((value, netlist))
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def read_pending(path):
    """Row names or patterns (with *) listed as syltra:spec:ROW in the pending list."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no such pending list: {path}")
    names = set()
    for line in path.read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key.startswith("syltra:spec:"):
            names.add(key.split(":", 2)[2])
    return names


# FORMAT

def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    return "reported"


def cell_text(row, corner, found):
    if corner not in found:
        if row.get("corners") and corner not in row["corners"]:
            return ""
        return "no value"
    figures = [value for value, _ in found[corner]]
    if len(figures) == 1:
        return number(figures[0])
    return f"{number(min(figures))} to {number(max(figures))}"


def status_text(row, found, pending):
    if any(fnmatch.fnmatchcase(row["name"], pattern) for pattern in pending):
        return "pending"
    if row.get("stretch"):
        return "stretch"
    if not found:
        return "no value"
    return "met"


def table(rows, values, pending):
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"figures for rows that the configuration does not have: {', '.join(unknown)}")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Netlist", "     - Status"]
    for row in rows:
        found = values.get(row["name"], {})
        netlists = sorted({netlist for figures in found.values() for _, netlist in figures})
        lines.append(f"   * - ``{row['name']}``")
        lines.append(f"     - {limit_text(row)}")
        lines += [f"     - {cell_text(row, corner, found)}" for corner in CORNERS]
        lines.append(f"     - {', '.join(netlists)}")
        lines.append(f"     - {status_text(row, found, pending)}")
    return "\n".join(lines) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/syltra.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True, help="the run that made the figures, for the caption")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = table(read_rows(args.config), read_values(args.values), read_pending(args.pending))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    header = (f".. Generated by tools/results_table.py from {args.run}; edit the generator, not this file.\n\n")
    Path(args.output).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
