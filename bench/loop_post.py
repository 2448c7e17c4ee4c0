#!/usr/bin/env python3
"""Phase margins from the loop-gain files of an OTA loop bench."""

import os
import re
import sys

import numpy as np

MANIFEST = "run.log"
MANIFEST_TAG = "loop networks:"
LATCH_TAG = "latch "
LATCH_FIELDS = ("strobed", "sn_sp", "qd_qdb", "d_db")
RESOLVED_V = 0.05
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


def read_networks(folder):
    """Return the network names that the deck announced in its log."""
    path = os.path.join(folder, MANIFEST)
    if not os.path.isfile(path):
        raise LoopDataError(f"{path}: bench log is missing, so the list of networks is unknown")
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip().startswith(MANIFEST_TAG)]
    if len(lines) != 1:
        raise LoopDataError(f"{path}: expected one '{MANIFEST_TAG}' line, found {len(lines)}")
    names = lines[0][len(MANIFEST_TAG):].split()
    if not names:
        raise LoopDataError(f"{path}: the '{MANIFEST_TAG}' line names no network")
    if len(set(names)) != len(names):
        raise LoopDataError(f"{path}: a network is named twice in '{lines[0]}'")
    for name in names:
        if not re.fullmatch(r"[A-Za-z0-9_]+", name):
            raise LoopDataError(f"{path}: '{name}' is not a network name")
    return names


def read_latches(folder, names, required):
    """Return {network: {field: value}} from the deck's latch lines, each checked for a resolved latch.

    A network's comparator counts as resolved when QD exceeds QDB and D exceeds
    DB by 50 mV in every copy, and, while strobed, SN exceeds SP by as much.
    """
    path = os.path.join(folder, MANIFEST)
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.strip().startswith(LATCH_TAG)]
    latches = {}
    for line in lines:
        match = re.fullmatch(r"latch (\w+): " + " ".join(rf"{field} (\S+)" for field in LATCH_FIELDS), line)
        if not match:
            raise LoopDataError(f"{path}: unreadable latch line '{line}'")
        name = match[1]
        if name not in names:
            raise LoopDataError(f"{path}: latch line for '{name}', which is not among the networks {' '.join(names)}")
        if name in latches:
            raise LoopDataError(f"{path}: two latch lines for network {name}")
        try:
            latches[name] = dict(zip(LATCH_FIELDS, map(float, match.groups()[1:])))
        except ValueError:
            raise LoopDataError(f"{path}: unreadable number in '{line}'") from None
    if required and (missing := [name for name in names if name not in latches]):
        raise LoopDataError(f"{path}: no latch line for network {' '.join(missing)}")
    for name, latch in latches.items():
        gaps = {"qd_qdb": latch["qd_qdb"], "d_db": latch["d_db"]}
        if latch["strobed"]:
            gaps["sn_sp"] = latch["sn_sp"]
        for field, value in gaps.items():
            if not value >= RESOLVED_V:
                raise LoopDataError(f"network {name}: comparator not resolved with D high ({field} {value:.4g} V, "
                                    f"at least {RESOLVED_V} V needed), so its loop gain is not that of a real cycle")
    return latches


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


def summarize(folder, latch=False):
    """Return the figures of every network in a folder, worst margins first.

    With latch set, every network must report a resolved comparator.
    """
    figures = {}
    names = read_networks(folder)
    latches = read_latches(folder, names, latch)
    for name in names:
        loop = read_loop(os.path.join(folder, f"loop_{name}.dat"))
        for mode in ("dm", "cm"):
            try:
                pm, ugf, dc = margin(loop["frequency"], loop[f"{mode}_mag_db"], loop[f"{mode}_phase_deg"])
            except LoopDataError as error:
                raise LoopDataError(f"loop_{name}.dat {mode}: {error}") from None
            figures[f"{mode}_pm_{name}_deg"] = pm
            figures[f"{mode}_ugf_{name}_mhz"] = ugf / 1e6
            figures[f"{mode}_dc_{name}_db"] = dc
    result = {
        "pm_deg": min(value for key, value in figures.items() if key.startswith("dm_pm_")),
        "cm_pm_deg": min(value for key, value in figures.items() if key.startswith("cm_pm_")),
    }
    if latches:
        result["latch_qd_qdb_v"] = min(item["qd_qdb"] for item in latches.values())
        strobed = [item["sn_sp"] for item in latches.values() if item["strobed"]]
        if strobed:
            result["latch_sn_sp_v"] = min(strobed)
    result.update(figures)
    return result


def main(arguments):
    if arguments not in ([], ["--latch"]):
        print("usage: loop_post.py [--latch]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = summarize(folder, latch=arguments == ["--latch"])
    except LoopDataError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
