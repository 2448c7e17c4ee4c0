"""Tests of the DAC/BS agreement count and the BS delay"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

NS = 1e-9
VDD = 1.8
VBAT = 3.7
PERIOD = 1000.0
FIRST_RISE = 500.0
EDGE = 2.0


class Record:
    """Clock, BS and DAC gates of a modulator as piecewise-linear waveforms, in ns."""

    def __init__(self, bits):
        self.bits = list(bits)
        self.cycles = len(self.bits)
        self.bs_delay = [12.0] * self.cycles
        self.gate_delay = {1: [40.0] * self.cycles, 2: [60.0] * self.cycles}
        self.missing = set()
        self.swapped = set()
        self.glitches = []

    def rise(self, k):
        return FIRST_RISE + k * PERIOD

    def gate_pulses(self, name):
        """(start, stop) of every pulse on DPH or DNH."""
        pulses = []
        for k, bit in enumerate(self.bits):
            for phase, edge in ((1, self.rise(k)), (2, self.rise(k) + PERIOD / 2)):
                if (k, phase) in self.missing:
                    continue
                shown = bit ^ ((k, phase) in self.swapped)
                high = "DPH" if (shown == 1) == (phase == 1) else "DNH"
                if high == name:
                    pulses.append((edge + self.gate_delay[phase][k], edge + PERIOD / 2 + 5.0))
        return pulses

    def clock_vertices(self):
        vertices = [(0.0, 0.0)]
        for k in range(self.cycles + 1):
            rise = self.rise(k)
            vertices += [(rise, 0.0), (rise + EDGE, VDD), (rise + PERIOD / 2, VDD), (rise + PERIOD / 2 + EDGE, 0.0)]
        return vertices

    def bs_vertices(self):
        vertices = [(0.0, VDD * self.bits[0])]
        for k in range(1, self.cycles):
            if self.bits[k] != self.bits[k - 1]:
                at = self.rise(k) + self.bs_delay[k]
                vertices += [(at, VDD * self.bits[k - 1]), (at + EDGE, VDD * self.bits[k])]
        return vertices

    def gate_vertices(self, name):
        vertices = [(0.0, 0.0)]
        for start, stop in self.gate_pulses(name):
            vertices += [(start, 0.0), (start + EDGE, VBAT), (stop, VBAT), (stop + EDGE, 0.0)]
        return vertices

    def waves(self):
        end = self.rise(self.cycles) + 100.0
        signals = [self.clock_vertices(), self.bs_vertices(), self.gate_vertices("DPH"), self.gate_vertices("DNH")]
        # sparse steps of 50 ns between the edges, as the whole-modulator runs save them
        points = set(np.arange(0.0, end, 50.0)) | {end}
        for vertices in signals:
            points.update(at for at, _ in vertices)
        for _, at, _ in self.glitches:
            points.update((at - 1.0, at, at + 1.0))
        times = np.array(sorted(points))
        levels = [np.interp(times, [at for at, _ in vertices], [level for _, level in vertices])
                  for vertices in signals]
        for name, at, height in self.glitches:
            index = 2 if name == "DPH" else 3
            levels[index] = levels[index] + height * np.clip(1.0 - np.abs(times - at), 0.0, None)
        return ([float(at) * NS for at in times],) + tuple([float(level) for level in wave] for wave in levels)


BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1]


def count(record, **options):
    times, clock, bs, dph, dnh = record.waves()
    return measure.dac_disagreements(times, clock, bs, dph, dnh, VDD, VBAT, **options)


def delays(record, first=1):
    times, clock, bs, _, _ = record.waves()
    return measure.bs_delays(times, clock, bs, VDD, first=first)


def test_agreeing_record_counts_nothing():
    found, gate_delays = count(Record(BITS), first=1)
    assert found == []
    # Gates pass VBAT - 0.5 V 1.73 ns into their 2 ns edges and CLK crosses VDD/2 1 ns into its own.
    assert len(gate_delays) == 2 * (len(BITS) - 1)
    for _, phase, delay in gate_delays:
        expected = 40.73 if phase == "phase 1" else 60.73
        assert delay == pytest.approx(expected * NS, abs=0.01 * NS)


def test_known_disagreements():
    record = Record(BITS)
    record.missing.add((3, 1))
    record.swapped.update({(5, 1), (5, 2)})
    record.missing.add((7, 2))
    found, _ = count(record, first=1)
    assert [cycle for cycle, _ in found] == [3, 5, 7]
    assert "phase 1 DPH" in found[0][1]
    assert found[2][1] == "BS 0: phase 2 DPH down to 0.000 V"


def test_swapped_gates_disagree_everywhere():
    times, clock, bs, dph, dnh = Record(BITS).waves()
    found, _ = measure.dac_disagreements(times, clock, bs, dnh, dph, VDD, VBAT, first=1)
    assert len(found) == len(BITS) - 1


def test_bit_is_taken_on_the_falling_edge():
    # BS that changes after CLK falls carries the old bit where the decimator samples it.
    record = Record(BITS)
    record.bs_delay[4] = 530.0
    found, _ = count(record, first=1)
    assert [cycle for cycle, _ in found] == [4]
    assert found[0][1].startswith("BS 1")


def test_slow_gap_is_allowed_and_a_late_phase_is_not():
    record = Record(BITS)
    record.gate_delay[1][2] = 80.0
    record.gate_delay[2][6] = 95.0
    found, gate_delays = count(record, first=1)
    assert found == []
    worst = max(gate_delays, key=lambda item: item[2])
    assert worst[:2] == (6, "phase 2")
    assert worst[2] == pytest.approx(95.73 * NS, abs=0.01 * NS)
    record.gate_delay[1][8] = 150.0
    found, _ = count(record, first=1)
    assert [cycle for cycle, _ in found] == [8]


def test_short_glitch_of_the_other_gate_is_caught():
    record = Record(BITS)
    record.glitches.append(("DNH", FIRST_RISE + 2 * PERIOD + 300.0, 0.8))
    found, _ = count(record, first=1)
    assert [cycle for cycle, _ in found] == [2]
    assert "DNH up to 0.800 V" in found[0][1]
    record.glitches[0] = ("DNH", FIRST_RISE + 2 * PERIOD + 300.0, 0.4)
    assert count(record, first=1)[0] == []


def test_gate_dip_late_in_a_phase_is_caught():
    # CLK falls through VDD/2 at 501 ns into cycle 6, whose bit 1 holds DPH high in phase 1.
    record = Record(BITS)
    record.glitches.append(("DPH", FIRST_RISE + 6 * PERIOD + 493.0, -3.0))
    found, _ = count(record, first=1)
    assert [cycle for cycle, _ in found] == [6]
    assert found[0][1] == "BS 1: phase 1 DPH down to 0.700 V"


def test_gate_falling_with_the_next_edge_is_allowed():
    record = Record(BITS)
    record.glitches.append(("DPH", FIRST_RISE + 6 * PERIOD + 498.0, -3.0))
    assert count(record, first=1)[0] == []


def test_window_ends_are_interpolated():
    times = [0.0, 10.0, 20.0]
    values = [5.0, 5.0, 0.0]
    assert measure.window_range(times, values, 0.0, 15.0) == (2.5, 5.0)
    assert measure.window_range(times, values, 12.0, 18.0) == (pytest.approx(1.0), pytest.approx(4.0))
    with pytest.raises(measure.MeasureError):
        measure.window_range(times, values, 15.0, 25.0)
    with pytest.raises(measure.MeasureError):
        measure.window_range(times, values, 15.0, 15.0)


def test_first_cycle_is_skipped_on_request():
    record = Record(BITS)
    record.missing.add((0, 1))
    assert [cycle for cycle, _ in count(record, first=0)[0]] == [0]
    assert count(record, first=1)[0] == []


def test_bs_delay_known_answer():
    record = Record(BITS)
    record.bs_delay[2] = 30.0
    found = delays(record)
    # BS changes in cycles 1, 2, 4, 6, 7, 8 and crosses VDD/2 one ns into its edge,
    # as CLK does, so the delay is exactly the offset between the two edges
    assert [cycle for cycle, _ in found] == [1, 2, 4, 6, 7, 8]
    assert measure.worst_delay(found) == (2, pytest.approx(30.0 * NS, abs=1e-3 * NS))


def test_late_bs_counts_from_the_last_rise():
    record = Record(BITS)
    record.bs_delay[6] = 540.0
    assert measure.worst_delay(delays(record)) == (6, pytest.approx(540.0 * NS, abs=1e-3 * NS))
    record.bs_delay[6] = 1300.0
    record.bits[7] = 1
    worst = measure.worst_delay(delays(record))
    assert worst == (7, pytest.approx(300.0 * NS, abs=1e-3 * NS))


def test_worst_delay_in_either_order():
    record = Record(BITS)
    record.bs_delay[2], record.bs_delay[8] = 25.0, 45.0
    assert measure.worst_delay(delays(record))[0] == 8
    record.bs_delay[2], record.bs_delay[8] = 45.0, 25.0
    assert measure.worst_delay(delays(record))[0] == 2
    assert measure.worst_delay([(1, 2e-9), (2, 5e-9)]) == (2, 5e-9)
    assert measure.worst_delay([(2, 5e-9), (1, 2e-9)]) == (2, 5e-9)


def test_idle_or_broken_waveforms_fail():
    record = Record([1] * 6)
    with pytest.raises(measure.MeasureError):
        delays(record)
    with pytest.raises(measure.MeasureError):
        measure.worst_delay([])
    times, clock, bs, dph, dnh = Record(BITS).waves()
    broken = list(dph)
    broken[len(broken) // 2] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.dac_disagreements(times, clock, bs, broken, dnh, VDD, VBAT)
    with pytest.raises(measure.MeasureError):
        measure.dac_disagreements(times, clock, bs, dph[:-5], dnh, VDD, VBAT)
    with pytest.raises(measure.MeasureError):
        measure.dac_disagreements(times, [0.0] * len(times), bs, dph, dnh, VDD, VBAT)
    with pytest.raises(measure.MeasureError):
        measure.dac_disagreements(times, clock, bs, dph, dnh, VDD, VBAT, first=len(BITS))


def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_reading_named_columns(tmp_path):
    path = write_table(tmp_path / "waves.txt", [" time v(bs) v(clk)", " 0 0 0", " 1e-9 1.8 0.9"])
    columns = measure.read_named_columns(path, ["v(clk)", "v(bs)"])
    assert columns == {"time": [0.0, 1e-9], "v(clk)": [0.0, 0.9], "v(bs)": [0.0, 1.8]}


@pytest.mark.parametrize("lines", [
    [" time v(bs)", " 0 0", " 1e-9 1.8"],
    [" time v(bs) v(clk)", " 0 0 0", " 1e-9 1.8"],
    [" time v(bs) v(clk)", " 0 0 0", " 1e-9 nan 0.9"],
    [" time v(bs) v(clk)", " 0 0 0", " 1e-9 1.8 0.9x"],
    [" 0 0 0", " 1e-9 1.8 0.9"],
    [" time v(bs) v(clk)", " 0 0 0"],
    [" time v(bs) v(clk)", " 2e-9 0 0", " 1e-9 1.8 0.9"],
])
def test_missing_or_garbled_columns_fail(tmp_path, lines):
    path = write_table(tmp_path / "waves.txt", lines)
    with pytest.raises(measure.MeasureError):
        measure.read_named_columns(path, ["v(bs)", "v(clk)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_named_columns(str(tmp_path / "none.txt"), ["v(bs)"])


def write_waves(path, record, names):
    times, clock, bs, dph, dnh = record.waves()
    columns = {"v(bs)": bs, "v(clk)": clock, "v(xdut.dph)": dph, "v(xdut.dnh)": dnh}
    lines = [" time " + " ".join(names)]
    for index, at in enumerate(times):
        lines.append(f" {at:.10e} " + " ".join(f"{columns[name][index]:.10e}" for name in names))
    return write_table(path, lines)


def test_whole_modulator_waves(tmp_path):
    import modulator
    bits = [(k * 3) % 7 % 2 for k in range(modulator.CYCLES)]
    record = Record(bits)
    record.missing.add((100, 2))
    record.bs_delay[200] = 55.0
    path = write_waves(tmp_path / "waves.txt", record, modulator.WAVES)
    print(f"reading {path}")
    figures = modulator.waveform_figures(path, VDD, VBAT)
    assert figures["bits"] == bits
    assert [cycle for cycle, _ in figures["disagreements"]] == [100]
    assert measure.worst_delay(figures["bs_delays"]) == (200, pytest.approx(55.0 * NS, abs=1e-3 * NS))
    assert figures["gate_delays"]["phase 2"][1] == pytest.approx(60.73 * NS, abs=0.01 * NS)


def test_whole_modulator_waves_without_a_gate_fail(tmp_path):
    import modulator
    record = Record([k % 2 for k in range(modulator.CYCLES)])
    path = write_waves(tmp_path / "waves.txt", record, ["v(bs)", "v(clk)", "v(xdut.dph)"])
    with pytest.raises(measure.MeasureError):
        modulator.waveform_figures(path, VDD, VBAT)
