"""Tests of the datasheet plot inputs"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import plot_linearity  # noqa: E402
import plot_offset  # noqa: E402

LINEARITY_LOG = """modulator in+0mV: 0.0 mV at 1.850 V, trim 32, 280 cycles
point -40 mV: mean -0.53319, reading -39.9891 mV
point +0 mV: mean -0.00036, reading -0.0273 mV
point +40 mV: mean 0.53161, reading 39.8710 mV
nonlinearity_pct_fs = 0.0636
"""

OFFSET_LOG = """common mode 0: 41 cycles read
OUT1 excursion 3.100 mV
excursion_mv = 3.1
vos_0_uv = -12.5
vos_1p8_uv = 30.25
vos_half_vbat_uv = 8
vos_max_uv = 30.25
vos_vbat_uv = -4.75
"""


def write(folder, text):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "log")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_linearity_points_in_input_order(tmp_path):
    points, nonlinearity = plot_linearity.read_linearity(write(tmp_path, LINEARITY_LOG))
    assert points == [(-40.0, -39.9891), (0.0, -0.0273), (40.0, 39.871)]
    assert nonlinearity == pytest.approx(0.0636)


def test_error_is_reading_less_input_over_50_mv():
    assert plot_linearity.error_pct_fs(40.0, 39.5) == pytest.approx(-1.0)
    assert plot_linearity.error_pct_fs(-40.0, -39.5) == pytest.approx(1.0)


def test_unfinished_linearity_log_fails(tmp_path):
    with pytest.raises(plot_linearity.PlotError, match="expected points"):
        plot_linearity.read_linearity(write(tmp_path, LINEARITY_LOG.replace("point +40", "pt +40")))
    with pytest.raises(plot_linearity.PlotError, match="nonlinearity_pct_fs"):
        plot_linearity.read_linearity(write(tmp_path, LINEARITY_LOG.rsplit("nonlinearity", 1)[0]))
    with pytest.raises(plot_linearity.PlotError, match="reading_mv"):
        plot_linearity.read_modulator(write(tmp_path, "mean = 0.3\n"), 25.0)
    with pytest.raises(plot_linearity.PlotError, match="missing"):
        plot_linearity.bench_log(str(tmp_path), "linearity", "tt")


def test_offsets_in_common_mode_order(tmp_path):
    assert plot_offset.read_offsets(write(tmp_path, OFFSET_LOG)) == [-12.5, 8.0, 30.25, -4.75]
    assert plot_offset.common_mode_v("half_vbat", 3.0) == 1.5
    assert plot_offset.common_mode_v("vbat", 5.0) == 5.0


def test_offset_run_is_found_with_its_vbat(tmp_path):
    gain_only = tmp_path / "spec" / "offset" / "ss_cold_calibrate_1_vstep_0.0005"
    nominal = tmp_path / "spec" / "offset" / "ss_cold_calibrate_0"
    for folder in (gain_only, nominal):
        write(folder, "")
        (folder / "post.log").write_text(OFFSET_LOG)
        (folder / "run.sp").write_text("offset deck\n.temp -40\n.param vbat=3.0\n")
    path = plot_offset.offset_log(str(tmp_path), "ss_cold")
    assert path == str(nominal / "post.log")
    assert plot_offset.read_vbat(path) == 3.0
    with pytest.raises(plot_offset.PlotError, match="holds no offset run at tt"):
        plot_offset.offset_log(str(tmp_path), "tt")


def test_void_or_short_offset_log_fails(tmp_path):
    void = "OUT1 excursion 25.000 mV\noffset run void: OUT1 left +-20 mV, so no figure is printed\n"
    with pytest.raises(plot_offset.PlotError, match="void"):
        plot_offset.read_offsets(write(tmp_path, void))
    with pytest.raises(plot_offset.PlotError, match="vos_vbat_uv"):
        plot_offset.read_offsets(write(tmp_path, OFFSET_LOG.replace("vos_vbat_uv = -4.75\n", "")))
    with pytest.raises(plot_offset.PlotError, match="unreadable"):
        plot_offset.read_offsets(write(tmp_path, OFFSET_LOG.replace("= 8", "= eight")))
    with pytest.raises(plot_offset.PlotError, match="holds no offset run at tt"):
        plot_offset.offset_log(str(tmp_path), "tt")
