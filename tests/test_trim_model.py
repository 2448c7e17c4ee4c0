"""End-to-end trim on the model"""

import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "trim"))
import gain_word  # noqa: E402

PARAMS = os.path.join(ROOT, "model", "tt.params")


def run(folder, shunt_error_pct, *extra):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "trim", "run_trim.py"),
                             "--shunt-error-pct", str(shunt_error_pct), "--out", str(folder), *extra],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def trim(folder, shunt_error_pct):
    result = run(folder, shunt_error_pct)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "check: PASS" in result.stdout
    return gain_word.read_word(os.path.join(folder, "gain_word.txt"))


def test_shunt_spread_moves_the_capacitance_by_its_inverse(tmp_path):
    # A 3% high shunt must land near 1/1.03 of the nominal shunt's capacitance, a low one near 1/0.97.
    table = gain_word.read_table(PARAMS)
    nominal = trim(tmp_path / "nominal", 0.0)
    for error_pct in (3.0, -3.0):
        code = trim(tmp_path / f"shunt{error_pct:+.0f}", error_pct)
        ratio = table[code] / table[nominal]
        step = max(gain_word.trim_step(table, code), gain_word.trim_step(table, nominal))
        print(f"shunt {error_pct:+.0f}%: code {code} against {nominal}, capacitance ratio {ratio:.5f}")
        assert abs(ratio * (1 + error_pct / 100) - 1) <= 1.5 * step


def test_swapped_terminals_give_no_word(tmp_path):
    result = run(tmp_path, 3.0, "--swapped-terminals")
    assert result.returncode != 0
    assert "reversed" in result.stderr
    assert not os.path.exists(tmp_path / "gain_word.txt")
