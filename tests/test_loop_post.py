"""Tests of the loop-gain phase margins"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import loop_post  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "bench", "loop_post.py")
FREQUENCY = np.logspace(2, 10, 321)


def two_pole(gain, f1, f2):
    """Loop gain A0 / ((1 + s/p1)(1 + s/p2)) on the sweep."""
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def hand_margin(gain, f1, f2):
    """Unity-gain frequency from the quadratic in f^2, then the margin."""
    a = 1 / (f1 * f1 * f2 * f2)
    b = 1 / (f1 * f1) + 1 / (f2 * f2)
    c = 1 - gain * gain
    y = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fu = math.sqrt(y)
    return 180 - math.degrees(math.atan(fu / f1)) - math.degrees(math.atan(fu / f2)), fu


def write_loop(path, dm, cm):
    columns = [FREQUENCY, 20 * np.log10(abs(dm)), np.degrees(np.angle(dm)),
               20 * np.log10(abs(cm)), np.degrees(np.angle(cm))]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in loop_post.COLUMNS) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def write_manifest(folder, names=("p1", "p2")):
    (folder / "run.log").write_text("Circuit: loop bench\nloop networks: " + " ".join(names) + "\nnetwork swept\n")


def test_two_pole_known_answer(tmp_path):
    print("two-pole loop, margin against a hand calculation")
    write_manifest(tmp_path)
    write_loop(tmp_path / "loop_p1.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    write_loop(tmp_path / "loop_p2.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    figures = loop_post.summarize(str(tmp_path))
    pm, fu = hand_margin(1000, 1e3, 2e6)
    cm_pm, cm_fu = hand_margin(300, 10e3, 1e6)
    assert pm == pytest.approx(65.6, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert figures["dm_ugf_p1_mhz"] == pytest.approx(fu / 1e6, rel=0.01)
    assert figures["dm_dc_p1_db"] == pytest.approx(60 - 10 * math.log10(1 + (100 / 1e3) ** 2), abs=0.01)
    assert figures["cm_pm_deg"] == pytest.approx(cm_pm, abs=0.3)
    assert figures["cm_ugf_p2_mhz"] == pytest.approx(cm_fu / 1e6, rel=0.01)


def test_factor_two_in_gain_moves_margin(tmp_path):
    print("doubling the loop gain must lower the margin well past the tolerance")
    write_manifest(tmp_path)
    write_loop(tmp_path / "loop_p1.dat", two_pole(2000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    write_loop(tmp_path / "loop_p2.dat", two_pole(2000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    figures = loop_post.summarize(str(tmp_path))
    pm, _ = hand_margin(1000, 1e3, 2e6)
    assert figures["pm_deg"] < pm - 5


@pytest.mark.parametrize("order", ["p1_worse", "p2_worse"])
def test_smaller_margin_of_two_networks(tmp_path, order):
    print(f"worst network picked, {order}")
    write_manifest(tmp_path)
    good = two_pole(1000, 1e3, 10e6)
    poor = two_pole(1000, 1e3, 1e6)
    cm_good = two_pole(300, 10e3, 10e6)
    cm_poor = two_pole(300, 10e3, 0.8e6)
    if order == "p1_worse":
        write_loop(tmp_path / "loop_p1.dat", poor, cm_good)
        write_loop(tmp_path / "loop_p2.dat", good, cm_poor)
    else:
        write_loop(tmp_path / "loop_p1.dat", good, cm_poor)
        write_loop(tmp_path / "loop_p2.dat", poor, cm_good)
    figures = loop_post.summarize(str(tmp_path))
    assert figures["pm_deg"] == pytest.approx(hand_margin(1000, 1e3, 1e6)[0], abs=0.3)
    assert figures["cm_pm_deg"] == pytest.approx(hand_margin(300, 10e3, 0.8e6)[0], abs=0.3)


def test_positive_feedback_is_refused(tmp_path):
    print("a loop whose sign is flipped must fail")
    write_manifest(tmp_path)
    write_loop(tmp_path / "loop_p1.dat", -two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    write_loop(tmp_path / "loop_p2.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    with pytest.raises(loop_post.LoopDataError, match="not negative feedback"):
        loop_post.summarize(str(tmp_path))


def test_missing_file_fails(tmp_path):
    print("a missing network file must fail")
    write_manifest(tmp_path)
    write_loop(tmp_path / "loop_p2.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    with pytest.raises(loop_post.LoopDataError, match="missing"):
        loop_post.summarize(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    print("a garbled file must fail")
    write_manifest(tmp_path)
    write_loop(tmp_path / "loop_p1.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    write_loop(tmp_path / "loop_p2.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    text = (tmp_path / "loop_p2.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "loop_p2.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(loop_post.LoopDataError, match="unreadable"):
        loop_post.summarize(str(tmp_path))
    (tmp_path / "loop_p2.dat").write_text("frequency gain\n1 2\n")
    with pytest.raises(loop_post.LoopDataError, match="expected columns"):
        loop_post.summarize(str(tmp_path))


def test_command_line(tmp_path):
    print("the script prints the figures, and fails clearly on an empty folder")
    write_manifest(tmp_path)
    write_loop(tmp_path / "loop_p1.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    write_loop(tmp_path / "loop_p2.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode == 0
    assert "pm_deg = " in done.stdout and "cm_pm_deg = " in done.stdout
    empty = tmp_path / "empty"
    empty.mkdir()
    env["SIGNOFF_DIR"] = str(empty)
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr


@pytest.mark.parametrize("worst", range(4))
def test_worst_of_four_networks(tmp_path, worst):
    print(f"four phase and chop networks, worst differential in network {worst}, worst common mode in network {3 - worst}")
    names = ("p1_ch1", "p1_ch0", "p2_ch1", "p2_ch0")
    write_manifest(tmp_path, names)
    poles = [4e6, 6e6, 8e6, 10e6]
    poles[worst] = 1e6
    cm_poles = [3e6, 5e6, 7e6, 9e6]
    cm_poles[3 - worst] = 0.8e6
    for name, pole, cm_pole in zip(names, poles, cm_poles):
        write_loop(tmp_path / f"loop_{name}.dat", two_pole(1000, 1e3, pole), two_pole(300, 10e3, cm_pole))
    figures = loop_post.summarize(str(tmp_path))
    assert figures["pm_deg"] == pytest.approx(hand_margin(1000, 1e3, 1e6)[0], abs=0.3)
    assert figures["cm_pm_deg"] == pytest.approx(hand_margin(300, 10e3, 0.8e6)[0], abs=0.3)
    assert figures[f"dm_pm_{names[worst]}_deg"] == figures["pm_deg"]
    assert figures[f"cm_pm_{names[3 - worst]}_deg"] == figures["cm_pm_deg"]


def test_network_missing_from_four_fails(tmp_path):
    print("a network that the log announces but whose file is absent must fail")
    names = ("p1_ch1", "p1_ch0", "p2_ch1", "p2_ch0")
    write_manifest(tmp_path, names)
    for name in names[:3]:
        write_loop(tmp_path / f"loop_{name}.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    with pytest.raises(loop_post.LoopDataError, match="loop_p2_ch0.dat: loop-gain file is missing"):
        loop_post.summarize(str(tmp_path))


def test_missing_or_garbled_manifest_fails(tmp_path):
    print("no log, no network line, an empty or a doubled list must fail")
    write_loop(tmp_path / "loop_p1.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    write_loop(tmp_path / "loop_p2.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    with pytest.raises(loop_post.LoopDataError, match="bench log is missing"):
        loop_post.summarize(str(tmp_path))
    (tmp_path / "run.log").write_text("Circuit: loop bench\n")
    with pytest.raises(loop_post.LoopDataError, match="found 0"):
        loop_post.summarize(str(tmp_path))
    write_manifest(tmp_path, ())
    with pytest.raises(loop_post.LoopDataError, match="names no network"):
        loop_post.summarize(str(tmp_path))
    write_manifest(tmp_path, ("p1", "p1"))
    with pytest.raises(loop_post.LoopDataError, match="named twice"):
        loop_post.summarize(str(tmp_path))
    write_manifest(tmp_path, ("p1", "../p2"))
    with pytest.raises(loop_post.LoopDataError, match="not a network name"):
        loop_post.summarize(str(tmp_path))


def write_latches(folder, names, lines):
    """Manifest followed by the deck's latch lines."""
    text = "Circuit: loop bench\nloop networks: " + " ".join(names) + "\n"
    text += "".join(f"latch {line}\n" for line in lines)
    (folder / "run.log").write_text(text)
    for name in names:
        write_loop(folder / f"loop_{name}.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))


STRONGARM = ("p1", "p1_strobed", "p2", "gap")


def resolved(name, strobed, sn_sp=1.79, qd_qdb=1.8, d_db=1.8):
    return f"{name}: strobed {strobed} sn_sp {sn_sp} qd_qdb {qd_qdb} d_db {d_db}"


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_resolved_latch_is_reported(tmp_path, order):
    print(f"resolved latch in every network, smallest gaps reported, {order}")
    gaps = [1.2, 1.7] if order == "low_first" else [1.7, 1.2]
    write_latches(tmp_path, STRONGARM, [
        resolved("p1", 0, sn_sp=0.0, qd_qdb=gaps[0]), resolved("p1_strobed", 1, sn_sp=gaps[0]),
        resolved("p2", 0, sn_sp=0.0, qd_qdb=gaps[1]), resolved("gap", 1, sn_sp=gaps[1])])
    figures = loop_post.summarize(str(tmp_path), latch=True)
    assert figures["latch_qd_qdb_v"] == pytest.approx(1.2)
    assert figures["latch_sn_sp_v"] == pytest.approx(1.2)
    assert figures["pm_deg"] == pytest.approx(hand_margin(1000, 1e3, 2e6)[0], abs=0.3)


@pytest.mark.parametrize("line, field", [
    (resolved("gap", 1, sn_sp=0.000208), "sn_sp"),
    (resolved("gap", 1, sn_sp=-1.79), "sn_sp"),
    (resolved("gap", 0, qd_qdb=0.0023), "qd_qdb"),
    (resolved("gap", 0, qd_qdb=-1.8, d_db=-1.8), "qd_qdb"),
    (resolved("gap", 1, d_db=0.00228), "d_db"),
    (resolved("gap", 1, sn_sp="nan"), "sn_sp"),
])
def test_unresolved_latch_fails(tmp_path, line, field):
    print(f"a metastable or wrongly resolved comparator gives no figure: {line}")
    write_latches(tmp_path, STRONGARM, [resolved("p1", 0), resolved("p1_strobed", 1), resolved("p2", 0), line])
    with pytest.raises(loop_post.LoopDataError, match=f"network gap: comparator not resolved with D high \\({field}"):
        loop_post.summarize(str(tmp_path), latch=True)


def test_reset_comparator_needs_no_split(tmp_path):
    print("SP and SN both in reset are not a fault while the strobe is low")
    write_latches(tmp_path, STRONGARM, [resolved(name, 0, sn_sp=0.0) for name in STRONGARM])
    figures = loop_post.summarize(str(tmp_path), latch=True)
    assert "latch_sn_sp_v" not in figures
    assert figures["latch_qd_qdb_v"] == pytest.approx(1.8)


def test_latch_lines_required_and_well_formed(tmp_path):
    print("a missing, garbled, doubled or stray latch line must fail")
    write_latches(tmp_path, STRONGARM, [resolved("p1", 0), resolved("p1_strobed", 1), resolved("p2", 0)])
    with pytest.raises(loop_post.LoopDataError, match="no latch line for network gap"):
        loop_post.summarize(str(tmp_path), latch=True)
    write_latches(tmp_path, STRONGARM, [resolved(name, 0) for name in STRONGARM] + ["gap: strobed 1 sn_sp 1.7"])
    with pytest.raises(loop_post.LoopDataError, match="unreadable latch line"):
        loop_post.summarize(str(tmp_path), latch=True)
    write_latches(tmp_path, STRONGARM, [resolved(name, 0) for name in STRONGARM] + [resolved("p2", 0)])
    with pytest.raises(loop_post.LoopDataError, match="two latch lines"):
        loop_post.summarize(str(tmp_path), latch=True)
    write_latches(tmp_path, STRONGARM, [resolved(name, 0) for name in STRONGARM] + [resolved("p3", 0)])
    with pytest.raises(loop_post.LoopDataError, match="not among the networks"):
        loop_post.summarize(str(tmp_path), latch=True)
    write_latches(tmp_path, STRONGARM, [resolved(name, 0) for name in STRONGARM[:3]] + ["gap: strobed 1 sn_sp x1 qd_qdb 1.8 d_db 1.8"])
    with pytest.raises(loop_post.LoopDataError, match="unreadable number"):
        loop_post.summarize(str(tmp_path), latch=True)


def test_loop_without_comparator_needs_no_latch(tmp_path):
    print("the ota1 loop has no comparator, so without --latch no latch line is needed")
    write_manifest(tmp_path)
    write_loop(tmp_path / "loop_p1.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    write_loop(tmp_path / "loop_p2.dat", two_pole(1000, 1e3, 2e6), two_pole(300, 10e3, 1e6))
    figures = loop_post.summarize(str(tmp_path))
    assert "latch_qd_qdb_v" not in figures
    with pytest.raises(loop_post.LoopDataError, match="no latch line"):
        loop_post.summarize(str(tmp_path), latch=True)


def test_command_line_latch(tmp_path):
    print("--latch prints no figure for a metastable comparator, and a bad argument fails")
    write_latches(tmp_path, STRONGARM, [resolved("p1", 0), resolved("p1_strobed", 1, sn_sp=0.000208),
                                        resolved("p2", 0), resolved("gap", 1)])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, SCRIPT, "--latch"], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout
    assert "not resolved" in done.stderr
    done = subprocess.run([sys.executable, SCRIPT, "--latches"], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    write_latches(tmp_path, STRONGARM, [resolved(name, 1) for name in STRONGARM])
    done = subprocess.run([sys.executable, SCRIPT, "--latch"], env=env, capture_output=True, text=True)
    assert done.returncode == 0
    assert "latch_sn_sp_v = 1.79" in done.stdout and "cm_pm_deg = " in done.stdout
