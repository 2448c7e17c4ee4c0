#!/usr/bin/env python3
"""Comparator decision figures from the cycle table of the comparator bench."""

import os
import sys

import numpy as np

CYCLE_COLUMNS = ("cycle", "input", "history", "bit", "role", "t_clk", "t_strobe", "t_split", "split_bit",
                 "t_p1", "t_d", "t_db", "t_bs", "d_p1", "db_p1", "bs_p1", "d_p2", "db_p2", "bs_p2")
TRIP_COLUMNS = ("held", "lo", "hi", "found")
ROLES = {1: "large", 2: "search", 3: "1 uV past trip", 4: "at trip"}
PERIOD = 1e-6
SMALLEST = 1e-6
NOT_FOUND_UV = 1e6


class CycleDataError(Exception):
    pass


def read_table(path, columns):
    """Return the columns of one wrdata file as a dict of arrays."""
    if not os.path.isfile(path):
        raise CycleDataError(f"{path}: file is missing")
    with open(path) as handle:
        header = handle.readline().split()
        if tuple(header) != columns:
            raise CycleDataError(f"{path}: expected columns {' '.join(columns)}, found {' '.join(header) or 'none'}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CycleDataError(f"{path}: unreadable number ({error})") from None
    if data.shape[0] < 1 or data.shape[1] != len(columns):
        raise CycleDataError(f"{path}: expected {len(columns)} columns and at least one row, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise CycleDataError(f"{path}: contains nan or inf")
    return dict(zip(columns, data.T))


def trip_points(trip):
    """Return {history: (trip point, bracket width)} in volts, None where no bracket was found."""
    if list(trip["held"]) != [0, 1]:
        raise CycleDataError(f"trip table: expected one row for each held bit 0 and 1, found {list(trip['held'])}")
    points = {}
    for held, lo, hi, found in zip(trip["held"], trip["lo"], trip["hi"], trip["found"]):
        points[int(held)] = ((lo + hi) / 2, hi - lo) if found and hi > lo else None
    return points


def decisions(cycles):
    """Return one dict a timed decision (every strobe after the first) with its figures."""
    count = len(cycles["cycle"])
    if list(cycles["cycle"]) != list(range(count)):
        raise CycleDataError("cycle table: cycles are not numbered 0, 1, 2, ...")
    if count < 2:
        raise CycleDataError("cycle table: no strobe after the first")
    found = []
    for k in range(1, count):
        row = {name: values[k] for name, values in cycles.items()}
        if min(row["t_clk"], row["t_strobe"], row["t_p1"]) < 0:
            raise CycleDataError(f"cycle {k}: CLK, STROBE or P1 never rose, so the decision cannot be timed")
        if not row["t_clk"] < row["t_p1"] < row["t_clk"] + PERIOD:
            raise CycleDataError(f"cycle {k}: P1 rose at {row['t_p1']:.6g} s, outside the cycle from {row['t_clk']:.6g} s")
        resolved = row["t_split"] >= 0
        crossings = [row[name] for name in ("t_d", "t_db", "t_bs") if row[name] >= 0]
        end = row["t_clk"] + PERIOD
        complete = max([row["t_split"], *crossings]) if resolved else end
        if row["t_bs"] >= 0:
            bs_delay = row["t_bs"] - row["t_clk"]
        elif resolved:
            bs_delay = row["t_split"] - row["t_clk"]
        else:
            bs_delay = PERIOD
        bit = row["bs_p1"]
        agree = (row["d_p1"] == bit and row["db_p1"] != bit and row["d_p2"] == bit and row["db_p2"] != bit
                 and row["bs_p2"] == bit and (not resolved or row["split_bit"] == bit))
        found.append({
            "cycle": k, "input": row["input"], "history": int(row["history"]), "role": int(row["role"]),
            "bit": int(bit), "resolved": resolved, "agree": agree,
            "margin_ns": (row["t_p1"] - complete) * 1e9, "bs_delay_ns": bs_delay * 1e9,
            "split_ns": (row["t_split"] - row["t_strobe"]) * 1e9 if resolved else float("nan"),
        })
    return found


def wrong(decision, points):
    """True where the bit is wrong for an input at least 1 uV past its history's trip point."""
    trip = points.get(decision["history"])
    if trip is None:
        return False
    beyond = decision["input"] - trip[0]
    if abs(beyond) < SMALLEST * (1 - 1e-6):
        return False
    return decision["bit"] != (beyond > 0)


def summarize(folder):
    """Return the figures of one run and its decisions."""
    cycles = read_table(os.path.join(folder, "cycles.dat"), CYCLE_COLUMNS)
    points = trip_points(read_table(os.path.join(folder, "trip.dat"), TRIP_COLUMNS))
    found = decisions(cycles)
    figures = {
        "p1_margin_ns": min(item["margin_ns"] for item in found),
        "bs_delay_ns": max(item["bs_delay_ns"] for item in found),
        "disagreements": sum(not item["agree"] for item in found),
        "unresolved": sum(not item["resolved"] for item in found),
        "decisions": len(found),
        "trip_bracket_uv": max(NOT_FOUND_UV if trip is None else trip[1] * 1e6 for trip in points.values()),
    }
    resolved = [item["split_ns"] for item in found if item["resolved"]]
    if resolved:
        figures["resolve_ns"] = max(resolved)
    for role in (3, 4):
        chosen = [item["margin_ns"] for item in found if item["role"] == role]
        if chosen:
            figures[f"p1_margin_{'past' if role == 3 else 'at'}_trip_ns"] = min(chosen)
    if all(trip is not None for trip in points.values()):
        figures["wrong_decisions"] = sum(wrong(item, points) for item in found)
        figures["trip_after_0_uv"] = points[0][0] * 1e6
        figures["trip_after_1_uv"] = points[1][0] * 1e6
        figures["hysteresis_uv"] = (points[0][0] - points[1][0]) * 1e6
        figures["trip_uv"] = max(abs(trip[0]) for trip in points.values()) * 1e6
    return figures, found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("comparator_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, found = summarize(folder)
    except CycleDataError as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1
    print("cycle  input/V        after  role            bit  split/ns  P1 margin/ns  BS delay/ns  agree")
    for item in found:
        print(f"{item['cycle']:5d}  {item['input']:+.9e}  {item['history']:5d}  {ROLES.get(item['role'], '?'):14s}"
              f"  {item['bit']:3d}  {item['split_ns']:8.3f}  {item['margin_ns']:12.3f}  {item['bs_delay_ns']:11.3f}"
              f"  {'yes' if item['agree'] else 'NO'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
