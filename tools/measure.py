#!/usr/bin/env python3
"""Figures from ngspice wrdata files, printed as `name = number` lines."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

DATA_HELP = ("FILE is written by wrdata after `set wr_singlescale` and `set wr_vecnames`, "
             "so it has one header line of vector names and one scale column first.")


class MeasureError(Exception):
    pass


# INPUT

def read_table(path, columns):
    """Columns by name (case-insensitive) from a wrdata file, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no such file: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data under the header")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: non-numeric data ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} header names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: no column '{column}' in header {' '.join(names)}")
        table[column] = data[:, names.index(column.lower())]
    return table


def check_scale(scale, path, name):
    if len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: {name} must rise strictly, with two points or more")


def read_settled(path):
    """OUT of the settled channel from the output of tools/settled.py, or None and the reason."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no such file: {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) == 1:
        value = re.fullmatch(r"settled_out_v\s*=\s*(\S+)", lines[0])
        if value:
            try:
                volts = float(value.group(1))
            except ValueError:
                volts = math.nan
            if math.isfinite(volts):
                return volts, None
        elif lines[0].startswith("no operating point"):
            return None, lines[0]
    raise MeasureError(f"{path}: expected one line, 'settled_out_v = V' or 'no operating point: ...'")


# HELPERS

def crossings(x, y, level, direction):
    """Interpolated x where y crosses level, rising (+1), falling (-1) or either (0)."""
    above = y >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = above[index + 1]
        if direction and rising != (direction > 0):
            continue
        y0, y1 = y[index], y[index + 1]
        found.append(x[index] + (level - y0) / (y1 - y0) * (x[index + 1] - x[index]))
    return found


def value_at(x, y, at):
    if at < x[0] or at > x[-1]:
        raise MeasureError(f"time {at:g} is outside the record ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(at, x, y))


def window_mean(x, y, start, stop):
    """Time-weighted mean over [start, stop], because transient steps are uneven."""
    if not x[0] <= start < stop <= x[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is not inside the record "
                           f"({x[0]:g} to {x[-1]:g})")
    inside = (x > start) & (x < stop)
    xs = np.concatenate(([start], x[inside], [stop]))
    ys = np.interp(xs, x, y)
    return float(np.sum((ys[1:] + ys[:-1]) * np.diff(xs)) / 2 / (stop - start))


def extreme(x, y, start, stop, baseline):
    """Largest deviation from baseline in [start, stop], refined by a parabola."""
    inside = np.nonzero((x >= start) & (x <= stop))[0]
    if len(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g}")
    deviation = y[inside] - baseline
    best = int(np.argmax(np.abs(deviation)))
    index = inside[best]
    if best in (0, len(inside) - 1):
        return x[index], deviation[best], index
    x0, x1, x2 = x[index - 1:index + 2]
    y0, y1, y2 = y[index - 1:index + 2] - baseline
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 ** 2 * (y0 - y1) + x1 ** 2 * (y2 - y0) + x0 ** 2 * (y1 - y2)) / denominator
    if a == 0:
        return x[index], deviation[best], index
    vertex = -b / (2 * a)
    if not x0 <= vertex <= x2:
        return x[index], deviation[best], index
    c = y1 - a * x1 ** 2 - b * x1
    return vertex, a * vertex ** 2 + b * vertex + c, index


def require_event(peak, scale, what):
    floor = max(1e-6, 1e-4 * scale)
    if abs(peak) <= floor:
        raise MeasureError(f"no {what}: the largest deviation is {peak:.3g} V")


POLARITY = {"rising": 1, "falling": -1}


def oriented(peak, polarity, what):
    """The peak's size in the expected direction; a largest deviation of the other sign is an error."""
    size = POLARITY[polarity] * peak
    if size < 0:
        found = "rises" if peak > 0 else "falls"
        raise MeasureError(f"the {what} {found} by {abs(peak):.4g} V where a {polarity} pulse "
                           "is expected")
    return size


# KINDS

def line_residuals(charge, peak, where):
    """Peak less its least-squares line, in % of the line's value at the largest charge, and the slope."""
    if len(charge) < 3 or len(np.unique(charge)) < 3:
        raise MeasureError(f"{where}: the fit needs three different charges or more")
    slope, offset = np.polyfit(charge, peak, 1)
    span = slope * charge.max()
    if span <= 0:
        raise MeasureError(f"{where}: the peak does not grow with the charge")
    return 100 * (peak - (offset + slope * charge)) / span, slope


def measure_inl(args):
    table = read_table(args.file, ["charge_mev", "peak_v"])
    residual, slope = line_residuals(table["charge_mev"], table["peak_v"], args.file)
    return {"inl_pct": np.abs(residual).max(), "slope_mv_mev": 1e3 * slope}


def measure_pm(args):
    table = read_table(args.file, ["frequency", "re", "im"])
    frequency = table["frequency"]
    check_scale(frequency, args.file, "frequency")
    if np.any(frequency <= 0):
        raise MeasureError(f"{args.file}: frequencies must be positive")
    loop = table["re"] + 1j * table["im"]
    if np.any(loop == 0):
        raise MeasureError(f"{args.file}: the loop gain is zero at some frequency")

    # The phase is unwrapped from its first point, which lies within +-180 degrees
    phase = np.degrees(np.unwrap(np.angle(loop)))
    magnitude = np.log10(np.abs(loop))
    log_f = np.log10(frequency)
    margins = []
    for index in np.nonzero((magnitude[1:] >= 0) != (magnitude[:-1] >= 0))[0]:
        fraction = -magnitude[index] / (magnitude[index + 1] - magnitude[index])
        log_crossing = log_f[index] + fraction * (log_f[index + 1] - log_f[index])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        # a margin is only known modulo 360 degrees; unstable crossings come out negative
        margin = 180 + crossing_phase
        margins.append((margin - 360 * math.ceil((margin - 180) / 360), 10 ** log_crossing))
    if not margins:
        raise MeasureError(f"{args.file}: the loop gain never crosses unity")
    margin, ugf = min(margins)
    return {"pm_deg": margin, "ugf_hz": ugf}


def measure_peaking(args):
    table = read_table(args.file, ["frequency", "mag"])
    frequency, magnitude = table["frequency"], table["mag"]
    check_scale(frequency, args.file, "frequency")
    if np.any(frequency <= 0) or np.any(magnitude <= 0):
        raise MeasureError(f"{args.file}: frequencies and magnitudes must be positive")
    if not frequency[0] <= args.reference_hz < frequency[-1]:
        raise MeasureError(f"{args.file}: {args.reference_hz:g} Hz is outside the sweep")

    # A charge amplifier's transimpedance falls as 1/f in its band, so |Z| f is flat there
    flat = magnitude * frequency
    reference = np.interp(np.log10(args.reference_hz), np.log10(frequency), flat)
    above = frequency >= args.reference_hz
    index = np.argmax(flat[above])
    return {"peaking_db": 20 * np.log10(flat[above][index] / reference),
            "peak_hz": frequency[above][index]}


def measure_enc(args):
    try:
        noise, per_electron = float(args.noise_v), float(args.peak_v_per_e)
    except ValueError:
        raise MeasureError("noise and peak per electron must be numbers") from None
    if not (math.isfinite(noise) and math.isfinite(per_electron)) or noise < 0:
        raise MeasureError("noise must be a finite number, zero or more")
    if per_electron == 0 or not math.isfinite(per_electron):
        raise MeasureError("the peak per electron must be finite and non-zero")
    figures = {"enc_e": noise / abs(per_electron)}
    if args.wider_noise_v is not None:
        try:
            wider = float(args.wider_noise_v)
        except ValueError:
            raise MeasureError("the wider-band noise must be a number") from None
        if not math.isfinite(wider) or wider < 0 or noise == 0:
            raise MeasureError("the wider-band noise must be finite and the noise non-zero")
        figures["band_change_pct"] = 100 * (wider / noise - 1)
    return figures


def measure_shares(args):
    """Each stage's own output noise times its transfer to OUT, as a share of the OUT noise."""
    stages = args.stages
    if len(stages) < 2 or len(set(stages)) != len(stages):
        raise MeasureError("give two or more stages, each once, in signal order")
    columns = ["frequency"] + [f"noise_{stage}" for stage in stages] + \
              [f"gain_{stage}" for stage in stages]
    table = read_table(args.file, columns)
    frequency = table["frequency"]
    check_scale(frequency, args.file, "frequency")
    noise = [table[f"noise_{stage}"] for stage in stages]
    gain = [table[f"gain_{stage}"] for stage in stages]
    if any(np.any(column < 0) for column in noise):
        raise MeasureError(f"{args.file}: noise densities must not be negative")
    if any(np.any(column <= 0) for column in gain):
        raise MeasureError(f"{args.file}: gains from the input to each stage must be positive")

    # gain_<stage> is |v(stage)/input| from one AC run, so stage k reaches OUT with gain_out/gain_k
    def integral(power):
        return float(np.sum((power[1:] + power[:-1]) * np.diff(frequency)) / 2)

    total = integral(noise[-1] ** 2)
    if total <= 0:
        raise MeasureError(f"{args.file}: no output noise")
    figures = {}
    upstream = np.zeros_like(frequency)
    shares = 0.0
    for index, stage in enumerate(stages):
        own = noise[index] ** 2 - upstream
        share = 100 * integral(own * (gain[-1] / gain[index]) ** 2) / total
        figures[f"share_{stage}_pct"] = share
        shares += share
        if index + 1 < len(stages):
            upstream = noise[index] ** 2 * (gain[index + 1] / gain[index]) ** 2
    figures["share_sum_pct"] = shares
    figures["noise_total_uv"] = 1e6 * math.sqrt(total)
    return figures


def measure_pulse(args):
    table = read_table(args.file, ["time", "v"])
    time, volts = table["time"], table["v"]
    check_scale(time, args.file, "time")
    if args.baseline_before > args.charge_time:
        raise MeasureError("the baseline must be taken before the charge time")
    baseline = value_at(time, volts, args.baseline_before)
    if args.charge_time >= time[-1]:
        raise MeasureError("the charge time is at or after the end of the record")

    peak_time, peak, peak_index = extreme(time, volts, args.charge_time, time[-1], baseline)
    require_event(peak, np.ptp(volts), "pulse after the charge time")
    peak = oriented(peak, args.polarity, "pulse after the charge time")
    if peak_index == len(time) - 1:
        raise MeasureError("the pulse peaks at the end of the record")

    # 10-90% on the last edge into the peak
    leading = POLARITY[args.polarity] * (volts - baseline)
    before = (time >= args.charge_time) & (time <= peak_time)
    t90 = crossings(time[before], leading[before], 0.9 * peak, +1)
    if not t90:
        raise MeasureError("no leading edge through 90% of the peak")
    early = before & (time <= t90[-1])
    t10 = crossings(time[early], leading[early], 0.1 * peak, +1)
    if not t10:
        raise MeasureError("no leading edge through 10% of the peak")
    figures = {"peak_v": peak, "tp_ns": 1e9 * (peak_time - args.charge_time),
               "rise_ns": 1e9 * (t90[-1] - t10[-1])}

    if args.recovery:
        outside = np.nonzero(np.abs(volts - baseline) > 0.01 * peak)[0]
        outside = outside[time[outside] > peak_time]
        last = outside[-1] if len(outside) else peak_index
        if last == len(time) - 1:
            raise MeasureError("the pulse does not return within 1% before the end of the record")
        back = crossings(time[last:last + 2], np.abs(volts[last:last + 2] - baseline),
                         0.01 * peak, -1)
        figures["recovery_us"] = 1e6 * (back[0] - args.charge_time)
    if args.mev is not None:
        if not args.mev > 0:
            raise MeasureError("the charge in MeV must be positive")
        figures["sens_mv_mev"] = 1e3 * peak / args.mev
    return figures


def measure_wake(args):
    columns = ["time", "v(out)", "v(ready)", "v(pd)", "i(vdda)"]
    table = read_table(args.file, columns)
    time = table["time"]
    check_scale(time, args.file, "time")
    out = table["v(out)"]
    settled_out, reason = read_settled(args.settled)
    half = args.vddd / 2

    pd_fall = [t for t in crossings(time, table["v(pd)"], half, -1) if t >= args.after]
    if not pd_fall:
        raise MeasureError(f"PD never falls through VDDD/2 after {args.after:g} s")
    ready_rise = [t for t in crossings(time, table["v(ready)"], half, +1) if t > pd_fall[0]]
    if not ready_rise:
        raise MeasureError("READY never rises through VDDD/2 after PD falls")
    ready = ready_rise[0]

    pulses = sorted(args.pulses)
    if pulses[0] < pd_fall[0] or pulses[-1] >= time[-1]:
        raise MeasureError("the pulse times must lie between PD release and the end of the record")
    final_window = args.final_window or [time[-1] - 0.05 * (time[-1] - time[0]), time[-1]]
    power_window = args.power_window or final_window
    if power_window[0] < ready:
        raise MeasureError("the power window must start after READY")
    final = window_mean(time, out, *final_window)

    # PEAKS, EACH UP TO THE NEXT PULSE
    peaks = []
    for start in args.pulses:
        later = [t for t in pulses if t > start]
        stop = later[0] if later else time[-1]
        baseline = value_at(time, out, start)
        _, peak, _ = extreme(time, out, start, stop, baseline)
        require_event(peak, np.ptp(out), f"pulse after {start:g} s")
        peaks.append(oriented(peak, args.polarity, f"pulse after {start:g} s"))
    ready_peak, big_peak, settled_peak = peaks

    at_ready = value_at(time, out, min(ready, args.pulses[0]))
    supply = window_mean(time, table["i(vdda)"], *power_window)
    power = -supply * args.vdda
    if power <= 0:
        raise MeasureError(f"VDDA absorbs power ({power:.3g} W); i(vdda) must be the "
                           "ngspice branch current, negative when the source supplies")
    figures = {"wake_us": 1e6 * (ready - pd_fall[0]), "out_ready_v": at_ready}

    # The baseline row is judged against the settled channel. Where its operating point is unknown
    # the figure is left out, so that only that row fails.
    if settled_out is None:
        print(f"measure.py wake: baseline_err_mv is left out, {reason}", file=sys.stderr)
    else:
        figures["settled_out_v"] = settled_out
        figures["baseline_err_mv"] = 1e3 * abs(at_ready - settled_out)
    figures.update({
        "baseline_window_mv": 1e3 * abs(at_ready - final),
        "peak_err_pct": 100 * abs(ready_peak - settled_peak) / settled_peak,
        "sens_mv_mev": 1e3 * big_peak / 50,
        "power_mw": 1e3 * power,
    })
    return figures


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(description=__doc__, epilog=DATA_HELP)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--prefix", default="", help="put before every figure name (csa_ gives csa_pm_deg)")
    kinds = top.add_subparsers(dest="kind", required=True)

    inl = kinds.add_parser("inl", parents=[common], help="integral non-linearity",
                           description="Header `charge_mev peak_v`, one row a charge, the peak "
                           "above the baseline. Prints inl_pct (largest deviation from the "
                           "least-squares line over the fit's span from 0 to the top charge) "
                           "and slope_mv_mev.", epilog=DATA_HELP)
    inl.add_argument("file")
    inl.set_defaults(run=measure_inl)

    pm = kinds.add_parser("pm", parents=[common], help="phase margin of a loop gain",
                          description="Header `frequency re im`, the loop gain T(jw) from "
                          "Tian's method, near 0 degrees at low frequency for negative "
                          "feedback. Prints pm_deg = 180 + phase(T) at the unity crossing with "
                          "the smallest margin, and ugf_hz at that crossing.", epilog=DATA_HELP)
    pm.add_argument("file")
    pm.set_defaults(run=measure_pm)

    peaking = kinds.add_parser("peaking", parents=[common], help="peaking of a closed-loop transimpedance",
                               description="Header `frequency mag`, |V/I| of a charge amplifier's "
                               "output for a current at its input. Prints peaking_db, the highest "
                               "|Z| f at or above the reference frequency against its value there, "
                               "and peak_hz, where it lies.", epilog=DATA_HELP)
    peaking.add_argument("file")
    peaking.add_argument("--reference-hz", type=float, required=True,
                         help="a frequency in the integrating band, above the reset pole")
    peaking.set_defaults(run=measure_peaking)

    enc = kinds.add_parser("enc", parents=[common], help="equivalent noise charge",
                           description="Prints enc_e = output noise / output peak per electron.")
    enc.add_argument("noise_v", help="total integrated output noise, V rms")
    enc.add_argument("peak_v_per_e", help="output peak per electron, V/e-")
    enc.add_argument("--wider-noise-v", metavar="V",
                     help="the same noise from a lower start frequency; adds band_change_pct, its change in %%")
    enc.set_defaults(run=measure_enc)

    shares = kinds.add_parser("shares", parents=[common], help="noise shares of the stages",
                              description="Header `frequency noise_<stage>... gain_<stage>...`: the "
                              "noise density at each stage output (V/sqrt(Hz)) and the magnitude of "
                              "the AC gain from one input to that output, stages in signal order with "
                              "OUT last. A stage's own noise is its output noise less the noise of the "
                              "stage before carried through the gain between them. Prints "
                              "share_<stage>_pct (own noise carried to OUT, as a share of the OUT "
                              "noise power), share_sum_pct and noise_total_uv.", epilog=DATA_HELP)
    shares.add_argument("file")
    shares.add_argument("--stages", nargs="+", required=True, metavar="STAGE")
    shares.set_defaults(run=measure_shares)

    polarity = argparse.ArgumentParser(add_help=False)
    polarity.add_argument("--polarity", choices=sorted(POLARITY), default="rising",
                          help="the direction of the pulse from its baseline (default rising); "
                          "the figures are its size in that direction")

    pulse = kinds.add_parser("pulse", parents=[common, polarity], help="one pulse",
                             description="Header `time v`. The baseline is v at --baseline-before. "
                             "Prints peak_v (the largest deviation after the charge, as its size "
                             "in the direction of --polarity; a largest deviation of the other "
                             "sign is an error), tp_ns from the charge time, rise_ns (10-90% of "
                             "the last edge into the peak) and, with --recovery, recovery_us from "
                             "the charge time until v stays within 1% of the peak of the baseline.",
                             epilog=DATA_HELP)
    pulse.add_argument("file")
    pulse.add_argument("--charge-time", type=float, required=True, metavar="T")
    pulse.add_argument("--baseline-before", type=float, required=True, metavar="T")
    pulse.add_argument("--recovery", action="store_true")
    pulse.add_argument("--mev", type=float, help="the charge in MeV; adds sens_mv_mev, the peak per MeV")
    pulse.set_defaults(run=measure_pulse)

    wake = kinds.add_parser("wake", parents=[common, polarity], help="channel wake-up",
                            description="Header `time v(out) v(ready) v(pd) i(vdda)`. --pulses "
                            "gives the charge times of the 5 MeV pulse at READY, the 50 MeV "
                            "pulse and the settled 5 MeV pulse, in that order. --settled is the "
                            "output of tools/settled.py, the OUT of the active operating point. "
                            "Prints wake_us, out_ready_v (OUT at READY), settled_out_v and "
                            "baseline_err_mv (OUT at READY against it; both are left out where "
                            "the file says that there is no operating point), baseline_window_mv "
                            "(OUT at READY against its mean over --final-window, default the last "
                            "5% of the record), peak_err_pct, sens_mv_mev and power_mw (over "
                            "--power-window, default the final window). Pulses are sized in the "
                            "direction of --polarity.", epilog=DATA_HELP)
    wake.add_argument("file")
    wake.add_argument("--pulses", type=float, nargs=3, required=True, metavar="T")
    wake.add_argument("--settled", required=True, metavar="FILE")
    wake.add_argument("--vdda", type=float, required=True)
    wake.add_argument("--vddd", type=float, required=True)
    wake.add_argument("--final-window", type=float, nargs=2, metavar="T")
    wake.add_argument("--power-window", type=float, nargs=2, metavar="T")
    wake.add_argument("--after", type=float, default=0.0, metavar="T",
                      help="the release is the first PD fall at or after T (default 0)")
    wake.set_defaults(run=measure_wake)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
    except MeasureError as error:
        print(f"measure.py {args.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
