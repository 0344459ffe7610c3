#!/usr/bin/env python3
"""Plot the first two columns of a record table (whitespace-separated, # comments)."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--x", required=True, help="x-axis label")
    parser.add_argument("--y", required=True, help="y-axis label")
    parser.add_argument("--title", default="")
    parser.add_argument("--limit", type=float, help="a horizontal line at this value")
    args = parser.parse_args(argv)

    try:
        data = np.loadtxt(args.table, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        print(f"plot_record.py: {args.table}: {error}", file=sys.stderr)
        return 1
    if data.shape[0] < 2 or data.shape[1] < 2:
        print(f"plot_record.py: {args.table}: two rows and two columns needed", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(data[:, 0], data[:, 1], "o-", lw=1)
    if args.limit is not None:
        axes.axhline(args.limit, color="red", lw=1, ls="--", label="limit")
        axes.legend()
    axes.set_xlabel(args.x)
    axes.set_ylabel(args.y)
    axes.set_title(args.title)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
