"""Tests of the decimator testbench runner"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import icarus  # noqa: E402


def test_figure_is_read_from_its_own_line():
    output = ["decimator: dc +25.0 mV, 16 words", "failures = 3", "decimator: 286 words checked"]
    assert icarus.read_figure("decimator", "failures", output) == 3
    assert icarus.read_figure("reset", "unknown_outputs", ["unknown_outputs = 0"]) == 0


@pytest.mark.parametrize("output", [
    [],
    ["failures = 0", "failures = 0"],
    ["failures = -1"],
    ["failures = x"],
    ["failures = 2.5"],
    ["unknown_outputs = 0"],
])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(icarus.BenchError):
        icarus.read_figure("decimator", "failures", output)


def copy_tree(destination, missing):
    for folder in ("tb", "rtl"):
        shutil.copytree(os.path.join(ROOT, folder), destination / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    (destination / "model").mkdir()
    for path in ("model/drum_gauge_model.sv", "model/tt.params"):
        if path != missing:
            (destination / path).write_text("")


@pytest.mark.parametrize("missing", ["model/drum_gauge_model.sv", "model/tt.params"])
def test_decimator_bench_fails_without_the_model(tmp_path, missing):
    copy_tree(tmp_path, missing)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(tmp_path / "tb" / "icarus.py"), "decimator"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"{missing} is missing" in result.stdout
    assert "failures = 0" not in result.stdout


def test_reset_bench_runs_clean(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert icarus.simulate("reset") == 0
