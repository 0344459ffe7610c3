import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow_figures  # noqa: E402
from figures import assert_fails, call  # noqa: E402

TIMING = CASES / "flow_timing.rpt"
ROUTE = CASES / "flow_route.log"


def run(capsys, timing, route, corners=("slow", "fast")):
    return call(capsys, flow_figures.main, ["--timing", timing, "--route", route, "--corners", *corners])


def fails(capsys, timing, route, corners=("slow", "fast")):
    assert_fails(capsys, flow_figures.main, ["--timing", timing, "--route", route, "--corners", *corners])


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# KNOWN ANSWERS

def test_known_run(capsys):
    code, figures, _ = run(capsys, TIMING, ROUTE)
    assert code == 0
    assert figures == {"setup_slack_ns": 59.2683, "hold_slack_ns": 0.1505, "route_violations": 0}


def test_negative_slack_keeps_its_sign(capsys):
    code, figures, _ = run(capsys, CASES / "flow_timing_negative.rpt", ROUTE)
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(-0.312)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0415)


def test_last_pass_counts(capsys):
    code, figures, _ = run(capsys, TIMING, CASES / "flow_route_left.log")
    assert code == 0
    assert figures["route_violations"] == 2


# WORST OF BOTH CORNERS

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(capsys, tmp_path, reverse):
    lines = TIMING.read_text().splitlines()
    swapped = [line.replace("slow", "other").replace("fast", "slow").replace("other", "fast") for line in lines]
    if reverse:
        swapped.reverse()
    path = write(tmp_path, "swapped.rpt", "\n".join(swapped) + "\n")
    code, figures, _ = run(capsys, path, ROUTE)
    assert code == 0
    assert figures["setup_slack_ns"] == 59.2683
    assert figures["hold_slack_ns"] == 0.1505


# MISSING OR GARBLED INPUT

def test_missing_reports(capsys, tmp_path):
    fails(capsys, tmp_path / "none.rpt", ROUTE)
    fails(capsys, TIMING, tmp_path / "none.log")


def test_empty_reports(capsys, tmp_path):
    fails(capsys, write(tmp_path, "empty.rpt", "\n"), ROUTE)
    fails(capsys, TIMING, write(tmp_path, "empty.log", ""))


@pytest.mark.parametrize("line", [
    "worst_slack fast hold nan",
    "worst_slack fast hold 1.0e30",
    "worst_slack fast hold",
    "worst slack fast hold 0.15",
    "worst_slack typ hold 0.15",
    "worst_slack slow hold 0.15",
])
def test_garbled_timing(capsys, tmp_path, line):
    lines = TIMING.read_text().splitlines()
    lines[-1] = line
    fails(capsys, write(tmp_path, "garbled.rpt", "\n".join(lines) + "\n"), ROUTE)


def test_missing_corner(capsys, tmp_path):
    slow_only = [line for line in TIMING.read_text().splitlines() if " slow " in line]
    fails(capsys, write(tmp_path, "slow.rpt", "\n".join(slow_only) + "\n"), ROUTE)
    fails(capsys, TIMING, ROUTE, corners=("slow", "fast", "typ"))


def test_router_stopped(capsys):
    fails(capsys, TIMING, CASES / "flow_route_stopped.log")


def test_garbled_route(capsys, tmp_path):
    text = ROUTE.read_text().replace("Number of violations = 0.", "Number of violations = many.")
    fails(capsys, TIMING, write(tmp_path, "garbled.log", text))
    text = ROUTE.read_text().replace("[INFO DRT-0199]", "[INFO DRT-0100]")
    fails(capsys, TIMING, write(tmp_path, "nocount.log", text))


# SEVERAL BLOCKS

def shifted(tmp_path, name, setup, hold):
    """The known summary with its worst setup and hold slack replaced."""
    text = TIMING.read_text().replace("59.2683", str(setup)).replace("0.1505", str(hold))
    return write(tmp_path, name, text)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_blocks_in_either_order(capsys, tmp_path, reverse):
    first = shifted(tmp_path, "first.rpt", 12.5, 0.3)
    second = shifted(tmp_path, "second.rpt", 70.0, 0.02)
    files = [second, first] if reverse else [first, second]
    code, figures, _ = call(capsys, flow_figures.main,
                            ["--timing", *files, "--route", ROUTE, "--corners", "slow", "fast"])
    assert code == 0
    assert figures["setup_slack_ns"] == 12.5
    assert figures["hold_slack_ns"] == 0.02


@pytest.mark.parametrize("reverse", [False, True])
def test_violations_add_over_blocks(capsys, reverse):
    logs = [ROUTE, CASES / "flow_route_left.log"]
    if reverse:
        logs.reverse()
    code, figures, _ = call(capsys, flow_figures.main,
                            ["--timing", TIMING, "--route", *logs, "--corners", "slow", "fast"])
    assert code == 0
    assert figures["route_violations"] == 2


def test_one_bad_block_fails(capsys, tmp_path):
    assert_fails(capsys, flow_figures.main, ["--timing", TIMING, tmp_path / "none.rpt", "--route", ROUTE,
                                             "--corners", "slow", "fast"])
    assert_fails(capsys, flow_figures.main, ["--timing", TIMING, "--route", ROUTE, CASES / "flow_route_stopped.log",
                                             "--corners", "slow", "fast"])
