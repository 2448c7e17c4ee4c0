#!/usr/bin/env python3
"""First-integrator settling time from the settling deck's record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# CLK falling edge and next rising edge of each long phase 2
LONG_PHASES = ((23.0e-6, 26.0e-6), (34.5e-6, 37.5e-6))
ACCURACY = 1e-4
SAMPLE_LEAD = 10e-9


def read_record(path):
    """Time, OUT1 and P2E columns of the settling deck's record."""
    rows = measure.read_columns(path, 4)
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def value_at(times, values, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    raise measure.MeasureError(f"time {at:.4g} s is past the record")


def rising_crossing(times, values, after, level):
    for index in range(1, len(times)):
        if times[index] > after and values[index - 1] < level <= values[index]:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise measure.MeasureError(f"no rising crossing of {level} V after {after:.4g} s")


def settling_times(times, out1, p2e, vdd, phases=LONG_PHASES):
    results = []
    for fall, rise in phases:
        initial = value_at(times, out1, fall - SAMPLE_LEAD)
        final = value_at(times, out1, rise - SAMPLE_LEAD)
        step = abs(final - initial)
        if step == 0:
            raise measure.MeasureError(f"no OUT1 step in the phase 2 after {fall:.4g} s")
        start = rising_crossing(times, p2e, fall, vdd / 2)
        window = [(t, v) for t, v in zip(times, out1) if t <= rise - SAMPLE_LEAD]
        settle = measure.settle_time([t for t, _ in window], [v for _, v in window], start, final,
                                     ACCURACY * step)
        results.append((settle, step))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("settling_post: SIGNOFF_DIR or SIGNOFF_VDD not set")
    times, out1, p2e = read_record(os.path.join(folder, "settling.txt"))
    results = settling_times(times, out1, p2e, float(vdd))
    for number, (settle, step) in enumerate(results):
        print(f"settle_{'ab'[number]}_ns = {settle * 1e9:.2f}")
        print(f"step_{'ab'[number]}_mv = {step * 1e3:.2f}")
    print(f"settle_ns = {max(settle for settle, _ in results) * 1e9:.2f}")


if __name__ == "__main__":
    main()
