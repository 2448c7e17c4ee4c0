#!/usr/bin/env python3
"""HV gate coupling from the hv_coupling deck's OUT1 records"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PERIOD = 1e-6
FIRST_FALL = 0.5e-6
SAMPLE_LEAD = 10e-9
CYCLES = 36
FIRST = 16
COMMON_MODES = ("cm0", "vbat")
LIMIT_V = 20e-3


def mim_farad(side_um):
    """cap_mim_m3_1 as the kit models it: 2 fF/um2 with a 0.15 um edge term."""
    return 2e-15 * (side_um + 0.15) ** 2


# CF1 is 20 units; Cs at trim code 32 is 18 units, the fixed part and trim bit 5
CF1 = 20 * mim_farad(15.66)
CS = 18 * mim_farad(15.66) + mim_farad(13.89) + 2 * mim_farad(12.17)


def read_record(path):
    rows = measure.read_columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def sample_cycles(times, values, count=CYCLES):
    """OUT1 differential at the end of phase 1 of each cycle."""
    return measure.sample_levels(times, values, FIRST_FALL - SAMPLE_LEAD, PERIOD, count)


def alternating_step(samples, first=FIRST):
    """Mean OUT1 step in step with HA, which rises in even cycles.

    The second difference of the steps drops any drift that is linear in time.
    """
    steps = [later - earlier for earlier, later in zip(samples, samples[1:])]
    cycles = range(max(first, 1), len(steps) - 1)
    if len(cycles) < 4:
        raise measure.MeasureError(f"need at least 4 cycles after cycle {first}, got {len(cycles)}")
    total = 0.0
    for cycle in cycles:
        sign = 1.0 if cycle % 2 == 0 else -1.0
        total += sign * (2.0 * steps[cycle] - steps[cycle - 1] - steps[cycle + 1]) / 4.0
    return total / len(cycles)


def input_referred_uv(step_v):
    """Differential charge per side at the summing nodes over Cs, as an input voltage.

    A charge q into SUMP moves OUT1 by -q/CF1, and an input v moves 2 Cs v a cycle.
    """
    return -step_v * CF1 / (2.0 * CS) * 1e6


def analyse(runs, first=FIRST):
    """Coupling at each common mode; not valid when OUT1 left its range."""
    if len(runs) != len(COMMON_MODES):
        raise measure.MeasureError(f"need {len(COMMON_MODES)} runs, got {len(runs)}")
    results = {}
    excursion = 0.0
    for name, samples in zip(COMMON_MODES, runs):
        excursion = max(excursion, max(abs(value) for value in samples))
        results[f"hv_coupling_{name}_uv"] = input_referred_uv(alternating_step(samples, first))
    results["excursion_mv"] = excursion * 1e3
    if excursion > LIMIT_V:
        return results, False
    results["hv_coupling_uv"] = max(abs(results[f"hv_coupling_{name}_uv"]) for name in COMMON_MODES)
    return results, True


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("hv_coupling_post: SIGNOFF_DIR not set")
    runs = []
    for number in range(len(COMMON_MODES)):
        times, values = read_record(os.path.join(folder, f"hv_coupling_out1_{number}"))
        runs.append(sample_cycles(times, values))
    results, valid = analyse(runs)
    measure.print_figures("hv_coupling", results, valid, LIMIT_V)


if __name__ == "__main__":
    main()
