"""Tests of the model bench's measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402
import model  # noqa: E402


# SNDR of a known sine in known noise

def sine_in_noise(amplitude, sigma, length=1 << 16, signal_bin=13, seed=5):
    generator = np.random.default_rng(seed)
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / length) + generator.normal(0, sigma, length)


def expected_sndr_db(amplitude, sigma, length, band_bin):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * band_bin / (length / 2)))


def test_sndr_of_a_known_sine_in_white_noise():
    # Average the noise power of 32 records, since one record scatters by about 1 dB.
    length, band_bin = 1 << 16, 65
    powers = [10 ** (-model.sndr_db(sine_in_noise(0.5, 1e-3, length, seed=seed), 13, band_bin)[0] / 10)
              for seed in range(32)]
    value = -10 * math.log10(sum(powers) / len(powers))
    assert value == pytest.approx(expected_sndr_db(0.5, 1e-3, length, band_bin), abs=0.5)


def test_sndr_follows_amplitude_and_noise():
    # A factor of 2 in amplitude moves the figure by 6 dB, and in noise by -6 dB.
    base, _ = model.sndr_db(sine_in_noise(0.25, 1e-3), 13, 65)
    louder, _ = model.sndr_db(sine_in_noise(0.5, 1e-3), 13, 65)
    noisier, _ = model.sndr_db(sine_in_noise(0.25, 2e-3), 13, 65)
    assert louder - base == pytest.approx(6.02, abs=0.3)
    assert base - noisier == pytest.approx(6.02, abs=0.8)


def test_sndr_counts_a_harmonic_in_the_band():
    n = np.arange(1 << 16)
    clean = sine_in_noise(0.5, 1e-5)
    distorted = clean + 0.5e-3 * np.sin(2 * np.pi * 39 * n / (1 << 16))
    value, _ = model.sndr_db(distorted, 13, 65)
    # 60 dB, less the fill of 13 bins at the mean of the other 52
    assert value == pytest.approx(60.0 - 10 * math.log10(65 / 52), abs=0.05)


def test_sndr_refuses_a_bad_record():
    with pytest.raises(measure.MeasureError):
        model.sndr_db([0.0] * 100, 13, 65)
    with pytest.raises(measure.MeasureError):
        model.sndr_db([float("nan")] * (1 << 16), 13, 65)
    with pytest.raises(measure.MeasureError):
        model.sndr_db(sine_in_noise(0.5, 1e-3), 80, 65)


def test_peak_and_worst_in_either_order():
    low, high = (70.0, -6.0, None), (80.0, -1.0, None)
    assert model.peak_sndr([low, high])[1] == -1.0
    assert model.peak_sndr([high, low])[1] == -1.0
    small, large = (50.05, 50.0), (-49.8, -50.0)
    assert model.worst_error_pct_fs([small, large]) == pytest.approx(0.4)
    assert model.worst_error_pct_fs([large, small]) == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        model.worst_error_pct_fs([])


# Decimator words

def test_sinc3_words_of_known_densities():
    # Three ones in four bits is a mean of 0.5, a word of 16384; the sign follows the bits.
    bits = [1, 1, 1, 0] * 1024
    assert model.sinc3_words(bits)[2:] == [16384] * (len(bits) // 256 - 2)
    inverted = [1 - bit for bit in bits]
    assert model.sinc3_words(inverted)[2:] == [-16384] * (len(bits) // 256 - 2)


def test_sinc3_words_saturate_and_start_up():
    words = model.sinc3_words([1] * 1024)
    assert words[2:] == [32767, 32767]
    assert words[0] < words[1] < 32767
    assert model.sinc3_words([0] * 1024)[2:] == [-32768, -32768]


def test_sinc3_rounds_toward_minus_infinity():
    # The alternating pattern sums to zero. One low bit at a tap of weight 3 leaves -6,
    # which is -1 after the shift, where truncation would give 0.
    bits = [1, 0] * 512
    assert model.sinc3_words(bits)[2] == 0
    bits[3 * 256 - 2] = 0
    assert model.sinc3_words(bits)[2] == -1
    bits = [1, 0] * 512
    bits[3 * 256 - 1] = 1
    assert model.sinc3_words(bits)[2] == 0


# Trim arithmetic

def linear_table(step=0.0019):
    return [1 + step * (code - 32) for code in range(64)]


def words_for(reading_mv, count=8):
    return [round(reading_mv / measure.DAC_LEVEL_MV * 32768)] * count


def test_trim_lowers_the_code_for_a_high_gain():
    zero = words_for(0.1)
    plus = words_for(0.1 + 40 * 1.0095)
    assert model.trim_gain_word(zero, plus, linear_table()) == 27


def test_trim_raises_the_code_for_a_low_gain():
    zero = words_for(-0.2)
    plus = words_for(-0.2 + 40 * 0.981)
    assert model.trim_gain_word(zero, plus, linear_table()) == 42


def test_trim_refuses_reversed_terminals():
    sys.path.insert(0, os.path.join(model.ROOT, "trim"))
    import gain_word
    with pytest.raises(gain_word.TrimError):
        model.trim_gain_word(words_for(0.0), words_for(-40.0), linear_table())


# Parameter fits

def test_trim_table_from_single_bits():
    unit = 0.0193e-12
    base = 9.767e-12
    lines = []
    for code in (0, 1, 2, 4, 8, 16, 32, 63, 31):
        half = (base + unit * code) / 2
        lines.append(f"cs {code} {-half:.6e} {half:.6e}")
    table, cs, worst = model.fit_trim("\n".join(lines), "log")
    assert cs == pytest.approx(base + 32 * unit, rel=1e-6)
    assert table[32] == pytest.approx(1.0)
    assert table[0] == pytest.approx(base / (base + 32 * unit), rel=1e-6)
    assert table[63] > table[62] > table[1] > table[0]
    assert worst < 1e-6


def test_trim_table_refuses_a_missing_code():
    with pytest.raises(model.BenchError):
        model.fit_trim("cs 0 -1e-12 1e-12\ncs 1 -1.1e-12 1.1e-12", "log")
    with pytest.raises(model.BenchError):
        model.fit_trim("\n".join(f"cs {code} -x 1e-12" for code in (0, 1, 2, 4, 8, 16, 32, 63, 31)), "log")


def synthetic_charge(path, vin, gain1=-2.0, offset=20e-6, dac1=0.15, cf1=10e-12, drift=0.0, chop=0.0):
    """A charge record at a constant input built from known per-cycle gains, in the deck's columns."""
    cycles = model.CHARGE_LEAD + model.CHARGE_WINDOW
    times = np.arange(0, (cycles + 0.5) * 1e-6 + 1e-12, 5e-9)
    current = np.zeros_like(times)
    for k in range(cycles):
        step = gain1 * (vin + offset) + dac1 * model.decision(k) + drift * k + chop * (-1) ** k
        # charge flows in phase 2, the second half of the cycle
        inside = (times >= 1.0e-6 + k * 1e-6) & (times < 1.4e-6 + k * 1e-6)
        current[inside] = step * cf1 / 0.4e-6
    with open(path, "w") as handle:
        for t, i in zip(times, current):
            handle.write(f"{t:.12e} {i:.12e} {t:.12e} {vin:.12e}\n")


def fit_synthetic(tmp_path, cf1=10e-12, **known):
    plus, minus = tmp_path / "plus.txt", tmp_path / "minus.txt"
    synthetic_charge(plus, model.CHARGE_VIN, cf1=cf1, **known)
    synthetic_charge(minus, -model.CHARGE_VIN, cf1=cf1, **known)
    return model.fit_charge(str(plus), str(minus), cf1)


def test_charge_fit_recovers_known_gains(tmp_path):
    fit = fit_synthetic(tmp_path)
    assert fit["gain1"] == pytest.approx(-2.0, rel=1e-4)
    assert fit["offset_in_v"] == pytest.approx(20e-6, abs=0.2e-6)
    assert fit["dac1_v"] == pytest.approx(0.15, rel=1e-3)


def test_charge_fit_weighs_out_drift_and_chopped_offset(tmp_path):
    fit = fit_synthetic(tmp_path, drift=50e-6, chop=2e-3)
    assert fit["gain1"] == pytest.approx(-2.0, rel=1e-4)
    assert fit["dac1_v"] == pytest.approx(0.15, rel=1e-3)


def test_charge_fit_keeps_the_signs_and_scales_with_cf1(tmp_path):
    fit = fit_synthetic(tmp_path, gain1=2.0, offset=-30e-6, dac1=-0.15)
    assert fit["gain1"] == pytest.approx(2.0, rel=1e-3)
    assert fit["offset_in_v"] == pytest.approx(-30e-6, abs=0.2e-6)
    assert fit["dac1_v"] == pytest.approx(-0.15, rel=1e-3)
    plus, minus = tmp_path / "plus.txt", tmp_path / "minus.txt"
    assert model.fit_charge(str(plus), str(minus), 20e-12)["gain1"] == pytest.approx(1.0, rel=1e-3)


def test_charge_fit_needs_opposite_inputs_and_a_capacitance(tmp_path):
    plus = tmp_path / "plus.txt"
    synthetic_charge(plus, model.CHARGE_VIN)
    with pytest.raises(model.BenchError):
        model.fit_charge(str(plus), str(plus), 10e-12)
    with pytest.raises(model.BenchError):
        model.fit_charge(str(plus), str(plus), 0.0)


def test_charge_fit_refuses_a_short_or_garbled_record(tmp_path):
    path = tmp_path / "charge.txt"
    path.write_text("0 0 0 0\n1e-6 0 1e-6 0\n")
    with pytest.raises(model.BenchError):
        model.fit_charge(str(path), str(path), 10e-12)
    path.write_text("0 0 0 zero\n")
    with pytest.raises(measure.MeasureError):
        model.fit_charge(str(path), str(path), 10e-12)


def test_second_integrator_signs(tmp_path):
    cycles = model.CHARGE_LEAD + model.CHARGE_WINDOW
    times = np.arange(0, (cycles + 0.5) * 1e-6 + 1e-12, 5e-9)
    for input_sign, dac_sign in ((1, 1), (-1, 1), (1, -1)):
        current = np.zeros_like(times)
        for k in range(cycles):
            inside = (times >= 1.0e-6 + k * 1e-6) & (times < 1.4e-6 + k * 1e-6)
            current[inside] = (input_sign * 3e-12 * 0.05 + dac_sign * 0.3e-12 * model.decision(k)) / 0.4e-6
        path = tmp_path / "second.txt"
        with open(path, "w") as handle:
            for t, i in zip(times, current):
                handle.write(f"{t:.12e} {i:.12e} {t:.12e} 0.05\n")
        assert model.second_signs(str(path)) == (input_sign, dac_sign)


def comparator_record(path, offset, hysteresis):
    times = np.arange(0, 4.5e-6, 1e-9)
    vin = np.interp(times, [0, 0.5e-6, 2.5e-6, 4.5e-6], [-0.45e-3, -0.45e-3, 0.35e-3, -0.45e-3])
    bs = np.zeros_like(times)
    state = 0
    for k in range(16):
        at = 0.5e-6 + k * 250e-9
        level = np.interp(at, times, vin) - offset
        state = 1 if level > (-hysteresis / 2 if state else hysteresis / 2) else 0
        bs[times >= at + 5e-9] = 1.8 * state
    with open(path, "w") as handle:
        for t, b, v in zip(times, bs, vin):
            handle.write(f"{t:.12e} {b:.6e} {t:.12e} {v:.12e}\n")


def test_comparator_offset_and_hysteresis(tmp_path):
    path = tmp_path / "comparator.txt"
    comparator_record(path, 0.1e-3, 0.0)
    offset, hysteresis = model.comparator_thresholds(str(path))
    assert offset == pytest.approx(0.1e-3, abs=0.01e-3)
    assert hysteresis == pytest.approx(0.0, abs=0.01e-3)
    comparator_record(path, -0.1e-3, 0.2e-3)
    offset, hysteresis = model.comparator_thresholds(str(path))
    assert offset == pytest.approx(-0.1e-3, abs=0.01e-3)
    assert hysteresis == pytest.approx(0.2e-3, abs=0.01e-3)


# Recovery

def test_recovery_counts_cycles_to_the_band():
    bits = [1] * 500 + [1] * 100 + [1, 0] * 600
    assert model.recovery_cycles(bits, 500, 0.0, 0.005) == 100


def test_recovery_refuses_a_reading_that_never_settles():
    with pytest.raises(measure.MeasureError):
        model.recovery_cycles([1] * 2000, 500, 0.0, 0.05)


# Operating point and files

def test_header_takes_the_point(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models\n.temp 85\n.param vdd=1.98\n.param vbat=5.0\n")
    text = model.header_at(str(header), {"temp": 27.0, "vdd": 1.8, "vbat": 3.7})
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text and ".param vbat=3.7\n" in text
    assert "85" not in text and "1.98" not in text


def test_header_without_a_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.98\n.param vbat=5.0\n")
    with pytest.raises(model.BenchError):
        model.header_at(str(header), model.TRIM_POINT)


def test_bits_file_must_be_complete(tmp_path):
    path = tmp_path / "run.bits"
    path.write_text("1\n0\n1\n# end 3 bits\n")
    assert model.read_bits(str(path), 3) == [1, 0, 1]
    path.write_text("1\n0\n1\n")
    with pytest.raises(model.BenchError):
        model.read_bits(str(path), 3)
    path.write_text("1\nx\n1\n# end 3 bits\n")
    with pytest.raises(model.BenchError):
        model.read_bits(str(path), 3)
