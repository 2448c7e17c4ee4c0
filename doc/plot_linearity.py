#!/usr/bin/env python3
"""Reading against input on transistors"""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_FOLDER = os.path.join(ROOT, "build", "signoff", "drum_gauge")
FULL_SCALE_MV = 50.0
POINT = re.compile(r"point ([+-]?\d+(?:\.\d*)?) mV: mean ([+-]?[\d.]+), reading ([+-]?[\d.]+) mV")
FIGURE = re.compile(r"(\w+) = ([+-]?[\d.eE+-]+)\s*$")


class PlotError(ValueError):
    pass


def bench_log(folder, bench, corner):
    path = os.path.join(folder, "spec", bench, corner, "command.log")
    if not os.path.exists(path):
        raise PlotError(f"{path} is missing; run signoff sim signoff/drum_gauge.toml {bench} "
                        f"--corner {corner} --out {folder}")
    return path


def read_figures(path):
    """Every 'name = number' line of a log, the last one of each name winning."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise PlotError(f"{path}: unreadable figure line {line.strip()!r}")
    return figures


def read_linearity(path):
    """(input mV, reading mV) of each point of a linearity log."""
    points = {}
    with open(path) as handle:
        for line in handle:
            match = POINT.search(line)
            if match:
                points[float(match.group(1))] = float(match.group(3))
    if sorted(points) != [-40.0, 0.0, 40.0]:
        raise PlotError(f"{path}: expected points at -40, 0 and +40 mV, found {sorted(points)}")
    figures = read_figures(path)
    if "nonlinearity_pct_fs" not in figures:
        raise PlotError(f"{path}: no nonlinearity_pct_fs line, so the run did not finish")
    return sorted(points.items()), figures["nonlinearity_pct_fs"]


def read_modulator(path, vin_mv):
    figures = read_figures(path)
    if "reading_mv" not in figures:
        raise PlotError(f"{path}: no reading_mv line, so the run did not finish")
    return vin_mv, figures["reading_mv"]


def error_pct_fs(vin_mv, reading_mv):
    return (reading_mv - vin_mv) / FULL_SCALE_MV * 100.0


def plot(points, modulator, nonlinearity, corner, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 5.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    inputs = [vin for vin, _ in points]
    readings = [reading for _, reading in points]

    # Draw readings and the ideal line
    upper.plot([-50, 50], [-50, 50], color="0.6", linewidth=1, label="ideal")
    upper.plot(inputs, readings, "o", color="tab:blue", label="linearity, common mode VBAT/2")
    upper.plot([modulator[0]], [modulator[1]], "s", color="tab:orange",
               label="modulator, common mode VBAT - 0.1 V")
    upper.set_ylabel("reading (mV)")
    upper.set_xlim(-50, 50)
    upper.set_ylim(-50, 50)
    upper.grid(True, linewidth=0.4)
    upper.legend(loc="upper left", fontsize=7)
    upper.set_title(f"Whole modulator at {corner}, code 32, front end extracted, other blocks schematic\n"
                    f"linearity and modulator benches at {corner}",
                    fontsize=7)

    # Draw the error in per cent of full scale
    lower.axhline(0, color="0.6", linewidth=1)
    lower.plot(inputs, [error_pct_fs(vin, reading) for vin, reading in points], "o-", color="tab:blue")
    lower.plot([modulator[0]], [error_pct_fs(*modulator)], "s", color="tab:orange")
    lower.set_xlabel("input (mV)")
    lower.set_ylabel("error (% FS)")
    lower.grid(True, linewidth=0.4)
    lower.text(0.02, 0.08, f"nonlinearity {nonlinearity:.3f}% FS", transform=lower.transAxes, fontsize=7)

    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot reading against input from signoff sim output.")
    parser.add_argument("--linearity", default=DEFAULT_FOLDER,
                        help="output folder of signoff sim ... linearity --out DIR (build/signoff/drum_gauge)")
    parser.add_argument("--modulator", default=DEFAULT_FOLDER,
                        help="output folder of signoff sim ... modulator --out DIR (build/signoff/drum_gauge)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--modulator-mv", type=float, default=25.0, help="modulator bench input (25)")
    parser.add_argument("--png", default=os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                      "linearity_tt.png"))
    args = parser.parse_args()

    try:
        # Read both benches
        path = bench_log(args.linearity, "linearity", args.corner)
        points, nonlinearity = read_linearity(path)
        print(f"read {path}")
        for vin, reading in points:
            print(f"  {vin:+6.1f} mV reads {reading:+9.4f} mV, error {error_pct_fs(vin, reading):+.4f}% FS")
        print(f"  nonlinearity {nonlinearity:.4f}% FS")
        path = bench_log(args.modulator, "modulator", args.corner)
        modulator = read_modulator(path, args.modulator_mv)
        print(f"read {path}")
        print(f"  {modulator[0]:+6.1f} mV reads {modulator[1]:+9.4f} mV, "
              f"error {error_pct_fs(*modulator):+.4f}% FS")
    except PlotError as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        return 1

    # Write the picture
    plot(points, modulator, nonlinearity, args.corner, args.png)
    print(f"wrote {args.png}, {os.path.getsize(args.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
