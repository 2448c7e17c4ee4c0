"""Tests of the comparator decision figures"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import comparator_post  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "bench", "comparator_post.py")
NS = 1e-9
TRIP_0 = 97.08e-6
TRIP_1 = -97.06e-6


def cycle(k, input, history, bit, split_ns=4.0, d_ns=None, db_ns=None, bs_ns=None, p1_ns=22.5, role=2,
          levels=None, split_bit=None):
    """One cycle's row, times in ns after its CLK edge source starts."""
    start = 0.5e-6 + k * 1e-6
    at = lambda value: -1 if value is None else start + value * NS
    d, db, bs = levels if levels else (bit, 1 - bit, bit)
    return {
        "cycle": k, "input": input, "history": history, "bit": bit, "role": role,
        "t_clk": start + 1.0 * NS, "t_strobe": start + 2.4 * NS, "t_split": at(split_ns),
        "split_bit": bit if split_bit is None else split_bit, "t_p1": at(p1_ns),
        "t_d": at(d_ns), "t_db": at(db_ns), "t_bs": at(bs_ns),
        "d_p1": d, "db_p1": db, "bs_p1": bs, "d_p2": d, "db_p2": db, "bs_p2": bs,
    }


def first():
    return cycle(0, 50e-3, 2, 1, role=1)


def write(folder, rows, trips=((TRIP_0 - 0.05e-6, TRIP_0 + 0.05e-6, 1), (TRIP_1 - 0.05e-6, TRIP_1 + 0.05e-6, 1))):
    with open(folder / "cycles.dat", "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in comparator_post.CYCLE_COLUMNS) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{row[name]: .10e}" for name in comparator_post.CYCLE_COLUMNS) + "\n")
    with open(folder / "trip.dat", "w") as handle:
        handle.write(" " + " ".join(comparator_post.TRIP_COLUMNS) + "\n")
        for held, (lo, hi, found) in enumerate(trips):
            handle.write(f" {held: .10e} {lo: .10e} {hi: .10e} {found: .10e}\n")


def test_changed_bit_known_answer(tmp_path):
    print("a changed bit completes at its last output edge, and BS delay runs to the BS edge")
    write(tmp_path, [first(), cycle(1, TRIP_1 - 1e-6, 1, 0, split_ns=4.0, d_ns=4.6, db_ns=10.0, bs_ns=4.7, role=3)])
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["p1_margin_ns"] == pytest.approx(22.5 - 10.0, abs=1e-6)
    assert figures["bs_delay_ns"] == pytest.approx(4.7 - 1.0, abs=1e-6)
    assert figures["resolve_ns"] == pytest.approx(4.0 - 2.4, abs=1e-6)
    assert figures["disagreements"] == 0
    assert figures["wrong_decisions"] == 0
    assert figures["p1_margin_past_trip_ns"] == pytest.approx(12.5, abs=1e-6)


def test_kept_bit_is_timed_from_the_split(tmp_path):
    print("a kept bit completes at the split, and BS delay runs to the split")
    write(tmp_path, [first(), cycle(1, TRIP_1, 1, 1, split_ns=9.0, role=4)])
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["p1_margin_ns"] == pytest.approx(22.5 - 9.0, abs=1e-6)
    assert figures["bs_delay_ns"] == pytest.approx(9.0 - 1.0, abs=1e-6)
    assert figures["p1_margin_at_trip_ns"] == pytest.approx(13.5, abs=1e-6)


def test_late_split_counts_past_early_edges(tmp_path):
    print("a split after the output edges sets the completion time")
    write(tmp_path, [first(), cycle(1, TRIP_1 - 1e-6, 1, 0, split_ns=15.0, d_ns=4.6, db_ns=10.0, bs_ns=4.7)])
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["p1_margin_ns"] == pytest.approx(22.5 - 15.0, abs=1e-6)


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_worst_of_two_decisions(tmp_path, order):
    print(f"smallest margin and largest BS delay picked, {order}")
    slow = dict(split_ns=6.0, d_ns=6.5, db_ns=18.0, bs_ns=30.0)
    fast = dict(split_ns=3.0, d_ns=8.0, db_ns=3.5, bs_ns=3.6)
    timings = [slow, fast] if order == "slow_first" else [fast, slow]
    write(tmp_path, [first(), cycle(1, TRIP_1 - 1e-6, 1, 0, **timings[0]), cycle(2, TRIP_0 + 1e-6, 0, 1, **timings[1])])
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["p1_margin_ns"] == pytest.approx(22.5 - 30.0, abs=1e-6)
    assert figures["bs_delay_ns"] == pytest.approx(30.0 - 1.0, abs=1e-6)


def test_first_strobe_is_not_timed(tmp_path):
    print("the strobe after the ramp is left out")
    slow_start = cycle(0, 50e-3, 2, 1, split_ns=40.0, bs_ns=45.0, role=1)
    write(tmp_path, [slow_start, cycle(1, TRIP_1 - 1e-6, 1, 0, d_ns=4.6, db_ns=10.0, bs_ns=4.7)])
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["decisions"] == 1
    assert figures["p1_margin_ns"] == pytest.approx(12.5, abs=1e-6)


@pytest.mark.parametrize("case", ["both_low", "both_high", "bs_moves", "split_differs"])
def test_disagreement(tmp_path, case):
    print(f"D, DB, BS and the split must agree: {case}")
    row = cycle(1, TRIP_1 - 1e-6, 1, 0, d_ns=4.6, db_ns=10.0, bs_ns=4.7)
    if case == "both_low":
        row.update(d_p1=0, db_p1=0, bs_p1=1)
    elif case == "both_high":
        row.update(d_p2=1, db_p2=1)
    elif case == "bs_moves":
        row.update(d_p2=1, db_p2=0, bs_p2=1)
    else:
        row.update(split_bit=1)
    write(tmp_path, [first(), row])
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["disagreements"] == 1


def test_unresolved_decision_fails_both_timings(tmp_path):
    print("no split in the cycle leaves a large negative margin and a BS delay of a whole period")
    write(tmp_path, [first(), cycle(1, TRIP_1, 1, 1, split_ns=None)])
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["unresolved"] == 1
    assert figures["p1_margin_ns"] < -900
    assert figures["bs_delay_ns"] == pytest.approx(1000.0)
    assert "resolve_ns" not in figures


@pytest.mark.parametrize("history, beyond, bit, wrong", [
    (0, 1e-6, 1, 0), (0, 1e-6, 0, 1), (0, -1e-6, 1, 1), (0, 0.5e-6, 0, 0),
    (1, -1e-6, 0, 0), (1, -1e-6, 1, 1), (1, 1e-6, 0, 1), (1, 0.0, 1, 0),
])
def test_wrong_decision_is_judged_from_its_own_trip_point(tmp_path, history, beyond, bit, wrong):
    print(f"after a {history}, {beyond * 1e6:+.1f} uV past the trip point, bit {bit}: wrong {wrong}")
    trip = TRIP_0 if history == 0 else TRIP_1
    write(tmp_path, [first(), cycle(1, trip + beyond, history, bit, d_ns=4.6, db_ns=10.0, bs_ns=4.7)])
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["wrong_decisions"] == wrong
    assert figures["hysteresis_uv"] == pytest.approx((TRIP_0 - TRIP_1) * 1e6, abs=1e-6)
    assert figures["trip_uv"] == pytest.approx(max(abs(TRIP_0), abs(TRIP_1)) * 1e6, abs=1e-6)


def test_missing_trip_point_fails_the_search_figure(tmp_path):
    print("a search that found no bracket gives a bracket figure far past any limit and no wrong count")
    write(tmp_path, [first(), cycle(1, TRIP_1, 1, 1)],
          trips=((TRIP_0 - 0.05e-6, TRIP_0 + 0.05e-6, 1), (TRIP_1, TRIP_1 - 1e-6, 0)))
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["trip_bracket_uv"] == comparator_post.NOT_FOUND_UV
    assert "wrong_decisions" not in figures


@pytest.mark.parametrize("order", ["wide_first", "wide_last"])
def test_widest_bracket_is_reported(tmp_path, order):
    print(f"the wider of the two brackets is the figure, {order}")
    wide = (TRIP_0 - 0.15e-6, TRIP_0 + 0.15e-6, 1)
    narrow = (TRIP_1 - 0.02e-6, TRIP_1 + 0.02e-6, 1)
    write(tmp_path, [first(), cycle(1, TRIP_1, 1, 1)], trips=(wide, narrow) if order == "wide_first" else
          ((TRIP_0 - 0.02e-6, TRIP_0 + 0.02e-6, 1), (TRIP_1 - 0.15e-6, TRIP_1 + 0.15e-6, 1)))
    figures, _ = comparator_post.summarize(str(tmp_path))
    assert figures["trip_bracket_uv"] == pytest.approx(0.3, abs=1e-6)


def test_missing_p1_fails(tmp_path):
    print("a cycle without a P1 rise cannot be timed")
    write(tmp_path, [first(), cycle(1, TRIP_1, 1, 1, p1_ns=None)])
    with pytest.raises(comparator_post.CycleDataError, match="never rose"):
        comparator_post.summarize(str(tmp_path))


def test_missing_or_garbled_files_fail(tmp_path):
    print("missing files, wrong columns, bad numbers and misnumbered cycles must fail")
    with pytest.raises(comparator_post.CycleDataError, match="missing"):
        comparator_post.summarize(str(tmp_path))
    rows = [first(), cycle(1, TRIP_1, 1, 1)]
    write(tmp_path, rows)
    os.remove(tmp_path / "trip.dat")
    with pytest.raises(comparator_post.CycleDataError, match="trip.dat: file is missing"):
        comparator_post.summarize(str(tmp_path))
    write(tmp_path, rows)
    text = (tmp_path / "cycles.dat").read_text().splitlines()
    text[2] = text[2].replace("e", "x", 1)
    (tmp_path / "cycles.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(comparator_post.CycleDataError, match="unreadable"):
        comparator_post.summarize(str(tmp_path))
    (tmp_path / "cycles.dat").write_text("cycle input\n0 1\n")
    with pytest.raises(comparator_post.CycleDataError, match="expected columns"):
        comparator_post.summarize(str(tmp_path))
    write(tmp_path, [first(), cycle(2, TRIP_1, 1, 1)])
    with pytest.raises(comparator_post.CycleDataError, match="numbered"):
        comparator_post.summarize(str(tmp_path))
    write(tmp_path, [first()])
    with pytest.raises(comparator_post.CycleDataError, match="no strobe after the first"):
        comparator_post.summarize(str(tmp_path))


def test_command_line(tmp_path):
    print("the script prints the figures, and fails clearly on an empty folder")
    write(tmp_path, [first(), cycle(1, TRIP_1 - 1e-6, 1, 0, d_ns=4.6, db_ns=10.0, bs_ns=4.7, role=3)])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode == 0
    assert "p1_margin_ns = 12.5" in done.stdout and "bs_delay_ns = 3.7" in done.stdout
    empty = tmp_path / "empty"
    empty.mkdir()
    env["SIGNOFF_DIR"] = str(empty)
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
