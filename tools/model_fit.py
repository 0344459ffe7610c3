#!/usr/bin/env python3
"""Parameters of the real-number channel model, fitted from block simulations."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, check_scale, read_table  # noqa: E402

MEV_CHARGE = 44.26e-15      # C per MeV in silicon
LEAKAGE_OP = 70e-9          # A, the leakage of the bench's DC point
LINEAR_FB = {"FB_LIMIT_V": 100.0, "FB_KNEE_ORDER": 4.0}


class FitError(Exception):
    pass


# MF CHARACTERISTIC
# Mf and its pole-zero copies are one long PMOS whose gate VGF follows FB through a replica. The
# FB side of the channel has the overdrive e, the other side e + u, and the square law gives the
# current. e is VOV at rest and drops while VGF lags a fast fall of FB.

def mf_current(u, e, r0, vov):
    gain = 1.0 / (r0 * vov)
    return 0.5 * gain * (max(e + u, 0.0) ** 2 - max(e, 0.0) ** 2)


def mf_drop(current, r0, vov):
    """Mf's DC drop at a steady current, with VGF settled."""
    gain = 1.0 / (r0 * vov)
    square = vov ** 2 + 2.0 * current / gain
    return -vov + math.sqrt(square) if square > 0 else -vov


# COMPRESSION
# A stage's swing x in its signal direction becomes x / (1 + (x / limit)^order)^(1 / order). It is
# linear well below the limit, tends to the limit far above it, and the order sets how sharp the knee
# is where the two lines meet. A swing against the signal direction passes unchanged.

def compress(swing, limit, order):
    if swing <= 0.0:
        return swing
    return swing / (1.0 + (swing / limit) ** order) ** (1.0 / order)


# MODEL TWIN
# The same discrete steps as model/syltra_model.sv, so that a fit here is the model's fit.

def follow(level, lagging, slew):
    """VGF's reference: it follows a fall of FB at most by slew a step, and a rise at once."""
    return max(level, lagging - slew) if level < lagging else level

class Params(dict):
    """Model parameters by their SystemVerilog names."""

    def r0(self):
        return self["TAU_F_US"] * 1e-6 / self.cf()

    def cf(self):
        return MEV_CHARGE / (self["FB_MV_MEV"] * 1e-3)


def csa_step(state, current, params, dt):
    """One step of the CSA. state holds u (across Cf), g (VGF lag reference), y (FB deviation)."""
    r0, vov, cf = params.r0(), params["VOV_MF_V"], params.cf()
    e = vov + state["y_ideal"] - state["g"]
    state["u"] += dt * (current - mf_current(state["u"], e, r0, vov)) / cf
    state["y_ideal"] = -state["u"] + state["u_ref"]
    state["g"] = follow(state["y_ideal"], state["g"], params["SLEW_MF_V_US"] * 1e6 * dt)
    state["e"] = vov + state["y_ideal"] - state["g"]
    rise = 1.0 - math.exp(-dt / (params["TAU_RISE_NS"] * 1e-9))
    state["y_rise"] += (state["y_ideal"] - state["y_rise"]) * rise
    state["y"] = -compress(-state["y_rise"], params["FB_LIMIT_V"], params["FB_KNEE_ORDER"])


def shaper_step(state, params, dt, y, e):
    """One step of the CR with its Mf copies, the two integrators and the output pole. The result
    follows FB, so it falls for holes, as OUT does."""
    r0, vov, cf = params.r0(), params["VOV_MF_V"], params.cf()
    decay_d = math.exp(-dt / (params["TAU_D_NS"] * 1e-9))
    state["v"] = -y + (state["v"] + y) * decay_d - dt * mf_current(state["v"], e, r0, vov) / cf
    x = y + state["v"]
    integrate = 1.0 - math.exp(-dt / (params["TAU_INT_NS"] * 1e-9))
    pole = 1.0 - math.exp(-dt / (params["TAU_OUT_NS"] * 1e-9))
    state["s1"] += (x - state["s1"]) * integrate
    state["s2"] += (state["s1"] - state["s2"]) * integrate
    state["s3"] += (state["s2"] - state["s3"]) * pole
    return state["s3"]


def shaper_state():
    return {"v": 0.0, "s1": 0.0, "s2": 0.0, "s3": 0.0}


def csa_state(u=0.0):
    """A CSA that has just taken the charge u * Cf, before VGF has moved."""
    return {"u": u, "u_ref": 0.0, "g": 0.0, "y_ideal": -u, "y_rise": -u, "y": -u, "e": 0.0}


def unit_peak(params, dt):
    """Fall of the shaper chain at its peak, per volt of CSA step, for a small charge; the model's
    own sum."""
    small = 1e-3
    csa = csa_state()
    shaper = shaper_state()
    csa["u"] = small
    peak = 0.0
    for _ in range(int(round(20e-6 / dt))):
        csa_step(csa, 0.0, params, dt)
        out = -shaper_step(shaper, params, dt, csa["y"], csa["e"]) / small
        peak = max(peak, out)
    return peak


def shaper_gain(params, dt):
    """Gain from s3 to OUT for the sensitivity in SENS_MV_MEV. It is positive, because OUT falls
    with FB."""
    return params["SENS_MV_MEV"] / (params["FB_MV_MEV"] * unit_peak(params, dt))


# CSA FITS

def pulse_window(path, charge_time, baseline_before):
    table = read_table(path, ["time", "v"])
    time, volts = table["time"], table["v"]
    check_scale(time, path, "time")
    if not time[0] <= baseline_before < charge_time < time[-1]:
        raise FitError(f"{path}: the baseline and charge times must lie in the record, in that order")
    baseline = float(np.interp(baseline_before, time, volts))
    after = time >= charge_time
    return time[after] - charge_time, volts[after] - baseline, baseline


def fit_step(time, deviation, mev):
    """CSA step per MeV and rise time constant from the first microsecond of a small charge."""
    early = time <= 1e-6
    if np.count_nonzero(early) < 20:
        raise FitError("fewer than 20 samples in the first microsecond after the charge")
    t, v = time[early], deviation[early]
    if -v.min() < 1e-3 * mev:
        raise FitError(f"no falling step at FB: the lowest deviation is {v.min():.3g} V")

    def curve(t, step, tau, start, slope):
        ramp = np.clip(t - start, 0, None)
        return -step * (1 - np.exp(-ramp / tau)) + slope * ramp

    guess = (-v.min(), 10e-9, 5e-9, 0.0)
    bounds = ([0, 1e-10, 0, -1e5], [10, 1e-6, 50e-9, 1e5])
    (step, tau, start, _), _ = optimize.curve_fit(curve, t, v, p0=guess, bounds=bounds,
                                                  x_scale=(0.1, 1e-8, 1e-9, 1e3))
    return {"FB_MV_MEV": 1e3 * step / mev, "TAU_RISE_NS": 1e9 * tau}


def simulate_decay(params, start_deviation, times, dt):
    """FB deviation of the CSA twin from a fallen FB at time zero, sampled at times."""
    csa = csa_state(-start_deviation)
    steps = int(math.ceil(times[-1] / dt)) + 1
    track = np.empty(steps + 1)
    track[0] = csa["y_ideal"]
    for index in range(steps):
        csa_step(csa, 0.0, params, dt)
        track[index + 1] = csa["y_ideal"]
    return np.interp(times, dt * np.arange(steps + 1), track)


def fit_mf(small, large, drop, step, dt=20e-9):
    """TAU_F_US, VOV_MF_V and SLEW_MF_V_US from the small decay, the 100 MeV recovery and Mf's drop
    at LEAKAGE_OP. small and large are (time from the charge, FB deviation) pairs."""
    if not 0 < drop < 1.5:
        raise FitError(f"Mf's drop at {LEAKAGE_OP * 1e9:.0f} nA is {drop:.3g} V, outside 0 to 1.5 V")
    records = []
    for time, deviation in (small, large):
        after = time >= 0.3e-6
        t, v = time[after] - time[after][0], deviation[after]
        if len(t) < 20 or v[0] >= 0:
            raise FitError("the FB record after the charge is too short or does not fall")
        grid = np.linspace(0, t[-1], 300)
        records.append((grid, np.interp(grid, t, v), -v[0]))

    def model(values):
        tau, vov, slew = values
        params = Params(step, TAU_F_US=tau, VOV_MF_V=vov, SLEW_MF_V_US=slew, TAU_RISE_NS=1.0,
                        **LINEAR_FB)
        return params

    def residuals(values):
        params = model(values)
        parts = []
        for grid, target, start in records:
            parts.append((simulate_decay(params, -start, grid, dt) - target) / start)
        parts.append(np.array([(mf_drop(LEAKAGE_OP, params.r0(), values[1]) - drop) / drop]))
        return np.concatenate(parts)

    guess = (25.0, 0.5, 0.01)
    bounds = ([1.0, 0.02, 1e-4], [500.0, 5.0, 10.0])
    result = optimize.least_squares(residuals, guess, bounds=bounds, x_scale=(10, 0.3, 0.01))
    if not result.success:
        raise FitError(f"the Mf fit did not converge: {result.message}")
    tau, vov, slew = result.x
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return {"TAU_F_US": tau, "VOV_MF_V": vov, "SLEW_MF_V_US": slew}, rms


# SHAPER FIT

def simulate_shaper(params, time, fb_deviation, dt):
    """s3 of the shaper twin driven by a recorded FB deviation, sampled at time."""
    grid = np.arange(0.0, time[-1] + dt, dt)
    drive = np.interp(grid, time, fb_deviation)
    gate = np.full_like(grid, params["VOV_MF_V"])
    low = 0.0
    slew = params["SLEW_MF_V_US"] * 1e6 * dt
    for index, level in enumerate(drive):
        low = follow(level, low, slew)
        gate[index] += level - low
    state = shaper_state()
    output = np.empty_like(grid)
    for index in range(len(grid)):
        output[index] = shaper_step(state, params, dt, drive[index], gate[index])
    return np.interp(time, grid, output)


def fit_shaper(time, fb_deviation, out_deviation, mf_params, dt):
    """TAU_D_NS, TAU_INT_NS and TAU_OUT_NS from one channel pulse."""
    if np.max(np.abs(out_deviation)) < 1e-3:
        raise FitError("no pulse at OUT")
    largest = out_deviation[int(np.argmax(np.abs(out_deviation)))]
    if largest > 0:
        raise FitError(f"OUT rises by {largest:.4g} V after the charge, where it should fall")

    def residuals(values):
        params = Params(mf_params, TAU_D_NS=values[0], TAU_INT_NS=values[1], TAU_OUT_NS=values[2])
        shaped = simulate_shaper(params, time, fb_deviation, dt)
        return (values[3] * shaped - out_deviation) / np.max(np.abs(out_deviation))

    guess = (250.0, 250.0, 50.0, 6.0)
    bounds = ([20.0, 20.0, 2.0, -100.0], [2000.0, 2000.0, 500.0, 100.0])
    result = optimize.least_squares(residuals, guess, bounds=bounds, x_scale=(100, 100, 10, 1))
    if not result.success:
        raise FitError(f"the shaper fit did not converge: {result.message}")
    tau_d, tau_int, tau_out, gain = result.x
    if gain <= 0:
        raise FitError("the fitted shaper gives no falling pulse")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return {"TAU_D_NS": tau_d, "TAU_INT_NS": tau_int, "TAU_OUT_NS": tau_out}, rms


# KNEE FITS
# The steps' peaks are compared with the twin's own peaks for the same charges, without the
# compression being fitted. The first step is the reference that puts the two on one line, so the
# fit sees only the departure from the small-signal line.

def fit_knee(linear, peaks, what):
    """Limit and knee order that compress the twin's linear peaks onto the measured peaks."""
    linear, peaks = np.asarray(linear, float), np.asarray(peaks, float)
    if len(linear) < 3 or len(linear) != len(peaks):
        raise FitError(f"{what}: the knee needs three steps or more")
    if np.any(linear <= 0) or np.any(peaks <= 0):
        raise FitError(f"{what}: every step must swing in the signal direction")
    if np.any(np.diff(linear) <= 0):
        raise FitError(f"{what}: the steps must be in rising order of charge")
    target = peaks * linear[0] / peaks[0]
    ratio = target / linear
    if ratio.min() > 0.995:
        raise FitError(f"{what}: no step is compressed by 0.5% or more, so the knee is not found")
    if ratio.max() > 1.02:
        raise FitError(f"{what}: a step is {100 * (ratio.max() - 1):.2g}% above the small-signal line")
    # a stage at its limit may give back a millivolt or two between the largest steps
    if np.any(np.diff(target) < -0.002 * target.max()):
        raise FitError(f"{what}: the peaks fall as the charge grows")

    def residuals(values):
        limit, order = values
        return np.array([compress(x, limit, order) for x in linear]) / target - 1.0

    guess = (1.2 * target.max(), 8.0)
    bounds = ([0.5 * target.max(), 1.0], [20.0 * target.max(), 60.0])
    result = optimize.least_squares(residuals, guess, bounds=bounds, x_scale=(0.1 * target.max(), 1.0))
    if not result.success:
        raise FitError(f"{what}: the knee fit did not converge: {result.message}")
    limit, order = result.x
    return limit, order, float(np.sqrt(np.mean(result.fun ** 2)))


def charge_steps(params, mev, dt, stop):
    """The CSA twin through a 10 ns charge of mev, its state after each step up to stop."""
    csa = csa_state()
    current = mev * MEV_CHARGE / 10e-9
    for index in range(int(round(stop / dt))):
        csa_step(csa, current if index * dt < 10e-9 else 0.0, params, dt)
        yield csa


def csa_swings(params, charges, dt=2e-9, start=0.0, stop=2e-6):
    """The twin's deepest FB drop below its baseline for each charge, from start to stop after the
    charge, in V."""
    swings = []
    for mev in charges:
        drops = [-csa["y"] for index, csa in enumerate(charge_steps(params, mev, dt, stop))
                 if (index + 1) * dt >= start]
        swings.append(max([0.0] + drops))
    return np.array(swings)


def out_swings(params, charges, dt, stop=4e-6):
    """The twin's OUT fall below its baseline for each charge, in V, before OUT's own compression."""
    gain = shaper_gain(params, dt)
    swings = []
    for mev in charges:
        shaper = shaper_state()
        fall = max(-gain * shaper_step(shaper, params, dt, csa["y"], csa["e"])
                   for csa in charge_steps(params, mev, dt, stop))
        swings.append(max(0.0, fall))
    return np.array(swings)


def read_steps(path, column):
    table = read_table(path, ["charge_mev", column])
    charges, values = table["charge_mev"], table[column]
    if np.any(charges <= 0) or np.any(np.diff(charges) <= 0):
        raise FitError(f"{path}: the charges must be positive and rising")
    return charges, values


# COMMANDS

def read_pair(path, names):
    table = read_table(path, ["time"] + names)
    check_scale(table["time"], path, "time")
    return table


def command_csa(args):
    time, small, _ = pulse_window(args.small, args.charge_time, args.baseline_before)
    step = fit_step(time, small, args.small_mev)
    large_time, large, _ = pulse_window(args.large, args.charge_time, args.baseline_before)
    if -large.min() < 0.5 * step["FB_MV_MEV"] * 1e-3 * args.large_mev:
        raise FitError(f"{args.large}: the large charge moves FB by {large.min():.3g} V only")
    mf, rms = fit_mf((time, small), (large_time, large), args.drop, step)

    charges, drops = read_steps(args.steps, "drop_v")
    linear = csa_swings(Params(step, **mf, **LINEAR_FB), charges, start=args.steps_from)
    limit, order, knee_rms = fit_knee(linear, drops, f"{args.steps}: FB")
    figures = dict(step, **mf)
    figures["FB_LIMIT_V"] = limit
    figures["FB_KNEE_ORDER"] = order
    figures["csa_fit_rms_pct"] = 100 * rms
    figures["fb_knee_rms_pct"] = 100 * knee_rms
    return figures


def command_shaper(args):
    table = read_pair(args.file, ["out", "fb"])
    time = table["time"]
    if not time[0] <= args.baseline_before < args.charge_time < time[-1]:
        raise FitError("the baseline and charge times must lie in the record, in that order")
    base_out = float(np.interp(args.baseline_before, time, table["out"]))
    base_fb = float(np.interp(args.baseline_before, time, table["fb"]))
    after = time >= args.charge_time
    stop = time <= args.charge_time + args.window
    keep = after & stop
    if np.count_nonzero(keep) < 50:
        raise FitError("fewer than 50 samples in the fit window")
    t = time[keep] - args.charge_time
    mf_params = Params(parse_params(args.params))
    for name in ("TAU_F_US", "VOV_MF_V", "SLEW_MF_V_US", "FB_MV_MEV"):
        if name not in mf_params:
            raise FitError(f"the CSA parameters lack {name}")
    if not args.mev > 0:
        raise FitError("the charge of the pulse must be positive")
    out_deviation = table["out"][keep] - base_out
    fitted, rms = fit_shaper(t, table["fb"][keep] - base_fb, out_deviation, mf_params, args.dt * 1e-9)
    params = Params(mf_params, **fitted)
    params.setdefault("TAU_RISE_NS", 10.0)
    for name, value in LINEAR_FB.items():
        params.setdefault(name, value)

    # The sensitivity is the pulse's own fall at its peak. Taken through the twin's CSA, it would
    # carry that CSA's error over FB's first microsecond, 2.8% at slow_cold in the model bench.
    figures = dict(fitted)
    figures["SENS_MV_MEV"] = -1e3 * out_deviation.min() / args.mev
    figures["BASELINE_V"] = base_out
    figures["shaper_fit_rms_pct"] = 100 * rms
    if args.clip:
        clip = read_pair(args.clip, ["out"])
        if not clip["time"][0] < args.charge_time < clip["time"][-1]:
            raise FitError(f"{args.clip}: the charge time must lie in the record")
        bottom = float(clip["out"][clip["time"] >= args.charge_time].min())
        if base_out - bottom < 0.5:
            raise FitError(f"{args.clip}: OUT falls by {base_out - bottom:.3g} V only, short of int2's floor")
        figures["OUT_MIN_V"] = bottom

    # OUT'S KNEE
    # The twin carries the fitted FB compression, so the knee here is int2's sink alone. The clip run
    # stays out of it: OUT_MIN_V is a hard floor under the knee.
    if args.steps:
        if "FB_LIMIT_V" not in mf_params or "FB_KNEE_ORDER" not in mf_params:
            raise FitError("the CSA parameters lack FB_LIMIT_V or FB_KNEE_ORDER, which OUT's knee needs")
        charges, peaks = read_steps(args.steps, "peak_v")
        params["SENS_MV_MEV"] = figures["SENS_MV_MEV"]
        linear = out_swings(params, charges, args.dt * 1e-9)
        limit, order, knee_rms = fit_knee(linear, peaks, f"{args.steps}: OUT")
        figures["OUT_LIMIT_V"] = limit
        figures["OUT_KNEE_ORDER"] = order
        figures["out_knee_rms_pct"] = 100 * knee_rms
    return figures


def parse_params(lines):
    params = {}
    for line in lines:
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise FitError(f"unparsed parameter line: {line}")
        try:
            params[name.strip()] = float(value)
        except ValueError:
            raise FitError(f"parameter {name.strip()} is not a number: {value.strip()}") from None
        if not math.isfinite(params[name.strip()]):
            raise FitError(f"parameter {name.strip()} is not finite")
    return params


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no such file: {path}")
    return path.read_text().splitlines()


def parser():
    top = argparse.ArgumentParser(description=__doc__)
    kinds = top.add_subparsers(dest="kind", required=True)

    csa = kinds.add_parser("csa", help="CSA step, Mf decay and FB's knee",
                           description="SMALL and LARGE have the header `time v` (FB). STEPS has "
                           "`charge_mev drop_v`, FB's deepest drop below its baseline for each "
                           "charge from --steps-from after it to 2 us, the first charge small "
                           "enough to set the small-signal line. "
                           "Prints FB_MV_MEV, TAU_RISE_NS, TAU_F_US, VOV_MF_V, SLEW_MF_V_US, "
                           "FB_LIMIT_V, FB_KNEE_ORDER, csa_fit_rms_pct and fb_knee_rms_pct.")
    csa.add_argument("small")
    csa.add_argument("large")
    csa.add_argument("steps")
    csa.add_argument("--drop", type=float, required=True, metavar="V",
                     help=f"IN - FB at {LEAKAGE_OP * 1e9:.0f} nA of leakage, from the operating point")
    csa.add_argument("--small-mev", type=float, default=5.0)
    csa.add_argument("--large-mev", type=float, default=100.0)
    csa.add_argument("--steps-from", type=float, default=0.0, metavar="T",
                     help="the time after the charge from which STEPS takes its drops (default 0)")
    csa.add_argument("--charge-time", type=float, required=True, metavar="T")
    csa.add_argument("--baseline-before", type=float, required=True, metavar="T")
    csa.set_defaults(run=command_csa)

    shaper = kinds.add_parser("shaper", help="shaper from FB to OUT",
                              description="FILE has the header `time out fb` from a channel "
                              "pulse, in which OUT falls. --params gives the CSA parameters as "
                              "`NAME = value` lines. Prints TAU_D_NS, TAU_INT_NS, TAU_OUT_NS, "
                              "SENS_MV_MEV (OUT's fall per MeV), BASELINE_V, shaper_fit_rms_pct, "
                              "with --clip OUT_MIN_V, and with --steps OUT_LIMIT_V, "
                              "OUT_KNEE_ORDER and out_knee_rms_pct.")
    shaper.add_argument("file")
    shaper.add_argument("--params", type=read_params, required=True, metavar="FILE")
    shaper.add_argument("--clip", metavar="FILE", help="channel run whose OUT falls to int2's floor")
    shaper.add_argument("--steps", metavar="FILE",
                        help="`charge_mev peak_v`, OUT's fall below its baseline for large charges, "
                        "the first charge small enough to set the small-signal line")
    shaper.add_argument("--mev", type=float, default=10.0, help="the charge of FILE's pulse")
    shaper.add_argument("--charge-time", type=float, required=True, metavar="T")
    shaper.add_argument("--baseline-before", type=float, required=True, metavar="T")
    shaper.add_argument("--window", type=float, default=5e-6, metavar="T")
    shaper.add_argument("--dt", type=float, default=2.0, metavar="NS", help="the model's step")
    shaper.set_defaults(run=command_shaper)
    return top


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        figures = args.run(args)
    except (FitError, MeasureError) as error:
        print(f"model_fit.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
