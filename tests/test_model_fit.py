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
from figures import assert_fails, call, write_table as write  # noqa: E402

MF = {"TAU_F_US": 25.0, "VOV_MF_V": 0.4, "SLEW_MF_V_US": 0.013}
SHAPER = {"TAU_D_NS": 240.0, "TAU_INT_NS": 220.0, "TAU_OUT_NS": 60.0}
STEP = {"FB_MV_MEV": 10.0, "TAU_RISE_NS": 10.0, "FB_LIMIT_V": 1.4, "FB_KNEE_ORDER": 12.0}
FB_CHARGES = [50.0, 100.0, 120.0, 130.0, 140.0, 150.0, 170.0, 200.0]
OUT_CHARGES = [50.0, 80.0, 100.0, 110.0, 120.0]
STEPS_FROM = 0.25e-6
OUT_KNEE = {"OUT_LIMIT_V": 3.0, "OUT_KNEE_ORDER": 5.0}
BASELINE = 2.36


def run(capsys, *argv):
    return call(capsys, model_fit.main, argv)


def fails(capsys, *argv):
    assert_fails(capsys, model_fit.main, argv)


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


def fb_steps(tmp_path, params, sign=1.0):
    """FB's deepest drop for each of FB_CHARGES, from the twin with its knee."""
    drops = sign * model_fit.csa_swings(params, FB_CHARGES, start=STEPS_FROM)
    return write(tmp_path / "fb_steps.dat", ["charge_mev", "drop_v"], FB_CHARGES, drops)


def csa_files(tmp_path, params, sign=1.0):
    small = write(tmp_path / "small.dat", ["time", "v"], *fb_record(5, params, 60e-6, sign))
    large = write(tmp_path / "large.dat", ["time", "v"], *fb_record(100, params, 250e-6, sign))
    steps = fb_steps(tmp_path, params, sign)
    drop = model_fit.mf_drop(model_fit.LEAKAGE_OP, params.r0(), params["VOV_MF_V"])
    return small, large, steps, drop


# CSA

def test_csa_known_answer(tmp_path, capsys):
    params = model_fit.Params(STEP, **MF)
    small, large, steps, drop = csa_files(tmp_path, params)
    code, figures, _ = run(capsys, "csa", small, large, steps, "--drop", drop,
                           "--charge-time", 4e-6, "--baseline-before", 3.9e-6,
                           "--steps-from", STEPS_FROM)
    assert code == 0
    assert figures["FB_MV_MEV"] == pytest.approx(10.0, rel=0.01)
    assert figures["TAU_RISE_NS"] == pytest.approx(10.0, rel=0.1)
    assert figures["TAU_F_US"] == pytest.approx(25.0, rel=0.03)
    assert figures["VOV_MF_V"] == pytest.approx(0.4, rel=0.1)
    assert figures["SLEW_MF_V_US"] == pytest.approx(0.013, rel=0.15)
    assert figures["FB_LIMIT_V"] == pytest.approx(1.4, rel=0.01)
    assert figures["FB_KNEE_ORDER"] == pytest.approx(12.0, rel=0.1)
    assert figures["fb_knee_rms_pct"] < 0.2


def test_csa_rising_fb_fails(tmp_path, capsys):
    params = model_fit.Params(STEP, **MF)
    small, large, steps, drop = csa_files(tmp_path, params, sign=-1.0)
    fails(capsys, "csa", small, large, steps, "--drop", drop, "--charge-time", 4e-6,
          "--baseline-before", 3.9e-6, "--steps-from", STEPS_FROM)


def test_csa_knee_follows_the_steps(tmp_path, capsys):
    """A limit twice as high moves the fitted limit with it."""
    params = model_fit.Params(STEP, **MF)
    small, large, _, drop = csa_files(tmp_path, params)
    higher = model_fit.Params(params, FB_LIMIT_V=2.8)
    steps = write(tmp_path / "higher.dat", ["charge_mev", "drop_v"], [50.0, 200.0, 260.0, 300.0, 400.0],
                  model_fit.csa_swings(higher, [50.0, 200.0, 260.0, 300.0, 400.0], start=STEPS_FROM))
    code, figures, _ = run(capsys, "csa", small, large, steps, "--drop", drop,
                           "--charge-time", 4e-6, "--baseline-before", 3.9e-6,
                           "--steps-from", STEPS_FROM)
    assert code == 0
    assert figures["FB_LIMIT_V"] == pytest.approx(2.8, rel=0.02)


def test_csa_steps_without_knee_fail(tmp_path, capsys):
    """Steps that stay on the small-signal line leave the knee unknown."""
    params = model_fit.Params(STEP, **MF)
    small, large, _, drop = csa_files(tmp_path, params)
    linear = model_fit.Params(params, **model_fit.LINEAR_FB)
    steps = write(tmp_path / "linear.dat", ["charge_mev", "drop_v"], FB_CHARGES,
                  model_fit.csa_swings(linear, FB_CHARGES, start=STEPS_FROM))
    fails(capsys, "csa", small, large, steps, "--drop", drop, "--charge-time", 4e-6,
          "--baseline-before", 3.9e-6, "--steps-from", STEPS_FROM)


def test_csa_bad_inputs(tmp_path, capsys):
    params = model_fit.Params(STEP, **MF)
    small, large, steps, drop = csa_files(tmp_path, params)
    common = ["--charge-time", 4e-6, "--baseline-before", 3.9e-6, "--steps-from", STEPS_FROM]
    fails(capsys, "csa", tmp_path / "absent.dat", large, steps, "--drop", drop, *common)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v\n0 1.5\n1e-6 x\n")
    fails(capsys, "csa", small, garbled, steps, "--drop", drop, *common)
    fails(capsys, "csa", small, large, tmp_path / "absent_steps.dat", "--drop", drop, *common)
    garbled_steps = tmp_path / "garbled_steps.dat"
    garbled_steps.write_text("charge_mev drop_v\n50 0.5\n100 one\n150 1.3\n")
    fails(capsys, "csa", small, large, garbled_steps, "--drop", drop, *common)
    wrong_column = tmp_path / "wrong_column.dat"
    wrong_column.write_text(Path(steps).read_text().replace("drop_v", "peak_v"))
    fails(capsys, "csa", small, large, wrong_column, "--drop", drop, *common)
    unordered = tmp_path / "unordered.dat"
    lines = Path(steps).read_text().splitlines()
    unordered.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    fails(capsys, "csa", small, large, unordered, "--drop", drop, *common)
    fails(capsys, "csa", small, large, steps, "--drop", -0.3, *common)
    fails(capsys, "csa", small, large, steps, "--drop", drop, "--charge-time", 4e-6,
          "--baseline-before", 5e-6)


def test_csa_swings_from_a_start():
    """Drops taken from a time on are the twin's drop there, once FB only recovers."""
    params = model_fit.Params(STEP, **MF)
    drops = [-csa["y"] for csa in model_fit.charge_steps(params, 5.0, 2e-9, 2e-6)]
    assert model_fit.csa_swings(params, [5.0])[0] == pytest.approx(max(drops), rel=1e-12)
    assert model_fit.csa_swings(params, [5.0], start=1.5e-6)[0] == pytest.approx(drops[749], rel=1e-12)
    assert drops[749] < 0.995 * max(drops)


def test_mf_characteristic():
    r0, vov = 5e6, 0.4
    assert model_fit.mf_current(1e-4, vov, r0, vov) == pytest.approx(1e-4 / r0, rel=1e-3)
    assert model_fit.mf_current(-1e-4, vov, r0, vov) == pytest.approx(-1e-4 / r0, rel=1e-3)
    # with VGF settled the drop grows slower than the current; with VGF behind it saturates
    drop = model_fit.mf_drop(70e-9, r0, vov)
    assert drop < 70e-9 * r0
    assert model_fit.mf_current(drop, vov, r0, vov) == pytest.approx(70e-9, rel=1e-9)
    assert model_fit.mf_current(1.0, vov - 1.0, r0, vov) == pytest.approx(vov / (2 * r0), rel=1e-9)


# COMPRESSION

def test_compress_known_values():
    assert model_fit.compress(1.4, 1.4, 12.0) == pytest.approx(1.4 / 2 ** (1 / 12), rel=1e-12)
    assert model_fit.compress(0.1, 1.4, 12.0) == pytest.approx(0.1, rel=1e-12)
    assert model_fit.compress(100.0, 1.4, 12.0) == pytest.approx(1.4, rel=1e-9)
    assert model_fit.compress(-2.0, 1.4, 12.0) == -2.0
    # a softer knee compresses more at the same swing
    assert model_fit.compress(1.0, 1.4, 3.0) < model_fit.compress(1.0, 1.4, 12.0)


def test_knee_known_answer():
    linear = np.array([0.5, 1.0, 1.2, 1.4, 1.6, 2.0])
    peaks = 0.98 * np.array([model_fit.compress(x, 1.5, 10.0) for x in linear])
    limit, order, rms = model_fit.fit_knee(linear, peaks, "steps")
    assert limit == pytest.approx(1.5, rel=0.005)
    assert order == pytest.approx(10.0, rel=0.02)
    assert rms < 1e-4


def test_knee_bad_steps():
    linear = np.array([0.5, 1.0, 1.2, 1.4, 1.6, 2.0])
    peaks = np.array([model_fit.compress(x, 1.5, 10.0) for x in linear])
    with pytest.raises(model_fit.FitError):
        model_fit.fit_knee(linear[:2], peaks[:2], "steps")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_knee(linear, -peaks, "steps")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_knee(linear, linear * (1 + 0.05 * linear), "steps")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_knee(linear[::-1], peaks[::-1], "steps")
    with pytest.raises(model_fit.FitError):
        model_fit.fit_knee(linear, np.concatenate([peaks[:-1], [0.8 * peaks[-1]]]), "steps")


# SHAPER

def channel_record(params, gain, mev, dt=2e-9):
    """OUT and FB of the twin for a charge at 6 us; OUT follows FB with gain, so it falls for a
    positive gain."""
    time = np.arange(0, 12e-6, dt)
    csa = model_fit.csa_state()
    shaper = model_fit.shaper_state()
    fb = np.empty_like(time)
    out = np.empty_like(time)
    for index, now in enumerate(time):
        current = mev * model_fit.MEV_CHARGE / 10e-9 if 6e-6 <= now < 6e-6 + 10e-9 else 0.0
        model_fit.csa_step(csa, current, params, dt)
        fb[index] = 1.5 + csa["y"]
        out[index] = BASELINE + gain * model_fit.shaper_step(shaper, params, dt, csa["y"], csa["e"])
    return time, out, fb


def shaper_files(tmp_path, gain):
    params = model_fit.Params(STEP, **MF, **SHAPER)
    time, out, fb = channel_record(params, gain, 10)
    transfer = write(tmp_path / "transfer.dat", ["time", "out", "fb"], time, out, fb)
    clipped = np.maximum(out + 20 * (out - BASELINE), 0.3)
    clip = write(tmp_path / "clip.dat", ["time", "out", "fb"], time, clipped, fb)
    given = tmp_path / "csa.txt"
    given.write_text("".join(f"{name} = {value}\n" for name, value in dict(STEP, **MF).items()))
    return params, transfer, clip, given


def record_fall_mv(path):
    """OUT's deepest fall below its level at 5.9 us, in mV."""
    table = np.loadtxt(path, skiprows=1)
    base = np.interp(5.9e-6, table[:, 0], table[:, 1])
    return 1e3 * (base - table[table[:, 0] >= 6e-6, 1].min())


def out_steps(tmp_path, params, knee):
    """OUT's falls for OUT_CHARGES: the twin's, through the given knee."""
    sensitivity = 6.0 * STEP["FB_MV_MEV"] * model_fit.unit_peak(params, 2e-9)
    linear = model_fit.out_swings(model_fit.Params(params, SENS_MV_MEV=sensitivity), OUT_CHARGES, 2e-9)
    peaks = [model_fit.compress(x, knee["OUT_LIMIT_V"], knee["OUT_KNEE_ORDER"]) for x in linear]
    return write(tmp_path / "out_steps.dat", ["charge_mev", "peak_v"], OUT_CHARGES, peaks)


def test_shaper_known_answer(tmp_path, capsys):
    gain = 6.0
    params, transfer, clip, given = shaper_files(tmp_path, gain)
    fall_mv = record_fall_mv(transfer)
    code, figures, _ = run(capsys, "shaper", transfer, "--params", given, "--clip", clip,
                           "--charge-time", 6e-6, "--baseline-before", 5.9e-6)
    assert code == 0
    # the twin's own small-signal fall, which the 10 MeV pulse follows within its Mf's bend
    expected = gain * STEP["FB_MV_MEV"] * model_fit.unit_peak(params, 2e-9)
    assert expected == pytest.approx(16.5, rel=0.1)
    assert fall_mv / 10 == pytest.approx(expected, rel=0.005)
    assert figures["SENS_MV_MEV"] == pytest.approx(fall_mv / 10, rel=1e-6)
    assert figures["TAU_OUT_NS"] == pytest.approx(60.0, rel=0.05)
    assert figures["BASELINE_V"] == pytest.approx(BASELINE, abs=1e-6)
    assert figures["OUT_MIN_V"] == pytest.approx(0.3, abs=1e-6)
    assert figures["shaper_fit_rms_pct"] < 0.5


def test_shaper_charge_scales_the_sensitivity(tmp_path, capsys):
    _, transfer, _, given = shaper_files(tmp_path, 6.0)
    common = ["--charge-time", 6e-6, "--baseline-before", 5.9e-6]
    _, ten, _ = run(capsys, "shaper", transfer, "--params", given, *common)
    code, twenty, _ = run(capsys, "shaper", transfer, "--params", given, "--mev", 20, *common)
    assert code == 0
    assert twenty["SENS_MV_MEV"] == pytest.approx(ten["SENS_MV_MEV"] / 2, rel=1e-9)


def test_shaper_knee_known_answer(tmp_path, capsys):
    params, transfer, clip, given = shaper_files(tmp_path, 6.0)
    steps = out_steps(tmp_path, params, OUT_KNEE)
    code, figures, _ = run(capsys, "shaper", transfer, "--params", given, "--clip", clip, "--steps", steps,
                           "--charge-time", 6e-6, "--baseline-before", 5.9e-6)
    assert code == 0
    # the steps scale with the twin's sensitivity and the fit with the pulse's own, so the limit and
    # order move together by a little
    assert figures["OUT_LIMIT_V"] == pytest.approx(3.0, rel=0.03)
    assert figures["OUT_KNEE_ORDER"] == pytest.approx(5.0, rel=0.06)
    assert figures["out_knee_rms_pct"] < 0.05
    top = 2.0
    assert model_fit.compress(top, figures["OUT_LIMIT_V"], figures["OUT_KNEE_ORDER"]) == \
        pytest.approx(model_fit.compress(top, 3.0, 5.0), rel=5e-4)
    assert figures["OUT_MIN_V"] == pytest.approx(0.3, abs=1e-6)


def test_shaper_knee_doubled_limit(tmp_path, capsys):
    params, transfer, _, given = shaper_files(tmp_path, 6.0)
    knee = dict(OUT_KNEE, OUT_LIMIT_V=6.0)
    charges = [100.0, 200.0, 250.0, 300.0]
    sensitivity = 6.0 * STEP["FB_MV_MEV"] * model_fit.unit_peak(params, 2e-9)
    wide = model_fit.Params(params, FB_LIMIT_V=100.0, SENS_MV_MEV=sensitivity)
    linear = model_fit.out_swings(wide, charges, 2e-9)
    steps = write(tmp_path / "wide.dat", ["charge_mev", "peak_v"], charges,
                  [model_fit.compress(x, 6.0, knee["OUT_KNEE_ORDER"]) for x in linear])
    given.write_text(given.read_text().replace("FB_LIMIT_V = 1.4", "FB_LIMIT_V = 100.0"))
    code, figures, _ = run(capsys, "shaper", transfer, "--params", given, "--steps", steps,
                           "--charge-time", 6e-6, "--baseline-before", 5.9e-6)
    assert code == 0
    assert figures["OUT_LIMIT_V"] == pytest.approx(6.0, rel=0.02)


def test_shaper_rising_output_fails(tmp_path, capsys):
    """OUT rising for holes is the old chain's sign, and no sensitivity comes of it."""
    _, transfer, _, given = shaper_files(tmp_path, -6.0)
    fails(capsys, "shaper", transfer, "--params", given, "--charge-time", 6e-6, "--baseline-before", 5.9e-6)


def test_shaper_bad_inputs(tmp_path, capsys):
    _, transfer, clip, given = shaper_files(tmp_path, 6.0)
    common = ["--charge-time", 6e-6, "--baseline-before", 5.9e-6]
    fails(capsys, "shaper", tmp_path / "absent.dat", "--params", given, *common)
    garbled_transfer = tmp_path / "garbled_transfer.dat"
    lines = Path(transfer).read_text().splitlines()
    garbled_transfer.write_text("\n".join(lines[:3000] + [lines[3000].split()[0] + " 2.3 x"] + lines[3001:]) + "\n")
    fails(capsys, "shaper", garbled_transfer, "--params", given, *common)
    fails(capsys, "shaper", transfer, "--params", tmp_path / "absent.txt", *common)
    partial = tmp_path / "partial.txt"
    partial.write_text("FB_MV_MEV = 10\n")
    fails(capsys, "shaper", transfer, "--params", partial, *common)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(given.read_text() + "TAU_F_US 25\n")
    fails(capsys, "shaper", transfer, "--params", garbled, *common)
    fails(capsys, "shaper", transfer, "--params", given, "--mev", 0, *common)

    # a clip run that never falls to a floor, and one that rises
    fails(capsys, "shaper", transfer, "--params", given, "--clip", transfer, *common)
    time, out = np.loadtxt(clip, skiprows=1)[:, :2].T
    rising = write(tmp_path / "rising_clip.dat", ["time", "out"], time, 2 * BASELINE - out)
    fails(capsys, "shaper", transfer, "--params", given, "--clip", rising, *common)

    fails(capsys, "shaper", transfer, "--params", given, "--steps", tmp_path / "absent.dat", *common)
    steps = out_steps(tmp_path, model_fit.Params(STEP, **MF, **SHAPER), OUT_KNEE)
    fails(capsys, "shaper", transfer, "--params", partial, "--steps", steps, *common)
    no_knee = tmp_path / "no_knee.txt"
    no_knee.write_text("".join(line + "\n" for line in given.read_text().splitlines()
                               if not line.startswith("FB_")))
    fails(capsys, "shaper", transfer, "--params", no_knee, "--steps", steps, *common)
    rising_steps = write(tmp_path / "rising_steps.dat", ["charge_mev", "peak_v"], OUT_CHARGES,
                         [-0.5, -0.8, -1.0, -1.1, -1.2])
    fails(capsys, "shaper", transfer, "--params", given, "--steps", rising_steps, *common)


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


def test_compose_sets_parameters(tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    deck = bench / "try.sp"
    deck.write_text("* title line\n.param vdd=3.3 qmev=5\n.param vbl_v=1.5 vcm_v=1.5\nVbl vbl 0 {vbl_v}\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf A\nR1 A 0 2k\n.ends leaf\n")
    out = tmp_path / "run"
    out.mkdir()
    text = model_bench.compose(deck, tmp_path / "header.spice", netlist, "/pdk", out,
                               {"vbl_v": 1.709648, "VCM_V": 1.69}).read_text().splitlines()
    assert ".param vbl_v=1.709648 vcm_v=1.69" in text
    assert ".param qmev=5" in text
    with pytest.raises(model_bench.BenchError):
        model_bench.compose(deck, tmp_path / "header.spice", netlist, "/pdk", out, {"vref_v": 1.2})


def test_compare_takes_the_fall(tmp_path, monkeypatch):
    """The transistors' 50 MeV pulse is sized as OUT's fall, as the model's is."""
    time = np.arange(0, 9e-6, 5e-9)
    after = np.clip(time - 6e-6, 0, None) / 0.7e-6
    falling = 2.36 - 0.82 * after * np.exp(1 - after)
    record = {}

    def simulate(deck, folder):
        write(Path(folder) / "gain.dat", ["time", "v"], time, record["out"])
        return ""

    monkeypatch.setattr(model_bench, "simulate", simulate)
    monkeypatch.setattr(model_bench, "run_model", lambda *args, **kwargs:
                        "pulse 0 mev 50 before_v 2.36 peak_v 0.83 lowest_fb_v -0.49\n")
    env = {"SIGNOFF_DIR": str(tmp_path)}
    decks = {"gain": tmp_path / "gain.sp"}
    record["out"] = falling
    figures = model_bench.compare(env, {}, decks)
    assert figures["transistor_peak_v"] == pytest.approx(0.82, rel=1e-3)
    assert figures["model_peak_v"] == 0.83
    assert figures["peak_err_pct"] == pytest.approx(100 * 0.01 / 0.82, rel=1e-2)

    record["out"] = 2 * 2.36 - falling
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.compare(env, {}, decks)


def test_printed_and_pulses():
    assert model_bench.printed("x\nmf_drop_v = 3.1e-01\n", "mf_drop_v") == pytest.approx(0.31)
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("mf_drop = 1\n", "mf_drop_v")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("mf_drop_v = nope\n", "mf_drop_v")
    rows = model_bench.pulses("baseline_v = 2.36\npulse 0 mev 50 before_v 2.36 peak_v 0.83 lowest_fb_v -0.49\n")
    assert rows[0]["peak_v"] == pytest.approx(0.83)
    with pytest.raises(model_bench.BenchError):
        model_bench.pulses("baseline_v = 2.36\n")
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

def model_params(**changes):
    params = model_fit.Params(STEP, **MF, **SHAPER, SENS_MV_MEV=16.6, BASELINE_V=BASELINE, OUT_MIN_V=0.05)
    params.update(changes)
    return params


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("mev", [2.0, 20.0])
def test_model_peak_is_its_sensitivity(tmp_path, mev):
    """The Icarus model's fall at its peak per MeV for a small charge is SENS_MV_MEV."""
    text = model_bench.run_model(model_params(), tmp_path, [(0.0, mev)], ["+cold_cycles=100", "+settle_us=20"])
    row = model_bench.pulses(text)[0]
    assert row["before_v"] == pytest.approx(BASELINE, abs=1e-4)
    assert 1e3 * row["peak_v"] / mev == pytest.approx(16.6, rel=0.01)
    assert row["lowest_fb_v"] == pytest.approx(-mev * 10e-3, rel=0.02)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_falls(tmp_path):
    """OUT goes below its baseline by the pulse and comes back above its lowest level."""
    folder = tmp_path / "run"
    folder.mkdir()
    text = model_bench.run_model(model_params(), folder, [(0.0, 20.0), (0.0, 20.0)],
                                 ["+cold_cycles=100", "+settle_us=20", "+window_us=20"])
    first, second = model_bench.pulses(text)
    assert first["peak_v"] == pytest.approx(0.332, rel=0.01)
    # the second charge starts from the recovered baseline, within the undershoot
    assert second["before_v"] == pytest.approx(BASELINE, abs=2e-3)
    assert second["peak_v"] == pytest.approx(first["peak_v"], rel=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_clips(tmp_path):
    """FB tends to its limit and OUT stops at int2's floor."""
    text = model_bench.run_model(model_params(OUT_MIN_V=1.2), tmp_path, [(0.0, 200.0)],
                                 ["+cold_cycles=100", "+settle_us=20"])
    row = model_bench.pulses(text)[0]
    assert row["peak_v"] == pytest.approx(BASELINE - 1.2, abs=1e-6)
    assert row["lowest_fb_v"] == pytest.approx(-model_fit.compress(2.0, 1.4, 12.0), rel=0.003)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
@pytest.mark.parametrize("mev", [60.0, 120.0])
def test_model_knees_match_the_twin(tmp_path, mev):
    """The Icarus model compresses FB and OUT as the fit's twin does."""
    params = model_params(**OUT_KNEE, FB_LIMIT_V=1.2)
    text = model_bench.run_model(params, tmp_path, [(0.0, mev)], ["+cold_cycles=100", "+settle_us=20"])
    row = model_bench.pulses(text)[0]
    linear = model_fit.out_swings(params, [mev], 2e-9)[0]
    expected = model_fit.compress(linear, OUT_KNEE["OUT_LIMIT_V"], OUT_KNEE["OUT_KNEE_ORDER"])
    assert row["peak_v"] == pytest.approx(expected, rel=0.002)
    assert row["lowest_fb_v"] == pytest.approx(-model_fit.csa_swings(params, [mev])[0], rel=0.002)
    if mev > 100:
        assert row["peak_v"] < 0.95 * 16.6e-3 * mev


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_linearity_known_answer(tmp_path):
    """The model's INL is that of its OUT knee on the small-signal line, and near zero without it."""
    params = model_params(FB_LIMIT_V=100.0, OUT_LIMIT_V=2.0, OUT_KNEE_ORDER=4.0)
    charges = np.array(model_bench.LINEARITY_MEV)
    peaks = np.array([model_fit.compress(16.6e-3 * mev, 2.0, 4.0) for mev in charges])
    slope, offset = np.polyfit(charges, peaks, 1)
    expected = 100 * np.max(np.abs(peaks - offset - slope * charges)) / (slope * charges.max())
    assert expected > 1.0
    figures = model_bench.model_linearity(params, tmp_path)
    assert figures["model_inl_pct"] == pytest.approx(expected, rel=0.05)
    assert figures["model_slope_mv_mev"] == pytest.approx(1e3 * slope, rel=0.01)
    straight = model_bench.model_linearity(dict(params, OUT_LIMIT_V=100.0), tmp_path)
    assert straight["model_inl_pct"] < 0.1
    assert straight["model_slope_mv_mev"] == pytest.approx(16.6, rel=0.01)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_linearity_bad_params(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.model_linearity({"NO_SUCH_PARAMETER": 1.0}, tmp_path)
