#!/usr/bin/env python3
"""Slack and routing figures of the sequencer's OpenROAD runs, the worst over every summary and the
violations of every block, printed as `name = number` lines."""

import argparse
import math
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"worst_slack (\S+) (setup|hold) (\S+)")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

# OpenSTA reports a corner without constrained paths as a huge slack.
UNCONSTRAINED_NS = 1e6


class FigureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"no such file: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FigureError(f"{path}: empty")
    return text


# TIMING SUMMARY

def worst_slacks(path, corners):
    """Worst setup and hold slack in ns over the corners, from the flow's timing summary."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{path}:{number}: unparsed line '{line.strip()}'")
        corner, check, text = match.groups()
        try:
            slack = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: slack '{text}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise FigureError(f"{path}:{number}: no constrained {check} path at corner {corner}")
        if corner not in corners:
            raise FigureError(f"{path}:{number}: corner '{corner}' is not one of {' '.join(corners)}")
        if (corner, check) in found:
            raise FigureError(f"{path}:{number}: {check} slack at {corner} given twice")
        found[corner, check] = slack

    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in found]
        if missing:
            raise FigureError(f"{path}: no {check} slack at {' '.join(missing)}")
        worst[check] = min(found[corner, check] for corner in corners)
    return worst


# DETAILED ROUTING LOG

def route_violations(path):
    """Violation count of the detailed router's last pass, which must have completed."""
    count = None
    done = False
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if "DRT-0199" in line:
            match = VIOLATIONS_LINE.fullmatch(line.strip())
            if not match:
                raise FigureError(f"{path}:{number}: unparsed line '{line.strip()}'")
            count = int(match.group(1))
            done = False
        elif line.strip() == ROUTE_DONE:
            done = True
    if count is None:
        raise FigureError(f"{path}: no violation count from the detailed router")
    if not done:
        raise FigureError(f"{path}: the detailed router did not complete after its last count")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, nargs="+",
                        help="summaries written by flow/timing.tcl and flow/top_timing.tcl")
    parser.add_argument("--route", required=True, nargs="+", help="logs of the detailed routing step, a block each")
    parser.add_argument("--corners", nargs="+", required=True, help="corners that must all be present")
    args = parser.parse_args(argv)

    try:
        slacks = [worst_slacks(path, args.corners) for path in args.timing]
        worst = {check: min(slack[check] for slack in slacks) for check in ("setup", "hold")}
        violations = sum(route_violations(path) for path in args.route)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
