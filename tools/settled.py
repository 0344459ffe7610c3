#!/usr/bin/env python3
"""OUT of the settled channel: an operating-point deck composed from a signoff run folder and a
bench body, run in that folder, so that it has the run's corner, parameters and cells."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

RUN_DECK = "run.sp"
CELLS = "cells.spice"
DECK = "settled.sp"
LOG = "settled.log"
STANDARD_CELLS = "sg13g2_stdcell.spice"
TIME_LIMIT_S = 900

# ngspice's transient fallback can leave the slow nodes unsettled, so it counts as no operating
# point, as does a Newton, gmin or source stepping search that gives up.
NO_POINT = re.compile(r"transient op|timestep too small|simulation\(s\) aborted|solution failed|"
                      r"could not be simulated|iteration limit reached|no convergence", re.IGNORECASE)
FAILED = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)
VALUE = re.compile(r"^\s*settled_out_v\s*=\s*(\S+)\s*$", re.MULTILINE)


class SettledError(Exception):
    pass


# COMPOSITION

def keyword(line):
    fields = line.split()
    return fields[0].lower() if fields else ""


def run_parts(text, where):
    """The header of a composed deck, through its cell include, and the .param lines after its last .endc."""
    lines = text.splitlines()
    cell_include = [index for index, line in enumerate(lines)
                    if keyword(line) == ".include" and line.split()[1:2] == [CELLS]]
    if len(cell_include) != 1:
        raise SettledError(f"{where}: expected one '.include {CELLS}', found {len(cell_include)}")
    header = lines[1:cell_include[0] + 1]

    ends = [index for index, line in enumerate(lines) if keyword(line) == ".endc"]
    if not ends:
        raise SettledError(f"{where}: no .endc")
    trailer = []
    for line in lines[ends[-1] + 1:]:
        if keyword(line) == ".param":
            trailer.append(line)
        elif keyword(line) not in ("", ".end") and not line.startswith("*"):
            raise SettledError(f"{where}: unexpected line after the last .endc: {line}")
    if not trailer:
        raise SettledError(f"{where}: no .param lines after the last .endc")
    return header, trailer


def cell_names(path):
    names = {line.split()[1].lower() for line in path.read_text().splitlines()
             if keyword(line) == ".subckt" and len(line.split()) > 1}
    if not names:
        raise SettledError(f"{path}: no subcircuits")
    return names


def inline(path, cells, seen):
    """The lines of a body file with the project's includes inlined, and without the model
    libraries, the standard cells and the cells that the run's netlist defines."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        word = keyword(line)
        if skipping:
            skipping = word != ".ends"
            continue
        if word == ".subckt" and line.split()[1:2] and line.split()[1].lower() in cells:
            skipping = True
        elif word == ".include":
            if len(line.split()) < 2:
                raise SettledError(f"{path}: an .include without a file")
            name = line.split()[1].strip("'\"")
            if name == STANDARD_CELLS:
                continue
            target = path.parent / name
            if not target.is_file():
                raise SettledError(f"{path}: included file {name} not found")
            lines.extend(inline(target, cells, seen))
        elif word not in (".lib", ".end"):
            lines.append(line)
    return lines


def compose(run_dir, body):
    run_dir, body = Path(run_dir), Path(body)
    for path in (run_dir / RUN_DECK, run_dir / CELLS, body):
        if not path.is_file():
            raise SettledError(f"no such file: {path}")
    header, trailer = run_parts((run_dir / RUN_DECK).read_text(), run_dir / RUN_DECK)

    # the body's own title, then the run's models and cells, then its parameters last, which win
    lines = inline(body, cell_names(run_dir / CELLS), set())
    if not lines:
        raise SettledError(f"{body}: empty")
    deck = run_dir / DECK
    deck.write_text("\n".join([lines[0]] + header + lines[1:] + trailer + [".end"]) + "\n")
    return deck


# SIMULATION

def simulate(deck):
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not (Path(init) / ".spiceinit").is_file():
        raise SettledError("SPICE_USERINIT_DIR must name the run's folder with the kit's .spiceinit, "
                           "as signoff sets it for a post script")
    log = deck.parent / LOG
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise SettledError(f"ngspice ran for more than {TIME_LIMIT_S} s (see {log})") from None
        except OSError as error:
            raise SettledError(f"ngspice did not start: {error}") from None
    return log.read_text(errors="replace"), result.returncode


def read_log(text, returncode):
    """The settled OUT, or None and the reason where the operating point was not found."""
    stalled = [line.strip() for line in text.splitlines() if NO_POINT.search(line)]
    if stalled:
        errors = [line for line in stalled if FAILED.match(line)]
        return None, (errors or stalled)[0]
    failed = [line.strip() for line in text.splitlines() if FAILED.match(line)]
    if failed or returncode != 0:
        raise SettledError(f"ngspice failed: {failed[0] if failed else f'exit {returncode}'}")
    found = VALUE.findall(text)
    if len(found) != 1:
        raise SettledError(f"the log prints settled_out_v {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise SettledError(f"settled_out_v is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise SettledError(f"settled_out_v is not finite: {found[0]}")
    return value, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help=f"a signoff run folder with {RUN_DECK} and {CELLS}")
    parser.add_argument("body", help="the bench deck whose body is simulated, e.g. bench/settled.sp")
    args = parser.parse_args(argv)
    try:
        deck = compose(args.run_dir, args.body)
        value, reason = read_log(*simulate(deck))
    except SettledError as error:
        print(f"settled.py: {error}", file=sys.stderr)
        return 1

    # A missing operating point is a finding, not a failure to run, so it exits 0 with its reason in
    # place of the value, and the baseline row then has no figure.
    if value is None:
        print(f"no operating point: {reason}")
        print(f"settled.py: no operating point ({reason}); see {deck.parent / LOG}", file=sys.stderr)
    else:
        print(f"settled_out_v = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
