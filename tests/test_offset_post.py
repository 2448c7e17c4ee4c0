"""Tests of the offset analysis"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
import offset_post  # noqa: E402


def synthetic(offsets_v, gains, step_v=offset_post.STEP_V, chop_ripple=0.0):
    """Integrator samples of the four runs for a given offset and gain per common mode."""
    runs = []
    for offset, gain in zip(offsets_v, gains):
        samples, state = [], 0.0
        for cycle in range(offset_post.CYCLES):
            samples.append(state + (chop_ripple if cycle % 2 else 0.0))
            if 28 <= cycle < 48:
                applied = step_v
            elif 48 <= cycle < 68:
                applied = -step_v
            else:
                applied = 0.0
            state += gain * (applied + offset)
        runs.append(samples)
    return runs


def test_known_offsets_and_gains():
    offsets = [100e-6, -40e-6, 20e-6, 60e-6]
    gains = [-2.0, -2.0, -2.002, -1.998]
    results, valid = offset_post.analyse(synthetic(offsets, gains))
    assert valid
    for name, expected in zip(offset_post.COMMON_MODES, offsets):
        assert results[f"vos_{name}_uv"] == pytest.approx(expected * 1e6, abs=0.01)
    assert results["vos_max_uv"] == pytest.approx(100.0, abs=0.01)
    assert results["vos_shift_uv"] == pytest.approx(140.0, abs=0.01)
    assert results["gain_spread_pct"] == pytest.approx(0.2, rel=0.01)


def test_worst_offset_in_either_order():
    gains = [-2.0] * 4
    first, _ = offset_post.analyse(synthetic([-120e-6, 10e-6, 0.0, 30e-6], gains))
    second, _ = offset_post.analyse(synthetic([30e-6, 0.0, 10e-6, -120e-6], gains))
    assert first["vos_max_uv"] == pytest.approx(120.0, abs=0.01)
    assert second["vos_max_uv"] == pytest.approx(120.0, abs=0.01)


def test_chop_ripple_cancels_over_whole_periods():
    results, _ = offset_post.analyse(synthetic([50e-6] * 4, [-2.0] * 4, chop_ripple=3e-3))
    assert results["vos_max_uv"] == pytest.approx(50.0, abs=0.01)


def test_run_that_leaves_the_range_gives_no_figure():
    results, valid = offset_post.analyse(synthetic([400e-6] * 4, [-2.0] * 4))
    assert not valid
    assert "vos_max_uv" not in results


def test_short_record_fails():
    with pytest.raises(measure.MeasureError):
        offset_post.analyse([[0.0] * 50] * 4)
    with pytest.raises(measure.MeasureError):
        offset_post.analyse([[0.0] * 80] * 3)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        offset_post.read_record(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-6 oops\n")
    with pytest.raises(measure.MeasureError):
        offset_post.read_record(str(garbled))


def test_sampling_reads_the_end_of_phase_one():
    times = [0.0, 0.995e-6, 1.5e-6, 2.0e-6]
    values = [0.0, 1.0, 2.0, 2.0]
    samples = offset_post.sample_cycles(times, values, 1)
    assert samples[0] == pytest.approx(0.99e-6 / 0.995e-6, rel=1e-6)
