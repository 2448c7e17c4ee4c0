"""The offset bench reads back a known input offset"""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLANTED_UV = 100.0
TOLERANCE_UV = 5.0


def offsets(text):
    found = dict(re.findall(r"vos_(0|half_vbat|1p8|vbat)_uv=([-+0-9.eE]+)", text))
    assert len(found) == 4, f"offset bench printed {len(found)} of 4 offsets:\n{text}"
    return {name: float(value) for name, value in found.items()}


def test_planted_offset_is_read_back():
    print(f"running the offset bench at tt with {PLANTED_UV} uV in series with VSHP", flush=True)
    run = subprocess.run(
        ["signoff", "sim", "signoff/drum_gauge.toml", "offset", "--corner", "tt", "--samples", "0",
         "--at", f"vplant={PLANTED_UV * 1e-6}", "--out", "build/unit/offset_planted"],
        cwd=ROOT, capture_output=True, text=True)
    text = run.stdout + run.stderr
    for name, value in offsets(text).items():
        print(f"common mode {name}: {value:.2f} uV")
        assert abs(value - PLANTED_UV) <= TOLERANCE_UV, f"{name}: read {value:.2f} uV"


def test_offsets_parse_fails_on_missing_figures():
    try:
        offsets("offset tt: vos_0_uv=1.0, vos_vbat_uv=2.0")
    except AssertionError:
        return
    raise AssertionError("a partial offset report was accepted")
