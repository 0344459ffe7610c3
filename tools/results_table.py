#!/usr/bin/env python3
"""Results table of the datasheet, in reStructuredText, from the figures of a signoff run."""

import argparse
import csv
import fnmatch
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
LAYOUT = "layout"   # a drawn cell's size, which no corner bears on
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
            if where.startswith("the bounding box of "):
                corner = LAYOUT
            elif corner not in CORNERS:
                raise TableError(f"{path}:{number}: unknown corner in '{where}'")
            values.setdefault(name, {}).setdefault(corner, []).append((value, netlist))
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def folder_value(value):
    return str(int(value)) if isinstance(value, int) else repr(float(value))


def read_run_figures(runs, row):
    """A row's figure at each corner from its bench's run folders, for a row that values.csv leaves out.

    signoff lists no figure for a row of which one run gave none, so the other runs' figures are read
    from the `name = number` lines that the bench itself printed (run.log, then post.log)."""
    bench, _, figure = row["figure"].partition(".")
    line = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$")
    at = row.get("at", {})
    names = sorted(at)
    choices = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    found = {}
    for corner in row.get("corners", CORNERS):
        for combination in itertools.product(*choices):
            suffix = "".join(f"_{name}_{folder_value(value)}" for name, value in zip(names, combination))
            folder = Path(runs) / bench / f"{corner}{suffix}"
            value = None
            for log in ("run.log", "post.log"):
                path = folder / log
                if not path.is_file():
                    continue
                for text in path.read_text(errors="replace").splitlines():
                    match = line.match(text)
                    if match:
                        try:
                            value = float(match.group(1))
                        except ValueError:
                            raise TableError(f"{path}: {figure} is '{match.group(1)}'") from None
            if value is not None and math.isfinite(value):
                found.setdefault(corner, []).append((value, "run"))
    return found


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
    return f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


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
    if corner == CORNERS[0] and LAYOUT in found:
        corner = LAYOUT
    if corner not in found:
        if (row.get("corners") and corner not in row["corners"]) or LAYOUT in found:
            return ""
        return "no value"
    figures = [value for value, _ in found[corner]]
    mark = " *" if any(source == "run" for _, source in found[corner]) else ""
    if len(figures) == 1:
        return number(figures[0]) + mark
    return f"{number(min(figures))} to {number(max(figures))}{mark}"


def status_text(row, found, pending):
    if any(fnmatch.fnmatchcase(row["name"], pattern) for pattern in pending):
        return "pending"
    if row.get("stretch"):
        return "stretch"
    if not found:
        return "no value"
    return "met"


def table(rows, values, pending, runs=None):
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise TableError(f"figures for rows that the configuration does not have: {', '.join(unknown)}")
    if runs is not None:
        for row in rows:
            if row["name"] not in values and "figure" in row:
                values[row["name"]] = read_run_figures(runs, row)
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Bench", "     - Status"]
    for row in rows:
        found = values.get(row["name"], {})
        lines.append(f"   * - ``{row['name']}``")
        lines.append(f"     - {limit_text(row)}")
        lines += [f"     - {cell_text(row, corner, found)}".rstrip() for corner in CORNERS]
        lines.append(f"     - {row.get('figure', '').split('.')[0]}")
        lines.append(f"     - {status_text(row, found, pending)}")
    if any(source == "run" for found in values.values() for figures in found.values() for _, source in figures):
        lines += ["", "Figures marked * are the bench's own output in its run folder, because signoff lists no "
                  "figure for a row of which one run gave none."]
    return "\n".join(lines) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/syltra.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True, help="the run that made the figures, for the caption")
    parser.add_argument("--runs", help="spec/ of the same run, for rows that values.csv leaves out")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = table(read_rows(args.config), read_values(args.values), read_pending(args.pending), args.runs)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    header = (f".. Generated by tools/results_table.py from {args.run}; edit the generator, not this file.\n\n")
    Path(args.output).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
