"""drum-gauge figure arithmetic"""

import math
import os

FULL_SCALE_MV = 50.0
DAC_LEVEL_MV = 75.0
WINDOW = 256
START_CYCLES = 24


class MeasureError(ValueError):
    pass


def read_columns(path, columns):
    """Rows of a wrdata file, each with at least the given number of numbers."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line {line.strip()!r}")
            if len(values) < columns:
                raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(values)}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no record")
    return rows


def sinc2_weights(length=WINDOW):
    if length < 2 or length % 2:
        raise MeasureError(f"sinc2 window length must be even and at least 2, got {length}")
    return [min(k + 1, length - k) for k in range(length)]


def sinc2_mean(bits, start=START_CYCLES, length=WINDOW):
    """Triangular-weighted mean of a 0/1 bitstream, mapped to -1..+1."""
    bits = list(bits)
    if len(bits) < start + length:
        raise MeasureError(f"need {start + length} bits, got {len(bits)}")
    window = bits[start:start + length]
    for index, bit in enumerate(window):
        if bit not in (0, 1):
            raise MeasureError(f"bit {start + index} is {bit!r}, not 0 or 1")
    weights = sinc2_weights(length)
    total = sum(weight * (2 * bit - 1) for weight, bit in zip(weights, window))
    return total / sum(weights)


def reading_mv(mean):
    return mean * DAC_LEVEL_MV


def error_pct_fs(mean, vin_mv):
    return (reading_mv(mean) - vin_mv) / FULL_SCALE_MV * 100.0


def nonlinearity_pct_fs(points):
    """Largest distance of the readings from the line through the end points."""
    points = sorted(points)
    if len(points) < 3:
        raise MeasureError(f"need at least three (input, mean) points, got {len(points)}")
    (x_low, m_low), (x_high, m_high) = points[0], points[-1]
    if x_high == x_low:
        raise MeasureError("end points share one input")
    slope = (m_high - m_low) * DAC_LEVEL_MV / (x_high - x_low)
    worst = 0.0
    for x, mean in points:
        line = m_low * DAC_LEVEL_MV + slope * (x - x_low)
        worst = max(worst, abs(mean * DAC_LEVEL_MV - line))
    return worst / FULL_SCALE_MV * 100.0


def sample_levels(times, values, first, period, count):
    """Level of a waveform at first + k*period, k = 0..count-1, interpolated between points."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform is empty or its columns differ in length")
    levels = []
    index = 0
    for k in range(count):
        at = first + k * period
        if at < times[0] or at > times[-1]:
            raise MeasureError(f"sample time {at:.4g} s outside the waveform, which ends at {times[-1]:.4g} s")
        while times[index + 1] < at:
            index += 1
        t0, t1 = times[index], times[index + 1]
        v0, v1 = values[index], values[index + 1]
        levels.append(v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0))
    return levels


def sample_bits(times, values, first, period, count, threshold):
    """Logic level of a waveform at first + k*period, k = 0..count-1."""
    return [1 if level > threshold else 0
            for level in sample_levels(times, values, first, period, count)]


def settle_time(times, values, start, final, band):
    """Time after start from which the waveform stays within final +- band."""
    if band <= 0:
        raise MeasureError(f"settling band must be positive, got {band}")
    if len(times) != len(values) or not times:
        raise MeasureError("waveform is empty or its columns differ in length")
    if start < times[0] or start > times[-1]:
        raise MeasureError(f"start {start:.4g} s outside the waveform")
    last_out = None
    for t, v in zip(times, values):
        if t >= start and abs(v - final) > band:
            last_out = t
    if last_out is None:
        return 0.0
    if last_out >= times[-1]:
        raise MeasureError("waveform never settles inside the band")
    return last_out - start


def offset_from_slopes(zero_slope, plus_slope, minus_slope, step_v):
    """Input offset and gain from integrator slopes per cycle at 0, +step and -step."""
    if step_v <= 0:
        raise MeasureError(f"calibration step must be positive, got {step_v}")
    gain = (plus_slope - minus_slope) / (2.0 * step_v)
    if gain == 0 or math.isnan(gain):
        raise MeasureError("calibration gives no gain")
    return zero_slope / gain, gain


def print_figures(bench, results, valid, limit_v):
    """Print OUT1's excursion and, unless the run left its valid range, every figure."""
    print(f"OUT1 excursion {results['excursion_mv']:.3f} mV")
    if not valid:
        print(f"{bench} run void: OUT1 left +-{limit_v * 1e3:.0f} mV, so no figure is printed")
        return
    for name in sorted(results):
        print(f"{name} = {results[name]:.6g}")
