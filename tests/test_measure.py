import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import settled  # noqa: E402
from figures import assert_fails, call, write_table as write  # noqa: E402

TAU = 330e-9


def run(capsys, *argv):
    return call(capsys, measure.main, argv)


def fails(capsys, *argv):
    assert_fails(capsys, measure.main, argv)


def shaper(t, start, peak):
    """CR-RC^2 pulse with its peak at 2 tau after start."""
    x = np.clip((t - start) / TAU, 0, None)
    return peak * x ** 2 * np.exp(-x) / (4 * math.exp(-2))


# INL

CHARGES = np.array([0.0, 25.0, 50.0, 75.0, 100.0])
RESIDUAL = np.array([1.0, -3.0, 2.0, 1.0, -1.0])   # orthogonal to 1 and the charge


@pytest.mark.parametrize("residual", [RESIDUAL, RESIDUAL[::-1], -RESIDUAL])
def test_inl(tmp_path, capsys, residual):
    peaks = 0.0166 * CHARGES + 1e-3 * residual
    path = write(tmp_path / "inl.txt", ["charge_mev", "peak_v"], CHARGES, peaks)
    code, figures, _ = run(capsys, "inl", path)
    assert code == 0
    assert figures["inl_pct"] == pytest.approx(100 * 3e-3 / 1.66, rel=1e-4)
    assert figures["slope_mv_mev"] == pytest.approx(16.6, rel=1e-6)


def test_inl_prefix(tmp_path, capsys):
    path = write(tmp_path / "inl.txt", ["charge_mev", "peak_v"], CHARGES, 0.0166 * CHARGES)
    code, figures, _ = run(capsys, "inl", "--prefix", "lin_", path)
    assert code == 0
    assert set(figures) == {"lin_inl_pct", "lin_slope_mv_mev"}


def test_inl_failures(tmp_path, capsys):
    fails(capsys, "inl", tmp_path / "absent.txt")
    fails(capsys, "inl", write(tmp_path / "a.txt", ["charge", "peak_v"], CHARGES, CHARGES))
    garbled = tmp_path / "b.txt"
    garbled.write_text("charge_mev peak_v\n1 0.1\n2 abc\n3 0.3\n")
    fails(capsys, "inl", garbled)
    fails(capsys, "inl", write(tmp_path / "c.txt", ["charge_mev", "peak_v"], CHARGES[:2], CHARGES[:2]))
    fails(capsys, "inl", write(tmp_path / "d.txt", ["charge_mev", "peak_v"], CHARGES, 0 * CHARGES))


# PHASE MARGIN

def loop_file(path, log_nodes, log_magnitude, phase_deg):
    log_f = np.round(np.arange(3.0, 8.0001, 0.01), 6)
    magnitude = 10 ** np.interp(log_f, log_nodes, log_magnitude)
    phase = np.radians(np.interp(log_f, log_nodes, phase_deg))
    loop = magnitude * np.exp(1j * phase)
    return write(path, ["frequency", "re", "im"], 10 ** log_f, loop.real, loop.imag)


def test_pm_integrator_with_delay(tmp_path, capsys):
    frequency = np.logspace(3, 8, 2001)
    delay = (30 / 360) / 1e6
    loop = 1e6 / (1j * frequency) * np.exp(-2j * np.pi * frequency * delay)
    path = write(tmp_path / "t.txt", ["frequency", "re", "im"], frequency, loop.real, loop.imag)
    code, figures, _ = run(capsys, "pm", path)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(60, abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(1e6, rel=1e-3)


def test_pm_unwraps_past_180(tmp_path, capsys):
    frequency = np.logspace(3, 8, 2001)
    delay = (110 / 360) / 1e6
    loop = 1e6 / (1j * frequency) * np.exp(-2j * np.pi * frequency * delay)
    path = write(tmp_path / "t.txt", ["frequency", "re", "im"], frequency, loop.real, loop.imag)
    code, figures, _ = run(capsys, "pm", path)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(-20, abs=0.2)


NODES = [3.0, 4.5, 5.5, 6.0, 7.0, 8.0]
MAGNITUDE = [2.0, 0.5, -0.5, 0.5, -0.5, -2.0]     # crossings at 10^5, 10^5.75, 10^6.5


@pytest.mark.parametrize("phase, margin, ugf", [
    ([-90, -115, -125, -135, -155, -200], 35, 10 ** 6.5),
    ([-90, -140, -150, -110, -130, -180], 35, 1e5),
])
def test_pm_worst_of_several_crossings(tmp_path, capsys, phase, margin, ugf):
    path = loop_file(tmp_path / "t.txt", NODES, MAGNITUDE, phase)
    code, figures, _ = run(capsys, "pm", path)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(margin, abs=1e-6)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=1e-6)


def test_pm_failures(tmp_path, capsys):
    fails(capsys, "pm", loop_file(tmp_path / "high.txt", [3, 8], [3, 1], [-90, -150]))
    fails(capsys, "pm", write(tmp_path / "cols.txt", ["frequency", "re"], [1, 2], [1, 2]))
    fails(capsys, "pm", tmp_path / "absent.txt")
    garbled = tmp_path / "g.txt"
    garbled.write_text("frequency re im\n1e3 10 -1\n1e4 x -1\n")
    fails(capsys, "pm", garbled)


# CLOSED-LOOP PEAKING

FREQUENCIES = np.logspace(3, 9, 601)


def transimpedance(damping, natural_hz=30e6, cf=4.4e-12):
    """An integrator on Cf behind a second-order loop, |Z| at each frequency."""
    s = 2j * np.pi * FREQUENCIES
    w0 = 2 * np.pi * natural_hz
    return np.abs(1 / (s * cf) / (1 + 2 * damping * s / w0 + (s / w0) ** 2))


@pytest.mark.parametrize("damping", [0.3, 0.5])
def test_peaking(tmp_path, capsys, damping):
    path = write(tmp_path / "closed.dat", ["frequency", "mag"], FREQUENCIES, transimpedance(damping))
    code, figures, _ = run(capsys, "peaking", path, "--reference-hz", 3e5)
    assert code == 0
    peak = 1 / (2 * damping * math.sqrt(1 - damping ** 2))
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(peak), abs=0.02)
    assert figures["peak_hz"] == pytest.approx(30e6 * math.sqrt(1 - 2 * damping ** 2), rel=0.03)


def test_peaking_of_a_damped_loop(tmp_path, capsys):
    path = write(tmp_path / "closed.dat", ["frequency", "mag"], FREQUENCIES, transimpedance(1.0))
    code, figures, _ = run(capsys, "peaking", path, "--reference-hz", 3e5)
    assert code == 0
    assert abs(figures["peaking_db"]) < 0.01


def test_peaking_failures(tmp_path, capsys):
    fails(capsys, "peaking", tmp_path / "absent.dat", "--reference-hz", 3e5)
    path = write(tmp_path / "closed.dat", ["frequency", "mag"], FREQUENCIES, transimpedance(0.5))
    fails(capsys, "peaking", path, "--reference-hz", 10)
    fails(capsys, "peaking", path, "--reference-hz", 2e9)
    flat = write(tmp_path / "zero.dat", ["frequency", "mag"], FREQUENCIES, 0 * FREQUENCIES)
    fails(capsys, "peaking", flat, "--reference-hz", 3e5)
    (tmp_path / "garbled.dat").write_text("frequency mag\n1e3 high\n")
    fails(capsys, "peaking", tmp_path / "garbled.dat", "--reference-hz", 3e5)


# ENC

def test_enc(capsys):
    code, figures, _ = run(capsys, "enc", "1e-3", "2e-6")
    assert code == 0
    assert figures["enc_e"] == pytest.approx(500)


def test_enc_failures(capsys):
    fails(capsys, "enc", "abc", "2e-6")
    fails(capsys, "enc", "1e-3", "0")


# PULSE

def pulse_answer(level):
    """x = t/tau where the normalised CR-RC^2 pulse falls to level after its peak."""
    shape = lambda x: x ** 2 * math.exp(-x) / (4 * math.exp(-2)) - level
    return optimize.brentq(shape, 2.0, 60.0)


def rise_answer():
    shape = lambda x, level: x ** 2 * math.exp(-x) / (4 * math.exp(-2)) - level
    return TAU * (optimize.brentq(shape, 1e-6, 2.0, args=(0.9,))
                  - optimize.brentq(shape, 1e-6, 2.0, args=(0.1,)))


@pytest.mark.parametrize("peak, polarity", [(0.083, []), (0.083, ["--polarity", "rising"]),
                                            (-0.5, ["--polarity", "falling"])])
def test_pulse(tmp_path, capsys, peak, polarity):
    time = np.arange(0, 40e-6, 1e-9)
    volts = 0.6 + shaper(time, 1e-6, peak)
    path = write(tmp_path / "p.txt", ["time", "v"], time, volts)
    code, figures, _ = run(capsys, "pulse", path, "--charge-time", 1e-6,
                           "--baseline-before", 0.9e-6, "--recovery", *polarity)
    assert code == 0
    assert figures["peak_v"] == pytest.approx(abs(peak), rel=1e-5)
    assert figures["tp_ns"] == pytest.approx(660, abs=0.5)
    assert figures["rise_ns"] == pytest.approx(1e9 * rise_answer(), abs=0.5)
    assert figures["recovery_us"] == pytest.approx(1e6 * TAU * pulse_answer(0.01), abs=2e-3)


@pytest.mark.parametrize("peak, polarity", [(-0.5, "rising"), (0.083, "falling")])
def test_pulse_of_the_wrong_sign(tmp_path, capsys, peak, polarity):
    time = np.arange(0, 40e-6, 1e-9)
    path = write(tmp_path / "p.txt", ["time", "v"], time, 0.6 + shaper(time, 1e-6, peak))
    code, figures, error = call(capsys, measure.main, ["pulse", path, "--charge-time", 1e-6,
                                                       "--baseline-before", 0.9e-6, "--mev", 5,
                                                       "--polarity", polarity])
    assert code != 0 and not figures
    assert f"{polarity} pulse is expected" in error


def test_pulse_with_an_undershoot(tmp_path, capsys):
    # a falling pulse followed by a rising one a fifth of its size
    time = np.arange(0, 40e-6, 1e-9)
    volts = 2.4 + shaper(time, 1e-6, -0.5) + shaper(time, 3e-6, 0.1)
    path = write(tmp_path / "p.txt", ["time", "v"], time, volts)
    code, figures, _ = run(capsys, "pulse", path, "--charge-time", 1e-6, "--baseline-before", 0.9e-6,
                           "--polarity", "falling")
    assert code == 0
    assert figures["peak_v"] == pytest.approx(0.5, rel=2e-3)
    assert figures["tp_ns"] == pytest.approx(660, abs=5)
    fails(capsys, "pulse", path, "--charge-time", 1e-6, "--baseline-before", 0.9e-6)


def test_pulse_without_recovery(tmp_path, capsys):
    time = np.arange(0, 3e-6, 1e-9)
    path = write(tmp_path / "p.txt", ["time", "v"], time, shaper(time, 1e-6, 0.1))
    code, figures, _ = run(capsys, "pulse", path, "--charge-time", 1e-6, "--baseline-before", 1e-6)
    assert code == 0
    assert "recovery_us" not in figures


def test_pulse_failures(tmp_path, capsys):
    time = np.arange(0, 3e-6, 1e-9)
    flat = write(tmp_path / "flat.txt", ["time", "v"], time, 0.6 + 0 * time)
    fails(capsys, "pulse", flat, "--charge-time", 1e-6, "--baseline-before", 0.9e-6)
    short = write(tmp_path / "short.txt", ["time", "v"], time, shaper(time, 1e-6, 0.1))
    fails(capsys, "pulse", short, "--charge-time", 1e-6, "--baseline-before", 0.9e-6, "--recovery")
    rising = write(tmp_path / "rising.txt", ["time", "v"], time, shaper(time, 2.5e-6, 0.1))
    fails(capsys, "pulse", rising, "--charge-time", 2.5e-6, "--baseline-before", 2e-6)
    fails(capsys, "pulse", write(tmp_path / "cols.txt", ["time", "out"], time, time),
          "--charge-time", 1e-6, "--baseline-before", 0.9e-6)
    fails(capsys, "pulse", tmp_path / "absent.txt", "--charge-time", 1e-6, "--baseline-before", 0)


# WAKE

PULSES = (14.5e-6, 24.5e-6, 40e-6)
CHANNEL = ["time", "v(out)", "v(ready)", "v(pd)", "i(vdda)"]


def channel(ready_peak=0.0834, supply=-2.9e-3, sign=1, baseline=0.6):
    """OUT settles by 4 mV onto its baseline 6 us after READY and carries three pulses of 0.0834 V
    (or ready_peak), 0.84 V and 0.0830 V in the direction of sign."""
    time = np.round(np.arange(0, 60e-6, 5e-9), 12)
    pd = np.interp(time, [2e-6, 2.01e-6], [1.2, 0.0])
    ready = np.interp(time, [14e-6, 14.01e-6], [0.0, 1.2])
    out = np.interp(time, [20e-6, 21e-6], [baseline + 0.004, baseline])
    for start, peak in zip(PULSES, (ready_peak, 0.84, 0.0830)):
        out = out + shaper(time, start, sign * peak)
    current = np.where(time < 14e-6, -2e-6, supply)
    return time, out, ready, pd, current


def wake_file(path, **options):
    return write(path, CHANNEL, *channel(**options))


def settled_file(path, text="settled_out_v = 0.6157"):
    path.write_text(text + "\n")
    return str(path)


def wake(capsys, path, *extra, settled=None):
    settled = settled or settled_file(Path(path).with_name("settled.txt"))
    return run(capsys, "wake", path, "--settled", settled, "--vdda", 3.3, "--vddd", 1.2,
               "--pulses", *PULSES, *extra)


@pytest.mark.parametrize("ready_peak", [0.0834, 0.0826])
def test_wake(tmp_path, capsys, ready_peak):
    code, figures, _ = wake(capsys, wake_file(tmp_path / "w.txt", ready_peak=ready_peak))
    assert code == 0
    assert figures["wake_us"] == pytest.approx(12.0, abs=1e-6)
    assert figures["out_ready_v"] == pytest.approx(0.604, abs=1e-9)
    assert figures["settled_out_v"] == 0.6157
    assert figures["baseline_err_mv"] == pytest.approx(11.7, abs=1e-6)
    assert figures["baseline_window_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["peak_err_pct"] == pytest.approx(100 * 0.0004 / 0.083, rel=1e-3)
    assert figures["sens_mv_mev"] == pytest.approx(16.8, rel=1e-4)
    assert figures["power_mw"] == pytest.approx(2.9e-3 * 3.3 * 1e3, rel=1e-6)


@pytest.mark.parametrize("settled, error_mv", [(0.5923, 11.7), (0.6157, 11.7), (0.604, 0.0)])
def test_wake_baseline_either_side(tmp_path, capsys, settled, error_mv):
    path = wake_file(tmp_path / "w.txt")
    settled = settled_file(tmp_path / "s.txt", f"settled_out_v = {settled}")
    code, figures, _ = wake(capsys, path, settled=settled)
    assert code == 0
    assert figures["baseline_err_mv"] == pytest.approx(error_mv, abs=1e-6)


@pytest.mark.parametrize("ready_peak", [0.0834, 0.0826])
def test_wake_falling(tmp_path, capsys, ready_peak):
    path = wake_file(tmp_path / "w.txt", ready_peak=ready_peak, sign=-1, baseline=2.4)
    settled = settled_file(tmp_path / "s.txt", "settled_out_v = 2.4157")
    code, figures, _ = wake(capsys, path, "--polarity", "falling", settled=settled)
    assert code == 0
    assert figures["baseline_err_mv"] == pytest.approx(11.7, abs=1e-6)
    assert figures["peak_err_pct"] == pytest.approx(100 * 0.0004 / 0.083, rel=1e-3)
    assert figures["sens_mv_mev"] == pytest.approx(16.8, rel=1e-4)


@pytest.mark.parametrize("sign, polarity", [(-1, []), (-1, ["--polarity", "rising"]),
                                            (1, ["--polarity", "falling"])])
def test_wake_pulses_of_the_wrong_sign(tmp_path, capsys, sign, polarity):
    path = wake_file(tmp_path / "w.txt", sign=sign)
    code, figures, error = wake(capsys, path, *polarity)
    assert code != 0 and not figures
    assert "pulse is expected" in error


def test_wake_without_an_operating_point(tmp_path, capsys):
    settled = settled_file(tmp_path / "s.txt",
                           "no operating point: Error: Transient op failed, timestep too small")
    code, figures, error = wake(capsys, wake_file(tmp_path / "w.txt"), settled=settled)
    assert code == 0
    assert "baseline_err_mv" not in figures and "settled_out_v" not in figures
    assert "timestep too small" in error
    assert figures["baseline_window_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["sens_mv_mev"] == pytest.approx(16.8, rel=1e-4)
    assert {"wake_us", "peak_err_pct", "power_mw"} <= set(figures)


@pytest.mark.parametrize("text", ["", "settled_out_v = ", "settled_out_v = 0.66e-0l", "settled_out_v = nan",
                                  "settled_out_v = 0.66\nsettled_out_v = 0.67", "0.6648",
                                  "settled.py: no such file: run.sp"])
def test_wake_with_a_garbled_settled_file(tmp_path, capsys, text):
    path = wake_file(tmp_path / "w.txt")
    fails(capsys, "wake", path, "--settled", settled_file(tmp_path / "s.txt", text), "--vdda", 3.3,
          "--vddd", 1.2, "--pulses", *PULSES)


def test_wake_windows(tmp_path, capsys):
    path = wake_file(tmp_path / "w.txt")
    code, figures, _ = wake(capsys, path, "--final-window", 55e-6, 59e-6,
                            "--power-window", 50e-6, 55e-6)
    assert code == 0
    assert figures["power_mw"] == pytest.approx(9.57, rel=1e-6)


def test_wake_failures(tmp_path, capsys):
    settled = settled_file(tmp_path / "settled.txt")
    fails(capsys, "wake", tmp_path / "absent.txt", "--settled", settled, "--vdda", 3.3, "--vddd", 1.2,
          "--pulses", *PULSES)
    fails(capsys, "wake", wake_file(tmp_path / "w.txt"), "--settled", tmp_path / "absent.txt",
          "--vdda", 3.3, "--vddd", 1.2, "--pulses", *PULSES)
    wrong_sign = wake_file(tmp_path / "sign.txt", supply=2.9e-3)
    assert wake(capsys, wrong_sign)[0] != 0

    time, out, ready, pd, current = channel()
    never = write(tmp_path / "never.txt", CHANNEL, time, out, 0 * ready, pd, current)
    assert wake(capsys, never)[0] != 0
    missing = write(tmp_path / "missing.txt", ["time", "v(out)", "v(ready)", "i(vdda)"],
                    time, out, ready, current)
    assert wake(capsys, missing)[0] != 0
    quiet = write(tmp_path / "quiet.txt", CHANNEL, time, 0.6 + 0 * out, ready, pd, current)
    assert wake(capsys, quiet)[0] != 0
    early = wake(capsys, wake_file(tmp_path / "early.txt"), "--power-window", 10e-6, 20e-6)
    assert early[0] != 0


@pytest.mark.parametrize("peak, polarity", [(0.83, "rising"), (-0.5, "falling")])
def test_pulse_sensitivity(tmp_path, capsys, peak, polarity):
    time = np.arange(0, 4e-6, 1e-9)
    path = write(tmp_path / "p.txt", ["time", "v"], time, 0.6 + shaper(time, 1e-6, peak))
    code, figures, _ = run(capsys, "pulse", path, "--charge-time", 1e-6, "--baseline-before", 0.9e-6,
                           "--mev", 50, "--polarity", polarity)
    assert code == 0
    assert figures["sens_mv_mev"] == pytest.approx(20 * abs(peak), rel=1e-5)
    fails(capsys, "pulse", path, "--charge-time", 1e-6, "--baseline-before", 0.9e-6, "--mev", 0,
          "--polarity", polarity)


def test_wake_after_an_earlier_release(tmp_path, capsys):
    time, out, ready, pd, current = channel()
    pd = np.where((time > 0.5e-6) & (time < 1e-6), 0.0, pd)
    path = write(tmp_path / "w.txt", CHANNEL, time, out, ready, pd, current)
    code, figures, _ = wake(capsys, path)
    assert code == 0
    assert figures["wake_us"] == pytest.approx(13.5, abs=5e-3)
    code, figures, _ = wake(capsys, path, "--after", 1.5e-6)
    assert code == 0
    assert figures["wake_us"] == pytest.approx(12.0, abs=1e-3)
    assert wake(capsys, path, "--after", 30e-6)[0] != 0


def test_pm_after_a_turn_of_the_phase(tmp_path, capsys):
    # the phase rises through +180 at high gain before the crossing, as a resonance in the load can make it
    path = loop_file(tmp_path / "t.txt", [3.0, 5.0, 6.0, 6.2, 7.0, 8.0], [3.0, 2.0, 2.0, 1.0, 0.0, -1.0],
                     [5, 90, 170, 230, 210, 180])
    code, figures, _ = run(capsys, "pm", path)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(30, abs=1e-6)
    assert figures["ugf_hz"] == pytest.approx(1e7, rel=1e-6)


def test_enc_band_change(capsys):
    code, figures, _ = run(capsys, "enc", 60e-6, 6e-8, "--wider-noise-v", 63e-6)
    assert code == 0
    assert figures["enc_e"] == pytest.approx(1000, rel=1e-9)
    assert figures["band_change_pct"] == pytest.approx(5.0, rel=1e-9)
    code, figures, _ = run(capsys, "enc", 63e-6, 6e-8, "--wider-noise-v", 60e-6)
    assert figures["band_change_pct"] == pytest.approx(-100 * 3 / 63, rel=1e-4)
    fails(capsys, "enc", 60e-6, 6e-8, "--wider-noise-v", "lots")


# NOISE SHARES

SHARE_STAGES = ["csa", "int1", "out"]


def share_table(tmp_path, own, gain):
    """Noise at each stage from each stage's own flat density own[k] and gains gain[k]."""
    frequency = np.linspace(1.0, 1e6, 201)
    power = np.zeros_like(frequency)
    noise = []
    for index, density in enumerate(own):
        if index:
            power = power * (gain[index] / gain[index - 1]) ** 2
        power = power + density ** 2
        noise.append(np.sqrt(power))
    header = ["frequency"] + [f"noise_{stage}" for stage in SHARE_STAGES] + \
             [f"gain_{stage}" for stage in SHARE_STAGES]
    gains = [np.full_like(frequency, value) for value in gain]
    return write(tmp_path / "shares.txt", header, frequency, *noise, *gains)


@pytest.mark.parametrize("own", [[1e-8, 2e-8, 3e-8], [3e-8, 2e-8, 1e-8]])
def test_shares(tmp_path, capsys, own):
    gain = [1.0, 4.0, 8.0]
    path = share_table(tmp_path, own, gain)
    code, figures, _ = run(capsys, "shares", path, "--stages", *SHARE_STAGES)
    assert code == 0
    at_out = [(own[0] * 8) ** 2, (own[1] * 2) ** 2, own[2] ** 2]
    total = sum(at_out)
    for stage, power in zip(SHARE_STAGES, at_out):
        assert figures[f"share_{stage}_pct"] == pytest.approx(100 * power / total, rel=1e-5)
    assert figures["share_sum_pct"] == pytest.approx(100, rel=1e-5)
    assert figures["noise_total_uv"] == pytest.approx(1e6 * math.sqrt(total * (1e6 - 1)), rel=1e-6)


def test_shares_failures(tmp_path, capsys):
    path = share_table(tmp_path, [1e-8, 1e-8, 1e-8], [1.0, 2.0, 2.0])
    fails(capsys, "shares", path, "--stages", "csa", "int2", "out")
    fails(capsys, "shares", path, "--stages", "csa", "csa", "out")
    fails(capsys, "shares", path, "--stages", "out")
    fails(capsys, "shares", tmp_path / "missing.txt", "--stages", *SHARE_STAGES)
    lines = Path(path).read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[5] = "0"
    zero_gain = tmp_path / "zero_gain.txt"
    zero_gain.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    fails(capsys, "shares", zero_gain, "--stages", *SHARE_STAGES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(Path(path).read_text().replace("e-08", "e-0x", 1))
    fails(capsys, "shares", garbled, "--stages", *SHARE_STAGES)


# SETTLED OPERATING POINT

CASES = ROOT / "tests" / "cases"


def run_folder(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "settled_run", folder)
    return folder


def test_settled_deck(tmp_path):
    deck = settled.compose(run_folder(tmp_path), CASES / "settled_body.sp")
    lines = deck.read_text().splitlines()
    assert lines[0] == "* Settled stage: its operating point"
    assert lines[1:8] == (CASES / "settled_run" / "run.sp").read_text().splitlines()[1:8]
    assert lines[-4:] == [".param vdd=3.0", ".param ileak=7e-08",
                          ".param signoff_spare0=0 signoff_spare1=0", ".end"]
    assert lines.index(".param vdd=3.3 ileak=0") < len(lines) - 4

    # the run's leaf cell stands, the body's copy of it goes, and its parent is inlined
    text = "\n".join(lines)
    assert ".subckt leaf" not in text and "l=20u" not in text
    assert ".subckt stage VDDA VSSA IN OUT" in text and "Vdda vdda 0 {vdd}" in text
    assert "cornerMOShv.lib mos_tt" not in text and "sg13g2_stdcell" not in text
    assert sum(line.split()[:1] == [".lib"] for line in lines) == 2
    assert lines.count(".end") == 1
    assert "op" in lines and lines.index("op") > lines.index(".include cells.spice")


@pytest.mark.parametrize("damage", ["no deck", "no cells", "no cell include", "no endc", "no params",
                                    "stray line"])
def test_settled_deck_failures(tmp_path, damage):
    folder = run_folder(tmp_path)
    deck = folder / "run.sp"
    text = deck.read_text()
    if damage == "no deck":
        deck.unlink()
    elif damage == "no cells":
        (folder / "cells.spice").unlink()
    elif damage == "no cell include":
        deck.write_text(text.replace(".include cells.spice\n", ""))
    elif damage == "no endc":
        deck.write_text(text.replace(".endc\n", ""))
    elif damage == "no params":
        deck.write_text(text.replace(".param signoff_spare0=0 signoff_spare1=0\n", "")
                        .replace(".endc\n.param vdd=3.0\n.param ileak=7e-08\n", ".endc\n"))
    else:
        deck.write_text(text.replace(".end\n", "Xextra in out stage\n.end\n"))
    with pytest.raises(settled.SettledError):
        settled.compose(folder, CASES / "settled_body.sp")


def test_settled_deck_missing_include(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text((CASES / "settled_body.sp").read_text())
    with pytest.raises(settled.SettledError, match="settled_parts.inc not found"):
        settled.compose(run_folder(tmp_path), body)


def log_case(name):
    return (CASES / name).read_text()


def test_settled_log():
    assert settled.read_log(log_case("settled_converged.log"), 0) == (0.66478925356, None)


@pytest.mark.parametrize("name, reason", [("settled_no_point.log", "Transient op failed, timestep too small"),
                                          ("settled_fallback.log", "Transient op started")])
def test_settled_log_without_an_operating_point(name, reason):
    value, found = settled.read_log(log_case(name), 0)
    assert value is None
    assert reason in found


@pytest.mark.parametrize("text, code", [
    (log_case("settled_garbled.log"), 0),
    (log_case("settled_garbled.log").replace("settled_out_v = 6.6478925356e-0l\n", ""), 0),
    (log_case("settled_converged.log") + "settled_out_v = 6.6e-01\n", 0),
    (log_case("settled_converged.log").replace("6.6478925356e-01", "nan"), 0),
    (log_case("settled_converged.log"), 1),
    ("Error: unknown subckt: channel\n" + log_case("settled_converged.log"), 0),
    ("", 0),
])
def test_settled_log_garbled(text, code):
    with pytest.raises(settled.SettledError):
        settled.read_log(text, code)


def fake_ngspice(tmp_path, monkeypatch, log):
    """An ngspice on PATH that prints a stored log, and the folder of a .spiceinit."""
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(f"#!/bin/sh\ncat '{CASES / log}'\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


@pytest.mark.parametrize("log, code, output", [
    ("settled_converged.log", 0, "settled_out_v = 0.664789254\n"),
    ("settled_no_point.log", 0, "no operating point: Error: Transient op failed, timestep too small\n"),
    ("settled_garbled.log", 1, ""),
])
def test_settled_command(tmp_path, monkeypatch, capsys, log, code, output):
    fake_ngspice(tmp_path, monkeypatch, log)
    folder = run_folder(tmp_path)
    assert settled.main([str(folder), str(CASES / "settled_body.sp")]) == code
    captured = capsys.readouterr()
    assert captured.out == output
    assert (folder / "settled.log").read_text() == (CASES / log).read_text()
    if output != "settled_out_v = 0.664789254\n":
        assert captured.err.startswith("settled.py: ")


def test_settled_command_failures(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "settled_converged.log")
    assert settled.main([str(tmp_path / "absent"), str(CASES / "settled_body.sp")]) == 1
    assert settled.main([str(run_folder(tmp_path)), str(tmp_path / "absent.sp")]) == 1
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    assert settled.main([str(tmp_path / "run"), str(CASES / "settled_body.sp")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("settled.py: ") == 3
