"""Tests of the figure arithmetic"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402


def test_weights_are_a_triangle():
    weights = measure.sinc2_weights(8)
    assert weights == [1, 2, 3, 4, 4, 3, 2, 1]
    assert sum(measure.sinc2_weights(256)) == 128 * 129


def test_mean_of_a_known_pattern():
    # One bit in three low gives exactly 1/3 on average, weighted or not, within the edge ripple.
    bits = [1, 1, 0] * 120
    mean = measure.sinc2_mean(bits)
    assert mean == pytest.approx(1 / 3, abs=0.005)
    assert measure.reading_mv(mean) == pytest.approx(25.0, abs=0.4)


def test_mean_sign_follows_the_bits():
    assert measure.sinc2_mean([1] * 280) == 1.0
    assert measure.sinc2_mean([0] * 280) == -1.0


def test_mean_ignores_start_up_bits():
    bits = [0] * 24 + [1] * 256
    assert measure.sinc2_mean(bits) == 1.0


def test_weighting_favours_the_middle():
    bits = [1] * 24 + [0] * 128 + [1] * 128
    assert measure.sinc2_mean(bits) == 0.0
    bits = [1] * 24 + [0] * 64 + [1] * 128 + [0] * 64
    # the middle half of a triangle holds three quarters of its weight
    assert measure.sinc2_mean(bits) == pytest.approx(0.5, abs=0.01)


def test_short_or_garbled_bitstream_fails():
    with pytest.raises(measure.MeasureError):
        measure.sinc2_mean([1] * 100)
    with pytest.raises(measure.MeasureError):
        measure.sinc2_mean([1] * 200 + [2] + [1] * 100)


def test_error_in_percent_of_full_scale():
    assert measure.error_pct_fs(1 / 3, 25.0) == pytest.approx(0.0, abs=1e-9)
    # 0.5 mV high is 1% of the 50 mV full scale
    assert measure.error_pct_fs((25.5) / 75.0, 25.0) == pytest.approx(1.0)
    assert measure.error_pct_fs((24.5) / 75.0, 25.0) == pytest.approx(-1.0)


def test_nonlinearity_from_end_point_line():
    straight = [(-40.0, -40 / 75), (0.0, 0.0), (40.0, 40 / 75)]
    assert measure.nonlinearity_pct_fs(straight) == pytest.approx(0.0, abs=1e-12)
    bowed = [(-40.0, -40 / 75), (0.0, 0.25 / 75), (40.0, 40 / 75)]
    assert measure.nonlinearity_pct_fs(bowed) == pytest.approx(0.5)
    # Order of the points must not matter, and a gain error alone is no nonlinearity.
    shuffled = [(40.0, 40.4 / 75), (-40.0, -40.4 / 75), (0.0, -0.1 / 75)]
    assert measure.nonlinearity_pct_fs(shuffled) == pytest.approx(0.2)
    assert measure.nonlinearity_pct_fs(list(reversed(shuffled))) == pytest.approx(0.2)


def test_nonlinearity_needs_three_points():
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity_pct_fs([(-40.0, -0.5), (40.0, 0.5)])
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity_pct_fs([(1.0, 0.1), (1.0, 0.2), (1.0, 0.3)])


def test_sampling_picks_levels_at_the_given_times():
    times = [0.0, 1.0, 1.001, 2.0, 2.001, 3.0]
    values = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]
    assert measure.sample_bits(times, values, 0.5, 1.0, 3, 0.9) == [0, 1, 0]
    assert measure.sample_bits(times, values, 1.5, 1.0, 1, 0.9) == [1]


def test_sampling_outside_or_broken_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample_bits([0.0, 1.0], [0.0, 1.0], 0.5, 1.0, 3, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.sample_bits([0.0, 1.0], [0.0], 0.5, 1.0, 1, 0.5)


def test_settling_time_of_an_exponential():
    tau = 20e-9
    times = [k * 1e-10 for k in range(5000)]
    values = [1.0 - math.exp(-t / tau) for t in times]
    # 0.01% of a unit step takes ln(1e4) time constants
    settle = measure.settle_time(times, values, 0.0, 1.0, 1e-4)
    assert settle == pytest.approx(tau * math.log(1e4), rel=0.01)


def test_settling_counts_a_late_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.5, 1.0, 1.0]
    assert measure.settle_time(times, values, 0.0, 1.0, 0.1) == 2.0


def test_settling_that_never_ends_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0.0, 1.0, 2.0], [0.0, 0.5, 0.7], 0.0, 1.0, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([], [], 0.0, 1.0, 0.01)


def test_offset_from_slopes():
    # 2 V/V per cycle gain, 100 uV offset: slopes 0.2 mV, and +-2 mV steps give +-4 mV
    vos, gain = measure.offset_from_slopes(2e-4, 2e-4 + 4e-3, 2e-4 - 4e-3, 2e-3)
    assert gain == pytest.approx(2.0)
    assert vos == pytest.approx(1e-4)
    vos, _ = measure.offset_from_slopes(-2e-4, -2e-4 + 4e-3, -2e-4 - 4e-3, 2e-3)
    assert vos == pytest.approx(-1e-4)


def test_offset_without_gain_fails():
    with pytest.raises(measure.MeasureError):
        measure.offset_from_slopes(1e-4, 1e-3, 1e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.offset_from_slopes(1e-4, 1e-3, 0.0, 0.0)


def test_reading_columns(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    assert measure.read_columns(str(table), 4) == [[0.0, 1.0, 0.0, 2.0], [1e-9, 1.5, 1e-9, 2.5]]


def test_missing_short_or_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "none.txt"), 2)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(short), 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(garbled), 2)
