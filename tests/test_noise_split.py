import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import noise_split as split  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise_split"
FREQUENCY = 10 ** (np.arange(181) / 20)   # 1 Hz to 1 GHz, 20 points a decade
WHITE = 1e-16                              # V^2/Hz
PER_ELECTRON = 6e-8


def bump(height, centre):
    """Power density rising as f^4 to centre and falling as f^-4 above; its integral is 8/15 height centre."""
    return height * np.where(FREQUENCY <= centre, FREQUENCY / centre, centre / FREQUENCY) ** 4


def run(name, power_density, op=None):
    density = np.sqrt(power_density)
    return split.Run(name, FREQUENCY, density, 0.0, op or {"out": 0.66})


def deck(tmp_path):
    folder = tmp_path / "bench" / "spec" / "noise" / "tt_ileak_0.0"
    shutil.copytree(CASES / "deck", folder)
    text = (folder / "run.sp").read_text().replace("KIT/", f"{CASES / 'kit'}/")
    (folder / "run.sp").write_text(text)
    return split.read_deck(folder)


# MEASUREMENT

def test_bump_removed_with_its_power_and_band():
    centre = FREQUENCY[90]
    full = run("full", WHITE + bump(1e-12, centre))
    quiet = run("bump", np.full_like(FREQUENCY, WHITE))
    rows, total = split.split(full, [quiet], {"bump": "a bump"}, PER_ELECTRON)
    power = 8 / 15 * 1e-12 * centre
    assert rows[0].power == pytest.approx(power, rel=1e-3)
    assert rows[0].electrons == pytest.approx(math.sqrt(power) / PER_ELECTRON, rel=1e-3)
    assert rows[0].share == pytest.approx(100 * power / (power + WHITE * 1e9), rel=1e-3)
    assert rows[0].band == "10 to 100 kHz"
    assert total == pytest.approx(power + WHITE * (1e9 - 1), rel=1e-3)


def test_white_noise_sits_in_the_top_decade():
    full = run("full", np.full_like(FREQUENCY, 4 * WHITE))
    quiet = run("half", np.full_like(FREQUENCY, 3 * WHITE))
    rows, _ = split.split(full, [quiet], {"half": "half"}, PER_ELECTRON)
    assert rows[0].power == pytest.approx(WHITE * (1e9 - 1), rel=1e-9)
    assert rows[0].share == pytest.approx(25, rel=1e-9)
    assert rows[0].band == "100 MHz to 1 GHz"


def test_a_group_that_raises_the_noise_fails():
    full = run("full", np.full_like(FREQUENCY, WHITE))
    swapped = run("swapped", WHITE + bump(1e-12, FREQUENCY[90]))
    with pytest.raises(split.SplitError, match="raised the output noise"):
        split.split(full, [swapped], {"swapped": "swapped"}, PER_ELECTRON)


@pytest.mark.parametrize("order", [1, -1])
def test_rows_sorted_by_power_whatever_the_order(order):
    full = run("full", WHITE + bump(1e-12, FREQUENCY[90]) + bump(4e-12, FREQUENCY[130]))
    groups = [run("low", WHITE + bump(4e-12, FREQUENCY[130])),
              run("high", WHITE + bump(1e-12, FREQUENCY[90])),
              run("same", WHITE + bump(4e-12, FREQUENCY[130]))][::order]
    labels = {"low": "low", "high": "high", "same": "same"}
    rows, _ = split.split(full, groups, labels, PER_ELECTRON)
    assert [row.name for row in rows] == ["high", "low", "same"]
    assert [row.band for row in rows] == ["1 to 10 MHz", "10 to 100 kHz", "10 to 100 kHz"]


@pytest.mark.parametrize("powers, span", [([1, 4, 1, 4], (1, 3)), ([4, 1, 4, 1], (0, 2)),
                                          ([0, 3, 3, 0], (1, 2)), ([0, 0, 9, 0], (2, 2)),
                                          ([2, 2, 0, 2, 2], (0, 3))])
def test_band_is_the_narrowest_span_with_most_power(powers, span):
    assert split.band(powers) == span


def test_segment_power_matches_ngspice_rule_for_power_laws():
    for slope in (-2.0, -1.0, 0.0, 1.0):
        density = np.sqrt(FREQUENCY ** slope)
        exact = (math.log(1e9) if slope == -1 else (1e9 ** (slope + 1) - 1) / (slope + 1))
        assert np.sum(split.segment_power(FREQUENCY, density)) == pytest.approx(exact, rel=1e-9)


@pytest.mark.parametrize("fb", [1.5208423119, 1.5209752159])
def test_operating_point_that_moved_fails(fb):
    full = run("full", np.full_like(FREQUENCY, WHITE), {"out": 0.66478925356, "xdut.fb": 1.5209752059})
    same = run("same", np.full_like(FREQUENCY, WHITE), dict(full.op))
    split.check_op(full, same)
    moved = run("moved", np.full_like(FREQUENCY, WHITE), {"out": 0.66478925356, "xdut.fb": fb})
    with pytest.raises(split.SplitError, match=r"moved .*xdut\.fb"):
        split.check_op(full, moved)
    with pytest.raises(split.SplitError, match="same nodes"):
        split.check_op(full, run("short", np.full_like(FREQUENCY, WHITE), {"out": 0.66478925356}))


def test_log_without_total_fails():
    with pytest.raises(split.SplitError, match="onoise_total printed 0 times"):
        split.printed(CASES / "run_without_total.log", "onoise_total")


def test_garbled_spectrum_fails():
    with pytest.raises(split.SplitError, match="finite"):
        split.read_spectrum(CASES / "spectrum_garbled.dat")


def test_sweep_off_the_decades_fails():
    with pytest.raises(split.SplitError, match="whole decades"):
        split.decade_edges(10 ** (np.arange(181) / 20 + 0.05))


# NETLIST

def test_quiet_copy_follows_the_instance_path(tmp_path):
    composed = deck(tmp_path)
    replaced, copies, cells = split.quiet_netlist(composed, ["xdut.xa.xm1"])
    text = "\n".join(copies)
    assert cells == {"nch"}
    assert "XM1 out in 0 0 nch_quiet w=2u l=1u" in text
    assert "Xa in mid vdd amp_quiet1" in text
    assert "Xb mid out vdd amp\n" in text
    assert [line for _, line in replaced.values()] == ["Xdut in out vdd stage_quiet1"]


def test_one_copy_serves_both_instances(tmp_path):
    composed = deck(tmp_path)
    _, copies, _ = split.quiet_netlist(composed, ["xdut.xa.xm1", "xdut.xb.xm1", "rs"])
    text = "\n".join(copies)
    assert text.count(".subckt amp_quiet") == 1
    assert "Xb mid out vdd amp_quiet1" in text


def test_quiet_cells_zero_every_noise_term(tmp_path):
    composed = deck(tmp_path)
    kit = split.kit_library(composed.kit_files)
    written = {}
    mos = "\n".join(split.quiet_cell(kit["nch"], tmp_path, written))
    assert mos.startswith(".subckt nch_quiet d g s b") and "nch_psp_quiet" in mos
    card = (tmp_path / "quiet_parm.lib").read_text()
    for term in split.PSP_TERMS:
        assert re.search(rf"\b{term}\s*=\s*0(\s|$)", card), term
    assert re.search(r"rgo\s*=\s*'35.0'", card)
    resistor = "\n".join(split.quiet_cell(kit["res"], tmp_path, written))
    assert "res_poly_quiet L=l" in resistor and "+kfn=0" in resistor and "+ sw_noise=0" in resistor
    capacitor = split.quiet_cell(kit["cap"], tmp_path, written)
    assert capacitor[capacitor.index("R1 PLUS 1 r=55m") + 1] == "+ noisy=0"


def test_card_without_a_term_fails():
    lines = [".model nch_psp psp103va type = +1", "+ fnto = 1.0 nfalw = 1e25"]
    with pytest.raises(split.SplitError, match="no fntedgeo"):
        split.quiet_card(lines, "test")


# GROUPS

def write_groups(tmp_path, text):
    path = tmp_path / "groups.toml"
    path.write_text(text)
    return split.read_groups(path)


def test_groups_and_the_rest(tmp_path):
    composed = deck(tmp_path)
    devices = split.elaborate(composed, split.kit_library(composed.kit_files))
    groups = write_groups(tmp_path, """
[[group]]
name = "first"
label = "first amplifier"
devices = ["xdut.xa.*"]

[[group]]
name = "transistors"
label = "second transistor"
devices = [{ path = "xdut.xb.*", model = "nch", nets = ["in"] }]
""")
    members, rest, fixed = split.assign(groups, devices)
    assert members == {"first": ["xdut.xa.xc1", "xdut.xa.xm1", "xdut.xa.xr1"], "transistors": ["xdut.xb.xm1"]}
    assert rest == ["rs", "xdut.r2", "xdut.xb.xc1", "xdut.xb.xr1"]
    assert [device.path for device in fixed] == ["xdut.xd1"]


@pytest.mark.parametrize("text, message", [
    ('[[group]]\nname = "none"\nlabel = "nothing"\ndevices = ["xdut.xc.*"]\n',
     "none: pattern xdut.xc.* matches no device"),
    ('[[group]]\nname = "one"\nlabel = "a"\ndevices = ["xdut.xa.xm1"]\n'
     '[[group]]\nname = "two"\nlabel = "b"\ndevices = ["xdut.x?.xm1"]\n',
     "xdut.xa.xm1 is in groups one and two"),
    ('[[group]]\nname = "diode"\nlabel = "a"\ndevices = ["xdut.xd1"]\n', "no noise switch"),
])
def test_bad_groups_fail(tmp_path, text, message):
    composed = deck(tmp_path)
    devices = split.elaborate(composed, split.kit_library(composed.kit_files))
    with pytest.raises(split.SplitError, match=re.escape(message)):
        split.assign(write_groups(tmp_path, text), devices)


def test_group_without_label_fails(tmp_path):
    with pytest.raises(split.SplitError, match="no label"):
        write_groups(tmp_path, '[[group]]\nname = "a"\ndevices = ["rs"]\n')


# FLOW

def write_measured(folder, power_density, op):
    folder.mkdir(parents=True)
    density = np.sqrt(power_density)
    total = math.sqrt(np.sum(split.segment_power(FREQUENCY, density)))
    (folder / "run.log").write_text(f"onoise_total = {total:.10e}\n")
    (folder / "spectrum.dat").write_text(
        " frequency onoise_spectrum\n" + "".join(f" {f:.10e} {d:.10e}\n" for f, d in zip(FREQUENCY, density)))
    (folder / "op.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in op.items()))
    return total


def flow(tmp_path, moved=False):
    composed = deck(tmp_path)
    bench = tmp_path / "bench"
    (bench / "spice").mkdir()
    (bench / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "groups.toml").write_text(
        '[[group]]\nname = "first"\nlabel = "first amplifier"\ndevices = ["xdut.xa.*"]\n'
        '[[group]]\nname = "second"\nlabel = "second amplifier"\ndevices = ["xdut.xb.*"]\n')
    op = {"out": 1.65, "xdut.mid": 1.2}
    work = tmp_path / "work"
    first, second = bump(1e-12, FREQUENCY[90]), bump(2e-12, FREQUENCY[130])
    total = write_measured(work / "full", WHITE + first + second, op)
    write_measured(work / "group_first", WHITE + second, op)
    write_measured(work / "group_second", WHITE + first, {**op, "xdut.mid": 1.21} if moved else op)
    write_measured(work / "group_rest", WHITE + first + second, op)
    bench_log = f"out_noise_v = {total:.10e}\npeak_per_electron = {PER_ELECTRON}\n"
    (composed.folder / "run.log").write_text(bench_log)
    argv = [bench, tmp_path / "groups.toml", work, tmp_path / "noise.rst", "--reuse"]
    return split.main([str(arg) for arg in argv])


def test_report_from_measured_runs(tmp_path, capsys):
    assert flow(tmp_path) == 0
    text = (tmp_path / "noise.rst").read_text()
    assert text.splitlines()[0].startswith(".. Generated by tools/noise_split.py")
    assert "Do not edit by hand" in text.splitlines()[0]
    order = [text.index(f"``{name}``") for name in ("second", "first", "rest")]
    assert order == sorted(order)
    assert "at tt (3.3 V, 27 C) with zero leakage" in text
    assert "``xdut.xd1`` (dio)" in text
    groups = 8 / 15 * (1e-12 * FREQUENCY[90] + 2e-12 * FREQUENCY[130])
    closure = 100 * groups / (groups + WHITE * (1e9 - 1))
    assert re.search(rf"Closure .*\n\s+- {closure:.1f}%", text)


def test_moved_operating_point_stops_the_report(tmp_path, capsys):
    assert flow(tmp_path, moved=True) == 1
    assert "run second: the operating point moved (xdut.mid" in capsys.readouterr().err
    assert not (tmp_path / "noise.rst").exists()


def test_written_run_keeps_the_deck(tmp_path):
    composed = deck(tmp_path)
    kit = split.kit_library(composed.kit_files)
    control = split.bench_control(composed)
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("set num_threads=1\n")
    split.write_run(composed, kit, tmp_path / "one", ["xdut.xb.xr1"], control, spiceinit)
    lines = (tmp_path / "one" / "run.sp").read_text().splitlines()
    assert lines[0] == "* run at tt, 3.3 V, 27 C"
    assert "Xdut in out vdd stage_quiet1" in lines and "Rs in 0 50" in lines
    block = lines[lines.index(".control"):lines.index(".endc")]
    assert block[1] == "set num_threads=1"
    assert "print all > op.txt" in block and "noise v(out) Iin dec 20 1 1g" in block
    assert (tmp_path / "one" / "cells.spice").read_text() == (composed.folder / "cells.spice").read_text()
    assert "res_quiet" in (tmp_path / "one" / "quiet_netlist.spice").read_text()
