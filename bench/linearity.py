#!/usr/bin/env python3
"""Whole-modulator linearity at -40, 0 and +40 mV"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import modulator  # noqa: E402

INPUTS_MV = (-40.0, 0.0, 40.0)


def main():
    env = modulator.environment()
    vcm = float(env["SIGNOFF_VBAT"]) / 2

    # Run the three points side by side, one ngspice thread each.
    with ThreadPoolExecutor(max_workers=len(INPUTS_MV)) as pool:
        jobs = {vin: pool.submit(modulator.simulate, f"in{vin:+.0f}mV", vin, vcm, 32, env)
                for vin in INPUTS_MV}
        results = {vin: job.result() for vin, job in jobs.items()}

    points = []
    for vin in INPUTS_MV:
        mean = results[vin]["mean"]
        points.append((vin, mean))
        print(f"point {vin:+.0f} mV: mean {mean:.5f}, reading {measure.reading_mv(mean):.4f} mV")
    print(f"nonlinearity_pct_fs = {measure.nonlinearity_pct_fs(points):.4f}")

    # DAC/BS agreement and BS timing over the three runs
    timing = [modulator.report_timing(results[vin], f"point {vin:+.0f} mV") for vin in INPUTS_MV]
    print(f"dac_disagreements = {sum(count for count, _ in timing)}")
    print(f"bs_delay_ns = {max(delay for _, delay in timing):.2f}")


if __name__ == "__main__":
    main()
