"""Decimator flow figures from the stock flow's reports"""

import json
import os
import re

SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"
VIOLATION_KEYS = [
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("5_1_grt.json", "globalroute__design__violations"),
]
CORNERS = (("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"), ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
DERATES = (("early", 0.95), ("late", 1.05))


class FlowError(RuntimeError):
    pass


def read_json(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise FlowError(f"{path} is missing")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except ValueError as error:
        raise FlowError(f"{path} is not readable JSON: {error}")
    if not isinstance(report, dict):
        raise FlowError(f"{path} holds no table of figures")
    return report


def number(report, key, source):
    if key not in report:
        raise FlowError(f"{source} has no {key}")
    value = report[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: {key} is {value!r}, not a number")
    return value


def worst_slack(report, key, source):
    """The base key's slack, or a worse one that a corner's own key gives."""
    slacks = [number(report, key, source)]
    for name in report:
        if name.startswith(key + "__corner:"):
            slacks.append(number(report, name, source))
    return min(slacks)


def check_derates(sdc_path):
    """The final constraints must still carry the 5% derates, early and late."""
    if not os.path.isfile(sdc_path):
        raise FlowError(f"{sdc_path} is missing")
    text = open(sdc_path).read()
    for side, factor in DERATES:
        found = [float(value) for value in re.findall(rf"^set_timing_derate\s.*-{side}\s+([0-9.]+)", text, re.M)]
        if not found or any(abs(value - factor) > 1e-6 for value in found):
            raise FlowError(f"{sdc_path}: no {side} derate of {factor}")


def check_corners(log_path):
    """The final report must have read the slow and the fast Liberty."""
    if not os.path.isfile(log_path):
        raise FlowError(f"{log_path} is missing")
    text = open(log_path).read()
    for corner, library in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S*/{re.escape(library)}$", text, re.M):
            raise FlowError(f"{log_path} read no {library} for the {corner} corner")


def read_figures(logs, results):
    """Setup and hold slack in ns and the count of routing violations."""
    final = read_json(logs, "6_report.json")
    source = os.path.join(logs, "6_report.json")
    figures = {
        "setup_slack_ns": worst_slack(final, SETUP_KEY, source),
        "hold_slack_ns": worst_slack(final, HOLD_KEY, source),
    }
    violations = 0
    for name, key in VIOLATION_KEYS:
        count = number(read_json(logs, name), key, os.path.join(logs, name))
        if count != int(count) or count < 0:
            raise FlowError(f"{name}: {key} is {count}, not a count")
        violations += int(count)
    figures["violations"] = violations
    check_derates(os.path.join(results, "6_final.sdc"))
    check_corners(os.path.join(logs, "6_report.log"))
    return figures
