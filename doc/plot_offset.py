#!/usr/bin/env python3
"""Offset against input common mode at each corner"""

import argparse
import math
import os
import re
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
COMMON_MODES = ("0", "half_vbat", "1p8", "vbat")
FIGURE = re.compile(r"(\w+) = (\S+)\s*$")
VBAT_LINE = re.compile(r"\.param\s+vbat\s*=\s*(\S+)\s*$", re.IGNORECASE)


class PlotError(ValueError):
    pass


def common_mode_v(name, vbat):
    return {"0": 0.0, "half_vbat": vbat / 2, "1p8": 1.8, "vbat": vbat}[name]


def offset_log(folder, corner):
    """Post-processor log of the one offset run of a corner in a signoff sim output folder."""
    top = os.path.join(folder, "spec", "offset")
    runs = []
    # Skip the gain-only runs, which print no offset.
    if os.path.isdir(top):
        runs = [os.path.join(top, name, "post.log") for name in sorted(os.listdir(top))
                if (name == corner or name.startswith(corner + "_")) and "calibrate_1" not in name]
        runs = [path for path in runs if os.path.exists(path)]
    if not runs:
        raise PlotError(f"{top} holds no offset run at {corner}; run signoff sim signoff/drum_gauge.toml "
                        f"offset --corner {corner} --samples 0 --at calibrate=0 --out {folder}")
    if len(runs) != 1:
        raise PlotError(f"{top}: expected one run at {corner}, found {len(runs)}")
    return runs[0]


def read_vbat(path):
    """VBAT of the deck that sits beside a run log."""
    deck = os.path.join(os.path.dirname(path), "run.sp")
    if not os.path.exists(deck):
        raise PlotError(f"{deck} is missing")
    with open(deck) as handle:
        for line in handle:
            match = VBAT_LINE.match(line.strip())
            if match:
                try:
                    return float(match.group(1))
                except ValueError:
                    raise PlotError(f"{deck}: unreadable VBAT line {line.strip()!r}")
    raise PlotError(f"{deck}: no .param vbat line")


def read_offsets(path):
    """Offset in uV at each common mode from one run log."""
    figures = {}
    with open(path) as handle:
        text = handle.read()
    if "run void" in text:
        raise PlotError(f"{path}: the run is void, OUT1 left its range")
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1).startswith("vos_"):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: unreadable figure line {line.strip()!r}")
    names = [f"vos_{name}_uv" for name in COMMON_MODES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}, so the run did not finish")
    return [figures[name] for name in names]


def plot(curves, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.6))
    for corner, (vbat, offsets) in curves.items():
        volts = [common_mode_v(name, vbat) for name in COMMON_MODES]
        ordered = sorted(zip(volts, offsets))
        axes.plot([v for v, _ in ordered], [o for _, o in ordered], "o-",
                  label=f"{corner}, VBAT {vbat:g} V")

    # Scale to the data, since the 150 uV limit would flatten every curve
    largest = max(abs(value) for _, offsets in curves.values() for value in offsets)
    span = max(10.0, 5.0 * math.ceil(largest * 1.5 / 5.0))
    axes.set_ylim(-span, span)
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("input common mode (V)")
    axes.set_ylabel("offset (uV)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("Offset before trim at zero input, extracted front end, no mismatch (limit 150 uV)\n"
                   "signoff sim signoff/drum_gauge.toml offset --corner C --samples 0 --at calibrate=0",
                   fontsize=6.5)
    figure.tight_layout()
    figure.savefig(png, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot offset against common mode from signoff sim output.")
    parser.add_argument("runs", nargs="+", metavar="CORNER=DIR",
                        help="output folder of signoff sim ... offset --corner CORNER --samples 0 --at calibrate=0 --out DIR")
    parser.add_argument("--png", default=os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                                      "offset_common_mode.png"))
    args = parser.parse_args()

    curves = {}
    try:
        for item in args.runs:
            corner, separator, folder = item.partition("=")
            if not separator or corner not in CORNERS:
                raise PlotError(f"{item!r} is not CORNER=DIR with CORNER one of {', '.join(CORNERS)}")
            path = offset_log(folder, corner)
            offsets = read_offsets(path)
            vbat = read_vbat(path)
            print(f"read {path}, VBAT {vbat:g} V")
            for name, value in zip(COMMON_MODES, offsets):
                print(f"  {corner} common mode {common_mode_v(name, vbat):.2f} V: {value:+8.2f} uV")
            curves[corner] = (vbat, offsets)
    except PlotError as error:
        print(f"plot_offset: {error}", file=sys.stderr)
        return 1

    # Write the picture
    plot(curves, args.png)
    print(f"wrote {args.png}, {os.path.getsize(args.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
