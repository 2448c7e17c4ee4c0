"""Tests of the decimator flow's report reader"""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

LIBERTY = "/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib"
REPORT_LOG = (f"read_liberty -corner slow {LIBERTY}/sky130_fd_sc_hd__ss_100C_1v60.lib\n"
              f"read_liberty -corner fast {LIBERTY}/sky130_fd_sc_hd__ff_n40C_1v95.lib\n")
FINAL_SDC = "create_clock -name clk -period 1000.0000 [get_ports {clk}]\n" \
            "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def write_run(folder, final=None, route=None, grt=None, log=REPORT_LOG, sdc=FINAL_SDC):
    logs = folder / "logs"
    results = folder / "results"
    logs.mkdir()
    results.mkdir()
    reports = {
        "6_report.json": {"finish__timing__setup__ws": 297.28, "finish__timing__hold__ws": 0.0946,
                          "finish__timing__setup__tns": 0},
        "5_2_route.json": {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
                           "detailedroute__route__drc_errors__iter:0": 218},
        "5_1_grt.json": {"globalroute__design__violations": 1},
    }
    for name, changes in (("6_report.json", final), ("5_2_route.json", route), ("5_1_grt.json", grt)):
        reports[name].update(changes or {})
        reports[name] = {key: value for key, value in reports[name].items() if value is not None}
        (logs / name).write_text(json.dumps(reports[name]))
    if log is not None:
        (logs / "6_report.log").write_text(log)
    if sdc is not None:
        (results / "6_final.sdc").write_text(sdc)
    return str(logs), str(results)


def test_known_reports_give_known_figures(tmp_path):
    result = figures.read_figures(*write_run(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(297.28)
    assert result["hold_slack_ns"] == pytest.approx(0.0946)
    # 3 DRC errors, 2 antenna nets and 1 global-route violation, not the first iteration's 218
    assert result["violations"] == 6


def test_worse_corner_slack_wins_in_either_order(tmp_path):
    first = tmp_path / "first"
    second = tmp_path / "second"
    first.mkdir()
    second.mkdir()
    low = figures.read_figures(*write_run(first, final={"finish__timing__hold__ws__corner:fast": -0.02,
                                                        "finish__timing__hold__ws__corner:slow": 0.3}))
    high = figures.read_figures(*write_run(second, final={"finish__timing__hold__ws__corner:fast": 0.3,
                                                          "finish__timing__hold__ws__corner:slow": -0.02}))
    assert low["hold_slack_ns"] == pytest.approx(-0.02)
    assert high["hold_slack_ns"] == pytest.approx(-0.02)
    assert low["setup_slack_ns"] == pytest.approx(297.28)


def test_negative_slack_is_kept(tmp_path):
    result = figures.read_figures(*write_run(tmp_path, final={"finish__timing__setup__ws": -1.5}))
    assert result["setup_slack_ns"] == pytest.approx(-1.5)


@pytest.mark.parametrize("changes", [
    {"final": {"finish__timing__setup__ws": None}},
    {"final": {"finish__timing__hold__ws": None}},
    {"route": {"detailedroute__route__drc_errors": None}},
    {"route": {"detailedroute__antenna__violating__nets": None}},
    {"grt": {"globalroute__design__violations": None}},
])
def test_missing_key_fails(tmp_path, changes):
    with pytest.raises(figures.FlowError):
        figures.read_figures(*write_run(tmp_path, **changes))


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "5_1_grt.json"])
def test_missing_report_fails(tmp_path, name):
    logs, results = write_run(tmp_path)
    os.remove(os.path.join(logs, name))
    with pytest.raises(figures.FlowError):
        figures.read_figures(logs, results)


def test_garbled_report_fails(tmp_path):
    logs, results = write_run(tmp_path)
    with open(os.path.join(logs, "5_1_grt.json"), "w") as handle:
        handle.write('{"globalroute__design__violations": 0,')
    with pytest.raises(figures.FlowError):
        figures.read_figures(logs, results)


@pytest.mark.parametrize("changes", [
    {"final": {"finish__timing__hold__ws": "N/A"}},
    {"route": {"detailedroute__route__drc_errors": 1.5}},
    {"grt": {"globalroute__design__violations": -1}},
])
def test_value_that_is_no_figure_fails(tmp_path, changes):
    with pytest.raises(figures.FlowError):
        figures.read_figures(*write_run(tmp_path, **changes))


@pytest.mark.parametrize("sdc", [
    None,
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n",
])
def test_final_constraints_need_both_derates(tmp_path, sdc):
    with pytest.raises(figures.FlowError):
        figures.read_figures(*write_run(tmp_path, sdc=sdc))


@pytest.mark.parametrize("log", [
    None,
    REPORT_LOG.splitlines()[0] + "\n",
    REPORT_LOG.replace("ff_n40C_1v95", "tt_025C_1v80"),
])
def test_both_liberty_corners_must_be_read(tmp_path, log):
    with pytest.raises(figures.FlowError):
        figures.read_figures(*write_run(tmp_path, log=log))
