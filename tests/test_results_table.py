import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import results_table  # noqa: E402

CONFIG = """
include = "limits.toml"

[[spec]]
name = "fb_at_ready"
figure = "channel.fb_vbl_ready_mv"
min = -10
max = 10
unit = "mV"
at = { ileak = 0 }
"""

LIMITS = """
[[spec]]
name = "core_area"
figure = "csa_core.area_um2"
unit = "um2"
stretch = true

[[spec]]
name = "wake_up_time"
figure = "channel.wake_us"
max = 20
unit = "us"

[[spec]]
name = "sensitivity_typical"
figure = "gain.sens_mv_mev"
min = 16.1
max = 17.1
unit = "mV/MeV"
corners = ["tt"]

[[spec]]
name = "csa_phase_margin"
figure = "stability.csa_pm_deg"
min = 55
unit = "deg"
"""


def project(tmp_path, values, pending="syltra:spec:csa_phase_margin  missed\n"):
    (tmp_path / "syltra.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (tmp_path / "pending").write_text(pending)
    return tmp_path


def run(tmp_path, monkeypatch, *extra):
    monkeypatch.chdir(tmp_path)
    return results_table.main(["values.csv", "--config", "syltra.toml", "--pending", "pending",
                               "--run", "a test", "--output", "out.rst", *extra])


def cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - ``{name}``")
    return [line.removeprefix("     -").strip() for line in lines[start + 1:start + 8]]


VALUES = ("wake_up_time,tt,18.4,us,schematic\n"
          "wake_up_time,slow_hot,19.2,us,schematic\n"
          "sensitivity_typical,tt,16.5,mV/MeV,schematic\n"
          "sensitivity_typical,tt,16.7,mV/MeV,schematic\n"
          "csa_phase_margin,tt,73.1,deg,extracted\n"
          "csa_phase_margin,fast_cold,51.0,deg,extracted\n"
          "core_area,the bounding box of csa_core,154136.4,um2,configured\n")


def test_known_table(tmp_path, monkeypatch):
    assert run(project(tmp_path, VALUES), monkeypatch) == 0
    text = (tmp_path / "out.rst").read_text()
    assert "a test" in text.splitlines()[0]
    assert cells(text, "wake_up_time") == ["at most 20 us", "18.4", "19.2", "no value", "no value",
                                           "channel", "met"]
    assert cells(text, "sensitivity_typical") == ["16.1 to 17.1 mV/MeV", "16.5 to 16.7", "", "", "",
                                                  "gain", "met"]
    assert cells(text, "csa_phase_margin") == ["at least 55 deg", "73.1", "no value", "no value", "51",
                                               "stability", "pending"]
    assert cells(text, "fb_at_ready")[-1] == "no value"
    assert cells(text, "core_area") == ["reported", "154,136", "", "", "", "csa_core", "stretch"]


def test_range_in_either_order(tmp_path, monkeypatch):
    swapped = VALUES.replace("16.5,", "16.9,").replace("16.7,", "16.2,")
    assert run(project(tmp_path, swapped), monkeypatch) == 0
    assert cells((tmp_path / "out.rst").read_text(), "sensitivity_typical")[1] == "16.2 to 16.9"


def test_rows_follow_the_configuration(tmp_path, monkeypatch):
    assert run(project(tmp_path, VALUES), monkeypatch) == 0
    text = (tmp_path / "out.rst").read_text()
    order = [text.index(f"``{name}``") for name in
             ["fb_at_ready", "wake_up_time", "sensitivity_typical", "csa_phase_margin"]]
    assert order == sorted(order)


@pytest.mark.parametrize("values", [
    "wake_up_time,tt,fast,us,schematic\n",
    "wake_up_time,tt,18.4,us\n",
    "wake_up_time,nocorner,18.4,us,schematic\n",
    "wake_up_time,tt,nan,us,schematic\n",
    "unknown_row,tt,1,us,schematic\n",
    "",
])
def test_garbled_values_fail(tmp_path, monkeypatch, values):
    assert run(project(tmp_path, values), monkeypatch) == 1
    assert not (tmp_path / "out.rst").exists()


def test_missing_inputs_fail(tmp_path, monkeypatch):
    project(tmp_path, VALUES)
    (tmp_path / "pending").unlink()
    assert run(tmp_path, monkeypatch) == 1
    project(tmp_path, VALUES)
    (tmp_path / "values.csv").unlink()
    assert run(tmp_path, monkeypatch) == 1
    project(tmp_path, VALUES)
    (tmp_path / "limits.toml").unlink()
    assert run(tmp_path, monkeypatch) == 1
    assert not (tmp_path / "out.rst").exists()


def test_pending_pattern(tmp_path, monkeypatch):
    assert run(project(tmp_path, VALUES, pending="syltra:spec:wake_*  missed\n"), monkeypatch) == 0
    text = (tmp_path / "out.rst").read_text()
    assert cells(text, "wake_up_time")[-1] == "pending"
    assert cells(text, "csa_phase_margin")[-1] == "met"


def run_folder(tmp_path, corner, log, text):
    folder = tmp_path / "spec" / "channel" / f"{corner}_ileak_0"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def test_figures_from_run_folders(tmp_path, monkeypatch):
    project(tmp_path, VALUES)
    run_folder(tmp_path, "tt", "run.log", "fb_vbl_ready_mv           =  -2.5e+00\nfb_vbl_ready_mv = -2.5\n")
    run_folder(tmp_path, "fast_cold", "run.log", "fb_vbl_late_mv = 9\nfb_vbl_ready_mv = 7.25\n")
    run_folder(tmp_path, "slow_hot", "run.log", "Error: timestep too small\n")
    assert run(tmp_path, monkeypatch, "--runs", "spec") == 0
    text = (tmp_path / "out.rst").read_text()
    assert cells(text, "fb_at_ready") == ["-10 to 10 mV", "-2.5 *", "no value", "no value", "7.25 *",
                                          "channel", "met"]
    assert cells(text, "wake_up_time")[1] == "18.4"
    assert "marked *" in text


def test_garbled_run_figure_fails(tmp_path, monkeypatch):
    project(tmp_path, VALUES)
    run_folder(tmp_path, "tt", "post.log", "fb_vbl_ready_mv = high\n")
    assert run(tmp_path, monkeypatch, "--runs", "spec") == 1
    assert not (tmp_path / "out.rst").exists()
