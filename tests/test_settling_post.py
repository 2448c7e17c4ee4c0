"""Tests of the settling analysis"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
import settling_post  # noqa: E402

PHASES = ((1.0e-6, 2.0e-6), (3.0e-6, 4.0e-6))


def record(taus, step=0.2, start_delay=40e-9):
    """OUT1 settling exponentially after P2E rises in each long phase."""
    times = [k * 1e-9 for k in range(4500)]
    out1, p2e = [], []
    for t in times:
        level, enable = 0.0, 0.0
        for (fall, rise), tau in zip(PHASES, taus):
            start = fall + start_delay
            if t >= start:
                level += step * (1 - math.exp(-(t - start) / tau))
            if start <= t < rise:
                enable = 1.8
        out1.append(level)
        p2e.append(enable)
    return times, out1, p2e


def test_known_time_constant():
    times, out1, p2e = record([20e-9, 20e-9])
    results = settling_post.settling_times(times, out1, p2e, 1.8, PHASES)
    for settle, step in results:
        assert settle == pytest.approx(20e-9 * math.log(1e4), abs=2e-9)
        assert step == pytest.approx(0.2, rel=1e-3)


def test_slower_edge_counts_in_either_order():
    times, out1, p2e = record([20e-9, 40e-9])
    first = max(settle for settle, _ in settling_post.settling_times(times, out1, p2e, 1.8, PHASES))
    times, out1, p2e = record([40e-9, 20e-9])
    second = max(settle for settle, _ in settling_post.settling_times(times, out1, p2e, 1.8, PHASES))
    assert first == pytest.approx(40e-9 * math.log(1e4), abs=2e-9)
    assert second == pytest.approx(first, abs=2e-9)


def test_settling_starts_at_p2e():
    times, out1, p2e = record([20e-9, 20e-9], start_delay=80e-9)
    settle, _ = settling_post.settling_times(times, out1, p2e, 1.8, PHASES)[0]
    assert settle == pytest.approx(20e-9 * math.log(1e4), abs=2e-9)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        settling_post.read_record(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0\n1e-9 0.1 1e-9\n")
    with pytest.raises(measure.MeasureError):
        settling_post.read_record(str(garbled))


def test_no_p2e_edge_fails():
    times, out1, _ = record([20e-9, 20e-9])
    with pytest.raises(measure.MeasureError):
        settling_post.settling_times(times, out1, [0.0] * len(times), 1.8, PHASES)
