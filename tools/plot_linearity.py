#!/usr/bin/env python3
"""Plot the linearity bench's peaks against their best-fit line at several corners."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from measure import MeasureError, line_residuals, read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", metavar="LABEL=FILE", help="linearity.dat of each corner")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for run in args.runs:
        label, _, path = run.partition("=")
        try:
            table = read_table(path, ["charge_mev", "peak_v"])
            residual, _ = line_residuals(table["charge_mev"], table["peak_v"], path)
        except MeasureError as error:
            print(f"plot_linearity.py: {error}", file=sys.stderr)
            return 1
        axes.plot(table["charge_mev"], residual, "o-", lw=1, ms=3,
                  label=f"{label}, {abs(residual).max():.2f}% FS")
    for limit in (-0.5, 0.5):
        axes.axhline(limit, color="red", lw=1, ls="--")
    axes.set_xlabel("charge (MeV)")
    axes.set_ylabel("peak less best-fit line (% FS)")
    axes.set_title("Linearity at 0 nA, schematic with the extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
