"""Tests of the HV gate coupling analysis"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import hv_coupling_post  # noqa: E402
import measure  # noqa: E402

# 100 aF from HAH to INP1 at VBAT 3.7 V puts 370 aC on SUMP each time HA moves
COUPLED_C = 370e-18
EXPECTED_UV = COUPLED_C / (2 * hv_coupling_post.CS) * 1e6


def out1_samples(coupled_c=COUPLED_C, drift_v=0.0, curve_v=0.0, count=hv_coupling_post.CYCLES):
    """OUT1 at the end of each phase 1 for a charge on SUMP that follows HA, plus a drift."""
    samples, state = [], 1e-3
    for cycle in range(count):
        samples.append(state)
        ha_rises = cycle % 2 == 0
        state += (-1 if ha_rises else 1) * coupled_c / hv_coupling_post.CF1
        state += drift_v + curve_v * cycle
    return samples


def write_record(path, samples, points=50):
    """A wrdata file of OUT1 differential and common mode that holds the samples at each phase 1."""
    period = hv_coupling_post.PERIOD
    lines = []
    for cycle, value in enumerate(samples):
        start = cycle * period
        for point in range(points):
            at = start + point * period / points
            lines.append(f"{at:.6e} {value:.9e} {at:.6e} 0.9\n")
    path.write_text("".join(lines))


def test_known_charge_gives_known_input():
    results, valid = hv_coupling_post.analyse([out1_samples(), out1_samples()])
    assert valid
    assert EXPECTED_UV == pytest.approx(18.5, abs=0.05)
    assert results["hv_coupling_cm0_uv"] == pytest.approx(EXPECTED_UV, rel=1e-6)
    assert results["hv_coupling_uv"] == pytest.approx(EXPECTED_UV, rel=1e-6)


def test_sign_follows_the_charge_and_the_figure_is_its_size():
    results, valid = hv_coupling_post.analyse([out1_samples(-COUPLED_C), out1_samples(COUPLED_C / 2)])
    assert valid
    assert results["hv_coupling_cm0_uv"] == pytest.approx(-EXPECTED_UV, rel=1e-6)
    assert results["hv_coupling_vbat_uv"] == pytest.approx(EXPECTED_UV / 2, rel=1e-6)
    assert results["hv_coupling_uv"] == pytest.approx(EXPECTED_UV, rel=1e-6)


def test_factor_is_cf1_over_twice_cs():
    assert hv_coupling_post.input_referred_uv(-1e-6) == pytest.approx(
        hv_coupling_post.CF1 / (2 * hv_coupling_post.CS), rel=1e-12)
    assert hv_coupling_post.CF1 == pytest.approx(10.00e-12, rel=1e-3)
    assert hv_coupling_post.CS == pytest.approx(10.00e-12, rel=1e-3)


def test_drift_that_does_not_follow_ha_is_dropped():
    results, _ = hv_coupling_post.analyse([out1_samples(0.0, drift_v=50e-6, curve_v=-1e-6)] * 2)
    assert results["hv_coupling_uv"] == pytest.approx(0.0, abs=1e-9)
    results, _ = hv_coupling_post.analyse([out1_samples(drift_v=50e-6, curve_v=-1e-6)] * 2)
    assert results["hv_coupling_uv"] == pytest.approx(EXPECTED_UV, rel=1e-6)


def test_run_that_leaves_the_range_gives_no_figure():
    results, valid = hv_coupling_post.analyse([out1_samples(), out1_samples(drift_v=1e-3)])
    assert not valid
    assert "hv_coupling_uv" not in results
    assert results["excursion_mv"] > 20


def test_short_run_fails():
    with pytest.raises(measure.MeasureError):
        hv_coupling_post.analyse([out1_samples(count=18)] * 2)
    with pytest.raises(measure.MeasureError):
        hv_coupling_post.analyse([out1_samples()])


def test_record_is_read_at_the_end_of_phase_one(tmp_path):
    samples = out1_samples()
    write_record(tmp_path / "record", samples)
    times, values = hv_coupling_post.read_record(str(tmp_path / "record"))
    assert hv_coupling_post.sample_cycles(times, values) == pytest.approx(samples, rel=1e-6)


def test_missing_garbled_or_short_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        hv_coupling_post.read_record(str(tmp_path / "none"))
    garbled = tmp_path / "garbled"
    garbled.write_text("0 0.1 0 0.9\n1e-6 oops 1e-6 0.9\n")
    with pytest.raises(measure.MeasureError):
        hv_coupling_post.read_record(str(garbled))
    short = tmp_path / "short"
    write_record(short, out1_samples(count=10))
    times, values = hv_coupling_post.read_record(str(short))
    with pytest.raises(measure.MeasureError):
        hv_coupling_post.sample_cycles(times, values)


def test_script_prints_the_figure_or_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_record(tmp_path / "hv_coupling_out1_0", out1_samples())
    write_record(tmp_path / "hv_coupling_out1_1", out1_samples(COUPLED_C / 2))
    hv_coupling_post.main()
    printed = capsys.readouterr().out
    assert f"hv_coupling_uv = {EXPECTED_UV:.6g}" in printed
    write_record(tmp_path / "hv_coupling_out1_1", out1_samples(drift_v=1e-3))
    hv_coupling_post.main()
    printed = capsys.readouterr().out
    assert "void" in printed and "hv_coupling_uv =" not in printed
    (tmp_path / "hv_coupling_out1_1").unlink()
    with pytest.raises(measure.MeasureError):
        hv_coupling_post.main()
