"""drum-gauge figure arithmetic"""

import bisect
import math
import os

FULL_SCALE_MV = 50.0
DAC_LEVEL_MV = 75.0
WINDOW = 256
START_CYCLES = 24

# DAC gate windows and levels
# The gates rise up to 65 ns after a CLK edge at ss_cold (gap and level shifter), so each phase
# is judged from 100 ns after its edge. A gate can begin to fall within the solver step that
# carries the next edge, so the window stops 5 ns short of it.
DAC_WINDOW_DELAY = 100e-9
DAC_WINDOW_END = 5e-9
GATE_LOW_V = 0.5
GATE_MARGIN_V = 0.5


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


def read_named_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no header line of vector names")
        missing = [name for name in names if name not in header]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        table = [[] for _ in header]
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: expected {len(header)} columns, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value not finite in {line.strip()!r}")
            for column, value in zip(table, values):
                column.append(value)
    times = table[0]
    if len(times) < 2:
        raise MeasureError(f"{path} holds no record")
    for index in range(1, len(times)):
        if times[index] < times[index - 1]:
            raise MeasureError(f"{path}: time runs backwards at {times[index]:.6g} s")
    columns = dict(zip(header, table))
    return {name: columns[name] for name in ["time"] + list(names)}


def check_waveform(times, values, name="waveform"):
    if len(times) < 2 or len(times) != len(values):
        raise MeasureError(f"{name} is empty or its length differs from the time axis")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name} holds a value that is not finite")


def crossings(times, values, level):
    """Interpolated times at which a waveform crosses level, each with +1 (rising) or -1 (falling)."""
    check_waveform(times, values)
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before >= level) == (after >= level):
            continue
        t0, t1 = times[index - 1], times[index]
        at = t0 + (t1 - t0) * (level - before) / (after - before)
        found.append((at, 1 if after > before else -1))
    return found


def level_at(times, values, at):
    """Waveform level at one time, interpolated between saved points."""
    if at < times[0] or at > times[-1]:
        raise MeasureError(f"time {at:.6g} s outside the waveform ({times[0]:.6g} to {times[-1]:.6g} s)")
    index = bisect.bisect_right(times, at)
    if index >= len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def window_range(times, values, start, stop):
    """Lowest and highest level in [start, stop]: every saved point inside, and the ends interpolated."""
    if stop <= start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    levels = [level_at(times, values, start), level_at(times, values, stop)]
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    levels.extend(values[first:last])
    return min(levels), max(levels)


def clock_cycles(times, clock, threshold):
    """(rise, fall, next rise) of every whole clock cycle, from CLK's crossings of threshold."""
    edges = crossings(times, clock, threshold)
    while edges and edges[0][1] < 0:
        edges.pop(0)
    for index in range(1, len(edges)):
        if edges[index][1] == edges[index - 1][1]:
            raise MeasureError(f"clock edges do not alternate at {edges[index][0]:.6g} s")
    rises = [at for at, sense in edges if sense > 0]
    falls = [at for at, sense in edges if sense < 0]
    cycles = [(rises[k], falls[k], rises[k + 1]) for k in range(len(rises) - 1)]
    if not cycles:
        raise MeasureError("the clock holds no whole cycle")
    return cycles


def dac_disagreements(times, clock, bs, dph, dnh, vdd, vbat, first=0, delay=DAC_WINDOW_DELAY,
                      end=DAC_WINDOW_END):
    """Cycles whose DAC gates do not carry the bit that BS shows on CLK's fall.

    A bit of 1 must show DPH high and DNH low through phase 1, and the reverse through phase 2.
    A window starts delay after its CLK edge and stops end before the next edge, because a gate
    may begin to fall with that edge. Returns the disagreements as (cycle, reason) and the gate
    delays as (cycle, phase, time from the CLK edge to the expected gate's last rise through
    the high level before its window).
    """
    for name, values in (("CLK", clock), ("BS", bs), ("DPH", dph), ("DNH", dnh)):
        check_waveform(times, values, name)
    high = vbat - GATE_MARGIN_V
    cycles = clock_cycles(times, clock, vdd / 2)
    if first >= len(cycles):
        raise MeasureError(f"record holds {len(cycles)} whole cycles, judging starts at cycle {first}")
    gate_rises = {name: [at for at, sense in crossings(times, values, high) if sense > 0]
                  for name, values in (("DPH", dph), ("DNH", dnh))}
    found = []
    gate_delays = []
    for k in range(first, len(cycles)):
        rise, fall, next_rise = cycles[k]
        bit = 1 if level_at(times, bs, fall) > vdd / 2 else 0
        phases = (("phase 1", rise, fall, (dph, "DPH"), (dnh, "DNH")),
                  ("phase 2", fall, next_rise, (dnh, "DNH"), (dph, "DPH")))
        reasons = []
        for phase, edge, next_edge, on_if_one, on_if_zero in phases:
            (expected, expected_name), (other, other_name) = (
                (on_if_one, on_if_zero) if bit else (on_if_zero, on_if_one))
            start, stop = edge + delay, next_edge - end
            if start >= stop:
                raise MeasureError(f"cycle {k}: {phase} leaves no window after its gap allowance")
            low_level, _ = window_range(times, expected, start, stop)
            _, high_level = window_range(times, other, start, stop)
            if low_level < high:
                reasons.append(f"{phase} {expected_name} down to {low_level:.3f} V")
            if high_level > GATE_LOW_V:
                reasons.append(f"{phase} {other_name} up to {high_level:.3f} V")
            rises = gate_rises[expected_name]
            last = bisect.bisect_right(rises, start) - 1
            if last >= 0 and rises[last] >= edge:
                gate_delays.append((k, phase, rises[last] - edge))
        if reasons:
            found.append((k, f"BS {bit}: " + ", ".join(reasons)))
    return found, gate_delays


def bs_delays(times, clock, bs, vdd, first=0):
    """(cycle, delay) for every crossing of VDD/2 by BS, timed from the last CLK rise.

    A change of BS outside its cycle's phase 1 is a late one, so it counts from the same rise.
    """
    check_waveform(times, clock, "CLK")
    check_waveform(times, bs, "BS")
    cycles = clock_cycles(times, clock, vdd / 2)
    if first >= len(cycles):
        raise MeasureError(f"record holds {len(cycles)} whole cycles, judging starts at cycle {first}")
    rises = [cycle[0] for cycle in cycles] + [cycles[-1][2]]
    delays = []
    for at, _ in crossings(times, bs, vdd / 2):
        if at < rises[first]:
            continue
        k = bisect.bisect_right(rises, at) - 1
        delays.append((k, at - rises[k]))
    if not delays:
        raise MeasureError("BS never changes, so it has no delay to measure")
    return delays


def worst_delay(delays):
    """(cycle, delay) of the longest delay."""
    if not delays:
        raise MeasureError("no delay to judge")
    return max(delays, key=lambda item: item[1])
