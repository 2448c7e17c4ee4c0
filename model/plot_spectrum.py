#!/usr/bin/env python3
"""Model output spectrum plot"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_spectrum(path):
    """Title line, frequencies and powers of the model bench's spectrum file."""
    if not os.path.exists(path):
        raise SystemExit(f"plot_spectrum: {path} is missing; run the model bench first")
    title = None
    frequency, power = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if text.startswith("#"):
                title = title or text.lstrip("# ")
                continue
            fields = text.split()
            try:
                f, p = float(fields[0]), float(fields[1])
            except (IndexError, ValueError):
                raise SystemExit(f"plot_spectrum: {path}:{number}: unreadable line {text!r}")
            frequency.append(f)
            power.append(p)
    if len(frequency) < 16 or title is None:
        raise SystemExit(f"plot_spectrum: {path} holds no spectrum")
    return title, frequency, power


def main():
    parser = argparse.ArgumentParser(description="Draw the model's output spectrum at peak SNDR.")
    parser.add_argument("spectrum", help="spectrum.txt from a model bench run (runs/ under its SIGNOFF_DIR)")
    parser.add_argument("png", help="picture to write, e.g. doc/model_spectrum.png")
    args = parser.parse_args()

    title, frequency, power = read_spectrum(args.spectrum)
    print(f"plot_spectrum: {len(frequency)} bins from {args.spectrum}", flush=True)

    # Draw from the first bin, on a log frequency axis
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], power[1:], linewidth=0.6)
    axes.axvline(1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dB of bitstream full scale)")
    axes.set_title(title.replace(", 4-term", ",\n4-term"), fontsize=8)
    axes.set_ylim(-180, 10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_spectrum: wrote {args.png}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
