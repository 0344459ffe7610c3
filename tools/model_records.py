#!/usr/bin/env python3
"""Records made on the channel model: the 64-step linearity and the 20 kHz pulse train."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import model_bench  # noqa: E402

LEAKAGES = (0.0, 70e-9)


def model_defaults():
    """The parameter defaults of model/syltra_model.sv, which the records use."""
    text = (ROOT / "model/syltra_model.sv").read_text()
    found = re.findall(r"parameter\s+(?:real|int)\s+(\w+)\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise model_bench.BenchError("no parameters found in model/syltra_model.sv")
    return {name: float(value) for name, value in found}


def caption(target, params):
    names = ["DT_NS", "FB_MV_MEV", "TAU_F_US", "VOV_MF_V", "SLEW_MF_V_US", "FB_LIMIT_V", "FB_KNEE_ORDER",
             "SENS_MV_MEV", "TAU_D_NS", "TAU_INT_NS", "TAU_OUT_NS", "BASELINE_V", "OUT_LIMIT_V",
             "OUT_KNEE_ORDER", "OUT_MIN_V"]
    values = ", ".join(f"{name}={params[name]:g}" for name in names)
    return f"`make {target}`, model/syltra_model.sv with its tt defaults: {values}"


def run(folder, charges, leakage):
    folder.mkdir(parents=True, exist_ok=True)
    # Mf settles to its drop at the leakage in the cold start's 5 ms of WAKE, so only a run without
    # leakage may shorten it
    flags = ["+settle_us=200", f"+leakage={leakage:g}"]
    if leakage == 0:
        flags.append("+cold_cycles=100")
    text = model_bench.run_model({}, folder, charges, flags)
    match = re.search(r"^baseline_v = (\S+)", text, re.MULTILINE)
    if not match:
        raise model_bench.BenchError("the model printed no baseline")
    return float(match.group(1)), model_bench.pulses(text)


# LINEARITY

def linearity(args):
    params = model_defaults()
    charges = np.linspace(2.0, 100.0, 64)
    schedule = [(args.gap_us, float(mev)) for mev in charges]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda leakage: run(Path(args.work) / f"lin_{leakage * 1e9:.0f}na",
                                                 schedule, leakage), LEAKAGES))

    results = {}
    for leakage, (_, rows) in zip(LEAKAGES, runs):
        peaks = np.array([row["peak_v"] for row in rows])
        if len(peaks) != len(charges):
            raise model_bench.BenchError(f"{len(peaks)} pulses at {leakage:g} A, expected {len(charges)}")
        table = Path(args.work) / f"lin_{leakage * 1e9:.0f}na.txt"
        measure_input = ["charge_mev peak_v"] + [f"{q:.6g} {p:.9g}" for q, p in zip(charges, peaks)]
        table.write_text("\n".join(measure_input) + "\n")
        figures = measure.measure_inl(argparse.Namespace(file=table))
        residual, _ = measure.line_residuals(charges, peaks, table)
        results[leakage] = (peaks, residual, figures)

    lines = [f"# {caption('model-linearity', params)}",
             f"# 64 charges, each {args.gap_us:g} us after the one before; OUT's fall at its peak below "
             "the level before the charge",
             "# residual: peak less the least-squares line, in % of the line at 100 MeV"]
    for leakage in LEAKAGES:
        figures = results[leakage][2]
        lines.append(f"# {leakage * 1e9:.0f} nA: inl_pct = {figures['inl_pct']:.4f}, "
                     f"slope_mv_mev = {figures['slope_mv_mev']:.4f}")
    lines.append(f"{'charge_mev':>10} {'peak_0na_v':>11} {'resid_0na_pct':>13} "
                 f"{'peak_70na_v':>11} {'resid_70na_pct':>14}")
    for index, mev in enumerate(charges):
        lines.append(f"{mev:10.3f} {results[0.0][0][index]:11.6f} {results[0.0][1][index]:13.4f} "
                     f"{results[70e-9][0][index]:11.6f} {results[70e-9][1][index]:14.4f}")
    Path(args.table).write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for leakage, style in zip(LEAKAGES, ("o-", "s-")):
        axes.plot(charges, results[leakage][1], style, markersize=3,
                  label=f"{leakage * 1e9:.0f} nA, {results[leakage][2]['inl_pct']:.3f}% FS")
    axes.axhline(0.5, color="grey", linestyle=":")
    axes.axhline(-0.5, color="grey", linestyle=":")
    axes.set_xlabel("charge (MeV)")
    axes.set_ylabel("fall less best-fit line (% FS)")
    axes.set_title("Model linearity, `make model-linearity`, tt parameters", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.plot, dpi=90)
    for leakage in LEAKAGES:
        print(f"inl_{leakage * 1e9:.0f}na_pct = {results[leakage][2]['inl_pct']:.6g}")
    return 0


# PULSE TRAIN

def train_peaks(rows, baseline):
    """OUT's fall at each peak below the settled baseline, in V, from the model's pulse lines."""
    try:
        return np.array([baseline - (row["before_v"] - row["peak_v"]) for row in rows])
    except KeyError as missing:
        raise model_bench.BenchError(f"a pulse line of the model lacks {missing}") from None


def train(args):
    params = model_defaults()
    period = 1e6 / args.rate_hz
    sweep = np.arange(args.sweep[0], args.sweep[1] + 1e-9, args.sweep[2])
    jobs = [(100.0, Path(args.work) / "train_100mev")] + \
           [(float(mev), Path(args.work) / f"train_{mev:.0f}mev") for mev in sweep]

    def one(job):
        mev, folder = job
        schedule = [(0.0, mev)] + [(period - 5.0, mev)] * (args.pulses - 1)
        baseline, rows = run(folder, schedule, 0.0)
        peaks = train_peaks(rows, baseline)
        lowest = np.array([row["lowest_fb_v"] for row in rows])
        return peaks, lowest

    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(one, jobs))

    fb_limit = params["FB_LIMIT_V"]
    limit_margin = 1e-3
    peaks, lowest = outcomes[0]
    lines = [f"# {caption('model-train', params)}",
             f"# {args.pulses} pulses of 100 MeV at {args.rate_hz / 1e3:g} kHz, 0 nA; OUT's fall at its "
             "peak below the settled baseline, FB as its drop below baseline (knee limit "
             f"-{fb_limit:.4f} V)",
             f"{'pulse':>5} {'peak_v':>10} {'peak_change_pct':>15} {'lowest_fb_v':>11}"]
    for index, (peak, fb) in enumerate(zip(peaks, lowest)):
        lines.append(f"{index:5d} {peak:10.6f} {100 * (peak / peaks[0] - 1):15.4f} {fb:11.6f}")

    lines.append("")
    lines.append(f"# charge per pulse: lowest peak against the first, lowest FB over the train")
    lines.append(f"{'mev':>6} {'peak_change_pct':>15} {'lowest_fb_v':>11} {'limited_by':>10}")
    limit = None
    for mev, (sweep_peaks, sweep_lowest) in zip(sweep, outcomes[1:]):
        change = 100 * (sweep_peaks.min() / sweep_peaks[0] - 1)
        reasons = []
        if sweep_lowest.min() <= -fb_limit + limit_margin:
            reasons.append("FB at limit")
        if change < -1.0:
            reasons.append("peak drop")
        if reasons and limit is None:
            limit = (mev, " and ".join(reasons))
        lines.append(f"{mev:6.1f} {change:15.4f} {sweep_lowest.min():11.6f} "
                     f"{', '.join(reasons) or '-':>10}")
    if limit is None:
        statement = f"no pile-up limit up to {sweep[-1]:g} MeV per pulse"
    else:
        below = limit[0] - args.sweep[2]
        statement = (f"pile-up limit: between {below:g} and {limit[0]:g} MeV per pulse at "
                     f"{args.rate_hz / 1e3:g} kHz ({limit[1]} at {limit[0]:g} MeV)")
    lines.append(f"# {statement}")
    Path(args.table).write_text("\n".join(lines) + "\n")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    numbers = np.arange(len(peaks))
    top.plot(numbers, peaks, "o-", markersize=3)
    top.set_ylabel("fall at the peak (V)")
    top.set_title(f"100 MeV at {args.rate_hz / 1e3:g} kHz on the model, `make model-train`", fontsize=9)
    bottom.plot(numbers, lowest, "o-", markersize=3, label="lowest FB")
    bottom.axhline(-fb_limit, color="grey", linestyle=":", label="FB knee limit")
    bottom.set_xlabel("pulse")
    bottom.set_ylabel("FB from baseline (V)")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.plot, dpi=90)
    print(statement)
    return 0


def main(argv=None):
    top = argparse.ArgumentParser(description=__doc__)
    kinds = top.add_subparsers(dest="kind", required=True)
    lin = kinds.add_parser("linearity", help="64 charges from 2 to 100 MeV at 0 and 70 nA")
    lin.add_argument("table")
    lin.add_argument("plot")
    lin.add_argument("--work", default="build/records")
    lin.add_argument("--gap-us", type=float, default=300.0)
    lin.set_defaults(run=linearity)
    pile = kinds.add_parser("train", help="20 kHz train of 100 MeV pulses and a sweep of the charge")
    pile.add_argument("table")
    pile.add_argument("plot")
    pile.add_argument("--work", default="build/records")
    pile.add_argument("--rate-hz", type=float, default=20e3)
    pile.add_argument("--pulses", type=int, default=20)
    pile.add_argument("--sweep", type=float, nargs=3, default=(20.0, 140.0, 10.0),
                      metavar=("FIRST", "LAST", "STEP"))
    pile.set_defaults(run=train)
    args = top.parse_args(argv)
    try:
        return args.run(args)
    except (model_bench.BenchError, measure.MeasureError) as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
