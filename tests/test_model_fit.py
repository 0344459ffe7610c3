import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402

MF = {"TAU_F_US": 25.0, "VOV_MF_V": 0.4, "SLEW_MF_V_US": 0.013}
SHAPER = {"TAU_D_NS": 240.0, "TAU_INT_NS": 220.0, "TAU_AMP_NS": 60.0}
STEP = {"FB_MV_MEV": 10.0, "TAU_RISE_NS": 10.0, "FB_SWING_V": 1.4}


def write(path, header, *columns):
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def run(capsys, *argv):
    code = model_fit.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return code, figures, captured.err


def fails(capsys, *argv):
    code, figures, error = run(capsys, *argv)
    assert code != 0
    assert not figures
    assert error.strip()


def fb_record(mev, params, stop, sign=1.0):
    """FB of the CSA twin for a charge at 4 us, baseline 1.5 V."""
    dt = 2e-9
    csa = model_fit.csa_state()
    time = np.arange(0, stop, dt)
    volts = np.empty_like(time)
    for index, now in enumerate(time):
        current = mev * model_fit.MEV_CHARGE / 10e-9 if 4e-6 <= now < 4e-6 + 10e-9 else 0.0
        model_fit.csa_step(csa, current, params, dt)
        volts[index] = 1.5 + sign * csa["y"]
    return time, volts


def csa_files(tmp_path, params, sign=1.0):
    small = write(tmp_path / "small.dat", ["time", "v"], *fb_record(5, params, 60e-6, sign))
    large = write(tmp_path / "large.dat", ["time", "v"], *fb_record(100, params, 250e-6, sign))
    clip = write(tmp_path / "clip.dat", ["time", "v"], *fb_record(250, params, 8e-6, sign))
    drop = model_fit.mf_drop(model_fit.LEAKAGE_OP, params.r0(), params["VOV_MF_V"])
    return small, large, clip, drop


# CSA

def test_csa_known_answer(tmp_path, capsys):
    params = model_fit.Params(STEP, **MF)
    small, large, clip, drop = csa_files(tmp_path, params)
    code, figures, _ = run(capsys, "csa", small, large, clip, "--drop", drop,
                           "--charge-time", 4e-6, "--baseline-before", 3.9e-6)
    assert code == 0
    assert figures["FB_MV_MEV"] == pytest.approx(10.0, rel=0.01)
    assert figures["TAU_RISE_NS"] == pytest.approx(10.0, rel=0.1)
    assert figures["TAU_F_US"] == pytest.approx(25.0, rel=0.03)
    assert figures["VOV_MF_V"] == pytest.approx(0.4, rel=0.1)
    assert figures["SLEW_MF_V_US"] == pytest.approx(0.013, rel=0.15)
    assert figures["FB_SWING_V"] == pytest.approx(1.4, rel=1e-3)


def test_csa_rising_fb_fails(tmp_path, capsys):
    params = model_fit.Params(STEP, **MF)
    small, large, clip, drop = csa_files(tmp_path, params, sign=-1.0)
    fails(capsys, "csa", small, large, clip, "--drop", drop, "--charge-time", 4e-6,
          "--baseline-before", 3.9e-6)


def test_csa_bad_inputs(tmp_path, capsys):
    params = model_fit.Params(STEP, **MF)
    small, large, clip, drop = csa_files(tmp_path, params)
    common = ["--charge-time", 4e-6, "--baseline-before", 3.9e-6]
    fails(capsys, "csa", tmp_path / "absent.dat", large, clip, "--drop", drop, *common)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v\n0 1.5\n1e-6 x\n")
    fails(capsys, "csa", small, garbled, clip, "--drop", drop, *common)
    fails(capsys, "csa", small, large, clip, "--drop", -0.3, *common)
    fails(capsys, "csa", small, large, clip, "--drop", drop, "--charge-time", 4e-6,
          "--baseline-before", 5e-6)


def test_mf_characteristic():
    r0, vov = 5e6, 0.4
    assert model_fit.mf_current(1e-4, vov, r0, vov) == pytest.approx(1e-4 / r0, rel=1e-3)
    assert model_fit.mf_current(-1e-4, vov, r0, vov) == pytest.approx(-1e-4 / r0, rel=1e-3)
    # with VGF settled the drop grows slower than the current; with VGF behind it saturates
    drop = model_fit.mf_drop(70e-9, r0, vov)
    assert drop < 70e-9 * r0
    assert model_fit.mf_current(drop, vov, r0, vov) == pytest.approx(70e-9, rel=1e-9)
    assert model_fit.mf_current(1.0, vov - 1.0, r0, vov) == pytest.approx(vov / (2 * r0), rel=1e-9)


# SHAPER

def channel_record(params, gain, mev, dt=2e-9):
    time = np.arange(0, 12e-6, dt)
    csa = model_fit.csa_state()
    shaper = model_fit.shaper_state()
    fb = np.empty_like(time)
    out = np.empty_like(time)
    for index, now in enumerate(time):
        current = mev * model_fit.MEV_CHARGE / 10e-9 if 6e-6 <= now < 6e-6 + 10e-9 else 0.0
        model_fit.csa_step(csa, current, params, dt)
        fb[index] = 1.5 + csa["y"]
        out[index] = 0.65 + gain * model_fit.shaper_step(shaper, params, dt, csa["y"], csa["e"])
    return time, out, fb


def shaper_files(tmp_path, gain):
    params = model_fit.Params(STEP, **MF, **SHAPER)
    time, out, fb = channel_record(params, gain, 10)
    transfer = write(tmp_path / "transfer.dat", ["time", "out", "fb"], time, out, fb)
    clipped = np.minimum(out + 20 * (out - 0.65), 2.8)
    clip = write(tmp_path / "clip.dat", ["time", "out", "fb"], time, clipped, fb)
    given = tmp_path / "csa.txt"
    given.write_text("".join(f"{name} = {value}\n" for name, value in dict(STEP, **MF).items()))
    return params, transfer, clip, given


def test_shaper_known_answer(tmp_path, capsys):
    gain = -6.0
    params, transfer, clip, given = shaper_files(tmp_path, gain)
    expected = -gain * STEP["FB_MV_MEV"] * model_fit.unit_peak(params, 2e-9)
    code, figures, _ = run(capsys, "shaper", transfer, "--params", given, "--clip", clip,
                           "--charge-time", 6e-6, "--baseline-before", 5.9e-6)
    assert code == 0
    assert expected == pytest.approx(16.5, rel=0.1)
    assert figures["SENS_MV_MEV"] == pytest.approx(expected, rel=0.005)
    assert figures["BASELINE_V"] == pytest.approx(0.65, abs=1e-6)
    assert figures["OUT_MAX_V"] == pytest.approx(2.8, abs=1e-6)
    assert figures["shaper_fit_rms_pct"] < 0.5


def test_shaper_inverted_output(tmp_path, capsys):
    """OUT falling for holes gives a negative sensitivity, not a positive one."""
    _, transfer, _, given = shaper_files(tmp_path, 6.0)
    code, figures, _ = run(capsys, "shaper", transfer, "--params", given,
                           "--charge-time", 6e-6, "--baseline-before", 5.9e-6)
    assert code == 0
    assert figures["SENS_MV_MEV"] < -10


def test_shaper_bad_inputs(tmp_path, capsys):
    _, transfer, clip, given = shaper_files(tmp_path, -6.0)
    common = ["--charge-time", 6e-6, "--baseline-before", 5.9e-6]
    fails(capsys, "shaper", tmp_path / "absent.dat", "--params", given, *common)
    fails(capsys, "shaper", transfer, "--params", tmp_path / "absent.txt", *common)
    partial = tmp_path / "partial.txt"
    partial.write_text("FB_MV_MEV = 10\n")
    fails(capsys, "shaper", transfer, "--params", partial, *common)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(given.read_text() + "TAU_F_US 25\n")
    fails(capsys, "shaper", transfer, "--params", garbled, *common)
    fails(capsys, "shaper", transfer, "--params", given, "--clip", transfer, *common)


# BENCH HELPERS

def test_compose_drops_models_cells_and_supplies(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "parent.spice").write_text(".include leaf.spice\n.subckt parent A\nXl A leaf\n.ends parent\n")
    (spice / "leaf.spice").write_text(".subckt leaf A\nR1 A 0 1k\n.ends leaf\n")
    bench = tmp_path / "bench"
    bench.mkdir()
    deck = bench / "try.sp"
    deck.write_text("* title line\n.lib cornerMOShv.lib mos_tt\n.param vdd=3.3 vddd=1.2 ileak=0\n"
                    ".include ../spice/parent.spice\nXp n parent\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf A\nR1 A 0 2k\n.ends leaf\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=3.0\n")
    out = tmp_path / "run"
    out.mkdir()
    text = model_bench.compose(deck, header, netlist, "/pdk", out).read_text().splitlines()
    assert text[0] == "* title line"
    assert text[1:3] == [f".include {header}", f".include {netlist}"]
    assert ".param ileak=0" in text
    assert not any(line.startswith(".lib") for line in text)
    assert "R1 A 0 1k" not in text
    assert ".subckt parent A" in text


def test_printed_and_pulses():
    assert model_bench.printed("x\nmf_drop_v = 3.1e-01\n", "mf_drop_v") == pytest.approx(0.31)
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("mf_drop = 1\n", "mf_drop_v")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("mf_drop_v = nope\n", "mf_drop_v")
    rows = model_bench.pulses("baseline_v = 0.6\npulse 0 mev 50 before_v 0.6 peak_v 0.83 lowest_fb_v -0.49\n")
    assert rows[0]["peak_v"] == pytest.approx(0.83)
    with pytest.raises(model_bench.BenchError):
        model_bench.pulses("baseline_v = 0.6\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.pulses("pulse 0 mev 50 peak_v x\n")


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) != 0
    captured = capsys.readouterr()
    assert not captured.out.strip()
    assert "SIGNOFF_HEADER" in captured.err


# THE MODEL ITSELF

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("mev", [2.0, 20.0])
def test_model_peak_is_its_sensitivity(tmp_path, mev):
    """The Icarus model's peak per MeV for a small charge is SENS_MV_MEV, with OUT rising."""
    params = dict(STEP, **MF, **SHAPER, SENS_MV_MEV=16.6, BASELINE_V=0.65, OUT_MAX_V=3.0)
    text = model_bench.run_model(params, tmp_path, [(0.0, mev)], ["+cold_cycles=100", "+settle_us=20"])
    row = model_bench.pulses(text)[0]
    assert row["before_v"] == pytest.approx(0.65, abs=1e-4)
    assert 1e3 * row["peak_v"] / mev == pytest.approx(16.6, rel=0.01)
    assert row["lowest_fb_v"] == pytest.approx(-mev * 10e-3, rel=0.02)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_clips(tmp_path):
    params = dict(STEP, **MF, **SHAPER, SENS_MV_MEV=16.6, BASELINE_V=0.65, OUT_MAX_V=2.0)
    text = model_bench.run_model(params, tmp_path, [(0.0, 200.0)], ["+cold_cycles=100", "+settle_us=20"])
    row = model_bench.pulses(text)[0]
    assert row["peak_v"] == pytest.approx(2.0 - 0.65, abs=1e-6)
    assert row["lowest_fb_v"] == pytest.approx(-1.4, abs=1e-6)
