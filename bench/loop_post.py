#!/usr/bin/env python3
"""Phase margins from the loop-gain files of an OTA loop bench."""

import os
import sys

import numpy as np

NETWORKS = ("loop_p1.dat", "loop_p2.dat")
COLUMNS = ("frequency", "dm_mag_db", "dm_phase_deg", "cm_mag_db", "cm_phase_deg")


class LoopDataError(Exception):
    pass


def read_loop(path):
    """Return the columns of one wrdata file as a dict of arrays."""
    if not os.path.isfile(path):
        raise LoopDataError(f"{path}: loop-gain file is missing")
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != COLUMNS:
            raise LoopDataError(f"{path}: expected columns {' '.join(COLUMNS)}, found {' '.join(header) or 'none'}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise LoopDataError(f"{path}: unreadable number ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != len(COLUMNS):
        raise LoopDataError(f"{path}: expected {len(COLUMNS)} columns and at least 3 rows, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise LoopDataError(f"{path}: contains nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise LoopDataError(f"{path}: frequency is not increasing")
    return dict(zip(COLUMNS, data.T))


def margin(frequency, mag_db, phase_deg):
    """Return (phase margin in deg, unity-gain frequency in Hz, DC loop gain in dB).

    The loop gain is taken as T with negative feedback giving T > 0 at low
    frequency, so its phase starts near 0 deg and the margin is 180 + phase at
    the first downward crossing of 0 dB.
    """
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    if abs(phase[0]) > 45:
        raise LoopDataError(f"low-frequency loop phase is {phase[0]:.1f} deg, so the loop is not negative feedback")
    if mag_db[0] <= 0:
        raise LoopDataError(f"low-frequency loop gain is {mag_db[0]:.1f} dB, below unity")
    below = np.nonzero((mag_db[:-1] > 0) & (mag_db[1:] <= 0))[0]
    if below.size == 0:
        raise LoopDataError("loop gain never falls through 0 dB in the sweep")
    k = below[0]
    share = mag_db[k] / (mag_db[k] - mag_db[k + 1])
    log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    phase_at = phase[k] + share * (phase[k + 1] - phase[k])
    return 180.0 + phase_at, 10 ** log_f, mag_db[0]


def summarize(folder):
    """Return the figures of both networks in a folder, in print order."""
    figures = {}
    for name in NETWORKS:
        loop = read_loop(os.path.join(folder, name))
        tag = name.split("_")[1].split(".")[0]
        for mode in ("dm", "cm"):
            try:
                pm, ugf, dc = margin(loop["frequency"], loop[f"{mode}_mag_db"], loop[f"{mode}_phase_deg"])
            except LoopDataError as error:
                raise LoopDataError(f"{name} {mode}: {error}") from None
            figures[f"{mode}_pm_{tag}_deg"] = pm
            figures[f"{mode}_ugf_{tag}_mhz"] = ugf / 1e6
            figures[f"{mode}_dc_{tag}_db"] = dc
    result = {
        "pm_deg": min(figures["dm_pm_p1_deg"], figures["dm_pm_p2_deg"]),
        "cm_pm_deg": min(figures["cm_pm_p1_deg"], figures["cm_pm_p2_deg"]),
    }
    result.update(figures)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = summarize(folder)
    except LoopDataError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
