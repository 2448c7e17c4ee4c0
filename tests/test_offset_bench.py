"""The offset bench reads back a known input offset"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLANTED_UV = 100.0
TOLERANCE_UV = 5.0
COMMON_MODES = ("0", "half_vbat", "1p8", "vbat")


def offsets(text, planted_uv):
    """Offsets at the four common modes from the bench's line at one planted offset."""
    lines = []
    for match in re.finditer(r"^offset tt calibrate=0\S* vplant=(\S+) (.*)$", text, re.MULTILINE):
        if abs(float(match.group(1)) * 1e6 - planted_uv) < 1e-3:
            lines.append(match.group(2))
    assert len(lines) == 1, f"offset bench printed {len(lines)} lines for {planted_uv} uV planted:\n{text}"
    found = dict(re.findall(r"vos_(0|half_vbat|1p8|vbat)_uv=([-+0-9.eE]+)", lines[0]))
    assert len(found) == 4, f"offset bench printed {len(found)} of 4 offsets:\n{lines[0]}"
    return {name: float(value) for name, value in found.items()}


def test_planted_offset_is_read_back():
    print(f"running the offset bench at tt without and with {PLANTED_UV} uV in series with VSHP", flush=True)
    run = subprocess.run(
        ["signoff", "sim", "signoff/drum_gauge.toml", "offset", "--corner", "tt", "--samples", "0",
         "--at", "calibrate=0", "--at", f"vplant=0,{PLANTED_UV * 1e-6}", "-j", "2",
         "--out", "build/unit/offset_planted"],
        cwd=ROOT, capture_output=True, text=True)
    text = run.stdout + run.stderr
    clean = offsets(text, 0.0)
    planted = offsets(text, PLANTED_UV)
    for name in COMMON_MODES:
        read = planted[name] - clean[name]
        print(f"common mode {name}: {clean[name]:.2f} uV unplanted, {read:.2f} uV read back")
        assert abs(read - PLANTED_UV) <= TOLERANCE_UV, f"{name}: read {read:.2f} uV"


def test_offsets_parse_fails_on_missing_figures():
    text = "offset tt calibrate=0.0 vplant=0.0001 vstep=0.0005: vos_0_uv=1.0, vos_vbat_uv=2.0"
    try:
        offsets(text, 100.0)
    except AssertionError:
        return
    raise AssertionError("a partial offset report was accepted")


def test_offsets_parse_fails_on_missing_point():
    text = "offset tt calibrate=0.0 vplant=0.0001 vstep=0.0005: vos_0_uv=1, vos_half_vbat_uv=1, vos_1p8_uv=1, vos_vbat_uv=1"
    try:
        offsets(text, 0.0)
    except AssertionError:
        return
    raise AssertionError("a missing unplanted run was accepted")
