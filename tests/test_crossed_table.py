"""Tests of the crossed-corner table converter"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "crossed"))
import table_rst  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def row(where, worst, status="met on the schematic", limit="at most 5"):
    return f"| bias: startup_zero, READY from the zero-current state | {limit} | {worst} | us | {where} | {worst} | {worst} | {status} |\n"


def test_values_land_under_their_crossing():
    text = HEADER + row("ff_cold", "1.25") + row("ss_cold_vbat5", "0.75")
    rst = table_rst.render(table_rst.parse(text)).splitlines()
    values = rst[rst.index("     - ≤ 5 us") + 1:]
    assert values[:6] == ["     - 0.75", "     -", "     -", "     - 1.25", "     -", "     -"]


def test_a_miss_is_marked_and_a_lower_bound_keeps_its_sign():
    text = HEADER + row("sf", "3.2", "missed on the schematic", "at least 5")
    rst = table_rst.render(table_rst.parse(text))
    assert "     - ≥ 5 us" in rst
    assert "     - 3.2 (missed)" in rst


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit |\n|---|---|\n",
    HEADER,
    HEADER + row("tt", "1.0"),
    HEADER + row("sf", "fast"),
    HEADER + row("sf", "1.0", "not measured"),
    HEADER + "| bias: startup_zero, READY | at most 5 | 1.0 | us | sf |\n",
])
def test_missing_or_garbled_table_fails(text):
    with pytest.raises(ValueError):
        table_rst.parse(text)
