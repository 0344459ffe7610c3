#!/usr/bin/env python3
"""Plot OUT, READY and PD of a channel bench run."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from measure import MeasureError, read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="channel.dat written by bench/channel.sp")
    parser.add_argument("png")
    parser.add_argument("--window", type=float, nargs=2, metavar="T", help="plot only from T to T (s)")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.data, ["time", "v(out)", "v(ready)", "v(pd)"])
    except MeasureError as error:
        print(f"plot_out.py: {error}", file=sys.stderr)
        return 1

    if args.window:
        inside = (table["time"] >= args.window[0]) & (table["time"] <= args.window[1])
        if inside.sum() < 2:
            print("plot_out.py: fewer than two samples in the window", file=sys.stderr)
            return 1
        table = {name: values[inside] for name, values in table.items()}
    time_us = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), height_ratios=[3, 1])
    top.plot(time_us, table["v(out)"], lw=0.8)
    top.set_ylabel("OUT (V)")
    top.grid(alpha=0.3)
    bottom.plot(time_us, table["v(pd)"], lw=0.8, label="PD")
    bottom.plot(time_us, table["v(ready)"], lw=0.8, label="READY")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="right")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
