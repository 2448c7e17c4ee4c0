#!/usr/bin/env python3
"""Input offset and gain from the offset deck's OUT1 record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 1e-6
FIRST_FALL = 1.0e-6
SAMPLE_LEAD = 10e-9
START_UP = 10
CYCLES = 69
COMMON_MODES = ("0", "half_vbat", "1p8", "vbat")
STEP_V = 0.15e-3
LIMIT_V = 20e-3

# (first, last) cycle of each slope window, in whole chop periods
ZERO = (12, 28)
PLUS = (44, 48)
MINUS = (64, 68)


def read_record(path):
    rows = measure.read_columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def sample_cycles(times, values, count):
    """OUT1 differential at the end of phase 1 of each cycle."""
    samples = []
    index = 0
    for cycle in range(count):
        at = FIRST_FALL + cycle * PERIOD - SAMPLE_LEAD
        if at > times[-1]:
            raise measure.MeasureError(f"record ends at {times[-1]:.4g} s, before cycle {cycle}")
        while times[index + 1] < at:
            index += 1
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        samples.append(v0 + (v1 - v0) * (at - t0) / (t1 - t0))
    return samples


def slope(samples, window):
    first, last = window
    return (samples[last] - samples[first]) / (last - first)


def analyse(runs, step_v=STEP_V):
    """Offset and gain at each common mode; not valid when OUT1 left its range."""
    if len(runs) != len(COMMON_MODES):
        raise measure.MeasureError(f"need {len(COMMON_MODES)} runs, got {len(runs)}")
    results = {}
    excursion = 0.0
    for name, samples in zip(COMMON_MODES, runs):
        if len(samples) < CYCLES:
            raise measure.MeasureError(f"run {name}: need {CYCLES} cycle samples, got {len(samples)}")
        excursion = max(excursion, max(abs(value) for value in samples[START_UP:CYCLES]))
        vos, gain = measure.offset_from_slopes(
            slope(samples, ZERO), slope(samples, PLUS), slope(samples, MINUS), step_v)
        results[f"vos_{name}_uv"] = vos * 1e6
        results[f"gain_{name}"] = gain
    if excursion > LIMIT_V:
        return {"excursion_mv": excursion * 1e3}, False
    results["excursion_mv"] = excursion * 1e3
    offsets = [results[f"vos_{name}_uv"] for name in COMMON_MODES]
    gains = [results[f"gain_{name}"] for name in COMMON_MODES]
    results["vos_max_uv"] = max(abs(value) for value in offsets)
    results["vos_shift_uv"] = max(offsets) - min(offsets)
    mean_gain = sum(gains) / len(gains)
    results["gain_spread_pct"] = (max(gains) - min(gains)) / abs(mean_gain) * 100.0
    return results, True


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("offset_post: SIGNOFF_DIR not set")
    runs = []
    for number in range(len(COMMON_MODES)):
        times, values = read_record(os.path.join(folder, f"offset_out1_{number}"))
        runs.append(sample_cycles(times, values, CYCLES))
    results, valid = analyse(runs)
    print(f"OUT1 excursion {results['excursion_mv']:.3f} mV")
    if not valid:
        print(f"offset run void: OUT1 left +-{LIMIT_V * 1e3:.0f} mV, so no figure is printed")
        return
    for name in sorted(results):
        print(f"{name} = {results[name]:.6g}")


if __name__ == "__main__":
    main()
