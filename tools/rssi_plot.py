#!/usr/bin/env python3
"""Plot of 10 x I(rssi) against DC light at each corner, from the run logs of the rssi bench."""

import argparse
import os
import re
import sys

LIGHT = (0.0, 5.0, 10.0, 25.0, 50.0, 100.0)
LINE = re.compile(r"^light (\S+) uA: reading (\S+) uA, correction (\S+) uA", re.M)


class PlotError(Exception):
    pass


def readings(text, source="run"):
    """(light, 10 x I(rssi), correction) in uA at each level of the bench, in the bench's order."""
    points = []
    for match in LINE.finditer(text):
        try:
            points.append(tuple(float(field.rstrip(",")) for field in match.groups()))
        except ValueError:
            raise PlotError(f"{source}: not a number in '{match[0]}'")
    if tuple(point[0] for point in points) != LIGHT:
        raise PlotError(f"{source}: light levels {[point[0] for point in points]}, expected {list(LIGHT)}")
    return points


def worst_error_pct(points):
    """Largest |reading - light| in percent of the light, or of 10 uA below 10 uA, as the rssi_error row takes it."""
    return max(abs(reading - light) / max(light, 10.0) * 100 for light, reading, _ in points)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=run.log of the rssi bench")
    parser.add_argument("--source", required=True, help="the run that made the logs, for the caption")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    curves = {}
    try:
        for run in args.runs:
            corner, _, path = run.partition("=")
            if not path:
                raise PlotError(f"'{run}' is not CORNER=path")
            try:
                with open(path) as handle:
                    curves[corner] = readings(handle.read(), path)
            except OSError as error:
                raise PlotError(f"cannot read {path}: {error}")
    except PlotError as error:
        print(f"rssi plot: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig = plt.figure(figsize=(8.0, 5.0), dpi=100)
    fig.suptitle("Signal strength: 10 x I(rssi) against DC light, offset loop settled", fontsize=11)
    fig.text(0.5, 0.01, args.source, ha="center", va="bottom", fontsize=7.5, color="0.3")
    axes = fig.add_axes([0.1, 0.14, 0.86, 0.74])
    axes.plot(LIGHT, LIGHT, color="0.6", linestyle="--", label="ideal")
    for corner, points in curves.items():
        axes.plot([point[0] for point in points], [point[1] for point in points], marker="o",
                  label=f"{corner}, worst {worst_error_pct(points):.1f}%")
    axes.set_xlabel("mean photocurrent (uA)")
    axes.set_ylabel("10 x I(rssi) (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    fig.savefig(args.out, dpi=100)
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())
