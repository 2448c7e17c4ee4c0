"""Tests of the offset analysis"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
import offset_post  # noqa: E402

STEP_V = 0.15e-3
TAU_CYCLES = 2.0


def shunt_input(cycle, step_v, windows=(offset_post.PLUS, offset_post.MINUS)):
    """Differential input at the pins after the calibration steps, through the shunt filter."""
    plus, minus = windows[0][0] - 4, windows[1][0] - 4
    if cycle < plus:
        return 0.0
    if cycle < minus:
        return step_v * (1 - math.exp(-(cycle - plus) / TAU_CYCLES))
    start = step_v * (1 - math.exp(-(minus - plus) / TAU_CYCLES))
    return -step_v + (start + step_v) * math.exp(-(cycle - minus) / TAU_CYCLES)


def synthetic(offsets_v, gains, calibrated=(True, False, False, False), chop_ripple=0.0, step_v=STEP_V):
    """OUT1 and input samples of the four runs for a given offset and gain per common mode."""
    runs = []
    for offset, gain, calibrate in zip(offsets_v, gains, calibrated):
        count = offset_post.CALIBRATED_CYCLES if calibrate else offset_post.ZERO_CYCLES
        out1, inputs, state = [], [], 0.0
        for cycle in range(count):
            applied = shunt_input(cycle, step_v) if calibrate else 0.0
            out1.append(state + (chop_ripple if cycle % 2 else 0.0))
            inputs.append(applied)
            state += gain * (applied + offset)
        runs.append((out1, inputs))
    return runs


def test_known_offsets():
    offsets = [100e-6, -40e-6, 20e-6, 60e-6]
    results, valid = offset_post.analyse(synthetic(offsets, [-2.0] * 4))
    assert valid
    for name, expected in zip(offset_post.COMMON_MODES, offsets):
        assert results[f"vos_{name}_uv"] == pytest.approx(expected * 1e6, abs=0.01)
    assert results["vos_max_uv"] == pytest.approx(100.0, abs=0.01)
    assert results["vos_shift_uv"] == pytest.approx(140.0, abs=0.01)
    assert results["gain"] == pytest.approx(-2.0, rel=1e-9)
    assert "gain_spread_pct" not in results


def test_gain_follows_the_input_seen_at_the_pins():
    # The filter leaves the input short of the step in both windows; the gain must not care.
    results, _ = offset_post.analyse(synthetic([50e-6] * 4, [1.5] * 4))
    assert results["gain"] == pytest.approx(1.5, rel=1e-9)
    assert results["vos_0_uv"] == pytest.approx(50.0, abs=0.01)


def gain_runs(gains, offset_v=10e-6, step_v=0.5e-3):
    """OUT1 and input samples of the gain-only runs, stepped from cycle 8."""
    windows = (offset_post.GAIN_PLUS, offset_post.GAIN_MINUS)
    runs = []
    for gain in gains:
        out1, inputs, state = [], [], 0.0
        for cycle in range(offset_post.GAIN_CYCLES):
            applied = shunt_input(cycle, step_v, windows)
            out1.append(state)
            inputs.append(applied)
            state += gain * (applied + offset_v)
        runs.append((out1, inputs))
    return runs


def test_gains_at_every_common_mode():
    results, valid = offset_post.analyse_gains(gain_runs([-2.0, -2.0, -2.002, -1.998]))
    assert valid
    assert results["gain_1p8"] == pytest.approx(-2.002, rel=1e-9)
    assert results["gain_spread_pct"] == pytest.approx(0.2, rel=0.01)


def test_gain_spread_in_either_order():
    first, _ = offset_post.analyse_gains(gain_runs([-2.004, -2.0, -2.0, -2.0]))
    second, _ = offset_post.analyse_gains(gain_runs([-2.0, -2.0, -2.0, -2.004]))
    assert first["gain_spread_pct"] == pytest.approx(0.2, rel=0.01)
    assert second["gain_spread_pct"] == pytest.approx(0.2, rel=0.01)


def test_gain_runs_that_leave_the_range_give_no_figure():
    results, valid = offset_post.analyse_gains(gain_runs([-2.0] * 4, offset_v=1e-3))
    assert not valid
    assert "gain_spread_pct" not in results


def test_short_gain_runs_fail():
    runs = [(out1[:20], inputs[:20]) for out1, inputs in gain_runs([-2.0] * 4)]
    with pytest.raises(measure.MeasureError):
        offset_post.analyse_gains(runs)


def test_worst_offset_in_either_order():
    gains = [-2.0] * 4
    first, _ = offset_post.analyse(synthetic([-120e-6, 10e-6, 0.0, 30e-6], gains))
    second, _ = offset_post.analyse(synthetic([30e-6, 0.0, 10e-6, -120e-6], gains))
    assert first["vos_max_uv"] == pytest.approx(120.0, abs=0.01)
    assert second["vos_max_uv"] == pytest.approx(120.0, abs=0.01)


def test_chop_ripple_cancels_over_whole_periods():
    results, _ = offset_post.analyse(synthetic([50e-6] * 4, [-2.0] * 4, chop_ripple=3e-3))
    assert results["vos_max_uv"] == pytest.approx(50.0, abs=0.01)
    assert results["settle_uv"] == pytest.approx(0.0, abs=0.01)


def test_slope_still_settling_shows():
    runs = synthetic([0.0] * 4, [-2.0] * 4)
    out1, inputs = runs[2]
    drift = [value + 1e-6 * cycle * cycle / 2 for cycle, value in enumerate(out1)]
    runs[2] = (drift, inputs)
    results, _ = offset_post.analyse(runs)
    assert results["settle_uv"] == pytest.approx(4.0, rel=0.01)


def test_run_that_leaves_the_range_gives_no_figure():
    results, valid = offset_post.analyse(synthetic([600e-6] * 4, [-2.0] * 4))
    assert not valid
    assert "vos_max_uv" not in results


def test_uncalibrated_first_run_fails():
    with pytest.raises(measure.MeasureError):
        offset_post.analyse(synthetic([0.0] * 4, [-2.0] * 4, calibrated=(False, True, False, False)))


def test_short_record_fails():
    with pytest.raises(measure.MeasureError):
        offset_post.analyse([([0.0] * 20, [0.0] * 20)] * 4)
    with pytest.raises(measure.MeasureError):
        offset_post.analyse(synthetic([0.0] * 3, [-2.0] * 3))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        offset_post.read_record(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0\n1e-6 oops 1e-6 0\n")
    with pytest.raises(measure.MeasureError):
        offset_post.read_record(str(garbled))
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 0.1\n1e-6 0.2\n")
    with pytest.raises(measure.MeasureError):
        offset_post.read_record(str(narrow))


def test_sampling_reads_the_end_of_phase_one():
    times = [0.0, 0.995e-6, 1.5e-6, 2.0e-6]
    values = [0.0, 1.0, 2.0, 2.0]
    samples = offset_post.sample_cycles(times, values, 1)
    assert samples[0] == pytest.approx(0.99e-6 / 0.995e-6, rel=1e-6)
