#!/usr/bin/env python3
"""Input offset and gain from the offset deck's OUT1 records"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 1e-6
FIRST_FALL = 1.0e-6
SAMPLE_LEAD = 10e-9
START_UP = 4
COMMON_MODES = ("0", "half_vbat", "1p8", "vbat")
LIMIT_V = 20e-3

# (first, last) cycle of each slope window, in whole chop periods
ZERO = (8, 24)
PLUS = (28, 32)
MINUS = (36, 40)
ZERO_CYCLES = ZERO[1] + 1
CALIBRATED_CYCLES = MINUS[1] + 1

# windows of the gain-only runs, which step the input from cycle 8
GAIN_PLUS = (12, 16)
GAIN_MINUS = (20, 24)
GAIN_CYCLES = GAIN_MINUS[1] + 1


def read_record(path):
    """Time, OUT1 and input differential columns of one run."""
    rows = measure.read_columns(path, 4)
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def sample_cycles(times, values, count, delay=0.0):
    """A waveform at the end of phase 1 of each cycle, or delay later."""
    return measure.sample_levels(times, values, FIRST_FALL - SAMPLE_LEAD + delay, PERIOD, count)


def slope(samples, window):
    first, last = window
    return (samples[last] - samples[first]) / (last - first)


def mean_input(inputs, window):
    first, last = window
    return sum(inputs[first:last]) / (last - first)


def run_gain(out1, inputs, plus=PLUS, minus=MINUS):
    """Integrator gain per cycle from the two calibration windows and the input they saw."""
    swing = mean_input(inputs, plus) - mean_input(inputs, minus)
    if swing == 0:
        raise measure.MeasureError("calibration windows saw the same input")
    gain = (slope(out1, plus) - slope(out1, minus)) / swing
    if gain == 0:
        raise measure.MeasureError("calibration gives no gain")
    return gain


def analyse(runs):
    """Offset at each common mode, with the gain of the first run.

    runs holds (OUT1 samples, input samples) for each common mode; the first run
    must carry the calibration. The figures are void when OUT1 leaves its range.
    """
    if len(runs) != len(COMMON_MODES):
        raise measure.MeasureError(f"need {len(COMMON_MODES)} runs, got {len(runs)}")
    for name, (out1, inputs) in zip(COMMON_MODES, runs):
        if len(out1) < ZERO_CYCLES or len(inputs) != len(out1):
            raise measure.MeasureError(f"run {name}: need {ZERO_CYCLES} cycle samples of OUT1 and input")
    out1, inputs = runs[0]
    if len(out1) < CALIBRATED_CYCLES:
        raise measure.MeasureError(f"run {COMMON_MODES[0]} holds no calibration")
    gain = run_gain(out1, inputs)

    results = {}
    excursion = 0.0
    settle = 0.0
    middle = (ZERO[0] + ZERO[1]) // 2
    for name, (out1, _) in zip(COMMON_MODES, runs):
        excursion = max(excursion, max(abs(value) for value in out1[START_UP:]))
        results[f"vos_{name}_uv"] = slope(out1, ZERO) / gain * 1e6
        halves = slope(out1, (ZERO[0], middle)) - slope(out1, (middle, ZERO[1]))
        settle = max(settle, abs(halves / gain) * 1e6)
    results["excursion_mv"] = excursion * 1e3
    if excursion > LIMIT_V:
        return {"excursion_mv": excursion * 1e3}, False

    offsets = [results[f"vos_{name}_uv"] for name in COMMON_MODES]
    results["vos_max_uv"] = max(abs(value) for value in offsets)
    results["vos_shift_uv"] = max(offsets) - min(offsets)
    results["settle_uv"] = settle
    results["gain"] = gain
    return results, True


def analyse_gains(runs):
    """Gain at each common mode from the gain-only runs, and their spread."""
    if len(runs) != len(COMMON_MODES):
        raise measure.MeasureError(f"need {len(COMMON_MODES)} runs, got {len(runs)}")
    results = {}
    excursion = 0.0
    for name, (out1, inputs) in zip(COMMON_MODES, runs):
        if len(out1) < GAIN_CYCLES or len(inputs) != len(out1):
            raise measure.MeasureError(f"run {name}: need {GAIN_CYCLES} cycle samples of OUT1 and input")
        excursion = max(excursion, max(abs(value) for value in out1[START_UP:]))
        results[f"gain_{name}"] = run_gain(out1, inputs, GAIN_PLUS, GAIN_MINUS)
    results["excursion_mv"] = excursion * 1e3
    if excursion > LIMIT_V:
        return {"excursion_mv": excursion * 1e3}, False
    gains = [results[f"gain_{name}"] for name in COMMON_MODES]
    mean_gain = sum(gains) / len(gains)
    results["gain_spread_pct"] = (max(gains) - min(gains)) / abs(mean_gain) * 100.0
    return results, True


def read_runs(folder, prefix, long_count, short_count):
    """Cycle samples of OUT1 and of the input each phase 2 integrates, for every run."""
    runs = []
    for number, name in enumerate(COMMON_MODES):
        times, out1, inputs = read_record(os.path.join(folder, f"{prefix}_{number}"))
        count = long_count if times[-1] >= FIRST_FALL + (long_count - 0.5) * PERIOD else short_count
        # Phase 2 takes the left plates from one pin at the end of phase 1 to the other
        # at the end of phase 2, so the input it integrates is the mean of the two.
        early = sample_cycles(times, inputs, count)
        late = sample_cycles(times, inputs, count, PERIOD / 2)
        runs.append((sample_cycles(times, out1, count), [(a + b) / 2 for a, b in zip(early, late)]))
        print(f"common mode {name}: {count} cycles read", flush=True)
    return runs


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("offset_post: SIGNOFF_DIR not set")
    if os.path.exists(os.path.join(folder, "gain_out1_0")):
        results, valid = analyse_gains(read_runs(folder, "gain_out1", GAIN_CYCLES, GAIN_CYCLES))
    else:
        results, valid = analyse(read_runs(folder, "offset_out1", CALIBRATED_CYCLES, ZERO_CYCLES))
    measure.print_figures("offset", results, valid, LIMIT_V)


if __name__ == "__main__":
    main()
