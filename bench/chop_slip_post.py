#!/usr/bin/env python3
"""Chopper slips in the chop_slip deck's record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MIN_CYCLES = 300
SIGNALS = ("ch", "ha", "hb")
COLUMNS = ("clk", "ready") + SIGNALS

# A toggle crosses from below a third of VDD to above two thirds or back. A runt enters that
# band and returns to the level it left.
LOW = 1 / 3
HIGH = 2 / 3


def read_record(path):
    """Time, CLK, READY, CH, HA and HB columns of the chop_slip record."""
    rows = measure.read_columns(path, 1 + len(COLUMNS))
    columns = list(zip(*rows))
    times = list(columns[0])
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise measure.MeasureError(f"{path}: time does not increase")
    return times, {name: list(column) for name, column in zip(COLUMNS, columns[1:])}


def rising_edges(times, values, level):
    """Times at which a waveform rises through a level."""
    edges = []
    for index in range(1, len(times)):
        v0, v1 = values[index - 1], values[index]
        if v0 < level <= v1:
            t0, t1 = times[index - 1], times[index]
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return edges


def falling_edges(times, values, level):
    return rising_edges(times, [-v for v in values], -level)


def transitions(times, values, vdd):
    """Toggle times and runt times of one logic waveform."""
    low, high = LOW * vdd, HIGH * vdd
    toggles, runts = [], []
    state = None
    in_band = False
    for t, v in zip(times, values):
        if v <= low:
            if state == "high":
                toggles.append(t)
            elif state == "low" and in_band:
                runts.append(t)
            state, in_band = "low", False
        elif v >= high:
            if state == "low":
                toggles.append(t)
            elif state == "high" and in_band:
                runts.append(t)
            state, in_band = "high", False
        else:
            in_band = True
    return toggles, runts


def count_slips(times, waves, vdd):
    """Cycles after READY in which CH, HA or HB does not toggle exactly once, with CLK low.

    Each cycle runs from one CLK rise to the next. Its phase 1 (CLK high) must hold no toggle
    and no runt of any signal, and its CLK-low half exactly one toggle of each.
    """
    if vdd <= 0:
        raise measure.MeasureError(f"VDD must be positive, got {vdd}")
    ready = rising_edges(times, waves["ready"], vdd / 2)
    if not ready:
        raise measure.MeasureError("READY never rises")
    rises = [t for t in rising_edges(times, waves["clk"], vdd / 2) if t > ready[0]]
    falls = falling_edges(times, waves["clk"], vdd / 2)
    events = {name: transitions(times, waves[name], vdd) for name in SIGNALS}
    slips = []
    cycles = 0
    for start, stop in zip(rises, rises[1:]):
        middle = [t for t in falls if start < t < stop]
        if len(middle) != 1:
            raise measure.MeasureError(f"CLK does not fall once between {start:.4g} and {stop:.4g} s")
        cycles += 1
        for name in SIGNALS:
            toggles, runts = events[name]
            early = [t for t in toggles + runts if start <= t < middle[0]]
            late = [t for t in toggles if middle[0] <= t < stop]
            late_runts = [t for t in runts if middle[0] <= t < stop]
            if early or late_runts or len(late) != 1:
                slips.append(start)
                break
    if cycles < MIN_CYCLES:
        raise measure.MeasureError(f"only {cycles} cycles after READY, {MIN_CYCLES} needed")
    return slips, cycles


def toggle_delay(times, waves, vdd):
    """Mean time from each CLK fall after READY to CH crossing VDD/2, the figure that shows mismatch."""
    ready = rising_edges(times, waves["ready"], vdd / 2)
    if not ready:
        raise measure.MeasureError("READY never rises")
    falls = [t for t in falling_edges(times, waves["clk"], vdd / 2) if t > ready[0]]
    crossings = sorted(rising_edges(times, waves["ch"], vdd / 2) + falling_edges(times, waves["ch"], vdd / 2))
    delays = []
    for fall in falls:
        later = [t for t in crossings if fall < t < fall + 0.5e-6]
        if later:
            delays.append(later[0] - fall)
    if not delays:
        raise measure.MeasureError("CH never crosses VDD/2 after a CLK fall")
    return sum(delays) / len(delays)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("chop_slip_post: SIGNOFF_DIR or SIGNOFF_VDD not set")
    path = os.path.join(folder, "chop_slip.txt")
    print(f"chop_slip_post: reading {path}", flush=True)
    times, waves = read_record(path)
    slips, cycles = count_slips(times, waves, float(vdd))
    delay = toggle_delay(times, waves, float(vdd))
    for start in slips:
        print(f"slip in the cycle from {start * 1e6:.3f} us")
    print(f"chop_cycles = {cycles}")
    print(f"toggle_delay_ns = {delay * 1e9:.4f}")
    print(f"chop_slips = {len(slips)}")


if __name__ == "__main__":
    main()
