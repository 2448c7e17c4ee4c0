"""Tests of the chopper slip count"""

import bisect
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import chop_slip_post  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
STEP = 10e-9
EDGE = 2e-9
FIRST_RISE = 0.25e-6
READY_AT = 1.0e-6
CYCLES = 303


def level(t, edges, start):
    """Logic waveform that starts at a level and ramps through each sorted edge in EDGE seconds."""
    done = bisect.bisect_right(edges, t - EDGE)
    value = start ^ (done % 2)
    if done < len(edges) and edges[done] < t:
        fraction = (t - edges[done]) / EDGE
        return VDD * (value + (1 - 2 * value) * fraction)
    return VDD * value


def record(extra=(), missing=(), runt=None, shift=0.0, cycles=CYCLES):
    """Waveforms of a clean toggle, with faults planted in given cycles.

    CH toggles 3 ns after each CLK fall, HA and HB follow CH through a 5 ns chop_out delay.
    A cycle in extra also toggles all three 20 ns after its CLK rise and back at its normal
    time, a cycle in missing does not toggle, and runt puts a half-swing pulse on CH.
    """
    clk_edges, ch_edges, chd_edges = [], [], []
    for cycle in range(cycles):
        rise = FIRST_RISE + cycle * 1e-6
        fall = rise + 0.5e-6
        clk_edges += [rise, fall]
        if cycle in extra:
            ch_edges.append(rise + 20e-9)
            chd_edges.append(rise + 25e-9)
        if cycle not in missing:
            ch_edges.append(fall + 3e-9 + shift)
            chd_edges.append(fall + 8e-9 + shift)
    ch_edges.sort()
    chd_edges.sort()
    stop = FIRST_RISE + cycles * 1e-6

    # a uniform grid with every edge's corners, so that crossings interpolate exactly
    grid = {k * STEP for k in range(int(stop / STEP))}
    for edge in clk_edges + ch_edges + chd_edges + [READY_AT]:
        grid.update((edge, edge + EDGE))
    if runt is not None:
        grid.update(runt)
    times = sorted(t for t in grid if t < stop)

    rows = []
    for t in times:
        ch = level(t, ch_edges, 1)
        chd = level(t, chd_edges, 1)
        if runt is not None and runt[0] <= t < runt[1]:
            ch = VDD / 2
        rows.append((level(t, clk_edges, 0), level(t, [READY_AT], 0), ch, min(ch, chd),
                     min(VDD - ch, VDD - chd)))
    names = ("clk", "ready", "ch", "ha", "hb")
    return times, {name: [row[k] for row in rows] for k, name in enumerate(names)}


def test_clean_record_has_no_slip():
    times, waves = record()
    slips, cycles = chop_slip_post.count_slips(times, waves, VDD)
    assert slips == []
    # the first cycle holds READY's rise and the last one has no closing CLK rise
    assert cycles == CYCLES - 2


def test_extra_toggle_is_one_slip():
    times, waves = record(extra=(100,))
    slips, _ = chop_slip_post.count_slips(times, waves, VDD)
    assert slips == [pytest.approx(FIRST_RISE + 100e-6, abs=5e-9)]


def test_missing_toggle_is_one_slip():
    times, waves = record(missing=(150,))
    slips, _ = chop_slip_post.count_slips(times, waves, VDD)
    assert slips == [pytest.approx(FIRST_RISE + 150e-6, abs=5e-9)]


def test_runt_is_one_slip():
    start = FIRST_RISE + 200e-6 + 0.1e-6
    times, waves = record(runt=(start, start + 30e-9))
    slips, _ = chop_slip_post.count_slips(times, waves, VDD)
    assert len(slips) == 1


def test_toggle_in_phase_1_counts():
    # every toggle moved 0.52 us later, so it lands just after the next CLK rise
    times, waves = record(shift=0.52e-6)
    slips, cycles = chop_slip_post.count_slips(times, waves, VDD)
    assert len(slips) == cycles


def test_partial_swing_is_no_toggle():
    times, waves = record()
    waves["ch"] = [0.6 * value for value in waves["ch"]]
    slips, cycles = chop_slip_post.count_slips(times, waves, VDD)
    assert len(slips) == cycles


def test_toggle_delay_known_answer():
    # CH starts 3 ns after each CLK fall and crosses VDD/2 1 ns later, with the CLK fall
    # itself crossing 1 ns after it starts
    times, waves = record(cycles=20)
    assert chop_slip_post.toggle_delay(times, waves, VDD) == pytest.approx(3e-9, abs=1e-12)


def test_toggle_delay_follows_a_shift():
    times, waves = record(cycles=20, shift=4e-9)
    assert chop_slip_post.toggle_delay(times, waves, VDD) == pytest.approx(7e-9, abs=1e-12)


def test_short_record_fails():
    times, waves = record(cycles=100)
    with pytest.raises(measure.MeasureError):
        chop_slip_post.count_slips(times, waves, VDD)


def test_ready_never_rising_fails():
    times, waves = record()
    waves["ready"] = [0.0] * len(times)
    with pytest.raises(measure.MeasureError):
        chop_slip_post.count_slips(times, waves, VDD)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        chop_slip_post.read_record(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 1.8 1.8 0\n1e-9 0 0 1.8 1.8\n")
    with pytest.raises(measure.MeasureError):
        chop_slip_post.read_record(str(garbled))
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 0 0 1.8 1.8 0\n2e-9 0 0 1.8 1.8 0\n1e-9 0 0 1.8 1.8 0\n")
    with pytest.raises(measure.MeasureError):
        chop_slip_post.read_record(str(backwards))
